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
as the load rises.

Each phase starts on its small parts. The large parts of S1, S3 and S4
join from slot 2, and only in continuous conduction, when the two phases
before both ran to their last slot. After a release they stay out until
VOUT has crossed the threshold once, or until the small parts alone have
run 24 phases to their last slot after the wake-up window. The small phases
hold the flying capacitor near VOUT, so where the large parts first join,
phase 1 lifts the capacitor's plates by VIN less about VOUT. That step goes
through the 40 ohm ballast of S1's small part in slot 1, and the VIN pin
current peaks in slot 2, where S1's large part and segment 2 join
(section 5).

The comparator is strobed only in the non-overlap slots and in those slots
of a conducting phase whose decision the controller uses. The strobe
enable gates the clock ahead of the strobe delay cells, so that they switch
only in strobed slots, and a latch passes the decision to the controller
only while the comparator evaluates.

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
       28fe55a, 8 cores, 67 minutes of wall time, 478 CPU-minutes,
       second-order gear, one job a core). It ended with SIGNOFF OPEN:
       every row that failed stands in ``signoff/pending``.
   * - LY
     - ``signoff run`` on the four layout configurations, in that CI run
       (section 8).

Cycle-averaged VOUT is the mean of VOUT over the whole switching periods of
the measured window (12 periods, or 16 at 2 mA), and the average of a single
period can leave the 4 % band at 3.6 V and 1 mA.

The table below is the row table that ``signoff run
signoff/hake_rail.toml`` wrote in that run (``spec/table.md``), converted by
``doc/plots/spec_table.py``; it holds every row of
``signoff/hake_rail.limits.toml`` and the project's rows. "Not measured"
means that at least one run of the row stopped with "timestep too small"
or, for the trip point in the 0.1 mA window, that the window at tt, 3.6 V
held too few decisions below the trip point for an estimate;
``signoff/pending`` gives the figures of its other points. "Schematic" in
the status column covers the drawn cells too, which every full-circuit
bench simulates from their merged extraction.

.. spec-table begin

.. csv-table:: Rows of the run CI (commit 28fe55a) (generated by doc/plots/spec_table.py)
   :header: "Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"

   "cycle-averaged VOUT at 3.3 V and 1 mA, typical corner alone","at least 1.152, at most 1.248","1.1992","V","tt iload=0.001 vin=3.3","1.1992","1.1992","met on the schematic"
   "cycle-averaged VOUT at 3.3 V and 1 mA, every corner","at least 1.152, at most 1.248","1.2091","V","ff_cold iload=0.001 vin=3.3","1.1978","1.2091","met on the schematic"
   "cycle-averaged VOUT at 0.1 mA, VIN 2.7 to 3.6 V","at least 1.152, at most 1.248","","V","","","","not measured"
   "cycle-averaged VOUT at 2 mA, VIN 2.7 to 3.6 V","at least 1.152, at most 1.248","","V","","","","not measured"
   "cycle-averaged VOUT under mismatch at 0.1 mA, VIN 2.7 to 3.6 V","at least 1.152, at most 1.248","","V","","","","not measured"
   "cycle-averaged VOUT under mismatch at 2 mA, VIN 2.7 to 3.6 V","at least 1.152, at most 1.248","","V","","","","not measured"
   "VOUT ripple peak-to-peak at 0.1 mA, VIN 2.7 to 3.6 V","at most 40","","mV","","","","not measured"
   "VOUT ripple peak-to-peak at 2 mA, VIN 2.7 to 3.6 V","at most 40","","mV","","","","not measured"
   "efficiency at 3.3 V and 1 mA, VIN and control-rail power of the transistor blocks","at least 55","55.935","%","ss_hot iload=0.001 vin=3.3","55.935","57.873","met on the schematic"
   "power-down release to VOUT within 4 % under a 1 mA load","at most 10","","us","","","","not measured"
   "peak VIN current during wake-up","at most 25","","mA","","","","not measured"
   "power-down current of the transistor blocks, VIN plus control rail","at most 5","3.862","uA","ff_cold temp=125 vin=3.6","3.862","3.862","met on the schematic"
   "enabled no-load current of the transistor blocks, VIN plus control rail","at most 100","55.208","uA","tt vin=3.3","55.208","55.208","met on the schematic"
   "untrimmed comparator input offset, mean plus and minus 3 sigma","at least -5, at most 5","12.21","mV","tt, 3sigma of 30 samples","-11.51","12.21","missed on the schematic"
   "model against transistors, efficiency at 3.3 V and 1 mA","at most 4","1.8647","pts","tt vin=3.3","0.35048","1.8647","met on the schematic"
   "self-checking controller bench, failed checks","at most 0","0","count","tt","0","0","met"
   "controller outputs unknown after reset in Icarus","at most 0","0","count","tt","0","0","met"
   "routed controller, worst setup slack at the slow corner with 5 % derate","at least 0","1.422","ns","tt","1.422","1.422","met"
   "routed controller, worst hold slack at the fast corner with 5 % derate","at least 0","0.118","ns","tt","0.118","0.118","met"
   "routed controller, router and DRC violations","at most 0","0","count","tt","0","0","met"
   "VOUT undershoot for a 0.1 to 2 mA step with a 100 ns edge","at most 50","","mV","","","","not measured (stretch)"
   "model efficiency at 0.1 mA and 3.3 V","at least 50","32.492","%","ss_cold vin=3.3","32.492","38.752","missed on the schematic (stretch)"
   "peak VIN current during wake-up at 3.5 V, load 1 mA x tanh(VOUT / 0.3 V)","at most 25","12.315","mA","ss_hot vin=3.5","12.315","12.315","met on the schematic"
   "CLK rise to OUT for +1 mV and -1 mV, the slower of the two","at most 1","0.8466","ns","ss_cold","0.3006","0.8466","met on the schematic"
   "average VDD current at 160 MHz, OUT toggling every cycle","at most 50","83.969","uA","tt","83.969","83.969","missed on the schematic"
   "sampling CLKG edge less strobe and decision at the latch output, +1 and -1 mV","at least 0.4","0.7209","ns","ss_hot","0.7209","2.157","met on the schematic"
   "segment gate edge to strobe, the shorter of its on and off slots","at least 2","2.1206","ns","ss_hot","2.1206","2.806","met on the schematic"
   "segment gate edge to strobe at VIN 2.7 and 3.6 V","at least 2","2.1206","ns","ss_hot vin=2.7","2.1206","2.806","met on the schematic"
   "trip point at VOUT through the divider, strobes in every slot and in one of four","at least 1.195, at most 1.205","1.201","V","tt every=4","1.1997","1.201","met on the schematic"
   "decisions against an input above 2 mV, strobes in every slot and in one of four","at most 0","0","count","tt every=1","0","0","met on the schematic"
   "level shifter delay, larger of both edges and both outputs","at most 1.5","1.1071","ns","ss_hot vin=3.6","0.37147","1.1071","met on the schematic"
   "level shifter delay under mismatch; the latch must flip in every sample","at most 1.5","0.66229","ns","tt vin=2.7 sample 1","0.59088","0.66229","met on the schematic"
   "level shifter VIN plus VDD current with IN held high or low","at most 100","2.9114","nA","ss_hot","0.10708","2.9114","met on the schematic"
   "CLK edge at the enable gate to the 125 um segment switch on or off","at most 2","1.8985","ns","ss_hot vin=2.7","0.70464","1.8985","met on the schematic"
   "phase-1 and phase-2 enables of the co-simulated controller high together","at most 0","0","ns","tt","0","0","met on the schematic"
   "PH1 and PH2 phase windows from the phase generator beside the co-simulated controller high together","at most 0","0","ns","tt","0","0","met on the schematic"
   "PH1 and PH2 of the phase generator high together, under the enable gating","at most 0","0","ns","tt","0","0","met on the schematic"
   "slots whose PH1 and PH2 differ from the slot count after reset, two releases, 150 slots","at most 0","0","count","tt","0","0","met on the schematic"
   "wrong slots as above at the crossings of supply and temperature","at most 0","0","count","ss_cold temp=-40 vdd=1.08","0","0","met on the schematic"
   "PD asserted inside a conducting phase to VOUT below 50 mV, no load","at most 5","3.4914","us","ss_hot vin=3.6","1.7476","3.4914","met on the schematic"
   "S1 and S3 gates on together while VIN and VDD ramp in either order, PD high or low","at most 0","6.8498","ns","ff_cold","0","6.8498","missed on the schematic"
   "largest VIN plus VDD current once both supplies have ramped, CLK held low","at most 1000","6.7074","uA","ff_cold","5.7187","6.7074","met on the schematic"
   "largest VOUT while VIN and VDD ramp in either order, PD high or low","at most 1.32","0.0020324","V","ff_cold","0.0006311","0.0020324","met on the schematic"
   "mean comparator trip point at VOUT in the 0.1 mA window","at least 1.195, at most 1.205","","V","","","","not measured"
   "mean comparator trip point at VOUT in the 2 mA window","at least 1.195, at most 1.205","1.2004","V","tt vin=3.6","1.2004","1.2004","met on the schematic"
   "largest gate-to-source or gate-to-drain voltage of the hv switches, 0.1 mA window","at most 3.3","","V","","","","not measured"
   "largest gate-to-source or gate-to-drain voltage of the hv switches, 2 mA window","at most 3.3","","V","","","","not measured"
   "cycle-averaged VOUT at 3.6 V and 0.1 mA","at least 1.152, at most 1.248","","V","","","","not measured"
   "cycle-averaged VOUT at 3.6 V and 2 mA","at least 1.152, at most 1.248","","V","","","","not measured"
   "cycle-averaged VOUT under mismatch at 3.6 V and 0.1 mA","at least 1.152, at most 1.248","1.2183","V","tt vin=3.6 sample 5","1.2022","1.2183","met on the schematic"
   "cycle-averaged VOUT under mismatch at 3.6 V and 2 mA","at least 1.152, at most 1.248","1.2095","V","tt vin=3.6 sample 5","1.1919","1.2095","met on the schematic"
   "VOUT ripple peak-to-peak at 3.6 V and 0.1 mA","at most 40","","mV","","","","not measured"
   "model loss in the TOP and BOT parasitics at 3.3 V, 20 MHz, every phase conducting","at most 150","117.66","uW","tt vin=3.3","117.66","117.66","met on the schematic"

.. spec-table end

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

The table below gives the timing figures from the CI run. The wake-up
figures come from the load-range runs at the four corners, 2.7 and 3.6 V,
and from the wakeup run at ss_hot, 3.5 V (``benches/wakeup.sp``: the same
release, source and load, run to 2.9 us); the mismatch samples start near
the operating point and have none. The run at ss_cold, 3.6 V stopped at
2.56 us, inside the 1 mA stage that ends at 3.2 us, and the run at
ss_cold, 2.7 V at 5.24 us, in the 2 mA window; the sign-off takes no
figure from either, and their logs give wake-up times of 2.17 and 2.75 us
and, at 2.7 V, an in-rush peak of 21.2 mA. The load-range bench loads VOUT
with 1 mA x tanh(VOUT / 0.3 V), which is 1 mA once VOUT is in its band and
less while VOUT is low, and the wake-up figures hold for this load. Where
the large parts join before VOUT has first crossed the threshold, the
in-rush peak depends on how far VOUT has risen by then, and so on what the
load draws on the way up. A load that draws its full 1 mA from low VOUT
(1 mA x tanh(VOUT / 0.01 V)) gave 19.6 mA at ss_hot, 2.7 V in a run of
the wakeup deck with ``signoff sim`` outside CI; other points were not run
with that load.

Inside the supply range the peak is highest near the supply where VOUT
first crosses the threshold before the 24-phase count ends: below it the
count lets the large parts in with VOUT just under the threshold, and
just above it, at ff_cold, the small parts cannot carry 1 mA and the large
parts join after the crossing. ``signoff sim`` of the wakeup bench (to
3.2 us after release) outside CI, with the present controller, gave
19.64 to 20.99 mA at ff_cold, 2.80 to 2.86 V, and 13.23 and 11.35 mA at
2.88 and 2.90 V; 21.33 mA at ss_hot, 3.34 V, and 12.65 and 11.86 mA at
3.36 and 3.38 V; 19.74 to 20.67 mA at ss_cold, 2.96 to 3.06 V, and 13.99
and 14.07 mA at 3.08 and 3.10 V; 19.04 to 19.71 mA at tt, 2.91 to 2.99 V,
and 12.62 to 12.72 mA at 3.02 to 3.06 V. No run of the present circuit
exceeded 25 mA. The run at ss_hot, 3.30 V stopped at 3.049 us, after the
count's join, with 21.02 mA to the stop (``doc/design_notes.rst`` 1.15).
The load-range figures and the 3.5 V row in the table below come from the
CI of 28fe55a, before phase 1 took S1's large part from slot 2; ``signoff sim`` of the
present circuit gave 17.2, 17.8 and 18.3 mA at tt, ss_hot and ff_cold,
2.7 V, and the figures of that CI at 3.6 V.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Figure
     - Limit
     - Run
   * - PD rising inside a conducting phase to VOUT below 50 mV, no load, 3.6 V
     - 1.75 us at ff_cold to 3.49 us at ss_hot
     - at most 5 us
     - CI
   * - PD falling to VOUT within 4 %, load 1 mA x tanh(VOUT / 0.3 V),
       2.7 and 3.6 V
     - 1.53 to 2.98 us, ss_cold stopped
     - at most 10 us
     - CI
   * - peak VIN pin current during wake-up, load 1 mA x tanh(VOUT / 0.3 V),
       2.7 and 3.6 V
     - 12.7 to 23.6 mA, ss_cold stopped
     - at most 25 mA
     - CI
   * - as above, ss_hot, 3.5 V
     - 12.3 mA
     - at most 25 mA
     - CI
   * - as above, ff_cold, 2.86 V
     - 20.99 mA
     - at most 25 mA
     - ``signoff sim``
   * - VIN and VDD current in power-down, ff_cold, 125 C, 3.6 V
     - 3.86 uA
     - at most 5 uA
     - CI

The figure below shows the load-range run of the CI of 28fe55a, before
phase 1 took S1's large part from slot 2, at tt, 2.7 V: release
50 ns in under the bench's load of 1 mA x tanh(VOUT / 0.3 V), the 0.1 mA
stage from 3.2 us and the step to 2 mA at 4.0 us, with VIN fed through the
bond wire (1 nH, 0.5 ohm) from a 100 nF bypass. VOUT enters the 4 % band
(red line, 1.152 V) 2.73 us after release. The in-rush peak of 21.7 mA
comes at 2.67 us, in the first slot of the first phase with S1's large
part, which the 24-phase count lets in with VOUT at 1.01 V.
``doc/plots/wakeup_plot.py`` draws it from the run's raw file.

.. figure:: wakeup.png
   :width: 100 %

   PD, VOUT and VIN pin current in the load-range run, CI of 28fe55a
   (extracted core, tt, 2.7 V)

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
     - 352.9 uW
     - typical, 1.2 V, 25 C
   * - worst setup slack, 5 % derate
     - 1.422 ns
     - slow, 1.08 V, 125 C
   * - worst hold slack, 5 % derate
     - 0.118 ns
     - fast, 1.32 V, -40 C
   * - router, antenna and DRC violations
     - 0
     -
   * - cells (fill excluded), cell area
     - 131, 2453 um2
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
numbers and names its runs, which were made on the circuit before the phase generator, the late strobe and the drawn seg_stage, and with the model before phase 1 took S1's large part from slot 2; the sweep was not rerun on the present circuit; ``doc/design_notes.rst`` 7.4 and 7.5 compare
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
