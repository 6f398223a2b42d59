=====================================
hake-rail datasheet
=====================================

hake-rail is a 2:1 switched-capacitor step-down hard macro for IHP SG13G2.
It makes a switchable 1.2 V rail for loads of up to 2 mA from a 2.7 to
3.6 V supply over -40 to 125 C, with a power-down input and a defined
wake-up. The output is regulated by ordered-sequential switching with a
clocked comparator, and the flying and output capacitors are on chip.

1. Function
===========

1.1 Block diagram
-----------------

The power stage is a series-parallel 2:1 cell. S1 (hv PMOS) connects VIN to
the top plate of the 300 pF flying capacitor (CFLY), and the segmented
switch S2 connects its bottom plate to VOUT in phase 1. In phase 2, S3
connects the top plate to VOUT and S4 the bottom plate to VSS. VOUT carries
2 nF of MIM capacitance (COUT).

::

   VIN ──S1 (p: wake, small, large)── TOP
                                       │ CFLY 300 pF
   BOT ──S2 segments 1:2:5 (n)──┬──── VOUT ──┬── COUT 2 nF
   BOT ──S4 (n: small, large)── VSS          ├── divider 3:4 ── VFB ──> comparator <── VREF filter <── VREF
   TOP ──S3 (n: small, large)── VOUT         └── load
   CLK ─> pd_block (clock stop, strobe gate) ─> controller (release synchroniser, slots)
                                               └─> phase generator (PH1, PH2), reset by the controller
          controller ─> enables ─> gating by PH1, PH2 ─> level shifters ─> gate drivers ─> S1 to S4
   PD  ─> pd_block: reset, VOUT discharge; the VDD-good detector forces every level shifter off

The control runs from VDD. The controller is synthesisable SystemVerilog
and the remaining blocks are transistor circuits. The phase windows PH1
(slots 1 to 3) and PH2 (slots 5 to 7) come from a true single-phase clock
Johnson counter of four dynamic flops. Ten level shifters carry
the switch enables to the VIN domain, where gate drivers sized at one unit
per 300 fF of gate drive the switches. The S1 gates swing from VIN to 0 V,
the S3 gates from VOUT to VIN and the S2 and S4 gates from 0 V to VIN.

1.2 Regulation
--------------

The feedback divider gives VFB = 0.75 VOUT, and the comparator compares VFB
with the filtered VREF, so VOUT is regulated to VREF / 0.75 (1.2 V for a
0.9 V reference). A switching period of 50 ns at a 160 MHz clock holds two
phases of four 6.25 ns slots. Slot 0 of each phase is a non-overlap slot in
which no switch conducts. Phase 1 conducts in slots 1 to 3 through S1 and
the segments of S2, and phase 2 in slots 5 to 7 through S3 and S4.

The phase windows PH1 and PH2 gate every switch enable. They are decoded
from the first and last flop of a four-stage Johnson counter, which never
change on the same edge, so neither window can glitch. S3 closes one delay
cell (about 0.5 ns at tt) after S4, so that S4 holds BOT at VSS first.

The comparator strobes mid-slot on the falling clock edge. A phase whose
non-overlap slot finds VOUT above the threshold is skipped. A conducting
phase stops at the first slot edge after VOUT has crossed the threshold
(hold-off). In phase 1 the segments join one per slot: segment 1 in slot 1,
segment 2 in slot 2 and segment 5 in slot 3, so the switch resistance falls
as the load rises. Phase 2 always starts on the small parts of S3 and S4.

The large parts of S1, S3 and S4 join only in continuous conduction, when
the two phases before both ran to their last slot, and in phase 2 only from
slot 2. After a release they stay out until VOUT has crossed the threshold
once, or until the small parts alone have run 16 phases to their last slot
after the wake-up window.

The comparator is strobed only in the non-overlap slots and in those slots
of a conducting phase whose decision the controller uses. One NOR gate
applies the strobe enable to the clock, and a latch passes the decision to
the controller only while the comparator evaluates.

1.3 Power-down and wake-up
--------------------------

PD high stops the clock at the pin, resets the controller at once, opens every switch and discharges VOUT through a
300 ohm resistor. PD low releases the reset after two clock edges. The
first 40 periods after release form the wake-up window, in which phase 1
uses only the ballasted wake part of S1 and segment 1, which limits the
in-rush from VIN. A VDD-good detector in the VIN domain forces every level
shifter off while VDD is below its trip point, and resets the logic. Section
5 gives the timing.

2. Pins
=======

The table below lists the pins of the macro, in the order of the
subcircuit ``hake_rail`` in ``spice/hake_rail.spice``.

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 68

   * - Pin
     - Direction
     - Domain
     - Description
   * - VIN
     - supply
     - VIN
     - Converter supply, 2.7 to 3.6 V. Feeds S1, the gate drivers, the
       level shifters and the VDD-good detector, with 100 pF of on-chip
       decoupling.
   * - VDD
     - supply
     - VDD
     - 1.2 V control rail for the controller, comparator and enable
       gating.
   * - VSS
     - supply
     - both
     - Ground of both domains.
   * - VOUT
     - output
     - VOUT
     - Regulated output, 1.2 V for loads of 0.1 to 2 mA, with 2 nF on
       chip. Discharged to VSS in power-down.
   * - CLK
     - input
     - VDD
     - 160 MHz clock. Must run for the release from power-down and during
       regulation.
   * - PD
     - input
     - VDD
     - Power-down, active high. Stops the clock, resets the control,
       opens every switch and discharges VOUT.
   * - VREF
     - input
     - analog
     - 0.9 V reference, loaded only by the on-chip filter (56 kohm and
       2.3 pF to VSS).

3. Operating conditions
=======================

The table below gives the conditions over which the limits of section 4
apply.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - VIN
     - 2.7
     - 3.3
     - 3.6
     - V
   * - VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 25
     - 125
     - C
   * - CLK frequency
     -
     - 160
     -
     - MHz
   * - VREF
     -
     - 0.9
     -
     - V
   * - Load current
     - 0.1
     -
     - 2
     - mA

Every row is simulated at the corners below, which pair the MOS corner with
the passive (res, cap and hbt) corner and the supply given. A row may name
its own VIN points or fewer corners, as section 4 states.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 24 18

   * - Corner
     - MOS
     - VDD
     - Temperature
     - Resistors and capacitors
     - VIN
   * - tt
     - tt
     - 1.2 V
     - 25 C
     - typical
     - 3.3 V
   * - ss_hot
     - ss
     - 1.08 V
     - 125 C
     - wcs
     - 2.7 V
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
     - 2.7 V
   * - ff_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs
     - 3.6 V

The crossings of these ranges (ss at -40 C with VIN at 3.6 V, ff at 125 C
with VIN at 2.7 V, and each MOS corner against the opposite passive corner)
were run on the block benches alone, outside CI. ``doc/design_notes.rst``
section 6 gives those runs.

4. Electrical characteristics
=============================

The figures below come from the runs in the following table. Every
full-circuit figure comes from transistor netlists in ngspice with the
controller in the loop through d_cosim and Verilator, with the drawn cells
(segmented switch, gate-driver unit, comparator) from their merged
extraction, capacitance only ("extracted core" below), and the other blocks
from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Run
     - What was run
   * - CI
     - The last whole CI run (``bash .ci/run`` on a clean clone of commit
       cd0fba1, 8 cores, 81 minutes of wall time, 604 CPU-minutes, second-order
       gear). Its table is in ``README.md``.
   * - WK
     - One wake-up run at tt, 3.3 V (section 5).
   * - LY
     - ``signoff run`` on the three layout configurations (section 8).
   * - PG
     - ``signoff sim`` of the phase_gen bench at the four corners and at
       -40 and 125 C with 1.08 and 1.32 V at each process, and of the cosim
       bench at the four corners, with the phase generator at transistor
       level.

The table below holds every row of ``signoff/hake_rail.limits.toml`` and
the project's rows of ``signoff/hake_rail.toml``, one line each. A row
whose runs stopped with "timestep too small" is unmet until it has a figure
at every point, and its best figure is given.

.. csv-table::
   :header: "Row", "Condition", "Limit", "Figures", "Status", "Run", "Source"
   :widths: 12, 22, 11, 27, 10, 6, 12

   "function_tt", "VOUT average, 3.3 V, 1 mA, tt", "1.152 to 1.248 V", "1.206 V", "met", "CI", "extracted core"
   "function", "VOUT average, 3.3 V, 1 mA, every corner", "1.152 to 1.248 V", "1.203 to 1.207 V at tt, ss_cold and ff_cold; ss_hot stopped", "unmet", "CI", "extracted core"
   "vout_avg_light", "VOUT average, 0.1 mA, 2.7 and 3.6 V", "1.152 to 1.248 V", "1.201 to 1.221 V at seven points; ss_cold, 2.7 V stopped", "unmet", "CI", "extracted core"
   "vout_avg_full", "VOUT average, 2 mA, 2.7 and 3.6 V", "1.152 to 1.248 V", "worst 1.130 V at ss_hot, 2.7 V; 1.174 to 1.207 V at five other points; ss_cold, 2.7 V stopped", "unmet", "CI", "extracted core"
   "vout_mismatch_light", "as vout_avg_light, 5 samples at tt", "1.152 to 1.248 V", "1.194 to 1.224 V in nine runs; sample 1 at 2.7 V stopped", "unmet", "CI", "extracted core"
   "vout_mismatch_full", "as vout_avg_full, 5 samples at tt", "1.152 to 1.248 V", "1.168 to 1.201 V in nine runs; sample 1 at 2.7 V stopped", "unmet", "CI", "extracted core"
   "ripple_light", "VOUT peak-to-peak, 0.1 mA", "at most 40 mV", "5.3 to 39.7 mV at seven points; ss_cold, 2.7 V stopped", "unmet", "CI", "extracted core"
   "ripple_full", "VOUT peak-to-peak, 2 mA", "at most 40 mV", "worst 102.9 mV at ss_hot, 3.6 V; 13.6 and 15.6 mV at tt and ss_hot, 2.7 V", "unmet", "CI", "extracted core"
   "efficiency", "3.3 V, 1 mA, VIN and VDD power", "at least 55 %", "56.1 to 59.3 % at tt, ss_cold and ff_cold; ss_hot stopped", "unmet", "CI", "extracted core"
   "wakeup_time", "release to VOUT within 4 %, 1 mA", "at most 10 us", "1.53 to 2.83 us at seven points; ss_cold, 2.7 V stopped later in its run", "unmet", "CI", "extracted core"
   "inrush_peak", "peak VIN current in the wake-up stage", "at most 25 mA", "12.6 to 24.2 mA at seven points; ss_cold, 2.7 V stopped later in its run", "unmet", "CI", "extracted core"
   "powerdown_current", "ff_cold, 125 C, 3.6 V", "at most 5 uA", "4.03 uA", "met", "CI", "extracted core"
   "noload_current", "enabled, no load, tt, 3.3 V, three whole refresh cycles", "at most 100 uA", "the run stopped at 5.65 us", "unmet", "CI", "extracted core"
   "comparator_offset", "mean and 3 sigma, 30 samples at tt", "-5 to 5 mV", "-14.88 to 15.30 mV, out of reach", "unmet", "CI", "extracted"
   "model_agreement", "model against transistors, 3.3 V, 1 mA", "at most 4 pts", "0.78 to 3.15 pts at tt, ss_cold and ff_cold; ss_hot stopped", "unmet", "CI", "model"
   "logic_bench", "self-checking controller bench", "0 failures", "0", "met", "CI", "RTL"
   "logic_reset", "unknown outputs after reset", "0", "0", "met", "CI", "RTL"
   "flow_setup_slack", "routed controller, slow corner, 5 % derate", "at least 0 ns", "1.418 ns", "met", "CI", "routed"
   "flow_hold_slack", "routed controller, fast corner, 5 % derate", "at least 0 ns", "0.115 ns", "met", "CI", "routed"
   "flow_violations", "routed controller, router and DRC", "0", "0", "met", "CI", "routed"
   "undershoot", "0.1 to 2 mA step, 100 ns edge (stretch)", "at most 50 mV", "29.8 to 71.7 mV; ss_cold, 2.7 V stopped", "stretch, missed", "CI", "extracted core"
   "efficiency_light", "model, 0.1 mA, 3.3 V (stretch)", "at least 50 %", "32.1 to 33.9 %", "stretch, missed", "CI", "model"
   "powerdown_discharge", "PD in a conducting phase to VOUT below 50 mV", "at most 5 us", "2.40 us at ff_cold, 125 C, 3.6 V", "met", "CI", "extracted core"
   "powerseq_overlap", "S1 and S3 gates on together, supply ramps", "0 ns", "worst 7.25 ns at ff_cold, best 0 ns at ss_cold", "unmet", "CI", "extracted core"
   "powerseq_current", "VIN and VDD current after the ramps", "at most 1000 uA", "worst 6.84 uA at ff_cold, best 5.46 uA", "met", "CI", "schematic"
   "powerseq_vout", "largest VOUT during the ramps", "at most 1.32 V", "worst 2.03 mV at ff_cold, best 0.63 mV", "met", "CI", "schematic"
   "threshold_light", "comparator trip at VOUT, 0.1 mA window, tt", "1.195 to 1.205 V", "1.2000 and 1.2005 V at 3.6 and 2.7 V", "met", "CI", "extracted core"
   "threshold_full", "comparator trip at VOUT, 2 mA window, tt, 3.6 V", "1.195 to 1.205 V", "1.2003 V", "met", "CI", "extracted core"
   "vout_avg_3v6_light", "VOUT average, 3.6 V, 0.1 mA", "1.152 to 1.248 V", "1.205 to 1.221 V", "met", "CI", "extracted core"
   "vout_avg_3v6_full", "VOUT average, 3.6 V, 2 mA", "1.152 to 1.248 V", "1.196 to 1.207 V", "met", "CI", "extracted core"
   "vout_mismatch_3v6_light", "as above, 5 samples", "1.152 to 1.248 V", "1.199 to 1.224 V", "met", "CI", "extracted core"
   "vout_mismatch_3v6_full", "as above, 5 samples", "1.152 to 1.248 V", "1.189 to 1.201 V", "met", "CI", "extracted core"
   "ripple_3v6_light", "VOUT peak-to-peak, 3.6 V, 0.1 mA", "at most 40 mV", "15.9 to 39.7 mV", "met", "CI", "extracted core"
   "comparator_decision", "CLK to OUT for +1 and -1 mV", "at most 1 ns", "worst 0.855 ns at ss_cold, best 0.297 ns", "met", "CI", "extracted"
   "comparator_power", "VDD current at 160 MHz, tt", "at most 50 uA", "81.4 uA", "unmet", "CI", "extracted"
   "level_shifter_delay", "both edges and outputs", "at most 1.5 ns", "worst 1.106 ns at ss_hot, 3.6 V, best 0.371 ns", "met", "CI", "schematic"
   "level_shifter_delay_mismatch", "5 samples at tt", "at most 1.5 ns", "worst 0.661 ns, best 0.590 ns", "met", "CI", "schematic"
   "level_shifter_static", "IN held high or low", "at most 100 nA", "worst 2.91 nA at ss_hot, best 0.107 nA", "met", "CI", "schematic"
   "command_path", "enable gate to 125 um segment", "at most 2 ns", "worst 1.896 ns at ss_hot, 2.7 V, best 0.703 ns", "met", "CI", "extracted core"
   "cosim_overlap", "phase-1 and phase-2 enables together", "0 ns", "0 ns at the four corners", "met", "CI", "schematic"
   "strobe_margin", "sampling edge less strobe and decision", "at least 0.4 ns", "0.635 to 2.133 ns, least at ss_hot", "met", "CI", "extracted"
   "strobe_delay", "segment gate edge to strobe", "at least 2 ns", "2.22 to 2.83 ns", "met", "CI", "extracted"
   "comparator_threshold", "trip at VOUT, comparator and divider alone, tt", "1.195 to 1.205 V", "1.1997 and 1.2011 V at one strobe a slot and one in four", "met", "CI", "extracted"
   "comparator_wrong_decisions", "decisions against an input above 2 mV, tt", "0", "0", "met", "CI", "extracted"
   "phase_window_overlap", "PH1 and PH2 of the phase generator beside the co-simulated controller together", "0 ns", "0 ns at the four corners", "met", "CI", "schematic"
   "phase_gen_overlap", "PH1 and PH2 of the phase generator together, gating load", "0 ns", "0 ns at the four corners", "met", "PG", "schematic"
   "phase_gen_states", "slots with wrong windows after two releases, 150 slots", "0", "0 at the four corners", "met", "PG", "schematic"
   "phase_gen_states_crossings", "as phase_gen_states at -40 and 125 C, 1.08 and 1.32 V, ss and ff", "0", "0 at all eight points, and at the same points of tt", "met", "PG", "schematic"
   "plate_loss", "model loss in the TOP and BOT parasitics, every phase conducting, tt", "at most 150 uW", "117.3 uW", "met", "CI", "model"

The point rows ending in ``_3v6_light`` and ``_3v6_full`` hold the
specification's limits at the 3.6 V end of the load range, so that a
regression there fails while a full row stays open. The efficiency takes
out the energy that COUT, CFLY and the VIN decoupling take up over the
twelve measured periods (``doc/design_notes.rst`` 1.10).

5. Power-down and wake-up timing
================================

PD is taken into the VDD domain without a synchroniser. Its rising edge
stops the clock at the pin through one static gate, clears the controller
and its two-flop release synchroniser at once, and through the
synchroniser's output the phase generator, and turns on the VOUT discharge (an 80 um hv NMOS with a 300 ohm rppd). Every
enable is gated by PH1 or PH2, so a switch that conducts when PD rises
opens within one gate delay of the reset.

After PD falls, the controller's synchroniser releases its reset at the
second rising clock edge. The same output releases the phase generator
within that slot, so the sequencer and the phase windows count from the
same edge. The
first 40 periods (2 us) form the wake-up window, in which phase 1 conducts
through the 20 um wake part of S1 with its ballast and through segment 1
alone, and phase 2 through the small parts of S3 and S4. The S1 small part
and segments 2 and 5 join after the window, and the large parts once the
rules of 1.2 allow them. The comparator decides every phase from the first
slot after release, so the phases stop once VOUT is above its threshold.

The table below gives the timing figures. The CI figures leave out the load-range run at ss_cold, 2.7 V, which stopped after its wake-up stage.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Figure
     - Limit
     - Run
   * - PD rising to VOUT below 50 mV, no load, ff_cold, 125 C, 3.6 V
     - 2.40 us
     - at most 5 us
     - CI
   * - PD falling to VOUT within 4 %, 1 mA load
     - 1.53 to 2.83 us
     - at most 10 us
     - CI
   * - the same at tt, 3.3 V
     - 2.14 us
     -
     - WK
   * - peak VIN pin current during wake-up
     - 12.6 to 24.2 mA
     - at most 25 mA
     - CI
   * - the same at tt, 3.3 V
     - 11.6 mA
     -
     - WK
   * - VIN and VDD current in power-down, ff_cold, 125 C, 3.6 V
     - 4.03 uA
     - at most 5 uA
     - CI

The figure below shows the wake-up run WK. It is one full-circuit run of
the former ``wakeup`` bench, since replaced by the load-range bench, on the
circuit before the phase generator and the late strobe, from the schematic
at tt, 3.3 V and 25 C, under a
1.2 kohm load (1 mA at 1.2 V), with VIN fed through the bond wire (1 nH,
0.5 ohm) from a 100 nF bypass. The deck was the bench's own with one
``write`` line added for the raw file, run by ``signoff sim`` from a scratch
configuration, and took 12.6 CPU-minutes. The run stops once VOUT passes
1.16 V, at 2.20 us. The red line marks the lower edge of the 4 % band
(1.152 V). VOUT rises to 1.00 V through the wake-up window, which ends near
2.06 us, and the in-rush peak of 11.6 mA comes at 2.09 us, when the small
part of S1 and segments 2 and 5 first join. The pin current goes negative
while the bond wire rings against the on-chip decoupling.
``doc/plots/wakeup_plot.py`` draws it from the raw file.

.. figure:: wakeup.png
   :width: 100 %

   PD, VOUT and VIN pin current at wake-up, run WK (schematic, tt, 3.3 V,
   1 mA)

The release needs VDD above the trip point of the VDD-good detector and a
running clock. While VDD is below the trip point, every level shifter is
held off and the logic is held in reset, whatever PD is. Over the corners
and the crossings of the ranges the rising trip lies between 0.74 and
1.03 V and the falling trip between 0.60 and 0.91 V
(``doc/design_notes.rst`` 6.2).

6. Controller power
===================

The controller is placed and routed in sg13g2_stdcell by the kit's stock
OpenROAD flow (``make flow-bench``, ``flow/``), with the slow and fast
corners and a 5 % derate. The table below gives the routed design's figures
from that bench. The power comes from the routed design's ``report_power``
at the typical corner (1.2 V, 25 C) at 160 MHz with the tool's default
switching activity, not from a simulated workload. It is not counted in the
efficiency row, which holds the transistor blocks alone.

The phase generator is a transistor block on VDD, so its power is in the
efficiency row. Its bench gives 6.7 uW at tt and 5.1 to 9.2 uW over the
corners and the crossings of 1.08 to 1.32 V and -40 to 125 C. In the full
circuit at tt, 3.3 V, 1 mA it draws 6.65 uW.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Quantity
     - Figure
     - Corner
   * - power at 160 MHz
     - 353.0 uW
     - typical, 1.2 V, 25 C
   * - worst setup slack, 5 % derate
     - 1.418 ns
     - slow, 1.08 V, 125 C
   * - worst hold slack, 5 % derate
     - 0.115 ns
     - fast, 1.32 V, -40 C
   * - router, antenna and DRC violations
     - 0
     -
   * - cells (fill excluded), cell area
     - 132, 2460 um2
     -

The flip-flops take 72 % of the power and the clock tree 27 %. At 1 mA the
controller's power is about 30 % of the output power, so clock gating
of the idle flops is the first remedy for light-load efficiency.

7. Efficiency and ripple curves
===============================

The curves below come from ``make sweep``: the model's efficiency and
ripple from 10 uA to 2 mA at 2.7, 3.3 and 3.6 V, with ss_cold, tt and
ss_hot standing for -40, 25 and 125 C, and two full-circuit regulation runs
at tt, 3.3 V (0.1 and 2 mA) for comparison. ``doc/sweep.csv`` holds the
numbers and names its runs; ``doc/design_notes.rst`` 7.4 and 7.5 compare
the model with the transistors.

.. figure:: sweep.png

   Efficiency and ripple against load, model (lines) and schematic
   full-circuit runs (circles), from ``make sweep``

8. Layout of the drawn core
===========================

Four cells are drawn by ``layout/hake_core.tcl`` in Magic with its own
SG13G2 device generators and the kit's ``sg13g2_nor2_1``, placed and wired
in Tcl. ``make layout`` writes ``build/layout/CELL.gds``, and
``layout/extblock.py`` adds the EXTBlock and pSD layers that Magic leaves
out over rppd. The switches and the driver are rows of multi-finger devices
with their stripes strapped on Metal3. Metal4 and Metal5 run over the
segmented switch's BOT and VOUT straps, VOUT leaves through a leg as wide as
its strap, and the driver's supplies come in on 0.6 um straps with via
arrays. ``seg_stage`` holds the segmented switch with its three gate-driver
units beside it and the gate nets drawn. The comparator is one row mirrored
about its latch, with the NOR latch above a channel of Metal3 tracks,
inside a closed p+ guard ring with its own return to VSS, and its input
fingers run INP INN INN INP on one side and mirrored on the other. The
power stage, the divider, the phase generator, the power-down block, the
level shifters and the controller are not drawn yet.

Each drawn cell has its own analog configuration
(``signoff/CELL_layout.toml``), which runs DRC in the kit's KLayout deck,
LVS, capacitance-only extraction and one row on the extracted netlist at
tt, ss_hot and ff_cold. The table below gives their figures from the
extracted layouts (run LY).

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Cell
     - Area
     - Row on the extracted netlist
   * - seg_switch
     - 604 um2
     - BOT to VOUT, all segments on, 2.7 V, 2 mA, straps included: 15.06
       ohm at ff_cold, 23.16 ohm at tt, 39.53 ohm at ss_hot (at most 40 ohm)
   * - gate_driver
     - 422 um2
     - edge into the 125 um segment: 0.25 to 0.38 ns (at most 1 ns)
   * - seg_stage
     - 2613 um2
     - gate edge of the three segments: 0.253 to 0.390 ns (at most 1 ns)
   * - comparator
     - 1992 um2
     - decision for 1 mV: 0.558 ns at tt, 0.913 ns at ss_hot, 0.370 ns at
       ff_cold (at most 1 ns)

Every full-circuit bench simulates the drawn cells from their merged
extraction (``layout/merge_extracted.py``: the fingers of each device
joined in the schematic's orientation, with the extracted wiring
capacitance). Capacitance-only extraction gives wires no resistance, so the
resistance of the switch's BOT and VOUT straps is computed from the GDS
(``layout/strap_resistance.py``: 0.34 and 0.37 ohm at 25 C) and placed in
series in the merged netlist with the temperature coefficient of the kit's
metal. The picture below is drawn by ``layout/snapshot.py`` from the GDS.

.. figure:: core_layout.png
   :width: 100 %

   Drawn core cells with their names and a scale bar (layout)
