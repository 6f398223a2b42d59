// ---------------------------------------------------------------------------
// controller.sv    slot sequencer and switch decoder of hake-rail
// ---------------------------------------------------------------------------

module controller (
  input  logic clk,
  input  logic rst_n,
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
  output logic en_s4_large
);

  localparam logic [5:0] WAKE_PERIODS = 6'd40;

  // cmp reaches the run flop alone. Every other flop follows registered state
  // and every output is the AND of run with one armed flop, so a marginal
  // comparator decision cannot leave two flops in disagreement.

  logic [2:0] slot;
  logic       run;
  logic       conducted;
  logic       last_phase1;
  logic       heavy;
  logic       wake_done;
  logic [5:0] wake_periods;

  logic       arm_s1_wake;
  logic       arm_s1_small;
  logic       arm_s1_large;
  logic       arm_seg1;
  logic       arm_seg2;
  logic       arm_seg5;
  logic       arm_s34_small;
  logic       arm_s34_large;

  // Next slot and run decision

  logic [2:0] slot_next;
  logic       gap_next;
  logic       first_next;
  logic       phase1_next;
  logic       phase2_next;
  logic       phase_end;
  logic       run_next;

  assign slot_next   = slot + 3'd1;
  assign gap_next    = slot_next[1:0] == 2'd0;
  assign first_next  = slot_next[1:0] == 2'd1;
  assign phase1_next = !slot_next[2] && !gap_next;
  assign phase2_next = slot_next[2] && !gap_next;
  assign phase_end   = slot[1:0] == 2'd3;

  assign run_next = gap_next   ? 1'b0 :
                    first_next ? !cmp && (last_phase1 == slot_next[2]) :
                                 run && !cmp;

  // Sequencer

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slot         <= 3'd0;
      run          <= 1'b0;
      conducted    <= 1'b0;
      last_phase1  <= 1'b0;
      heavy        <= 1'b0;
      wake_done    <= 1'b0;
      wake_periods <= 6'd0;
    end else begin
      slot <= slot_next;
      run  <= run_next;

      if (slot_next[1:0] == 2'd2)
        conducted <= run;

      // Wake-up phases leave heavy alone: they run to slot 3 on the small
      // parts, and a heavy flag set by them would bring every large part in
      // at once when the wake-up window ends.
      if (phase_end && conducted) begin
        if (wake_done)
          heavy <= run;
        last_phase1 <= !slot[2];
      end

      if (slot == 3'd7 && !wake_done) begin
        if (wake_periods == WAKE_PERIODS - 6'd1)
          wake_done <= 1'b1;
        else
          wake_periods <= wake_periods + 6'd1;
      end
    end
  end

  // Armed switches
  //
  // Each armed flop rises only at the start of a phase, where run is still
  // low, or where its segment joins, and falls with run at the end of the
  // phase. A segment that joins at the edge where hold-off stops the phase
  // can show a runt as short as the skew of the two flops; it stays inside
  // phase 1.

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      arm_s1_wake   <= 1'b0;
      arm_s1_small  <= 1'b0;
      arm_s1_large  <= 1'b0;
      arm_seg1      <= 1'b0;
      arm_seg2      <= 1'b0;
      arm_seg5      <= 1'b0;
      arm_s34_small <= 1'b0;
      arm_s34_large <= 1'b0;
    end else begin
      arm_s1_wake   <= phase1_next && !wake_done;
      arm_s1_small  <= phase1_next && wake_done;
      arm_s1_large  <= phase1_next && wake_done && heavy;
      arm_seg1      <= phase1_next;
      arm_seg2      <= phase1_next && wake_done && slot_next[1];
      arm_seg5      <= phase1_next && wake_done && slot_next[1:0] == 2'd3;
      arm_s34_small <= phase2_next;
      arm_s34_large <= phase2_next && wake_done && heavy;
    end
  end

  // Outputs

  assign en_s1_wake  = run && arm_s1_wake;
  assign en_s1_small = run && arm_s1_small;
  assign en_s1_large = run && arm_s1_large;
  assign en_seg1     = run && arm_seg1;
  assign en_seg2     = run && arm_seg2;
  assign en_seg5     = run && arm_seg5;
  assign en_s3_small = run && arm_s34_small;
  assign en_s3_large = run && arm_s34_large;
  assign en_s4_small = run && arm_s34_small;
  assign en_s4_large = run && arm_s34_large;

endmodule
