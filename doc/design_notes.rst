=====================================
hake-rail design notes
=====================================

Each note records a design failure met while building the macro, its cause
and its fix. Figures are from schematic simulations in ngspice unless a note
says otherwise.

1. Power stage and control
==========================

1.1 S3 closing before S4
------------------------
At the start of phase 2 both TOP and BOT float. If S3 closes first, TOP is
pulled to VOUT and BOT follows it to about 2 VOUT - VIN, below ground, which
forward-biases the drain junctions on BOT. The S3 enables are therefore
gated with a delayed PH2. A ``sg13g2_dlygate4sd1_1`` gave only 0.13 ns of
lead at tt, so the slower ``sg13g2_dlygate4sd3_1`` (0.37 ns at tt, 0.46 ns
at ss_cold) is used.

1.2 VDD-good trip point too low
-------------------------------
The first detector, a 1 um by 1 um hv NMOS against a 0.3 um by 40 um hv
PMOS, tripped at 0.61 to 0.75 V, well below the intended 0.9 V. A weaker
0.3 um by 4 um NMOS and a 60 um PMOS move the rising trip point to 0.82 to
0.95 V over the corners, with 120 to 140 mV of hysteresis and 0.2 to 0.8 uA
from VIN.

1.3 In-rush when the wake-up window ends
----------------------------------------
The first wake-up run at tt, 3.3 V drew 40.6 mA at the VIN pin, 50 ns after
the 40 wake-up periods ended. The wake-up phases run to slot 3, so they had
set the heavy flag, and every large part joined at once while the flying
capacitor was still far from its working charge. Wake-up phases now leave
the heavy flag alone, which brought the peak to 30.1 mA, and a 40 ohm rppd
ballast in series with the small part of S1 limits the first phase after
the window.

1.4 Slow VOUT discharge
-----------------------
With a 10 um discharge NMOS whose gate sees only VDD, the 2 nF output had
not fallen to 50 mV 5 us after PD rose (tt, 125 C). A 40 um device leaves
the 300 ohm rppd in control: VOUT falls below 50 mV 2.4 us after PD at
ff_cold, 125 C, 3.6 V.

1.5 True single-phase clock flops
---------------------------------
Flops of nine to fifteen devices were tried in the phase generator and the
release synchroniser to shorten the full-circuit runs. The second
synchroniser flop took the first one's new output on the same edge, a hold
race of this flop style, and released reset one slot early. A reset in the
last stage also captured on its own release. The kit's ``sg13g2_dfrbp_1``
is used in both places.

1.6 VDD-good detector during the VIN ramp
-----------------------------------------
The power-sequencing bench at ss_cold, with VIN ramped from 0 to 2.7 V in
1 us and VDD held at 0, shows GOOD following VIN and OFF at 0 V from
VIN = 0.8 V to about 1.75 V, so the level shifters are not forced off for
about 350 ns of the ramp. The 0.3 um by 60 um PMOS cannot lift DET while
VIN is below its threshold, and DET then sits 0.27 to 0.53 V below ground
until the PMOS takes over; the GOOD inverter, 120 times stronger, follows
VIN at once. The level shifters happened to settle with OUTB high, so no
switch turned on (S1 gates at VIN, S3 and segment gates at 0 V). Not fixed.
A detector output that defaults to "bad" while VIN is low (for example a
capacitor from DET to VIN or a pull-up on DET that is not gated by the
PMOS threshold) is the candidate.

1.7 Reset undefined below 0.9 V VDD at ss_cold
----------------------------------------------
BAD, the VDD-domain copy of the detector, is an hv inverter, and at ss_cold
its PMOS (threshold near 0.77 V) cannot pull BAD to VDD while VDD is below
about 0.9 V. With PD low, RSTB_A and RST_N then sit near 0.3 V while VDD
passes 0.6 to 0.75 V, and the synchroniser flops resolve from mid-rail. In
both orders with PD low the transient stopped there with "timestep too
small" (VDD 0.66 and 0.74 V). The level shifters stay forced off by OFF in
the VIN-first order, and the clock is stopped, so no switch moved. Gear with
``reltol=1e-4`` and a 1 ns step runs through (section 4.5). Not fixed.

1.8 S1 and S3 gates at low VIN
------------------------------
At ff_cold, with VDD up first and VIN ramped from 0 to 3.6 V in 1 us, the
S1 gates fall 0.40 to 0.43 V below VIN while the S3 gates follow VIN, for
8.8 ns with PD high and 8.6 ns with PD low, at VIN = 0.78 to 0.81 V. The
gate-driver chains are not defined below about 0.8 V of VIN, and the
VDD-good detector, which only watches VDD, cannot hold them. No charge
moved: TOP stayed below 0.28 V and VOUT below 2 mV, and the VIN pin
current peaked at 0.56 mA as the chains resolved. The ``powerseq_overlap``
row misses at ff_cold. Not fixed. A VIN-domain power-on hold of the drivers,
or keepers that hold each S1 gate at VIN and each S3 gate at VOUT, is the
candidate.

2. Level shifter and gate driver
================================

2.1 Plain PMOS latch too slow
-----------------------------
An hv NMOS at L 0.6 um gives only 15 to 24 uA/um at 1.08 V of gate drive,
so a plain weak-PMOS latch raised OUT in 0.66 ns and the command path took
2.39 ns at ss_hot. Each side of the latch now has a series limiter PMOS
gated by that side's VDD-domain input, and the OUT side is twice as strong
as the OUTB side.

2.2 Wide single-finger hv NMOS
------------------------------
A wide single finger gives about 35 % less current than 2 um fingers at
ss_cold (121 against 193 uA for 8 um), which left a pull-down margin of only
1.02. Every hv NMOS in these blocks uses 2 um fingers.

2.3 Set NMOS driven from IN
---------------------------
The 40 fF gate of the set NMOS slowed the edge of the ``sg13g2_and2_1`` that
drives IN, and the command path grew from 1.86 to 2.01 ns. Two small lv
inverters now buffer the set side and one the reset side.

2.4 Final stage too fast in normal use
--------------------------------------
The final stage is sized for S3, where its source sits at VOUT and it has
only 1.5 V of drive. In normal use the same devices gave 0.16 to 0.19 ns
edges at ff_cold, which raises the in-rush of gate charge. A 350 ohm rppd in
series brings the edge to 0.30 to 0.39 ns.

2.5 Turn-off slower than turn-on
--------------------------------
Skewing the chain towards the turn-on edge made turn-off 3.2 ns at ss_hot.
The PMOS of stages 1 and 3 were rebalanced.

2.6 Five driver units on one level shifter
------------------------------------------
With five units on OUTB the first cut took 2.8 ns at ss_hot. The driver
input was cut to 5 fF and the OUTB side resized. The large parts of S1, S3
and S4 now use ``gate_driver_large``, one cell of four units' width, which
loads the level shifter as four units do.

2.7 Comparator offset at a 0.9 V input common mode
--------------------------------------------------
With both inputs at 0.9 V and VDD at 1.08 to 1.2 V, the input pair leaves
saturation before the latch regenerates, so the offset of the latch NMOS
pair reaches the input almost undivided (a 10 mV shift on one latch device
moves the trip point by 9 mV). Thirty samples at tt give a 3-sigma band of
-15.3 to +14.1 mV against 5 mV, and larger latch devices push the ss_cold
decision past 1 ns. In a scratch run with both inputs at 0.6 V the spread
fell to 2.55 mV sigma and the current to 40 uA. Not fixed.

2.8 Comparator current
----------------------
The input pair's channel charge, about 110 fC per strobe, is restored from
VDD on every reset: 61 uA at tt against the 50 uA row. Not fixed.

2.9 SR latch hysteresis
-----------------------
A NAND SR latch fed straight from the StrongARM nodes gave over 1 mV of
hysteresis at ss_cold and a wrong decision at -1.2 mV, because a NAND
input's capacitance depends on the state it holds. Identical strong-NMOS
inverters now drive a NOR latch.

2.10 Comparator reset and decision at ss_cold
---------------------------------------------
0.3 um reset PMOS did not restore the latch nodes within the 3.1 ns low
half at ss_cold, and both latch pairs regenerated near threshold (1.08 ns).
0.5 um reset devices and a 4 um by 0.13 um PMOS pair give 0.89 ns. The
speed bench reports 87.8 ns at ff_cold in the whole CI run, a decision
found whole cycles late; this is not explained yet.

2.11 Divider step
-----------------
The comparator input (about 70 fF in the reset half) left the VFB step 3 %
short 1 ns after a VOUT step. The bottom capacitor is 533 fF instead of
603 fF, so the top capacitor is three times the bottom capacitor plus the
comparator input, and the reference filter matches the new total.

3. Controller and co-simulation
===============================

3.1 $ROOT in a cell schematic
-----------------------------
The d_cosim model could not load ``$ROOT/build/...`` because the sign-off
tool substitutes ``$ROOT`` only in decks and the files they include, not in
a listed cell's schematic. ``controller_cosim`` is therefore included by the
benches and is not a listed cell.

3.2 vlnggen output name
-----------------------
vlnggen names its output after the first argument that ends in ``.v``; with
``.sv`` sources alone it wrote a hidden file named ``.so``. The build copies
the sources into a fresh folder with the wrapper named ``controller_cosim.v``.

3.3 Runt on a joining segment
-----------------------------
When hold-off ends phase 1 on the same edge at which segment 2 or 5 joins,
that enable can show a runt as short as the skew between two flops. It stays
inside phase 1 and is filtered by the level shifter; it is not removed.

4. Simulation time
==================

4.1 Maximum time step
---------------------
``tran 20p`` caps the time step at 20 ps, and a 5 us regulation run had not
finished after 27 CPU-minutes. The benches give a 1 ns print step, so the
step is set by the truncation error alone.

4.2 Floating stack nodes at -40 C
--------------------------------
At ss_cold the operating point failed on the internal nodes of stacks whose
devices are all off, which have almost no conductance to any rail at -40 C.
The configuration adds ``rshunt=1e12``, 1 Tohm from every node to ground.

4.3 XSPICE and the truncation tolerance
---------------------------------------
ngspice lowers ``trtol`` to 1 whenever XSPICE devices are present, which
doubled the time points of the full circuit. The configuration sets
``xtrtol=7`` and trapezoidal integration: 100 ns of the full circuit then
takes about 920 time points instead of 2650.

4.4 Trapezoidal integration stops
---------------------------------
With ``method=trap`` several full-circuit runs stop with "timestep too
small" with no node named, most between 0.5 and 1 us (for example tt,
2.7 V, 0.1 mA at 0.48 us; ff_cold and ss_cold at 3.3 V, 1 mA near 0.95 us)
and one mismatch sample at 3.0 us. Their
rows are reported as not measured. In a scratch copy of the tt, 2.7 V,
0.1 mA run, both ``method=trap xmu=0.4`` (damped trapezoidal rule) and
``method=gear`` passed the failing point and reached 0.7 us. Neither has
been run over the whole configuration yet, so the configuration still uses
the plain trapezoidal rule.

4.5 Power-sequencing runs
-------------------------
The power-sequencing bench stops the clock and ramps the supplies, so
nothing switches and the trapezoidal rule's usual cost does not apply. At
ss_cold both integration rules stopped at the detector flip and at the
synchroniser flops (notes 1.6 and 1.7) with a 10 ns step, so the bench sets
``method=gear reltol=1e-4`` and a 1 ns step. The clock pulse source is
altered to a period of 2 s rather than to zero amplitude, because a pulse
source keeps its breakpoints at every edge whatever its amplitude (10466
time points in one 2.6 us sequence).

The table below gives the worst of the four sequences at each corner run.
The rows hold ss_cold and ff_cold; tt and ss_hot were run once for
comparison.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner, VIN
     - S1 and S3 overlap (ns)
     - Current after the ramps (uA)
     - Largest VOUT (mV)
     - CPU (s)
   * - ss_cold, 2.7 V
     - 0
     - 5.45
     - 0.61
     - 271
   * - ff_cold, 3.6 V
     - 8.84
     - 6.74
     - 2.02
     - 205
   * - tt, 3.3 V
     - 0
     - 6.53
     - 1.78
     - 192
   * - ss_hot, 2.7 V
     - 0
     - 5.24
     - 1.64
     - 188

4.6 No-load refresh interval
----------------------------
The first no-load bench averaged over 2.52 to 3.02 us, a window that held no
conducting phase, so VIN's share was not counted. The bench now finds the
conducting phases (segment 1 or the small S4 part above VIN/2), takes a
refresh to start with a conducting phase after at least 1 us without one,
and averages VIN and VDD current from the first refresh start after the
wake-up window to the fourth, over three whole cycles.

At tt, 3.3 V, with no load but the divider, VOUT falls by 2.0 mV/us between
refreshes and a refresh starts when VOUT reaches about 1.2013 V. In a 24 us
run started from VOUT = 1.19 V, the first phases lifted VOUT to 1.213 V,
and the refreshes after the wake-up window started at 6.44 and 8.81 us,
lifting VOUT by 4.1 and 11.9 mV. Refreshes therefore lie 2.4 to 6 us apart,
and three whole cycles need a run of about 20 us. The full circuit runs at
4.2 to 5.2 CPU-minutes per simulated microsecond on this machine, so one
no-load run costs 100 to 125 CPU-minutes, more than CI can give one bench.
A start closer to the idle state (VOUT just above the threshold, CFLY at its
idle charge) would save a few microseconds and has not been tried.

That run stopped with "timestep too small" at 14.22 us (trapezoidal rule,
note 4.4), with VOUT at 1.2022 V and no switch moving, after 75
CPU-minutes, so the bench has not yet given its figure. Over the one whole
cycle that it holds (6.44 to 8.81 us) the current was 108.8 uA, 7.0 uA from
VIN and 101.7 uA from VDD, against the 100 uA row.

5. Crossings
============

The level-shifter and command-path benches were run once outside CI at the
crossings of the specification's ranges. Each run is a ``run.sp`` that
``signoff sim`` wrote for a configured corner, with its ``.lib`` and
``.temp`` lines edited by hand and rerun in ngspice with
``SPICE_USERINIT_DIR`` set to that build's ``spice/`` folder. The slow, cold
and high-supply crossing is the configured ss_cold corner at 3.6 V. The
table below gives the figures, all from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Crossing
     - Level shifter delay (ns)
     - Static current (nA)
     - Command path (ns)
   * - ss, -40 C, VDD 1.08 V, VIN 3.6 V, res and cap wcs
     - 0.831
     - 0.133
     - 1.319
   * - ff, 125 C, VDD 1.32 V, VIN 2.7 V, res and cap bcs
     - 0.609
     - 95.0
     - 1.319
   * - ff, 125 C, VDD 1.32 V, VIN 3.6 V, res and cap bcs
     - 0.522
     - 95.3
     - 1.040
   * - ss, 125 C, VDD 1.08 V, VIN 2.7 V, res and cap bcs
     - 1.043
     - 2.91
     - 1.882
   * - ss, 125 C, VDD 1.08 V, VIN 3.6 V, res and cap bcs
     - 1.089
     - 2.97
     - 1.769
   * - ss, -40 C, VDD 1.08 V, VIN 2.7 V, res and cap bcs
     - 0.805
     - 0.107
     - 1.424
   * - ss, -40 C, VDD 1.08 V, VIN 3.6 V, res and cap bcs
     - 0.831
     - 0.133
     - 1.312
   * - ff, -40 C, VDD 1.32 V, VIN 2.7 V, res and cap wcs
     - 0.434
     - 0.906
     - 0.946
   * - ff, -40 C, VDD 1.32 V, VIN 3.6 V, res and cap wcs
     - 0.366
     - 0.939
     - 0.727

Every crossing meets the rows (1.5 ns, 100 nA, 2 ns). The static current at
ff and 125 C, 95 nA for one level shifter, is the closest, and ten level
shifters take about 1 uA of the 5 uA power-down row. The level shifter has
no passives, so its figures do not move with res and cap. Each run took 3
to 6 CPU-seconds. The other blocks' benches were not run at the crossings.
