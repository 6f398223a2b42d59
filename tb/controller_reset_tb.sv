// ---------------------------------------------------------------------------
// controller_reset_tb.sv    unknown controller outputs around reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module controller_reset_tb;

  localparam real PERIOD_NS = 6.25;

  int seed = 977;

  logic clk   = 1'b0;
  logic arst_n = 1'b0;
  logic cmp    = 1'b0;

  logic en_s1_wake, en_s1_small, en_s1_large;
  logic en_seg1, en_seg2, en_seg5;
  logic en_s3_small, en_s3_large, en_s4_small, en_s4_large;
  logic en_strobe;
  logic rst_sync_n;

  controller_top dut (.*);

  always #(PERIOD_NS / 2) clk = !clk;

  always @(negedge clk)
    cmp = $random(seed);

  // Unknown bits

  logic [11:0] outputs;
  int         unknown_outputs = 0;

  assign outputs = {en_s1_wake, en_s1_small, en_s1_large, en_seg1, en_seg2,
                    en_seg5, en_s3_small, en_s3_large, en_s4_small, en_s4_large,
                    en_strobe, rst_sync_n};

  task automatic count_unknown(input string when);
    for (int bit_index = 0; bit_index < 12; bit_index++)
      if ($isunknown(outputs[bit_index])) begin
        unknown_outputs++;
        $display("unknown output bit %0d %s", bit_index, when);
      end
  endtask

  // Rising edges in reset, then an asynchronous release between edges;
  // the synchroniser lets the controller go on the second edge after it.

  initial begin
    repeat (4)
      @(posedge clk);
    @(negedge clk);
    count_unknown("in reset");

    #1.7 arst_n = 1'b1;

    repeat (40) begin
      @(negedge clk);
      count_unknown("after release");
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
