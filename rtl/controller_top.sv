// ---------------------------------------------------------------------------
// controller_top.sv    reset synchroniser and controller of hake-rail
// ---------------------------------------------------------------------------

// arst_n is low while PD is high or VDD is not yet good. It clears every
// flop at once; its release reaches the controller after two rising clock
// edges, clear of the asynchronous release. rst_sync_n resets the
// transistor phase generator, so that its counter and the sequencer leave
// reset on the same edge.

module controller_top (
  input  logic clk,
  input  logic arst_n,
  input  logic cmp,
  output logic en_s1_wake,
  output logic en_s1_small,
  output logic en_s1_large,
  output logic en_seg1,
  output logic en_seg2,
  output logic en_seg5,
  output logic en_s3_small,
  output logic en_s3_large,
  output logic en_s4_small,
  output logic en_s4_large,
  output logic en_strobe,
  output logic rst_sync_n
);

  logic [1:0] release_sync;
  logic       rst_n;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n)
      release_sync <= 2'b00;
    else
      release_sync <= {release_sync[0], 1'b1};
  end

  assign rst_n      = release_sync[1];
  assign rst_sync_n = rst_n;

  controller core (.*);

endmodule
