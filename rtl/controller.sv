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
  output logic en_s4_large,
  output logic en_strobe
);

  localparam logic [5:0] WAKE_PERIODS = 6'd40;
  localparam logic [4:0] SMALL_PHASES = 5'd24;

  // cmp reaches the run flop alone, and the crossing flop only through a
  // strobed decision. Every output is the AND of run with one armed flop, so
  // a marginal comparator decision cannot leave two flops in disagreement.

  logic [2:0] slot;
  logic       run;
  logic       wake_done;
  logic [5:0] wake_periods;
  logic       crossed;
  logic [4:0] small_phases;
  logic       full_last;
  logic       full_before;

  logic       arm_s1_wake;
  logic       arm_s1_small;
  logic       arm_s1_large;
  logic       arm_seg1;
  logic       arm_seg2;
  logic       arm_seg5;
  logic       arm_s34_small;
  logic       arm_s34_large;

  // ---------------------------------------------------------------------------
  // Next slot and run decision
  // ---------------------------------------------------------------------------

  logic [2:0] slot_next;
  logic       gap_next;
  logic       first_next;
  logic       phase1_next;
  logic       phase2_next;
  logic       last_next;
  logic       phase_end;
  logic       run_next;
  logic       large_allowed;
  logic       large_next;

  assign slot_next   = slot + 3'd1;
  assign gap_next    = slot_next[1:0] == 2'd0;
  assign first_next  = slot_next[1:0] == 2'd1;
  assign last_next   = slot_next[1:0] == 2'd3;
  assign phase1_next = !slot_next[2] && !gap_next;
  assign phase2_next = slot_next[2] && !gap_next;
  assign phase_end   = slot[1:0] == 2'd3;

  assign run_next = gap_next   ? 1'b0 :
                    first_next ? !cmp :
                                 run && !cmp;

  // Large parts only in continuous conduction: the two phases just before
  // both ran to their last slot. Each phase still starts on its small
  // parts. In phase 2, a flying capacitor left above its working charge is
  // released through them first. In phase 1, the plate step of the first
  // slot goes through S1's 40 ohm ballast: small phases hold the flying
  // capacitor near VOUT, and where the large parts first join, S1 lifts the
  // plates by VIN less about VOUT. The large parts stay out after release
  // until VOUT has crossed the threshold once, or the small parts alone
  // have run SMALL_PHASES phases to their last slot. The count runs long
  // enough (0.6 us after the wake-up window) that VOUT crosses first
  // wherever VIN is high enough for a join below the threshold to exceed
  // the in-rush limit.
  assign large_allowed = wake_done && (crossed || small_phases == SMALL_PHASES);
  assign large_next    = large_allowed && full_last && full_before;

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slot         <= 3'd0;
      run          <= 1'b0;
      wake_done    <= 1'b0;
      wake_periods <= 6'd0;
      crossed      <= 1'b0;
      small_phases <= 5'd0;
      full_last    <= 1'b0;
      full_before  <= 1'b0;
    end else begin
      slot <= slot_next;
      run  <= run_next;

      if (en_strobe && cmp)
        crossed <= 1'b1;

      if (phase_end) begin
        full_before <= full_last;
        full_last   <= run;
        if (run && wake_done && small_phases != SMALL_PHASES)
          small_phases <= small_phases + 5'd1;
      end

      if (slot == 3'd7 && !wake_done) begin
        if (wake_periods == WAKE_PERIODS - 6'd1)
          wake_done <= 1'b1;
        else
          wake_periods <= wake_periods + 6'd1;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Armed switches and strobe
  // ---------------------------------------------------------------------------
  // Each armed flop rises only at the start of a phase, where run is still
  // low, or where its segment joins, and falls with run at the end of the
  // phase. A segment that joins at the edge where hold-off stops the phase
  // can show a runt as short as the skew of the two flops; it stays inside
  // phase 1.
  //
  // The phase windows PH1 and PH2 (slots 1 to 3 and 5 to 7) come from the
  // transistor phase generator, which leaves reset with this sequencer on
  // the same edge. The enable gating of the power-down block passes each
  // switch enable only inside its own window.
  //
  // The comparator strobes mid-slot in the non-overlap slot of every phase
  // and in the slots of a conducting phase whose decision is used. The
  // strobe enable leaves reset high, so the first slot after release is
  // decided.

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
      en_strobe     <= 1'b1;
    end else begin
      arm_s1_wake   <= phase1_next && !wake_done;
      arm_s1_small  <= phase1_next && wake_done;
      arm_s1_large  <= phase1_next && !first_next && large_next;
      arm_seg1      <= phase1_next;
      arm_seg2      <= phase1_next && wake_done && slot_next[1];
      arm_seg5      <= phase1_next && wake_done && last_next;
      arm_s34_small <= phase2_next;
      arm_s34_large <= phase2_next && !first_next && large_next;
      en_strobe     <= gap_next || run_next && !last_next;
    end
  end

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------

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
