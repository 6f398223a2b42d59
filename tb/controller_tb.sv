// ---------------------------------------------------------------------------
// controller_tb.sv    self-checking bench of the controller
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module controller_tb;

  localparam real PERIOD_NS      = 6.25;
  localparam int  WAKE_PERIODS   = 40;
  localparam int  SMALL_PHASES   = 24;
  localparam int  RANDOM_PERIODS = 1500;
  localparam int  MAX_REPORTS    = 20;
  localparam real TIMEOUT_NS     = 1.0e6;

  int seed = 1731;

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic cmp   = 1'b1;

  logic en_s1_wake, en_s1_small, en_s1_large;
  logic en_seg1, en_seg2, en_seg5;
  logic en_s3_small, en_s3_large, en_s4_small, en_s4_large;
  logic en_strobe;

  controller dut (.*);

  always #(PERIOD_NS / 2) clk = !clk;

  // Failure log

  int failures = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= MAX_REPORTS)
      $display("FAIL %0t ps: %s", $time, what);
  endtask

  // ---------------------------------------------------------------------------
  // Reference model, one step per rising edge
  // ---------------------------------------------------------------------------

  int ref_edges;
  bit ref_run;
  bit ref_strobe;
  bit ref_crossed;
  int ref_small_phases;
  bit ref_full_last;
  bit ref_full_before;
  bit ref_large;
  int ref_last_phase;

  int covered_holdoff;
  int covered_repeat_phase1;
  int covered_large_by_count;
  int covered_large_by_crossing;
  int covered_locked_out;
  int covered_strobe_idle;
  int covered_seg5;
  int covered_large;

  function automatic int ref_slot();
    return ref_edges % 8;
  endfunction

  function automatic int ref_period();
    return ref_edges / 8;
  endfunction

  function automatic bit ref_wake();
    return ref_period() < WAKE_PERIODS;
  endfunction

  task automatic ref_reset();
    ref_edges        = 0;
    ref_run          = 1'b0;
    ref_strobe       = 1'b1;
    ref_crossed      = 1'b0;
    ref_small_phases = 0;
    ref_full_last    = 1'b0;
    ref_full_before  = 1'b0;
    ref_large        = 1'b0;
    ref_last_phase   = 0;
  endtask

  task automatic ref_step(input bit above);
    int slot;
    bit was_awake;
    bit allowed;

    was_awake = !ref_wake();
    allowed   = was_awake && (ref_crossed || ref_small_phases == SMALL_PHASES);

    if (ref_slot() % 4 == 3) begin
      ref_full_before = ref_full_last;
      ref_full_last   = ref_run;
      if (ref_run && was_awake && ref_small_phases < SMALL_PHASES)
        ref_small_phases++;
    end
    if (ref_strobe && above)
      ref_crossed = 1'b1;

    ref_edges++;
    slot = ref_slot() % 4;

    case (slot)
      0: ref_run = 1'b0;
      1: begin
        ref_run   = !above;
        ref_large = 1'b0;
        if (ref_run && ref_slot() == 1 && ref_last_phase == 1)
          covered_repeat_phase1++;
        if (ref_run)
          ref_last_phase = ref_slot() == 1 ? 1 : 2;
      end
      default: begin
        if (ref_run && above)
          covered_holdoff++;
        ref_run = ref_run && !above;
      end
    endcase

    // the large parts are decided at the edge that starts each slot
    if (slot != 0)
      ref_large = allowed && ref_full_last && ref_full_before;
    if (slot == 1 && was_awake && ref_full_last && ref_full_before && !allowed)
      covered_locked_out++;

    ref_strobe = slot == 0 || ref_run && slot != 3;
  endtask

  always @(negedge rst_n)
    ref_reset();

  always @(posedge clk)
    if (rst_n)
      ref_step(cmp);

  // ---------------------------------------------------------------------------
  // Phase generator model
  // ---------------------------------------------------------------------------
  // The Johnson counter of spice/phase_gen.spice, Q0 in bit 0. Its reset is
  // the controller's synchronised reset, here rst_n.

  logic [3:0] johnson;
  logic       ph1, ph2;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      johnson <= 4'b0000;
    else
      johnson <= {johnson[2:0], !johnson[3]};

  assign ph1 = johnson[0] && !johnson[3];
  assign ph2 = !johnson[0] && johnson[3];

  function automatic int johnson_slot();
    int ones;

    ones = $countones(johnson);
    if (johnson[0] || ones == 0)
      return ones;
    return 8 - ones;
  endfunction

  // ---------------------------------------------------------------------------
  // Checks at mid-slot
  // ---------------------------------------------------------------------------

  logic [10:0] seen;
  logic [10:0] expected;

  const string NAMES [11] = '{"en_s1_wake", "en_s1_small", "en_s1_large",
                              "en_seg1", "en_seg2", "en_seg5",
                              "en_s3_small", "en_s3_large",
                              "en_s4_small", "en_s4_large", "en_strobe"};

  int last_wake_period;
  int first_awake_period;

  // Phase history seen at the outputs, for the large-part rule
  bit seen_conducted;
  bit seen_full_last;
  bit seen_full_before;
  bit seen_skipped_last;
  bit seen_skipped_before;
  int covered_skip_clears;

  assign seen = {en_s1_wake, en_s1_small, en_s1_large, en_seg1, en_seg2,
                 en_seg5, en_s3_small, en_s3_large, en_s4_small, en_s4_large,
                 en_strobe};

  function automatic logic [10:0] ref_outputs();
    int  slot;
    bit  wake;
    bit  phase1;
    bit  phase2;

    slot   = ref_slot();
    wake   = ref_wake();
    phase1 = ref_run && slot >= 1 && slot <= 3;
    phase2 = ref_run && slot >= 5;
    return {phase1 && wake,
            phase1 && !wake,
            phase1 && ref_large && slot >= 2,
            phase1,
            phase1 && !wake && slot >= 2,
            phase1 && !wake && slot == 3,
            phase2,
            phase2 && ref_large && slot >= 6,
            phase2,
            phase2 && ref_large && slot >= 6,
            ref_strobe};
  endfunction

  task automatic check_outputs();
    int  slot;
    bit  wake;
    bit  phase1_any;
    bit  phase2_any;

    expected = rst_n ? ref_outputs() : 11'b0;
    for (int bit_index = 0; bit_index < 11; bit_index++)
      if (seen[10 - bit_index] !== expected[10 - bit_index] && (rst_n || bit_index < 10))
        fail($sformatf("%s = %b, model %b (period %0d slot %0d)",
                       NAMES[bit_index], seen[10 - bit_index],
                       expected[10 - bit_index], ref_period(), ref_slot()));

    if (!rst_n)
      return;

    slot       = ref_slot();
    wake       = ref_wake();
    phase1_any = |{en_s1_wake, en_s1_small, en_s1_large, en_seg1, en_seg2, en_seg5};
    phase2_any = |{en_s3_small, en_s3_large, en_s4_small, en_s4_large};

    if ((slot == 0 || slot == 4) && (phase1_any || phase2_any))
      fail($sformatf("output high in non-overlap slot %0d", slot));
    if (phase1_any && phase2_any)
      fail("phase 1 and phase 2 switches on together");
    if (wake && |{en_s1_small, en_s1_large, en_seg2, en_seg5, en_s3_large, en_s4_large})
      fail("full-size part on during wake-up");
    if (!wake && en_s1_wake)
      fail("wake part on after wake-up");
    if (en_seg2 && !en_seg1 || en_seg5 && !en_seg2)
      fail("segments out of order");
    if (slot == 1 && en_s1_large)
      fail("phase 1 started on its large part");
    if (slot == 5 && (en_s3_large || en_s4_large))
      fail("phase 2 started on its large parts");
    if ((en_s1_large || en_s3_large) && !ref_crossed && ref_small_phases < SMALL_PHASES)
      fail("large part before the first crossing or the small-phase count");
    // phase windows: PH1 in slots 1 to 3, PH2 in 5 to 7, whatever cmp does
    if (dut.slot !== johnson_slot())
      fail($sformatf("controller slot %0d, phase generator slot %0d (Johnson %b)",
                     dut.slot, johnson_slot(), johnson));
    if (ph1 !== (slot >= 1 && slot <= 3) || ph2 !== (slot >= 5))
      fail($sformatf("phase windows %b%b in slot %0d", ph1, ph2, slot));
    if (ph1 && ph2)
      fail("PH1 and PH2 high together");
    if (phase1_any && !ph1 || phase2_any && !ph2)
      fail("switch enable outside its phase window");
    if ((slot == 0 || slot == 4) && !en_strobe)
      fail("no strobe in a non-overlap slot");
    if ((slot % 4 == 3 || !ref_run && slot % 4 != 0) && en_strobe)
      fail($sformatf("strobe enabled in unused slot %0d", slot));

    // A full phase counts only after a conducting phase of the other kind,
    // and a skipped phase clears the count, whatever the comparator read.
    if ((en_s1_large && slot == 2 || en_s3_large && slot == 6) &&
        !(seen_full_last && seen_full_before))
      fail("large parts without two full phases before");
    if ((slot == 1 && phase1_any || slot == 5 && phase2_any) &&
        seen_full_last && seen_skipped_before)
      covered_skip_clears++;
    if (slot % 4 == 1)
      seen_conducted = 1'b0;
    if (phase1_any || phase2_any)
      seen_conducted = 1'b1;
    if (slot % 4 == 3) begin
      seen_full_before    = seen_full_last;
      seen_full_last      = slot == 3 ? phase1_any : phase2_any;
      seen_skipped_before = seen_skipped_last;
      seen_skipped_last   = !seen_conducted;
    end

    if (en_s1_wake)
      last_wake_period = ref_period();
    if (en_s1_small && first_awake_period < 0)
      first_awake_period = ref_period();
    if (en_seg5)
      covered_seg5++;
    if (!en_strobe)
      covered_strobe_idle++;
    if (en_s1_large && slot == 2 || en_s3_large && slot == 6) begin
      covered_large++;
      if (ref_crossed)
        covered_large_by_crossing++;
      else
        covered_large_by_count++;
    end
  endtask

  task automatic check_wake_boundary();
    if (last_wake_period != WAKE_PERIODS - 1)
      fail($sformatf("last wake period %0d, expected %0d", last_wake_period,
                     WAKE_PERIODS - 1));
    if (first_awake_period != WAKE_PERIODS)
      fail($sformatf("first full-size period %0d, expected %0d",
                     first_awake_period, WAKE_PERIODS));
  endtask

  always @(negedge rst_n) begin
    last_wake_period    = -1;
    first_awake_period  = -1;
    seen_conducted      = 1'b0;
    seen_full_last      = 1'b0;
    seen_full_before    = 1'b0;
    seen_skipped_last   = 1'b0;
    seen_skipped_before = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Stimulus: cmp per slot, applied at mid-slot for the next rising edge
  // ---------------------------------------------------------------------------

  // Each plan entry is one switching period; bit s is the cmp level sampled
  // at the rising edge that begins slot s. Past the end of the plan, cmp is
  // drawn at random with a level that changes from period to period.

  logic [7:0] plan [$];
  int         plan_base;
  int         random_percent = 50;

  function automatic bit random_bit(input int percent);
    return $unsigned($random(seed)) % 100 < percent;
  endfunction

  function automatic logic [7:0] random_period();
    logic [7:0] pattern;
    int         percent;

    percent = $unsigned($random(seed)) % 101;
    for (int slot = 0; slot < 8; slot++)
      pattern[slot] = random_bit(percent);
    return pattern;
  endfunction

  always @(negedge clk) begin
    int         next_edge;
    int         index;
    logic [7:0] pattern;

    check_outputs();

    if (rst_n) begin
      next_edge = ref_edges + 1;
      index     = plan_base + next_edge / 8;
      if (index < plan.size()) begin
        pattern = plan[index];
        cmp     = pattern[next_edge % 8];
      end else
        cmp = random_bit(random_percent);
      if (next_edge % 8 == 0 && index >= plan.size())
        random_percent = $unsigned($random(seed)) % 101;
    end else begin
      cmp = random_bit(50);
    end
  end

  // Slot patterns, written slot 7 first

  localparam logic [7:0] BOTH_FULL      = 8'b0000_0000;
  localparam logic [7:0] P1_FULL_P2_OFF = 8'b1111_0000;
  localparam logic [7:0] P1_ONE_SLOT    = 8'b0000_0100;
  localparam logic [7:0] P1_TWO_SLOTS   = 8'b0000_1000;
  localparam logic [7:0] P2_TWO_SLOTS   = 8'b1000_0000;
  localparam logic [7:0] ALL_ABOVE      = 8'b1111_1111;
  localparam logic [7:0] P1_OFF         = 8'b0000_1110;

  task automatic plan_directed();
    // Hold-off after one and two slots, a skipped period between
    plan.push_back(P1_ONE_SLOT);
    plan.push_back(ALL_ABOVE);
    plan.push_back(P2_TWO_SLOTS);
    plan.push_back(P1_TWO_SLOTS);

    // Phase 2 skipped between two conducting phase 1
    plan.push_back(P1_FULL_P2_OFF);
    plan.push_back(BOTH_FULL);

    // Continuous conduction lost and regained
    plan.push_back(P1_OFF);
    plan.push_back(BOTH_FULL);
    plan.push_back(BOTH_FULL);
    plan.push_back(P1_ONE_SLOT);
    plan.push_back(BOTH_FULL);
    plan.push_back(BOTH_FULL);
  endtask

  // Below the threshold from release, the large parts wait for
  // SMALL_PHASES full phases after the wake-up window; with one crossing
  // early in the window, they join at the first continuous conduction.
  task automatic plan_segment(input bit crossing, input int periods);
    plan_base = plan.size();

    if (crossing) begin
      plan.push_back(BOTH_FULL);
      plan.push_back(ALL_ABOVE);
      while (plan.size() - plan_base < WAKE_PERIODS - 2)
        plan.push_back(random_period());
      repeat (6)
        plan.push_back(BOTH_FULL);
    end else begin
      repeat (WAKE_PERIODS + SMALL_PHASES / 2 + 4)
        plan.push_back(BOTH_FULL);
      plan_directed();
    end

    repeat (periods)
      plan.push_back(random_period());
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  task automatic release_reset();
    @(posedge clk);
    #0.3 rst_n = 1'b1;
  endtask

  task automatic wait_periods(input int periods);
    repeat (periods * 8)
      @(posedge clk);
  endtask

  initial begin
    ref_reset();
    last_wake_period   = -1;
    first_awake_period = -1;

    // Power-up reset
    repeat (5)
      @(posedge clk);
    plan_segment(1'b0, RANDOM_PERIODS);
    release_reset();
    wait_periods(plan.size() - plan_base);
    check_wake_boundary();

    // Asynchronous reset in the middle of a conducting slot
    for (int cycle = 0; cycle < 64 && en_seg1 !== 1'b1; cycle++)
      @(negedge clk);
    if (en_seg1 !== 1'b1)
      fail("no phase 1 before the second reset");
    #1.1 rst_n = 1'b0;
    #0.1;
    if (seen[10:1] !== 10'b0 || ph1 !== 1'b0 || ph2 !== 1'b0)
      fail($sformatf("outputs %b, phases %b%b just after reset", seen, ph1, ph2));
    repeat (3)
      @(posedge clk);

    // Second run from reset
    plan_segment(1'b1, RANDOM_PERIODS / 3);
    release_reset();
    wait_periods(plan.size() - plan_base);
    check_wake_boundary();

    // Coverage of the directed cases
    if (covered_holdoff == 0)
      fail("no hold-off within a phase");
    if (covered_repeat_phase1 == 0)
      fail("no phase 1 after a skipped phase 2");
    if (covered_large_by_count == 0)
      fail("large parts never allowed by the small-phase count");
    if (covered_large_by_crossing == 0)
      fail("large parts never allowed by a crossing");
    if (covered_locked_out == 0)
      fail("continuous conduction never locked out");
    if (covered_strobe_idle == 0)
      fail("strobe never idle");
    if (covered_seg5 == 0)
      fail("seg5 never on");
    if (covered_large == 0)
      fail("large parts never on");
    if (covered_skip_clears == 0)
      fail("no full phase after a skipped phase");

    finish();
  end

  initial begin
    #(TIMEOUT_NS);
    fail("bench time-out");
    finish();
  end

  task automatic finish();
    $display("covered: hold-off %0d, repeated phase 1 %0d, large by count %0d, by crossing %0d, locked out %0d, strobe idle %0d, full after skipped %0d",
             covered_holdoff, covered_repeat_phase1, covered_large_by_count,
             covered_large_by_crossing, covered_locked_out, covered_strobe_idle,
             covered_skip_clears);
    $display("failures = %0d", failures);
    $finish;
  endtask

endmodule
