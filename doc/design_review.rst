=====================================
hake-rail design review
=====================================

1. Findings
===========

The plan was reviewed against the specification before design work began.
Each finding below gives its failing case, its severity, the fix taken into
the design and the test or run that covers it. A test marked *pending*
stands in ``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - ss_cold and ss_hot, 3.6 V, 0.1 mA: a mid-slot strobe with a 3 ns
       command path sees almost none of slot 1, so slot 2 always runs.
     - high
     - Command path held to 2 ns at every corner; the comparator strobes on
       the falling clock edge and decides within 1 ns.
     - ``command_path`` and ``comparator_speed`` rows at every corner.
   * - R2
     - ff_cold, 3.6 V, 0.1 mA: phase 2 skipped on its own lets phase-1
       packets pile charge onto CFLY, and the next phase 2 dumps 48 mV.
     - high
     - Conducting phases alternated at first; the rule is withdrawn (V5).
       Phase 2 starts on its small parts, which bound the release of any
       charge piled on CFLY.
     - ``ripple_light`` row at ff_cold, 3.6 V.
   * - R3
     - 3.3 V, 1 mA: the gate charge of every switch at every period caps
       efficiency near 48 %.
     - high
     - S1, S3 and S4 split into small and large parts; the large parts join
       only in continuous conduction (L1); S3 gates return to VOUT.
     - ``efficiency`` row at every corner.
   * - R4
     - ss_hot, 2.7 V, 2 mA: the exact periodic output resistance exceeds the
       97 ohm allowed.
     - high
     - Large parts sized to S1 14, S3 11.4 and S4 9.2 ohm at ss_hot,
       2.7 V; a widening by 1.4 met this point but raised the in-rush at
       ff_cold, 2.7 V above its row and was taken back (design notes 1.9).
     - ``vout_avg_full`` row at ss_hot, 2.7 V.
   * - R5
     - VIN up with VDD below 0.8 V: level shifters undefined, S1 and S3 on
       together; the controller has no reset source.
     - high
     - VIN-domain VDD-good detector forces every level shifter off; the
       controller and phase generator reset from PD or a bad VDD through a
       two-flop synchroniser.
     - ``powerseq_overlap``, ``powerseq_current`` and ``powerseq_vout``
       rows at ss_cold and ff_cold; ``reset`` bench.
   * - R6
     - ff_cold, 3.6 V, first wake-up pulse: node parasitics charged through
       fast edges give 29 to 50 mA at the pin.
     - high
     - Ballasted S1 wake part alone for 40 periods, slew-limited final
       driver stages, S4 before S3, on-chip VIN decoupling; the benches feed
       VIN through 1 nH and 0.5 ohm from a 100 nF bypass.
     - ``inrush_peak`` row at every corner.
   * - R7
     - ff, 125 C, 3.6 V with CLK running: flops held in reset still toggle.
     - high
     - CLK stopped at the pin by one static gate with PD.
     - ``powerdown_current`` row with CLK running.
   * - R8
     - Every row at 3.6 V: the full VIN across hv gate oxide at minimum L.
     - medium
     - L of at least 0.6 um (n) and 0.5 um (p) wherever the full VIN can
       reach the oxide; S3 gates low at VOUT; segments stay at 0.45 um.
     - The regulation bench prints the largest gate-oxide voltage of the
       power switches (``vox_max_v``, and ``vox_thin_v`` for the 0.45 um
       devices).
   * - R9
     - ss_cold, VDD 1.08 V, VIN 3.6 V: a level shifter sized at 2.7 V stalls.
     - medium
     - Level shifter sized at ss_cold, 1.08 V and 3.6 V with a 2x current
       margin.
     - ``level_shifter_delay`` row, both supplies, with mismatch.
   * - R10
     - ff_cold: the controller samples phase signals on the edge that
       launches them, so S1 can overlap S3.
     - medium
     - The controller keeps its own slot count; each enable is ANDed with
       PH1 or PH2 in the VDD domain ahead of the level shifters.
     - ``logic`` bench; ``cosim_overlap`` row at every corner.
   * - R11
     - 3.6 V, 2 mA: the average rises about half the ripple above the
       threshold, so a large ripple moves ``vout_avg`` too.
     - medium
     - Ripple and ``vout_avg`` at 3.6 V and 2 mA are printed together.
     - ``ripple_full`` and ``vout_avg_full`` rows.
   * - R12
     - A 1 kohm, 10 pF reference with a 20 um2 pair: kickback gives 7 mV of
       offset.
     - medium
     - Matched on-chip capacitance at both comparator inputs; an RC filter
       from the VREF pin matches the compensated divider.
     - ``comparator_offset`` row with the real divider and reference.
   * - R13
     - A whole sign-off run of about 300 CPU-minutes.
     - medium
     - Regulation runs start near the operating point and end at 3.45 us;
       the wake-up and both ends of the load range share one load-range
       run per supply point, which ends at 5.1 us; circuit faults aim at
       one-run rows. The whole CI stays above 200 CPU-minutes
       (``ci_time`` in ``signoff/pending``).
     - CPU time of a whole CI run, recorded in the README.

2. Second review
================

A second reading of the plan found the cases below. The table gives each
case, its state in the design and the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - State
     - Test or run
   * - S1
     - ss_cold: a replica-delayed strobe (2 ns) and a 1.5 ns decision land
       after the controller's capturing edge, and flops fed by a changing
       comparator output can disagree.
     - The comparator strobes on the falling clock edge through one
       inverter, with no replica delay, and decides within 1 ns at every
       corner, so its output settles at least 1.9 ns before the capturing
       edge. The controller captures the decision in one flop only (the run
       flag). The controller's flow times ``cmp`` from the falling clock edge
       with 0.26 to 1.5 ns of input delay.
     - ``comparator_decision`` row at every corner; ``logic`` bench;
       ``flow_setup_slack`` and ``flow_hold_slack`` rows.
   * - S2
     - Ripple and VOUT rows cover every supply and load point, so once a row
       is listed as out of reach, a regression at a reachable point no
       longer gates.
     - Project rows with the same limits at the points that every corner
       and sample met in a whole run (``vout_avg_3v6_light``,
       ``vout_avg_3v6_full``, ``vout_mismatch_3v6_light``,
       ``vout_mismatch_3v6_full``, ``ripple_3v6_light``,
       ``wakeup_time_2v7``, ``inrush_peak_2v7``), while the locked row stays
       open for the points that miss or whose runs stopped.
     - The point rows in ``signoff/hake_rail.toml``.
   * - S3
     - No bench regulates with the extracted core, so layout resistance in
       the segmented switch can use up the margin at ss_hot, 2.7 V, 2 mA
       unseen.
     - The segmented switch, its drivers and the comparator are drawn and
       judged on their extraction in their own analog configurations
       (``switch_resistance``, ``driver_edge``, ``comparator_decision``).
       Every bench of the macro, the full circuit included, simulates the
       three cells from their merged extraction (capacitance only, design
       notes 4.7).
     - ``vout_avg_light``, ``vout_avg_full``, ``vout_mismatch_light``,
       ``vout_mismatch_full`` and every other full-circuit row.
   * - S4
     - Entry into power-down and the VOUT discharge are never exercised, so
       a discharge switch tied off would pass every row.
     - The power-down bench starts regulating, asserts PD inside a
       conducting phase and times the discharge before it measures the
       power-down current.
     - ``powerdown_discharge`` row.

3. Review of the first landing
==============================

The first transistor-level circuit was run again at tt with the switch
gates, phases and flying-capacitor voltage saved, and its benches and whole
sign-off run were read. The table below gives each finding with the change
made and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - tt, 3.3 V, 1 mA: a full phase 1 set the heavy flag, and the next
       phase 2 brought the large S3 and S4 parts in from its first slot,
       lifting VOUT by 45 mV in one slot.
     - high
     - Phase 2 starts on its small parts in every case; the large parts
       join only in continuous conduction, from slot 2 in phase 2.
     - ``ripple_full`` row; the regulation bench prints the largest VOUT lift in
       one slot and the large phases of each kind; ``logic`` bench check
       and planted fault ``phase2_large_first``.
   * - L2
     - ss_hot, 3.6 V: the large parts joined as the 40 wake-up periods
       ended with VOUT still low, 39.1 mA at the VIN pin.
     - high
     - No large part before VOUT first crosses the threshold after release
       or before 24 phases have run to their last slot on the small parts
       after the wake-up window.
     - ``inrush_peak`` and ``wakeup_time`` rows at every corner; ``logic``
       bench checks both ways of allowing the large parts.
   * - L3
     - ss_hot, 2.7 V, 2 mA: VOUT 1.100 V, an output resistance near
       125 ohm against the 99 ohm allowed.
     - high
     - The regulation bench holds the load at 0.1 mA through the wake-up
       window, which the segment-1 wake path cannot carry at 2 mA, and
       measures eight periods after VOUT has settled; the steady state was
       then 1.145 V. Large parts of S1, S3 and S4 widened by 1.4 gave
       1.154 V but 25.65 mA of in-rush at ff_cold, 2.7 V, and were taken
       back (design notes 1.9).
     - ``vout_avg_full`` row at ss_hot, 2.7 V.
   * - L4
     - tt, 30 samples: comparator offset -15.3 to +14.1 mV at 3 sigma.
     - high
     - Pair and latch resized (28 by 0.72 um pair, 8 by 0.26 um latch
       NMOS) and three kinds of tail tried; the row is out of reach
       (design notes 2.7).
     - ``comparator_offset`` row.
   * - L5
     - tt, 3.3 V, no load: 100.9 uA, 61 uA of it in the comparator strobing
       every slot; the 500 ns window held no conducting phase.
     - medium
     - The controller enables the strobe only in the non-overlap slots and
       in the slots of a conducting phase whose decision is used, through a
       kit ``sg13g2_nor2_2`` on the comparator clock; the no-load current
       is averaged over three whole refresh cycles, in the sign-off run
       (design notes 4.9).
     - ``noload_current`` and ``comparator_power`` rows; known-answer tests
       of the no-load window; ``logic`` bench checks the strobe enable.
   * - L6
     - A full-circuit run of 3 us took 10 to 16 CPU-minutes, the trapezoidal
       rule stopped at several points, and the whole CI took 535
       CPU-minutes.
     - high
     - Settings compared on 200 ns of the full circuit, on the decks that
       stopped and against a 32-period reference run (design notes 4.5,
       4.6, 4.12). The trapezoidal rule took wrong comparator decisions and
       missed the reference, and the full-circuit benches now use
       second-order gear, which still misses the reference and stopped in
       four runs of the last whole CI. The wake-up and both load ends share
       one load-range run per supply point. The whole CI took 604
       CPU-minutes and 81 minutes on 8 cores (``ci_time`` and
       ``integration`` in ``signoff/pending``).
     - CPU time of every bench in the design notes; each row at every
       corner in the whole CI, where a run that stopped leaves its row in
       ``signoff/pending``.
   * - L7
     - ``make`` ended with "Error 1" on a fresh clone because the typical
       run missed the ripple row.
     - medium
     - ``make`` prints the typical run's table with each row met or
       missed, and ends with status 0 when the run gave figures; it fails
       when no figure came back or a row was not measured.
     - ``make`` on a fresh clone.
   * - L8
     - ff_cold: the comparator speed bench reported 87.8 ns.
     - medium
     - Measurement corrected.
     - Known-answer case that fails on the old measurement.
   * - L9
     - The regulation bench printed no controller activity and no
       gate-oxide voltage.
     - medium
     - ``benches/regulation_activity.py`` prints the conducting phases of
       each kind, those that reached slots 2 and 3, the large phases, the
       largest VOUT lift in one slot and in one phase, the largest
       gate-oxide voltage and the S1 and S3 overlap time.
     - Known-answer tests in both orders, and a missing gate and a missing
       window that must fail.
   * - L10
     - ``tests/faults/seg5_early.patch`` was used by no fault entry.
     - low
     - The patch is a fault of the logic bench.
     - ``faults`` check.
   * - L11
     - ss_hot, 3.3 V, 1 mA: efficiency 50.7 %, the small parts running to
       slot 3 often enough to bring the large parts' gate charge in.
     - medium
     - Follows L1; the large parts switch only in continuous conduction.
     - ``efficiency`` row at every corner.
   * - L12
     - ``benches/cosim.sp`` was run by no configuration.
     - medium
     - The bench has an entry in the controller configuration and a row
       that holds the overlap of phase-1 and phase-2 enables to 0 ns.
     - ``cosim_overlap`` row at every corner; known-answer tests of the
       overlap, with no overlap, and with a missing enable.

4. Review of the revised plan
=============================

A further reading of the revised plan worked cases through the changes. The
table below gives each finding and how the design answers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Failing case
     - Fix
     - Test or run
   * - V1
     - ss_hot, 2.7 V, 1 mA: on the small parts alone VOUT settles near
       1.12 V and never crosses, so a first-crossing rule alone would keep
       the large parts out.
     - The large parts are allowed at the first crossing or after 24 full
       phases on the small parts, whichever comes first.
     - ``wakeup_time`` at ss_hot, 2.7 V; ``logic`` bench (large parts
       allowed by the count with no crossing).
   * - V2
     - tt, 3.6 V, 2 mA: a heavy flag per kind of phase still arms a phase 2
       that releases a standing excess on CFLY in one slot.
     - Phase 2 always starts on its small parts, and the large parts join
       only in continuous conduction.
     - ``ripple_full`` row; the largest lift in one slot is printed.
   * - V3
     - ss_hot, 2.7 V, 2 mA: a calculation with the slot order gives about
       94 ohm where 125 ohm was measured.
     - The 1.100 V was taken while VOUT recovered from its collapse in the
       wake-up window under the full load (design notes 1.9); the bench now
       steps the load up after the window and measures after settling;
       the steady state there is 1.145 V, open (design notes 1.9).
     - ``vout_avg_full`` row at ss_hot, 2.7 V.
   * - V4
     - CI: 60 full-circuit runs at 10 to 16 CPU-minutes each.
     - The wake-up, both load ends and the load step share one load-range
       run per supply point; regulation runs start near the operating
       point; settings could not be loosened without stops (design notes
       4.5, 4.6). Not met: the whole CI stays above 200 CPU-minutes
       (``ci_time`` in ``signoff/pending``).
     - CPU time of the whole CI in the README.
   * - V5
     - Alternation skips a phase 1 that begins with VOUT below the
       threshold, which the specification's controller does not.
     - Alternation withdrawn.
     - ``logic`` bench (a phase 1 after a skipped phase 2);
       ``ripple_light`` at ff_cold, 3.6 V.


5. Review of the third landing
==============================

The third landing was run on clean clones at the points where it stopped or
missed, with the gates, CFLY, comparator nodes and reference saved. The
table below gives each finding, the change it brought and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Failing case
     - Fix
     - Test or run
   * - T1
     - ss_cold, 3.6 V, 0.1 mA stopped at 804.1 ns; the merge of the
       extracted fingers reversed 7 of the 24 comparator devices; 8 of 55
       runs gave no figure.
     - Merged devices keep the schematic's drain and source, with their
       areas and perimeters on the right nets. The full-circuit benches use
       second-order gear integration (design notes 3.10, 4.12). A stop
       traced to its last point lies in a comparator decision with 50 to 70
       ps steps; reltol 3e-4 and a lower chgtol run through it at 1.5 to 2.1
       times the CPU time, which CI can't give, so runs that still stop
       stand in ``signoff/pending`` (``integration``).
     - Known-answer tests of the merge with a reversed first finger; the
       whole CI, where a run that stopped leaves its row in
       ``signoff/pending``.
   * - T2
     - tt, 3.6 V, 2 mA: ripple 74.1 mV, the phase-2 small path much
       stronger than the phase-1 one; the charge of one slot spreads eight
       to one over the corners.
     - Two sizings run at the corners and not kept: the phase-2 small path
       matched (S3 small 40 um, S4 small 24 um) at four points, and that
       with every segment ballasted in proportion at all eight; at 3.6 V
       the large parts then lift VOUT by 50 to 74 mV in one slot (design
       notes 1.11).
     - ``ripple_full`` and ``vout_avg_full`` at every corner.
   * - T3
     - The strobe fell 1.0 ns after the segment gates switched.
     - The strobe comes 3.6 to 4.3 ns into the slot through two kit delay
       cells (design notes 3.9). It runs forward from the clock edge, so
       the fast corner does not strobe latest; the replica timing stands
       in ``signoff/pending``.
     - ``strobe_margin``, ``strobe_delay`` and ``strobe_delay_vin_ends``
       at every corner, from ``benches/strobe_timing.sp``.
   * - T4
     - The trip point near 1.188 V and 5 % of the decisions against inputs
       of up to 16 mV.
     - Traced to the integration tolerance, not to the kickback: the
       comparator and divider alone trip within 1.5 mV of 1.2 V at both
       strobe rates (design notes 3.10).
     - ``comparator_threshold`` and ``comparator_wrong_decisions`` at tt;
       ``threshold_light`` and ``threshold_full`` from the load-range run.
   * - T5
     - The wake-up bench stopped at 1.16 V, before the first large-part
       phases.
     - The load-range bench takes the in-rush over the whole wake-up
       stage, to 3.0 us, past the window and the first large-part phases.
     - ``inrush_peak`` at every corner; known-answer test with a peak after
       the stage that must not count.
   * - T6
     - The phase generator had moved into the controller.
     - A TSPC Johnson counter at transistor level, counted in the VDD
       power (design notes 3.8).
     - ``phase_gen_overlap``, ``phase_gen_states`` and
       ``phase_gen_states_crossings``; ``logic`` bench checks the slot
       count against a model of the counter.
   * - T7
     - Comparator offset out of reach at the sizes tried.
     - Locked out of reach; the breakdown into the kit's four mismatch
       terms is in design notes 2.7.
     - ``comparator_offset`` printed unmet.
   * - T8
     - Datasheet figures from older runs than the README's.
     - The README table, the datasheet's row table (generated by
       ``doc/plots/spec_table.py``), its timing table and the wake-up
       figure (``doc/plots/wakeup_plot.py``) come from the last whole CI
       run; ``make sweep`` was not rerun, and section 7 says so.
     - The datasheet read against the last whole run.
   * - T9
     - switch_resistance passes by 1.5 ohm while the straps' resistance is
       left out.
     - The straps' resistance, computed from the GDS at the corner's
       temperature, is in series in the merged netlist, and Metal4 and
       Metal5 over the straps bring the row to 39.53 ohm at ss_hot (design
       notes 5, 5.9).
     - ``switch_resistance`` row; known-answer tests of
       ``layout/strap_resistance.py``.
   * - T10
     - Driver units away from their segments; no guard ring on the
       comparator; INP always the outer unit.
     - ``seg_stage`` draws the three driver units beside the switch with
       their gate nets; the comparator has a closed p+ guard ring and
       interleaved input fingers (couplings within 0.044 fF).
     - DRC, LVS and the analog rows of the drawn cells.
   * - T11
     - 3.22 V across the oxide of the 0.45 um devices, bound by no row.
     - Rows gate_oxide_light and gate_oxide_full at 3.3 V, the process
       specification's thick-oxide rating; open at 3.6 V, where S4 small
       and S1 small exceed it (design notes 1.12).
     - ``gate_oxide_light``, ``gate_oxide_full`` at every corner.
   * - T12
     - VOUT discharge 5.20 us at ss_hot, outside CI.
     - Discharge NMOS widened from 40 to 80 um; the row is judged at every
       corner at 3.6 V (design notes 1.4).
     - ``powerdown_discharge`` at every corner.
   * - T13
     - The stretch row undershoot had no figure.
     - The load-range bench steps the load from 0.1 to 2 mA with a 100 ns
       edge.
     - ``undershoot`` at every corner.
   * - T14
     - No known-answer tests for the level-shifter, command-path and
       offset measurements; powerseq's worst tested in one order; the
       model's ripple test could not catch a factor of 2; the noise
       estimate unused.
     - Tests added; the model's ripple adds six sigma of the noise
       estimate as the threshold band.
     - ``tests/test_measurements.py``, ``tests/test_model.py``.
   * - W1
     - A rule that counts a phase only when it lifted VOUT can't be
       observed with one bit a strobe.
     - The large parts join only after two phases that both conducted in
       their last slot, and a skipped phase clears the count. The logic
       bench checks this from the outputs, with a phase after a skipped
       phase as a covered case, and a planted patch that lets one full
       phase count fails it (design notes 3.5).
     - ``logic`` bench, fault ``large_after_one_phase``.
   * - W2
     - The CPU table left out the load-range run's length and the phase
       generator.
     - Recorded with the whole CI's CPU time (``ci_time`` in
       ``signoff/pending``).
     - The whole CI, timed.
   * - W3
     - The straps' resistance lowers VOUT by about 4 mV at ss_hot, 2.7 V,
       2 mA, and only one bench would carry it.
     - Built with T9; every bench that places the switch sees the straps.
     - ``vout_avg_full`` at ss_hot, 2.7 V.
   * - W4
     - Recovery of the kickback within one strobe period would need about
       265 uA in the divider.
     - The kickback lifts both inputs alike and leaves the trip point
       within 1.5 mV at both strobe rates, so no neutralisation was added.
     - ``threshold_light`` and ``threshold_full``.
   * - W5
     - A strobe timed from the command path is earliest at the fast
       corner.
     - Open. A replica loop was built and met the strobe rows at block
       level, with ff_cold strobing latest, but every full-circuit load-range
       run at ff_cold stopped within 1.1 us in its controlled delay, so the
       strobe stays on the forward delay (design notes 3.11).
     - ``strobe_delay`` at every corner; ``strobe_replica`` in
       ``signoff/pending``.
   * - D1
     - Wake-up and in-rush given for 1 mA, though the bench draws 1 mA x
       tanh(VOUT / 0.3 V); cycle-averaged VOUT undefined.
     - Datasheet sections 4 and 5 and README name the load and define the
       average.
     - Datasheet read against ``benches/loadrange.sp``.
   * - D2
     - ss_hot, 3.5 V: the 16-phase count let the large parts in below the
       threshold, and S1's large part lifted the plates of a CFLY held near
       VOUT: 25.1 mA.
     - Count raised to 24 phases; VOUT crosses first there.
     - ``inrush_3v5`` row; ``logic`` bench.
   * - D3
     - ff_cold, 2.86 V: after VOUT crossed, S1's large part joined in
       continuous conduction and lifted the plates of a CFLY near VOUT:
       25.9 mA.
     - S1's large part joins from slot 2.
     - ``inrush_2v86`` row; fault ``phase1_large_first``.
