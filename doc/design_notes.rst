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

At ss_hot the same device took 5.20 us (full circuit, outside CI), because
its gate sees only the slow corner's 1.08 V VDD and the thick-oxide channel,
not the rppd, sets the current there. The 2 nF output alone behind the
device and the rppd at ss, 125 C took 4.72 us to 50 mV at 40 um and 2.67 us
at 80 um, with a peak of 3.8 mA at ff_cold instead of 3.2 mA. The device is
now 80 um, and powerdown_discharge is judged at every corner at 3.6 V.

The power-down bench first started from VOUT at 1.2 V with no load and
asserted PD 10 ns into phase 1 of period 20. Its raw file at tt, 3.6 V
showed that segment 1 and the S1 wake part conducted in the first phase
alone (33.7 to 51.7 ns) and every later phase was skipped, so PD rose while
nothing conducted, and the discharge started from 1.227 V. VOUT now starts
20 mV below the threshold, PD rises at 45 ns inside the first phase 1, and
the bench prints the S1 wake part's gate drive at that instant
(``s1_drive_at_pd_v``). The full circuit gave 3.60 V of drive at every
corner, discharge times of 1.75 to 3.49 us (ss_hot) and 3.86 uA of
power-down current at ff_cold, 125 C (``signoff sim``, powerdown bench,
all five points).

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
``reltol=1e-4`` and a 1 ns step runs through (section 4.5). Not fixed. The
synchroniser has since moved into the controller (4.10), so these runs no
longer hold its flops at transistor level.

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

1.9 Output resistance at ss_hot, 2.7 V, 2 mA
--------------------------------------------
The first regulation bench drew its full load from release, and the
segment-1 wake path cannot carry 2 mA: at ss_hot, 2.7 V, 2 mA VOUT fell from
1.2 V to 0.23 V over the 40 wake-up periods and was still rising through the
measured window (0.98 V average from 2.52 to 3.02 us, 1.08 V at 3.0 us, with
the present controller). The 1.100 V of the first whole run, read as an
output resistance near 125 ohm, was taken during that recovery, which is
where the 31 ohm that the slot-ordered calculation could not explain went.
A periodic calculation with the slot order, the phase-2 small parts in slot
1 and CFLY at 0.9 of nominal gives 93 ohm at ss_hot. The bench now holds the
load at 0.1 mA through the wake-up window and steps it to the row's value in
100 ns, 0.3 us before the measured window.

That window (2.25 to 2.45 us) still held VOUT's settling after the load
step: the large parts then joined 16 full small phases after the wake-up
window at the latest (24 since 1.14), near 2.43 us at 2.7 V, 2 mA, and VOUT
then settles with R_out COUT. A run of the present circuit at ss_hot,
2.7 V, 2 mA to 3.3 us gave 1.161 V over 2.25 to 2.45 us and, in 0.1 us
steps after that, 1.155, 1.151, 1.149, 1.147, 1.146 and 1.145 V from 2.4
to 2.9 us, and 1.1447 V at 3.2 us.
The steady state at that point is therefore near 1.145 V, below the 1.152 V
of the row. The measured window now holds eight whole periods from 2.85 us,
where VOUT is within 2 mV of its final value.

In that window every phase ran to its last slot with its large parts, so
the point is the converter at full strength. The block runs of the model
bench give, at ss_hot, 2.7 V: S1 large 14.3 ohm, S3 large 11.4, S4 large
9.2, and the segmented switch 36.5 ohm with all three segments on, 117
ohm with segments 1 and 2; the switch carries most of the fast-switching
resistance, but it is a drawn cell. The large parts of S1, S3 and S4 were
widened by 1.4 (980, 840 and 490 um; 10.2, 8.1 and 6.6 ohm). A regulation
run at ss_hot, 2.7 V, 2 mA with the drawn core extracted gave 1.1544 V
against 1.1447 V, 12.1 mV of ripple, and 54.1 against 55.8 % efficiency at
that point. The cost falls on every period: the plate and junction loss at
tt, 3.3 V with every phase conducting rose from 117.3 to 135.1 uW
(plate_loss), and the charge drawn from VIN for one switching of the three
large parts from 21.3 to 25.3 pC. A run at tt, 3.3 V, 1 mA gave 55.7 %
against 57.7 % before, but with five phase-1 pulses in its window against
four, so the two windows do not compare directly.

The whole CI run with the widened parts (45 minutes on 8 cores) gave
1.1545 V at ss_hot, 2.7 V, 2 mA and 1.159 V or more at every other point
that ran, but the wake-up in-rush at ff_cold, 2.7 V rose to 25.65 mA against
the 25 mA row (23.1 mA before), and the efficiency at ss_hot, 3.3 V, 1 mA
read 53.8 %. The widening traded one missed point for two rows, and it was
taken back: the large parts are 700, 600 and 350 um again, and vout_avg at
ss_hot, 2.7 V, 2 mA stays open near 1.145 V. A wider segmented switch
(the drawn cell), which carries most of the fast-switching resistance, is
the next candidate.

1.10 Efficiency over a short window
-----------------------------------
The measured window of the regulation bench holds four periods right after
the load step, and the energy that COUT and CFLY take up or give back in it
does not average out. At tt, 3.6 V, 2 mA the plain ratio of output to input
power read 77.9 %, above the 72.7 % that the 2:1 ratio allows at 3.3 V and
far above it at 3.6 V; CFLY alone fell from 1.75 to 1.39 V across the
window. The bench now takes the change of energy in COUT, CFLY and the
on-chip VIN decoupling, from their nominal values, out of the input power.
On the raw file of that run the figure becomes 59.3 %, and at ss_hot,
3.3 V, 1 mA 57.0 % instead of 64.0 %.

The twelve-period figure still moves with the run of phases that falls in
the window. In the CI run of commit 2bfa6bc the row read 55.93 % at ss_hot
against 54.14 % in the run of 7f64927, and 56.85 against 59.04 % at
ff_cold. At ss_hot the control rail drew 5.3 uW less after the strobe
gating of 3.12, worth about 0.1 points; the rest came from the window: the
earlier one held a phase 2 with the large parts of S3 and S4 and this one
none, and CFLY started it at 1.69 against 1.43 V. The row now reads met at
every corner, but a twelve-period window resolves the efficiency at ss_hot
to no better than about two points; a longer window costs about 0.35
CPU-minutes a period at each corner.

1.11 Ripple at 3.6 V and 2 mA
-----------------------------
The ripple row at 2 mA is the one the plan expected to miss. The attempts
so far, each from a full-circuit run:

* Heavy flag after a full phase, large parts of the next phase from its
  first slot (first landing): 98 mV at tt and 109 mV at ss_hot, 3.6 V,
  2 mA.
* Phase 2 on its small parts, large parts only in continuous conduction
  (present controller): 123 mV at ss_hot, 3.6 V, 2 mA, where the weak
  small parts of phase 2 run to their last slot, continuous conduction
  follows and a full phase 1 with the large S1 lifts VOUT by 40 mV in one
  slot (gear, reltol 3e-3, chgtol 1e-13, 10 periods from 2.45 us). The
  whole run of the present circuit gives its own figure.
* Large parts only after four full phases in a row: written and passed by
  the logic bench, never run in the full circuit and not kept, because the
  large parts take no part at 3.6 V, 2 mA (no large phase in the measured
  window of any corner there).
* A 75 ohm rppd ballast (10 um by 2.75 um) in series with segment 2, so
  that slot 2 and slot 3 lift VOUT less at high VIN, tried on a scratch
  copy with ``xmu=0.45`` at tt, 3.6 V, 2 mA: 56.6 mV of ripple against
  53.4 mV without it on the same settings, the largest lift in one slot
  25.2 mV against 17.1 mV (the large parts of phase 2 joined twice in its
  window), vout_avg 1.192 against 1.197 V and efficiency 50.5 against
  55.0 %. It was not kept.

These attempts were once taken to put the row out of reach. That claim is
withdrawn: a review run on the extracted core with the early strobe gave
33.7 mV at tt, 3.6 V, 2 mA with S3 small at 40 um and S4 small at 24 um,
against 74.1 mV, so the row is not out of reach at tt, and no sizing that
flattens the charge of one slot over the corners has run yet.

The same two sizes were run again on the present circuit (late strobe,
phase generator, drawn core before its straps), load-range bench, plain
second-order gear, ``signoff sim`` outside CI:

.. table:: Phase-2 small path matched to phase 1, 2 mA window

   ================ ================= =============== ====================
   Point            Ripple            VOUT            Before (last CI)
   ================ ================= =============== ====================
   tt, 3.6 V        105.0 mV          1.1951 V        58.7 mV, 1.1955 V
   ff_cold, 3.6 V   61.0 mV           1.1937 V        81.4 mV, 1.2070 V
   ss_hot, 2.7 V    17.6 mV           1.1269 V        15.6 mV, 1.1301 V
   ss_cold, 2.7 V   stopped, 5.24 us                  stopped, 3.02 us
   ================ ================= =============== ====================

At tt, 3.6 V the weaker phase 2 now runs to its last slot, continuous
conduction follows, and the large parts joined in five phases of the
window, one slot lifting VOUT by 60.1 mV (26.5 mV before, with no large
phase). The late strobe, which sees most of a slot's charge, had already
taken the 33.7 mV case's benefit, and the matched path hands the surplus
to the large parts. The change was not kept. The charge of one slot still
spreads about four to one with VIN alone, because the drive across a
phase-1 path (VIN - VCFLY - VOUT) is about 0.15 V at 2.7 V and 0.6 V at
3.6 V. A segment gate clamped to a fixed swing leaves the segments in
triode there and does not flatten that part; segment ballasts flatten the
corner part only. At 2 mA a skipped period costs 50 mV of the 2 nF output,
so the loop must not skip a period at 3.6 V, while one slot of the small
path there lifts VOUT by 22 to 37 mV.

A second attempt flattened the corner part of the spread as well: the
matched phase-2 small path, and every segment ballasted in proportion and
widened twice over so that the three together keep their resistance at
ss_hot, 2.7 V (segment 1 50 um behind its 150 ohm, segment 2 100 um behind
75 ohm, segment 5 250 um behind 30 ohm; schematic switch in place of the
drawn one). It ran at every corner and both supplies (load-range bench,
plain gear, ``signoff sim`` outside CI, 19.4 to 25.7 CPU-minutes a run):

.. table:: Matched phase-2 path and segments ballasted in proportion, 2 mA

   ========= ============================ ============================
   Corner    2.7 V: ripple, VOUT          3.6 V: ripple, VOUT
   ========= ============================ ============================
   tt        14.1 mV, 1.1776 V            112.4 mV, 1.2001 V
   ss_hot    16.8 mV, 1.1303 V            93.7 mV, 1.1968 V
   ss_cold   13.8 mV, 1.1766 V            95.8 mV, 1.1939 V
   ff_cold   77.6 mV, 1.1808 V            53.6 mV, 1.1961 V
   ========= ============================ ============================

The fast corner at 3.6 V fell from 81.4 to 53.6 mV, where no large part
joined and the largest lift in one slot was 16.0 mV. Everywhere else at
3.6 V the large parts joined (two to four phases of each kind in the
window) and lifted VOUT by 51.5 to 73.6 mV in one slot, and the in-rush at
ss_hot, 3.6 V reached 25.3 mA. The change was not kept.

Both runs point at the same two causes. A strong phase-2 path equalises
CFLY with VOUT within one slot, so a slot of the large parts lifts VOUT by
about (VCFLY - VOUT) Cfly / (Cfly + Cout), 0.13 of a difference of about
0.5 V at 3.6 V and 0.1 V at 2.7 V; no fixed resistance both holds that
below 20 mV at 3.6 V and keeps the output resistance that ss_hot, 2.7 V
needs. Without the large parts, the slot-by-slot trace of the fast corner
at 3.6 V shows each phase running to its last slot with one slot of
latency, VOUT 18 mV above the trip at the end of it, and then four to five
idle slots falling by 7 mV each: lifts of 10 to 16 mV a slot against the
6.25 mV a slot that 2 mA takes from 2 nF. The row needs lifts near 8 mV a
slot at 3.6 V without losing the 2.7 V end, so the phase charge must follow
VIN: a gate swing held near 2.7 V for every switch (which also holds the
oxide rows), or large parts kept out at high VIN.

1.12 Gate-oxide voltage of the 0.45 um switches
-----------------------------------------------
The segments and S3 use L 0.45 um on the expectation that their oxide sees
at most VIN - VOUT (2.4 V). The regulation bench's activity script reads up
to 3.22 V across them at tt, 3.6 V, 0.1 mA and 2.96 V at ss_hot, 3.3 V,
1 mA (largest gate-to-source or gate-to-drain voltage in the measured
window), against 3.62 and 3.56 V for the devices at L 0.5 and 0.6 um. A
segment gate that rises before S1 has lifted BOT, or an S3 gate at VOUT with
TOP at VIN, puts close to the full VIN across the oxide for a moment. The
lengths are not changed yet; the case is open for the next change of the
power stage.

The process specification (SG13G2 Process Specification, sections on the
HV-NMOS and HV-PMOS) rates the thick oxide at 3.3 V gate-to-source at 27 C
for the NMOS at L 0.6 um and more and the PMOS at L 0.5 um and more, and
gives no rating for shorter devices. The rows gate_oxide_light and
gate_oxide_full hold every power switch to 3.3 V in both load-range
windows. The whole CI run before them read 2.75 to 2.83 V at 2.7 V and
3.62 to 4.11 V at 3.6 V. At tt, 3.6 V, 2 mA the largest is S4 small: its gate
at VIN while BOT dips to -0.455 V as S3 pulls TOP down at the start of
phase 2 (4.06 V). S1 small follows with 3.63 V (gate at -0.05 V, source at
VIN), and the segments with 3.15 V. A gate swing that follows VIN can't
stay within 3.3 V at 3.6 V, so the drivers need a swing that does not grow
with VIN, and phase 2 must hold S3 until S4 has brought BOT to VSS.

1.13 Large parts coming and going at 2.7 V and 2 mA
---------------------------------------------------
At ss_cold, 2.7 V, 2 mA the run to 3.3 us shows a cycle of about eight
periods (0.4 us): VOUT averages 1.153, 1.163, 1.183 and 1.193 V in four
successive 0.1 us steps and then falls back, between 1.137 and 1.204 V. The
large parts join in continuous conduction, VOUT crosses the threshold, the
held-off phase ends continuous conduction, the large parts leave, and the
small parts alone cannot carry 2 mA at ss_cold, so VOUT falls until two
phases run to their last slot again. Over one whole cycle (2.85 to 3.25 us)
the ripple is 66 mV and VOUT averages 1.176 V. The earlier four-period
window from 2.25 us read 11.5 to 22.2 mV at 2.7 V, 2 mA, from the part of
the cycle that it happened to hold. The candidate is hysteresis on the
large parts: once in, they stay until a phase is skipped outright, not
merely held off. It has not been tried; the ripple row stays open at 2 mA
for 3.6 V in any case (1.11).

The hysteresis was then written (the large parts stay from one conducting
phase to the next until a phase is skipped outright, with its own checks in
the logic bench: 0 failures, 205 with the hysteresis taken out of the RTL
alone) and run once at each of six points, together with the widened large
parts of 1.9. At tt, 2.7 V, 2 mA it gave 1.1664 V and 58.0 mV against
1.1709 V and 43.4 mV for the circuit without either change; at ss_hot,
2.7 V, 2 mA 1.1544 V, the same as the widened parts alone; at tt, 3.6 V,
2 mA 99.1 mV against 74.1 mV with no large phase in either window; the runs
at ss_cold and ff_cold, 2.7 V, 2 mA stopped. The two changes were not run
apart. The hysteresis was not kept.

1.14 In-rush inside the supply range at ss_hot
----------------------------------------------
The in-rush row's load-range runs sit at 2.7 and 3.6 V. The wakeup bench
(``benches/wakeup.sp``: the load-range bench's release, source and load,
run to the first large phases) gave 25.11 mA at the VIN pin at ss_hot,
3.5 V with ``signoff sim``, against 25 mA; at 3.3 V the run stopped at
2.511 us after a peak of 24.00 mA.

After the wake-up window the small parts run full phases while VOUT is
below the threshold. The small path of phase 1 (S1 small with its 40 ohm
ballast, then the segments) is weaker than that of phase 2 (S3 and S4
small), so the flying capacitor settles near VOUT instead of near VIN/2:
1.37 V against 1.175 V of VOUT at ss_hot, 3.5 V. The count then let the
large parts in with VOUT still below the threshold, and in the first slot
of that phase S1's large part lifted TOP from VCFLY to VIN, and BOT with
it; the peak came 3.3 ns into the phase. It follows that plate step,
VIN - VCFLY, at 11.8 mA a volt at ss_hot (25.11 mA for 2.13 V at 3.5 V,
24.00 mA for 2.03 V at 3.3 V), 12.6 to 13.2 at ss_cold and 15.4 at ff_cold.
At 3.6 V VOUT crossed before the count, and the large parts joined only
in continuous conduction, which the 1 mA load did not reach in the wake-up
stage (12.7 mA).

Attempt, not kept: S1's large part from slot 2, so that phase 1 starts on
its small part as phase 2 does. The plate step then went through the
ballast, but the peak moved to slot 3, where segment 5 joins with the
headroom VIN - VOUT - VCFLY across S1 and the whole switch: 25.65 mA at
ss_hot, 3.5 V, 16.2 ns into the phase, and 25.00 mA at 3.3 V.

Fix: the count is 24 phases, 0.6 us after the window. Runs by hand of the
wakeup deck with a controller built without the count (large parts only
after a crossing) at ss_hot showed VOUT crossing at
2.72 us at 3.3 V and 2.87 us at 3.2 V, and not by 3.4 us at 3.0 V; with
the join near 2.66 us VOUT crosses first from about 3.35 V up. The wakeup
bench at ss_hot then gave 23.05, 23.16 and 23.27 mA at 3.3, 3.32 and
3.34 V (plate steps of 1.94 to 1.97 V), and 11.73, 11.91 and 12.32 mA at
3.35, 3.4 and 3.5 V, where the peak falls at the end of the window; at
ss_cold 22.60 mA at 2.9 V and 14.07 mA at 3.1 V. The load-range runs at
2.7 V gave 19.4, 21.2 and 21.7 mA at ss_hot, ss_cold and tt (21.5, 24.2
and 22.5 mA before) and 23.6 mA at ff_cold, and VOUT at 2 mA at ss_hot
1.1287 V (1.1292 V before). At ss_hot, 2.7 V VOUT entered its band at
3.03 us, 30 ns after the 1 mA stage had ended, so the load-range bench
holds 1 mA to 3.2 us and every later stage moves 0.2 us (5.5 us a run).
The limit holds by about 7 % at ss_hot near 3.34 V, where the join below
the threshold meets the largest plate step. At ff_cold, where the step
gives 15.8 mA a volt, the same join reaches 2.81 V: the wakeup deck gave
24.59 mA at ff_cold, 2.8 V (VOUT 1.192 V and a step of 1.556 V at the
join) and 24.82 mA at 2.81 V. At 2.82 V VOUT crossed first, but the small
parts could not carry 1 mA there: two phases ran full, and the large parts
joined in continuous conduction at 2.86 us with VOUT at 1.194 V and CFLY
at 1.20 V, which gave 25.33 mA, over the limit. At 2.9 V the run to 2.9 us
held no large phase (11.35 mA). The plate step therefore exceeds the limit
at ff_cold near 2.82 V through the join after a crossing as well, which no
count moves; with the count of 16 the join below the threshold there was
not run (1.15 takes this case up). With the count of 24 alone, ff_cold
gave 11.35 and 11.72 mA at 2.9 and 3.0 V in runs to 3.2 us, with no large
phase in the wake-up. A load of 1 mA from 10 mV up (1 mA x tanh(VOUT /
0.01 V)) gave 19.76 mA at ss_hot, 2.7 V.

The whole CI runs of 4a27366 and 28fe55a gave 12.7 to 23.6 mA of in-rush and
1.53 to 2.98 us of wake-up at 2.7 and 3.6 V at the corners that ran, and
12.3 mA at ss_hot, 3.5 V. The run at ss_cold, 2.7 V, which ran through in
the CI before and in the run above with the old stage times, stopped at 5.24
us in the 2 mA window with "timestep too small", and ff_cold, 2.7 V, which
stopped at 3.66 us in the run above, ran through (4.12). The count acts only
before the first crossing, so the circuit is the same at 2 mA, and the 2 mA
stage starts from another state: VOUT at 2 mA at ss_hot, 2.7 V read 1.1289 V
(1.1292 V before), the 2 mA ripple at ss_hot, 3.6 V 101.5 mV (100.6 mV) and
at tt, 3.6 V 78.9 mV (67.3 mV), where the 16-period window holds another
part of the limit cycle (1.13), and the undershoot at ss_hot, 2.7 V 72.9 mV
(71.8 mV).

1.15 In-rush at the join after a crossing at ff_cold
----------------------------------------------------
At ff_cold from 2.82 V VOUT crosses the threshold before the 24-phase
count ends, but the small parts alone cannot carry 1 mA there. Two phases
run to their last slot, and the large parts join in continuous conduction
0.4 to 0.6 us after the crossing, with the flying capacitor still near
VOUT (1.20 V), so S1's large part lifted the plates by about VIN - 1.2 V in
the first slot. The wakeup bench, run to 3.2 us after release, gave
25.87 mA at ff_cold, 2.86 V with ``signoff sim``. No count moves a join
that comes after a crossing.

Fix: S1's large part joins from slot 2, as the large parts of phase 2 do,
and the count of 24 stays. Slot 1 lifts the plates through the 40 ohm
ballast of S1's small part and segment 1, and the pin current now peaks in
slot 2, 8.6 to 9.7 ns into the phase, where S1's large part and segment 2
join. With S1 from slot 2 and the count of 16 (1.14) the peak had come in
slot 3 instead, 25.65 mA at ss_hot, 3.5 V, where the join below the
threshold met a plate step of about 2.1 V.

``signoff sim`` of the wakeup bench, to 3.2 us after release, at the
supplies where VOUT first crosses the threshold before the count ends:

.. list-table::
   :header-rows: 1

   * - Corner
     - VIN
     - Peak
     - First large phase
   * - ff_cold
     - 2.80 V
     - 19.64 mA
     - by the count, 2.66 us, VOUT 1.192 V
   * - ff_cold
     - 2.82, 2.84, 2.86 V
     - 20.16, 20.51, 20.99 mA
     - after the crossing, 2.86, 2.81 and 2.96 us
   * - ff_cold
     - 2.88, 2.90 V
     - 13.23, 11.35 mA
     - none
   * - ss_hot
     - 3.30 V
     - 21.02 mA to the stop
     - by the count; the run stopped at 3.049 us
   * - ss_hot
     - 3.34 V
     - 21.33 mA
     - by the count, VOUT 1.198 V
   * - ss_hot
     - 3.36, 3.38 V
     - 12.65, 11.86 mA
     - none
   * - ss_cold
     - 2.96 to 3.06 V in 0.02 V
     - 19.74, 20.09, 20.49, 20.67 mA (no run at 2.98 and 3.02 V)
     - by the count
   * - ss_cold
     - 3.08, 3.10 V
     - 13.99, 14.07 mA
     - none
   * - tt
     - 2.91, 2.95, 2.99 V
     - 19.04, 19.36, 19.71 mA
     - by the count
   * - tt
     - 3.02, 3.04, 3.06 V
     - 12.62, 12.67, 12.72 mA
     - none

The worst is 21.33 mA at ss_hot, 3.34 V, 15 % below the limit. The run at
ss_hot, 3.30 V stopped with "timestep too small" (4.12) at 3.049 us, after
the count's join at 2.66 us; its raw file to the stop holds 21.02 mA
there. A load of 1 mA from 10 mV up (1 mA x tanh(VOUT / 0.01 V)) gave
19.63 mA at ss_hot, 2.7 V (19.76 mA before).

At 2 mA S1's large part now misses slot 1 of each large phase 1, where
segment 1 alone conducts with it. ``signoff sim`` of the load-range bench
at 2.7 V, with the last CI's figures in brackets:

.. list-table::
   :header-rows: 1

   * - Corner
     - VOUT at 2 mA
     - Ripple at 2 mA
     - Undershoot
     - In-rush
   * - ss_hot
     - 1.1255 V (1.1289)
     - 15.6 mV (14.9)
     - 76.3 mV (72.9)
     - 17.8 mA (19.4)
   * - ff_cold
     - 1.1716 V (1.1755)
     - 77.3 mV (76.7)
     - 73.4 mV (70.4)
     - 18.3 mA (23.6)
   * - tt
     - 1.1879 V (1.1906)
     - 15.0 mV (13.5)
     - 57.5 mV (33.6)
     - 17.2 mA (21.7)

At 3.6 V the three corners gave the last CI's figures within 0.4 mV
(ripple at 2 mA 101.1 mV at ss_hot), with gate stress of 3.99 V at ss_hot
and 4.06 V at tt. The 2 mA output resistance rose by about 1.4 to 2 ohm.
Each listed miss moved by less than a tenth: VOUT at 2 mA at ss_hot,
2.7 V by 3.4 mV of its 71 mV below 1.2 V, the 2 mA ripple by 0.6 mV at
ff_cold, 2.7 V (76.7 mV), and the undershoot at ss_hot, 2.7 V by 3.4 mV of
72.9 mV. The regulation run at ss_hot, 3.3 V, 1 mA holds no large phase
and gave 55.935 %, as before.

The undershoot at tt, 2.7 V lost its row (at most 50 mV, a stretch row):
57.5 mV against 33.6 mV. A run by hand of the same deck with the step
25 ns later gave 45.9 mV, and the same run with the previous controller
30.2 mV, so about 15 to 24 mV of it comes from the change and the rest
from where the step falls in the light-load cycle: the first phase 1 after
the step is skipped with VOUT still above the threshold, and the large
phases that follow now miss slot 1. The in-rush row is a row of the
specification at every corner, the undershoot a stretch row, so the change
stays and the undershoot at tt, 2.7 V stands as a miss.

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

Tails that limit the pair's overdrive were tried in a scratch deck that
holds the comparator alone, drives its inputs through 1 kohm and 2 pF at a
0.9 V common mode, and finds the trip point by bisection on the third
strobe. The trip shift for a 20 mV gate shift of one device gives that
device's weight at the input, and the kit's mismatch coefficients (3.9 mV um
for n, 2.2 mV um for p) turn the weights into a threshold-only sigma. For
the present circuit the latch NMOS weight is 1.00 and the estimate is 5.7
mV. Thirty seeds of the scratch deck give 7.5 mV sigma, and the offset bench
gives 4.9 mV. The two differ in their input network: the bench's 56 kohm
sources let the kickback lift both inputs by about 30 mV at the strobe,
which was not traced further. A static bisection on the bench's own netlist
reproduced the bench's offset to 0.15 mV in two samples (5.47 against 5.60
mV, 6.31 against 6.46 mV), so the scratch figures are used only to rank
candidates. The table below lists the candidates at tt, with decision times
at +1 and -1 mV from the same deck.

.. list-table::
   :header-rows: 1

   * - Tail and sizes
     - Latch NMOS weight
     - Sigma estimate
     - Decision, tt / ss_cold
     - Current, tt
   * - 8 um switch (present)
     - 1.00
     - 5.7 mV
     - 0.54 / 0.90 ns
     - 62 uA
   * - 2 um switch
     - 0.61
     - 3.6 mV
     - 0.77 / 1.36 ns
     - 61 uA
   * - 1 um switch
     - 0.52
     - 3.1 mV
     - 1.06 / 2.03 ns
     - 60 uA
   * - 4 um switch into 390 fF of cap_cmim, reset low; pair 40 um2
     - 0.59
     - 3.3 mV
     - 2.26 ns / no decision
     - 32 uA
   * - 8 um switch over a diode-connected 8 um NMOS
     - 0.31
     - 2.1 mV
     - no decision (1.69 ns at ff_cold)
     - 28 uA
   * - 8 um switch; pair 40 um2, latch NMOS 8.3 um2
     - 0.94
     - 2.2 mV
     - 1.06 / 1.47 ns
     - 140 uA
   * - 2 um switch, then 8 um after a long-channel inverter pair; pair
       40 um2, latch NMOS 3.1 um2
     - 0.43
     - 1.8 mV
     - 0.77 / 1.18 ns
     - 154 uA
   * - as above, 3 um switch and 16 um after a shorter delay
     - 0.49
     - 2.0 mV
     - 0.68 / 1.07 ns
     - 146 uA

Three kinds of tail were tried: a current-limited switch, a tail that stops
the pair's source from falling (capacitor or diode), and a two-step tail
with a Pelgrom-sized pair and latch. With a tail capacitor or diode the
pair's source stays at 0.3 to 0.45 V, because the input common mode is
0.9 V. The latch NMOS then regenerate near threshold, and the decision
misses the 1 ns limit or never comes. With the pair's source pulled to
ground, gain costs integration time, and each step in the estimate costs
decision time at ss_cold. A 40 um2 pair also doubles the current, because
its channel charge is lost on every strobe. No candidate reaches 4 mV at
3 sigma with a decision within 1 ns at ss_cold, and the circuit is
unchanged. A first reading of 0.39 for the latch weight with a wider pair
came from reset PMOS too weak to restore the pair's drains, so it was
memory rather than gain.

The table below breaks the offset of the circuit that stands into the
kit's four mismatch terms for each device: a threshold draw of 3.9 mV um
(n) or 2.2 mV um (p) over the root of the area, a mobility draw of 0.5 %
(n) or 0.33 % (p) over the same root, and a length draw of 2 nm and a width
draw of 4 nm that no area reduces. Each weight comes from the offset bench
(``benches/comparator.sp``, tt, the schematic comparator behind the
divider) rerun with one device moved by 10 mV of threshold, 20 nm of length,
40 nm of width or 5 % of width for the mobility, outside CI. Each sigma is
the weight times the kit's draw, and the pair column adds both devices of a
pair.

.. list-table::
   :header-rows: 1

   * - Device (one side)
     - Size
     - Threshold weight
     - Threshold
     - Length
     - Width
     - Mobility
     - Pair
   * - input pair
     - 28 by 0.72 um
     - 1.00
     - 0.87 mV
     - 1.10 mV
     - 0.02 mV
     - 0.11 mV
     - 1.99 mV
   * - latch NMOS
     - 8 by 0.26 um
     - 0.83
     - 2.25 mV
     - 0.15 mV
     - 0.02 mV
     - 0.09 mV
     - 3.19 mV
   * - latch PMOS
     - 8 by 0.13 um
     - 0.25
     - 0.54 mV
     - 1.15 mV
     - 0.00 mV
     - 0.01 mV
     - 1.79 mV
   * - latch reset PMOS
     - 1 by 0.13 um
     - 0.00
     - 0.01 mV
     - 0.21 mV
     - 0.07 mV
     - 0.16 mV
     - 0.38 mV
   * - pair reset PMOS
     - 1 by 0.13 um
     - 0.00
     - 0.00 mV
     - 0.04 mV
     - 0.03 mV
     - 0.06 mV
     - 0.11 mV
   * - SR input NMOS
     - 2 by 0.13 um
     - 0.00
     - 0.00 mV
     - 0.38 mV
     - 0.06 mV
     - 0.30 mV
     - 0.69 mV
   * - SR input PMOS
     - 1.8 by 0.13 um
     - 0.02
     - 0.09 mV
     - 0.08 mV
     - 0.04 mV
     - 0.11 mV
     - 0.24 mV

Together they give 4.25 mV sigma, 12.7 mV at 3 sigma, of which the
threshold terms are 3.50 mV and the length and width terms 2.35 mV. The
length terms of the input pair (0.55 mV per nm) and of the latch PMOS (0.57
mV per nm, 1.5 % of a 0.13 um channel per nm) alone exceed the 1.67 mV
sigma that 5 mV at 3 sigma allows, and a larger area does not move them.
Only a longer latch PMOS and a longer pair reduce them, and both slow the
decision, which already takes 0.85 ns at ss_cold against 1 ns. The extracted
comparator gave a wider spread in the whole CI (-14.9 to +15.3 mV over 30
samples), and its latch NMOS weighs 1.09 at the input at the 0.9 V common
mode, against 0.83 here on the schematic. The best sizing tried (40 by
1.0 um pair, 8 by 0.5 um latch NMOS, 8 by 0.2 um latch PMOS, two-step tail)
gave 3.4 mV sigma (-9.6 to +10.7 mV) at a decision of 1.47 ns at ss_cold,
outside the decision row. The row is therefore out of reach with the four
recorded attempts of the limits file, and stays in ``signoff/pending``
with its best figure.

2.8 Comparator current
----------------------
The input pair's channel charge, about 110 fC per strobe, is restored from
VDD on every reset: 61 uA at tt against the 50 uA row. Not fixed. With the extracted comparator of
5.7 the speed bench gives 86.4 uA at tt.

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
0.5 um reset devices and a 4 um by 0.13 um PMOS pair give 0.89 ns. On
the extracted layout 0.5 um left dp and dn at 0.99 V at ss_hot, and the
reset devices are now 1 um (5.7).

2.11 Divider step
-----------------
The comparator input (about 70 fF in the reset half) left the VFB step 3 %
short 1 ns after a VOUT step. The bottom capacitor is 533 fF instead of
603 fF, so the top capacitor is three times the bottom capacitor plus the
comparator input, and the reference filter matches the new total.

The 28 um by 0.72 um pair of 5.7 adds 13 fF (45.6 to 58.6 fF into INP of
the extracted comparator, CLK low, for a 10 mV step at tt), so the input is
now taken as 83 fF and the bottom capacitor and the last reference unit are
522 fF (18.6 um). The VFB step itself was not simulated again.

2.12 Speed bench stimulus
-------------------------
The speed bench reported 87.8 ns at ff_cold. Its VOUT step went through
1 ohm into the 2 nF output capacitor, a 2 ns time constant, and came 1.6 ns
before the strobe. The comparator therefore saw about +0.2 and -0.02 mV at
tt, and +0.4 and +0.2 mV at ff_cold, where the kickback left VFB about
0.3 mV above VREF. OUT then stayed low for 14 cycles, and the measurement
timed the next rising edge. VOUT is now fed through 0.1 ohm, and each OUT
edge must fall within its own clock period or the run fails. A known-answer
case that decides one cycle late gives 6.65 ns on the old measurement and
fails on the new one. With 0.1 ohm, ff_cold stopped with "timestep too
small" at clkin under a 50 ps step limit, and 20 ps runs through. The
decision times are now 0.52 ns (tt), 0.86 ns (ss_hot), 0.85 ns (ss_cold)
and 0.32 ns (ff_cold); the four runs took 74 CPU-seconds. Gear integration
gave 0.30 ns at ff_cold.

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

3.4 Alternation withdrawn
-------------------------
The first controller let a phase conduct only if the last conducting phase
was of the other kind. That skipped a phase 1 which began with VOUT below the
threshold after a skipped phase 2, which the specified controller does not
do. The rule is gone; a phase is skipped only when the comparator sees VOUT
above the threshold in its non-overlap slot. The planted fault that removed
alternation went with it, and ``phase2_large_first`` replaces it.

3.5 Heavy flag and the large parts
----------------------------------
A full phase 1 set a heavy flag that brought the large S3 and S4 parts into
the next phase 2 from its first slot, which released the flying
capacitor's excess charge in about one slot (+45 mV at tt, 3.3 V, 1 mA).
Phase 2 now starts on its small parts in every case. The large parts of
both phases join only in continuous conduction, when the two phases before
both ran to their last slot, and in phase 2 only from slot 2. They stay
out after release until VOUT has crossed the threshold once or the small
parts alone have run a set number of phases to their last slot after the
wake-up window (24 since 1.14);
the large parts joining at the end of the window with VOUT still low gave
39.1 mA of in-rush at ss_hot, 3.6 V.

The comparator gives one bit a strobe, so whether a phase lifted VOUT can't
be observed, and a full phase after a skipped one must not count. The logic
bench therefore also checks the rule from the outputs alone, apart from its
reference model: large parts may appear only after two phases that both
conducted in their last slot, and a conducting phase after a full phase
that followed a skipped one is counted as covered (283 times in one run).
The planted patch ``tests/faults/large_after_one_phase.patch``, which lets
one full phase count, fails the bench.

3.6 Comparator strobe gating
----------------------------
The comparator strobed in every slot and took 61 uA at tt. The controller
now gives a strobe enable for the non-overlap slot of every phase and for
the slots of a conducting phase whose decision is used. The enable comes
from a flop on the rising clock edge and settles while CLKG is high, so one
``sg13g2_nor2_2`` (CLKG and the inverted enable) gates the strobe without a
glitch. The kit's ``sg13g2_lgcp_1``, and an ``sg13g2_and2_1`` after the
clock inverter, both delayed the strobe edge by about 0.3 ns, onto the
controller's output events, and the full-circuit runs stopped there (see
4.5).

3.7 Late comparator decisions at the sampling edge
--------------------------------------------------
At tt, 3.6 V, 2 mA the comparator's latch nodes sat at 0.56 V through a
whole evaluation half and resolved only when the reset began, on the clock
edge at which the controller samples ``cmp``. The co-simulated controller
then saw its clock and ``cmp`` change together, and ngspice stopped with
"timestep too small" at the controller's output event. A ``sg13g2_dlhq_1``
in pd_block now passes the comparator output to the controller only while
the comparator evaluates, so a decision that settles during reset waits for
the next strobe.

3.8 Phase generator at transistor level
---------------------------------------
The phase windows return from the controller to a transistor block
(``spice/phase_gen.spice``), a four-stage Johnson counter of TSPC flops (62
MOS against about 150 for kit flops), reset by the controller's synchronised
reset so that both leave reset on one edge. The hold race of note 1.5 is
held off by an inverter between stages, a weak input stage, and a reset on
the first stage's input node as well as on each output, so that stage 0
cannot take its high input on the release. The block bench
(``benches/phase_gen.sp``, outside CI with ``signoff sim`` at the four
corners and at -40 and 125 C, 1.08 and 1.32 V) gave no overlap and no wrong
slot in 143 at every point, and the counter stays correct with clock edges
of up to 1 ns at ff. With 2 ns edges it miscounts at ff, -40 C, 1.32 V and
125 C, 1.08 V, so its clock must come straight from pd_block's ``buf_2``.
The counter does not correct an illegal state by itself; the next reset
clears one. It draws 6.7 uW at tt, 3.3 V.

PH2 from the block rises about 1 ns before the co-simulated enables, so the
0.37 ns delay cell on PH2 that holds S3 until S4 has pulled BOT down was
spent before ``EN_S3`` arrived. The delay cell now starts from the gated S4
command, and S3 follows S4 by 0.52 ns at tt in the full circuit.

A first block bench with ``tran 10p`` ran four times slower, because
ngspice takes its largest step from the print step, and stopped with
"timestep too small" at 0.48 to 0.54 us. With ``tran 50p`` every run
finishes.

3.9 Late strobe
---------------
The comparator strobed on the falling CLKG edge, about 1 ns after the
segment gates switched at tt, 3.6 V, 2 mA, so a decision saw little of its
slot's charge. CMPCLK now rises when a copy of CLKG delayed through a
``sg13g2_dlygate4sd3_1`` and a ``sg13g2_dlygate4sd2_1`` falls, and still
ends on the rising CLKG edge where the controller samples. STROBE_EN and the
delayed clock change only while CLKG is high, so the gating stays free of
glitches. The strobe block bench (``benches/strobe_timing.sp``) gives the
strobe 2.2 to 2.8 ns after the last segment gate edge and 0.64 to 2.13 ns
between the decision at the latch output and the sampling edge, the least
at ss_hot. Two sd3 cells left only 0.35 ns there. A delay that runs forward
from a clock edge still strobes earliest at ff_cold, where one slot carries
the most charge; a strobe timed back from the sampling edge through a
replica of the decision is not built.

3.10 Comparator decisions and the integration tolerance
-------------------------------------------------------
With the trapezoidal rule at a truncation tolerance of 7 (``xtrtol=7``) and
a 0.5 ns step limit, ngspice took steps of about 0.1 ns through the latch's
regeneration, and decisions went against the input. At tt the trip point
read 1.190 V (3.6 V, 2 mA) and 1.194 V (3.3 V, 1 mA), with 4 of 35 and 8 of
30 strobes wrong. With the late strobe of 3.9, which no longer falls on a
clock-source edge that forced small steps, 30 of 40 went wrong against
inputs of up to 58 mV and VOUT settled at 1.28 V. With ``xtrtol=1`` no
decision went wrong and the trip point read 1.1993 to 1.2009 V, at 2.3 to 3
times the CPU time. The comparator and divider alone, with 20 ps steps
(``benches/comparator_threshold.sp``), made no wrong decision in 142
strobes.

The kickback lifts both inputs alike, 22.7 mV at the strobe with one strobe
a slot and 5.5 mV with one in four, and the trip point moves by less than
1.5 mV between the two rates (1.1996 and 1.2010 V). The trip point near
1.188 V and the wrong decisions seen in the full circuit came from the
integration tolerance, not from the kickback, so no neutralisation was
added. The load-range bench prints the trip point and the wrong decisions
in both of its windows. At tt, 2.7 V, 2 mA VOUT stays below the trip
through the whole full-load window, every decision is "low" and no trip
point exists; the first load-range bench failed its post-processing there,
which voided every figure of the run. A window of one-sided decisions now
gives its wrong decisions and strobe count alone, and the full-load trip
row stands at 3.6 V.

3.11 Strobe timed back from the sampling edge, not kept
-------------------------------------------------------
A loop that times the strobe back from the sampling edge was built and run
at block level, and left out of the macro because the full circuit stopped
with it. CMPCLK rose a controlled delay after CLKG fell, and a loop of 46
MOS, in place of the two delay cells and the inverter of pd_block, held the
delay. A replica of the comparator at a sixteenth of its widths, strobed by
CMPCLK itself with about 0.9 mV across its inputs, decided; its decision,
delayed by a ``sg13g2_dlygate4sd3_1`` standing for the output latch,
switched a charge pump on a 384 fF MIM capacitor, up from that edge to the
sampling edge and down from the falling CLKG edge to that edge, in strobed
slots only, with the up pump about seven times the stronger. The control
voltage starved the pull-up of the inverter that started the strobe, and
power-down held it at the earliest strobe.

The strobe block bench (``signoff sim``, outside CI, PD released 22 ns in,
0.8 us, slots 120 to 122) gave the figures below against the forward delay,
at the corner's default VIN; the delay is the least over 2.7, 3.3 and 3.6 V.

.. csv-table:: Strobe timing, forward delay and the replica loop, block bench
   :header: "Corner", "Strobe, forward (ns)", "Strobe, loop (ns)", "Delay, forward (ns)", "Delay, loop (ns)", "Margin, forward (ns)", "Margin, loop (ns)", "Lock (us)"

   "tt", "3.89", "4.83", "2.50", "3.44", "1.60", "0.65", "0.18"
   "ss_hot", "4.34", "4.23", "2.22", "2.10", "0.64", "0.75", "0.34"
   "ss_cold", "4.21", "4.23", "2.51", "2.52", "0.70", "0.68", "0.35"
   "ff_cold", "3.64", "5.20", "2.67", "4.22", "2.13", "0.58", "0.07"

The fast corner strobed latest, as intended, and the trip point of the
comparator and divider alone stayed at 1.2000 and 1.2012 V at the two
strobe rates with no wrong decision. The loop drew 17.7 uA at tt with a
strobe in every slot, against 11.3 uA for the cells it replaced. The
regulation run at tt, 3.3 V, 1 mA ran through (1.2021 V, 55.9 %, 771
CPU-seconds), but the load-range runs at ff_cold stopped with "timestep too
small": at 3.6 V at 0.443 us, and, with estimated wire loads of 2 and 5 fF
added on the delay's internal nodes, at 0.674 us at 3.6 V and 1.068 us at
2.7 V. The traced stop lies in the controlled delay: at ff_cold the loop
locks about 2.1 ns into the low half, where the starved PMOS is below
threshold, so its node ramps by about 80 mV a step and the inverter after
it switches within one 0.25 ns step. The delay stage needs a control range
that keeps the starved device above threshold, or a starved stage that does
not feed a fast inverter from a slow ramp, before the loop can go back in.

Problems met in the block design:

- A first loop pumped down only while CMPCLK was high and the replica had
  not decided, so a control voltage at the late end gave no strobe and no
  pump, and the loop stalled there. The down pump ran from the falling CLKG
  edge in every strobed slot instead.
- The first loop drew 30 uA at tt: a replica at one eighth strobed in every
  slot and a 16 um long pump device switched by the clock. A sixteenth-size
  replica strobed by CMPCLK and the long device's gate held at VDD behind a
  short switch brought it down.
- With 96 fF on the control node the loop jumped between 4.9 and 5.8 ns
  from slot to slot at ff_cold and missed strobes; 384 fF locked smoothly.
- The replica's input common mode was 0.58 to 0.61 V rather than 0.9 V, so
  it decided 0.16 to 0.24 ns after the comparator, the safe direction.
- With the wire loads added, the loop sat at its earliest strobe at ss_hot,
  with a margin of 0.445 ns against the 0.4 ns row.

3.12 Strobe delay cells clocked in every slot
---------------------------------------------
The strobe enable was applied after the two delay cells and the inverter
of 3.9, so they switched on both clock edges of every slot, strobed or not.
The control block run of the model (``model/decks/control.cir``, tt, 3.3
V, outside CI) gave 40.2 uA of clock-tree current with a strobe in every
slot. At no load the comparator strobes in two of the eight slots of a
period, so most of that current served no decision. The same cells also
set a large share of the full circuit's time steps: in 75 ns of the
regulation deck at tt the node that moved fastest in about one step in
seven was inside the delay cells or the inverter.

The enable now gates CLKG ahead of the delay cells, in a
``sg13g2_nor2b_1`` whose output is low while CLKG is high, where the enable
changes, and the NOR2 with CLKG ends the strobe as before. The same control
run, once with the strobe in every slot and once with none, gives 14.3 uA
without strobes and 0.634 pC a strobe (the comparator's 0.475 pC and the
delay cells'), against 40.2 uA and 0.475 pC before. In 150 ns of the
regulation deck at tt from release (``tran`` to 150 ns, outside CI) the
run took 43.1 instead of 51.2 CPU-seconds, with 9777 Newton iterations
against 11069. The strobe block bench at tt (``signoff sim ...
strobe_timing --corner tt``) gives the strobe 3.84 ns into the slot, 52
ps earlier than before, a delay of 2.45 to 2.66 ns after the last gate edge
and a margin of 1.64 ns. The regulation run at tt, 3.3 V, 1 mA
(``signoff sim``, outside CI) took 1295 CPU-seconds against 1584 for the
same deck before, and gave 1.1992 V, 46.1 mV of ripple and 57.87 %
against 1.2017 V, 53.8 mV and 58.03 % in the CI run of 7f64927. The
control rail drew 103.4 against 109.1 uW; the window held 48 strobes
against 46 and a different run of conducting phases (4 of phase 1 and 7 of
phase 2, against 6 and 5), which moves the twelve-period figures by more
than the control rail does.

In the whole CI run of commit 2bfa6bc the strobe block bench gave a margin
of 0.72 to 2.16 ns and a delay of 2.12 to 2.81 ns, the least of both at
ss_hot (0.63 and 2.22 ns before), and the no-load run 55.2 uA at tt, 3.3 V
(7.7 uA from VIN, 47.5 uA from VDD, over a refresh cycle of 2.28 us),
against 63.6 uA (7.7 and 55.9 uA) in the run of 7f64927.

3.13 Trip point in the 0.1 mA window at 3.6 V
---------------------------------------------
In the CI run of commit 2bfa6bc the row threshold_light had no figure at
tt, 3.6 V: of the 26 strobes in the 0.1 mA window (3.2 to 3.8 us) only 2
decided below the trip point, and ``benches/threshold.py`` needs three
decisions of each kind for an estimate. There one conducting phase lifts
VOUT by 14 to 21 mV, and 0.1 mA takes 50 mV a microsecond from 2 nF, so a
refresh comes every 0.3 to 0.4 us and the twelve periods of the window
hold one or two of them, each with one decision below the trip point. The
run of 7f64927 had at least three there; with the strobe of 3.12 52 ps
earlier the run of phases moved and the window held two. The 2.7 V point
gave 1.1994 V and the 2 mA window at 3.6 V 1.2003 V. A longer 0.1 mA
window would give the estimate its decisions, at about half a CPU-minute a
period in each of the 18 load-range runs; the row stays open.

4. Simulation time
==================

4.1 Maximum time step
---------------------
``tran 20p`` caps the time step at 20 ps, and a 5 us regulation run had not
finished after 27 CPU-minutes. The benches give a 1 ns print step, so the
step is set by the truncation error alone.

4.2 Floating stack nodes at -40 C
---------------------------------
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
With ``method=trap`` several full-circuit runs stopped with "timestep too
small" with no node named (for example tt, 2.7 V, 0.1 mA at 0.48 us;
ff_cold and ss_cold at 3.3 V, 1 mA near 0.95 us). On the present circuit
the trapezoidal rule with ``xmu=0.4``, reltol 3e-3 and chgtol 1e-13 stopped
at tt, 3.3 V, 1 mA at 44 ns.

4.5 Stops at the clock edges
----------------------------
Gear integration with reltol 2e-3 or 3e-3 and chgtol 1e-13 stopped in
almost every full-circuit run, each with a step of 1.25e-21 s and no node
named, between 0.05 and 1.5 us. Every stop fell 0.35 ns after a clock edge
at tt and 0.6 ns after it at ss_hot and ss_cold, whatever the controller's
output delay (0.3 or 1 ns) or its input bridge delay (1 to 200 ps). With
every node saved, the last step before a stop at ss_cold was 256 ps long and
crossed the whole clock-tree transition (the flops' internal clock nodes
went from 1.08 to 0.30 V within it): the loose charge tolerance let the step
double across the edge, and no step after it converged. With chgtol at its
default of 1e-14 the same deck ran through 700 ns at 10 points a
nanosecond, but at 27 CPU-minutes for a 3 us run, and a gear run at tt still
stopped at 0.86 us. Neither ``cshunt``, a hysteresis on the controller's
input bridge, a 250 ps step limit nor the strobe gate changed this. The
configuration of the first landing (trapezoidal rule, reltol 1e-3, default
charge tolerance, ``xtrtol=7``) ran the longest without a stop in the same
test and was kept until the cause below was found.

With every node saved up to the stop at ff_cold, 3.3 V, 1 mA (168.75 ns,
on a clock edge), the clock net CLKG, the flops' internal clock nodes and
their gate nodes alternated by about 35 mV from one time point to the
next, with steps of 0.3 to 0.9 ns: the undamped ringing of the trapezoidal
rule on stiff nodes. At ss_cold, 2.7 V, 2 mA the last accepted step before
a stop was 114 ps long and fell inside the comparator's regeneration. The
benches now set ``xmu=0.4`` (benches/board.inc), which damps that ringing
at each step; with ``xmu=0.45`` the median step-to-step second difference
on a flop's clock node fell from 26 to 4 mV. The runs below were made from
the decks that signoff wrote, by hand, on this machine.

.. table:: Integration settings against the stopped runs

   ================================ ======================= =================
   Settings                         Runs                    Result
   ================================ ======================= =================
   trap (as before)                 ss_cold 3.3 V 1 mA,     stops at 60 ns,
                                    ff_cold 3.3 V 1 mA,     169 ns, 403 ns
                                    ff_cold wake-up 3.6 V
   trap, itl4=1000                  the same three          ss_cold passes
                                                            600 ns, the
                                                            others stop
   gear                             the same three          all pass 600 ns,
                                                            1.25 to 1.5 times
                                                            the CPU time
   gear                             ss_cold 2.7 V 2 mA      stops at 0.998 us
   trap, xmu=0.3                    the same three          ff_cold wake-up
                                                            stops at 297 ns
   trap, xmu=0.45                   the same three; tt      all pass; ss_cold
                                    3.3 V 1 mA and ss_cold  2.7 V 2 mA stops
                                    2.7 V 2 mA, whole runs  at 1.36 us
   trap, xmu=0.4                    tt 3.3 V 1 mA and       both pass, 13.5
                                    ss_cold 2.7 V 2 mA,     and 15.2 CPU-min
                                    whole runs
   trap, xmu=0.4, 100 ps step limit the first three         pass, about 1.5
                                                            times the CPU time
   ================================ ======================= =================

Against a reference run (gear, reltol 1e-4, 29 CPU-minutes) at tt, 3.3 V,
1 mA, ``xmu=0.4`` gave the same vout_avg (1.1992 V) and ``xmu=0.45``
1.2016 V. Ripple and efficiency over the four measured periods did not
agree (41.4 mV and 68.3 % in the reference, 26.5 mV and 55.3 % with
``xmu=0.4``): the reference's window held three phase-2 pulses and no
phase 1, the others one or two of each. Over four periods these two
figures follow which phases fall in the window, so no setting can be
matched to them within 3 mV; a longer window costs about half a CPU-minute
for each 0.1 us added to every run.

With the phase windows in the controller (4.10) and the drawn core from its
merged extraction (4.7), the regulation run at tt, 3.3 V, 1 mA stopped at
2.4538 us, in the same place whatever the run's end time, with the
comparator regenerating from an input difference of 1.8 mV and the step cut
from about 10 ps to 1.25e-21 s ("cause unrecorded"). The same run with a
0.9 ns step limit in place of 1 ns ran through. A copy of the stopped run
with the controller's input bridge given a 10 % band between its low and
high thresholds stopped at the same time point, so the bridge's threshold
is not the cause. A reduced deck of the divider, comparator, latch and
buffer driven with the saved VOUT and comparator clock did not stop. The
regulation bench then used the 0.9 ns step limit; the other full-circuit
benches keep 1 ns.

The first whole sign-off run with the merged extraction in every bench
(``signoff run`` of the macro's configuration on a clone, 9 runs at a time)
stopped in 14 of its 44 regulation runs and in the model bench's run at
ss_hot, each with "cause unrecorded" and a last step of 1.125e-21 s; the
wake-up, power-down, power-sequencing and no-load runs ran through. With
every node saved, the copies of the stops at ss_hot, 3.3 V, 1 mA (0.179
us) and ff_cold, 2.7 V, 0.1 mA (34.7 ns) both stop inside a comparator
decision, with the strobe rising, both pair drains falling together and
the latch nodes parting by 50 mV, at the edge where the latch that passes
the decision to the controller opens. Runs of those two copies, each to
some tens of nanoseconds past the stop:

.. table:: Changes tried on the two reproduced stops

   ============================================== ============ ============
   Change                                         ss_hot 3.3 V ff_cold 2.7 V
   ============================================== ============ ============
   none                                           stops        stops
   Sparse 1.3 in place of KLU                     stops
   controller input bridge 300 or 700 ps, the     stops at the passes
   logic delay shortened to keep 1 ns in all      same point
   input bridge with a 20 % hysteresis band       stops
   itl4 = 50 or 200                               stops        200 passes
   pivtol 1e-10, pivrel 1e-2                      stops        passes
   gear                                           passes       passes
   0.5 ns step limit                              passes       passes
   comparator schematic in place of extraction    passes       passes
   the same with pre_layout=0                     passes       passes
   extraction with pre_layout=1                   passes       passes
   extraction without its wiring capacitance      passes
   ============================================== ============ ============

The stop lies at the same time point whatever the bridge delays, so the
co-simulation's events are not its cause, and neither iteration limits nor
pivoting remove it. A change that moves the time points moves the run off
that path, so a pass on one copy says little. Run whole on the stopped
decks of that run and of the next (below), the 0.5 ns step limit with the
extraction stopped in 2 of the first 9 and the schematic comparator with
the 0.9 ns limit in 1 of the first 6, against all of them before. The
second whole run, with the input bridge at 50 ps and the widened large
parts of 1.9, stopped in 7 of 44 regulation runs and one wake-up run (ss_cold,
2.7 V). The regulation bench now uses the 0.5 ns limit, which costs no
more CPU time on these runs (5.3 to 7 CPU-minutes a run); the stops are not
removed, and the rows whose runs stop stay open with the runs named.

4.6 Integration settings and run time
-------------------------------------
The table below gives the CPU time of 200 ns of the full circuit at tt,
3.3 V, 1 mA, from the same starting point, on this machine.

.. table:: Full-circuit settings, 200 ns at tt

   ========================================== ============ ==========
   Settings                                   Time points  CPU time
   ========================================== ============ ==========
   trap, reltol 1e-3                          2296         63 s
   trap, reltol 3e-3, chgtol 1e-13            1102         47 s
   gear, reltol 5e-3, chgtol 1e-13            1207         58 s
   gear, reltol 3e-3, chgtol 1e-13            1089         51 s
   gear, reltol 3e-3, chgtol 1e-13, xtrtol 20 1022         49 s
   ========================================== ============ ==========

Looser tolerances brought more Newton iterations per point (6 to 18), so
the time per microsecond falls by less than the points do, and the charge
tolerance that gave the largest saving made the runs stop (4.5). KLU in
place of Sparse 1.3 saved 5 %, and ``bypass`` did nothing for the OSDI
devices. 85 % of the time is device evaluation, 4.9 ms for each Newton
iteration of the 664 MOS. A 2.65 us regulation run takes about 17
CPU-minutes, so the whole configuration's 60 full-circuit runs need about
900 CPU-minutes when none stops; the load-step and no-load benches are left
out of the CI run for that reason (their rows are a stretch row and an open
item).

The table below gives the CPU time of one run of each bench on this
machine, from the runs named beside it.

.. table:: CPU time of one run of each bench

   ===================== ============ ==========================================
   Bench                 CPU time     Run
   ===================== ============ ==========================================
   regulation            15 to 19 min tt, 3.6 V, 2 mA; 2.95 us, trapezoidal rule
   wakeup                12 to 17 min band reached at 2.0 to 2.7 us
   powerdown             about 15 min 6.04 us, mostly in power-down
   powerseq              3 to 4.5 min four sequences, gear, reltol 1e-4
   cosim                 0.7 min      controller and kit buffers only
   comparator (offset)   0.7 min      one of 30 samples
   comparator_speed      0.5 to 0.8 m one corner
   level_shifter         4 s          one corner
   command_path          4 s          one corner
   noload (by hand)      100 min      24 us, not in the CI run
   model                 2 to 16 min  ss_hot runs through, the others stop
   model_blocks          1.4 min      six block decks and the model, one corner
   ===================== ============ ==========================================

The whole CI run of this configuration took 562 CPU-minutes and 74 minutes
on 8 cores, with 12 of the 49 full-circuit runs stopped early. The 200
CPU-minutes that a 2-core machine allows within CI's time are not reached;
with every run complete the full-circuit runs alone need about 700.

With ``xmu=0.4`` and the model bench's four full-circuit runs the whole CI
run took 847 CPU-minutes and 113 minutes of wall time on 8 cores, with 8 of
the 55 full-circuit runs stopped. The signoff target since queues 1.25 times
as many runs as there are cores, so that the long runs at the end of the
row order start earlier. The CPU time is unchanged, and the 200
CPU-minutes remain out of reach with runs of 13 to 16 CPU-minutes each.

With the phase windows in the controller (4.10), the merged extraction of
the drawn core (4.7), the eight-period window after settling and the 0.5 ns
step limit, the whole CI run of the commit with the widened large parts
(1.9) took 280 CPU-minutes and 45 minutes of wall time on 8 cores, the
no-load bench included, with 7 of its 40 regulation runs, one wake-up run,
the no-load run and one model deck stopped. The table below gives the wall
time of one run of each bench in that run, ten runs at a time on 8 cores,
so about 1.25 times the CPU time of a run alone.

.. table:: Wall time of one run of each bench in the whole run

   ===================== ============ ==========================================
   Bench                 Per run      Runs
   ===================== ============ ==========================================
   regulation            5.4 to 8.5 m 33 that ran through, 3.25 us each
   wakeup                3.1 to 6.4 m 7 that ran through, to the 4 % band
   powerdown             4.3 min      one, 6.04 us
   powerseq              1.3 min      two corners, four sequences each
   model                 5.5 to 8.3 m block decks, the model and one
                                      regulation run
   model_blocks          0.4 min      block decks and the model
   cosim                 1.1 to 1.3 m controller and kit cells only
   comparator (offset)   0.3 to 0.4 m one of 30 samples
   comparator_speed      0.2 min      one corner
   level_shifter         0.1 min      one corner or sample
   command_path          under 0.1 m  one corner
   flow                  3.0 min      the routed controller
   noload                28.8 CPU-min by hand, 24 us, before that run (4.9)
   ===================== ============ ==========================================

The whole CI run of the commit that took the widening back took 353
CPU-minutes and 70 minutes of wall time on 8 cores, with 8 of its 40
regulation runs stopped and the no-load run (24 us, 38.2 uA) ending last.
A regulation run alone took 4.3 to 7.0 CPU-minutes on the decks of 4.5.
The 200 CPU-minutes are still not reached: the 40 regulation runs alone
need about 230.

4.7 Extracted cells in the full circuit
---------------------------------------
Magic extracts every finger as a device of its own, so the drawn
gate_driver unit becomes 38 devices instead of 8, the segmented switch 40
instead of 3 and the comparator 38 instead of 19. The full circuit uses the
unit driver seven times, and with the three drawn cells extracted finger by
finger a full-circuit run grew by about 300 devices: one regulation run at
tt, 3.3 V, 1 mA took 17.8 CPU-minutes against 13.5 on the schematic.

``layout/merge_extracted.py`` joins the parallel fingers of Magic's
extraction (same model, gate, bulk, length and finger width, drain and
source on the same two nets) into one device with the summed width, the
finger count as ``ng`` and the diffusion areas and perimeters summed on the
net where each finger has them, so a finger drawn source-first keeps its
junction capacitance on the right net. Every wiring capacitance, resistor
and dummy passes through. ``make extracted`` runs ``signoff extract`` on
each drawn cell's analog configuration and writes the merged netlists to
``build/extracted``; the macro's configuration gives the three cells their
layout and the merged netlist as ``extracted``, so every bench of the macro,
the full circuit included, simulates the drawn core with its extracted
capacitance (no wiring resistance: extraction is capacitance only). The
merged netlists hold 8, 3 and 24 MOS.

On the schematic of the other blocks, a regulation run with the merged
core took 507 CPU-seconds against 470 at tt, 3.3 V, 1 mA, and 582 against
622 at ss_hot, 2.7 V, 2 mA. At ss_hot, 2.7 V, 2 mA, run to 3.65 us, VOUT
over 2.85 to 3.25 us was 1.1447 V with the merged core against 1.1453 V on
the schematic, ripple 11.2 against 11.5 mV and efficiency 55.8 % on both.

4.8 Power-sequencing runs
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

4.9 No-load refresh interval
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

With the phase windows and the synchroniser in the controller (4.10) and
the drawn core extracted, and before the widening of 1.9, ``signoff sim``
of the bench at tt, 3.3 V ran
the whole 24 us in 28.8 CPU-minutes. It found four refresh starts after the
wake-up window, three whole cycles of 3.56 us on average, and gave 38.2 uA:
1.36 uA from VIN and 36.9 uA from VDD (the divider, the comparator's
strobes in the non-overlap slots, the level shifters' and gate drivers'
static current and the kit cells around the controller). The six flops
that left the circuit with 4.10 had drawn most of the earlier 101.7 uA
from VDD; the controller's own power is given from its routed report
(datasheet section 6), as the row counts the transistor blocks. The bench
now runs in the sign-off configuration.

A start just above the threshold was tried outside CI (``signoff sim`` at
tt, 3.3 V, VOUT from 1.205 V, 18 us, 26.4 CPU-minutes). The first refresh
after the window came at 4.53 us and the next ones at 14.33 and 15.51 us:
the refreshes lift VOUT by different amounts, so the intervals ran from 1.2
to 9.8 us and three whole cycles did not fit in 18 us. The bench keeps its
24 us and its start from 1.19 V.

With the phase generator, the late strobe and second-order gear, the full
circuit costs about 4.2 CPU-minutes per simulated microsecond at tt, idle
or not, so the 24 us run alone would take about 100 CPU-minutes, and under
CI's three runs a core it would still be running well past the 120
minutes a CI run may take. The bench now pauses the transient (``stop
when``) at 10 us and every 2 us after that, counts the refresh starts in
what it has, and resumes only while fewer than four lie behind it, up to
24 us. The average is the same, over the same three cycles, and a run with
short cycles ends early. signoff reads the paused run like any other (a
0.6 us trial with pauses every 0.1 us, ``signoff sim`` outside CI), and the
known-answer case, whose fourth start comes at 8.2 us, ends at the first
pause.

In the whole CI run of commit 83c5828 the no-load run, three a core beside
the load-range runs, still held the end of the run, and every full-circuit
run there took about 1.4 times its CPU time alone. The sign-off target
therefore runs one job a core, with the drawn cells' configurations beside
the macro's. A trial of the bench under the trapezoidal rule had not ended
when this was written, so the bench keeps second-order gear. In that CI run
the no-load run found its fourth refresh start before its pause at 18 us
(cycles of 3.38 us) and gave 59.5 uA, 3.8 uA from VIN and 55.7 uA from VDD,
in about 70 CPU-minutes.

In the whole CI run of commit 9ac92e7, on a machine about twice as slow,
the no-load run started 98 minutes into the sign-off queue, behind 23 runs
of the rows before it, took 123 minutes for its 18 us and ended 55 minutes
after every other run. The bench now averages over the first whole cycle
after the wake-up window: it pauses every microsecond from 6 us and ends
once two refresh starts lie behind it, at the latest at 24 us. In the CI run
of commit 7f64927 it found the same starts at 6.43 and 8.73 us, ended at
9 us after 58 minutes, and gave 63.6 uA, 7.7 uA from VIN and 55.9 uA from
VDD. The three cycles of the longer run (2.30, 2.53 and 5.30 us) gave
59.5 uA on the same trajectory. A cycle's VIN share depends on how far its
refresh lifted VOUT, so one cycle reads up to a few microamperes away from
the average of several, against 36 uA of margin to the 100 uA limit.

4.10 Phase windows and release synchroniser in the controller
-------------------------------------------------------------
The phase generator (a four-flop Johnson counter of ``sg13g2_dfrbp_1`` and
its decode) and the power-down block's two-flop release synchroniser held
204 of the full circuit's 640 MOS in six flops, every one of them clocked at
160 MHz. The controller already held the same slot count, so both moved
into the controller's SystemVerilog: ``rtl/controller_top.sv`` holds the
synchroniser, and ``rtl/controller.sv`` makes PH1 and PH2 from flops of
their own, high in slots 1 to 3 and 5 to 7. They reach the enable gating of
the power-down block through two ``sg13g2_buf_2`` at transistor level, as
every other controller output reaches the analog blocks through a kit cell.
The gating by PH1 and PH2, the delayed PH2 of S3, the clock stop, the
strobe gate and the comparator's latch stay transistor circuits.

Before the change, 150 ns of the full circuit at tt, 3.3 V, 1 mA from the
same starting point took 49.3 CPU-seconds (1271 accepted time points, 7089
Newton iterations, 5.96 ms of device evaluation an iteration). With the six
flops replaced by XSPICE flops in a scratch copy, the stand-in used only for
this timing, it took 31.0 s (1329 points, 6800 iterations, 3.85 ms an
iteration), and VOUT over the last 50 ns agreed within 0.1 mV. The whole
regulation run at that point then took 470 CPU-seconds against 726 before
(design notes 4.6). Driving CLK from a kit ``sg13g2_buf_4`` with 400 ps
input edges in place of the 50 ohm pulse source gave 32.6 s on the same
150 ns, no gain, so the bench clock was left as it is.

The controller's routed power now includes the phase windows and the
synchroniser: 352.2 uW against 304.8 uW before (datasheet section 6). The
efficiency row counts the transistor blocks, so their share of the
control-rail power, about 33 uW at tt, 3.3 V, 1 mA (p_vdd 85.5 against
118.9 uW), left that row with the move, as the controller's other flops
never were in it. The power-sequencing bench no longer simulates these
flops at transistor level while VDD ramps: the controller is held in reset
by the power-down block's NOR gate, whose output the co-simulation reads at
half of the nominal VDD. The phase generator's own bench
(``benches/phase_overlap.sp``, 6.2) was removed with the block; the logic
bench checks PH1 and PH2 slot by slot and the project row
phase_window_overlap takes their overlap from the co-simulation bench at
every corner, under the load of the enable gating.

4.11 Merged devices in reverse mode
-----------------------------------
The merge of the extracted fingers took each merged device's drain and
source from its first finger. That reversed 11 of the comparator's 24
merged devices against the schematic (seven of its own and four inside its
NOR2 cells), 3 of the driver unit's 8 and 2 of the segmented switch's 3, so
PSP evaluated them in reverse mode. ``layout/merge_extracted.py`` now takes
drain and source from the schematic device with the same model, gate,
bulk, drain and source nets, length and finger width, with the kit's
standard cells expanded from its netlist, and each finger's diffusion area
and perimeter go to the net that the finger's own terminal lands on. A group
with no such device, with conflicting orientations or with a finger count
other than the schematic's stops the build. With the schematic orientation
the trapezoidal rule with xmu 0.4 still stopped at ss_cold, 3.6 V, 0.1 mA at
804.1 ns, "cause unrecorded", with no node or device named.

4.12 Integration settings against a tight reference
---------------------------------------------------
A reference run at tt, 3.3 V, 1 mA (gear, reltol 1e-4, 0.2 ns step,
circuit with the new merge but before the phase generator and the late
strobe) gave 1200.34 mV and 50.18 mV of ripple over the 32 periods from
2.85 to 4.45 us. The table below gives each setting over the same 32
periods, run by hand from the decks that ``signoff sim`` writes.

.. list-table::
   :header-rows: 1

   * - Setting
     - VOUT average
     - Ripple
     - CPU
   * - trapezoidal, xmu 0.4
     - 1193.02 mV
     - 56.88 mV
     - 495 s
   * - gear, maxord 2
     - stopped at 1.504 us
     -
     - 184 s
   * - gear, reltol 1e-4, 0.5 ns step
     - 1200.36 mV
     - 50.16 mV
     - 1518 s
   * - gear, reltol 3e-4, 0.5 ns step
     - 1200.42 mV
     - 50.17 mV
     - 1013 s

The trapezoidal rule misses both limits (1 mV and 3 mV), and at ff_cold,
2.7 V, 2 mA it read VOUT 25 mV below gear with reltol 1e-4. Gear with
reltol 1e-4 ran through all eight points that had stopped in the last whole
CI run (ff_cold at 2.7 V, both loads; ss_cold at 3.6 V, both loads; tt
samples 3, 4 and 5) at 865 to 1595 CPU-seconds for 3.25 us, about three
times the trapezoidal rule. The 8-period windows inside the reference gave
32.4 to 50.2 mV of ripple, so a short window is no substitute for the
32-period comparison.

On the circuit with the phase generator and the late strobe, second-order
gear at the default reltol made no wrong decision at tt, 3.6 V, 2 mA
(1.1959 V, 58.7 mV, trip point 1.1986 V, 739 CPU-seconds for 3.45 us),
where the trapezoidal rule at a truncation tolerance of 2 and 3 took 856
and 729 CPU-seconds (1.1919 and 1.1945 V, 70.3 and 78.7 mV, no wrong
decision) and at 1 about 1040. It also ran through the load-range runs at
ss_hot, 2.7 V (where the trapezoidal rule stopped at 3.017 us) and ff_cold,
2.7 V, at 14.6 and 23.4 CPU-minutes. The full-circuit benches use it
because gear with reltol 1e-4 would bring the whole CI to about 900
CPU-minutes, beyond the 120 minutes of CI on this machine.

On the final circuit the reference (gear, reltol 1e-4, 0.2 ns step, tt,
3.3 V, 1 mA, 2.85 to 4.45 us) gave 1198.50 mV, 45.92 mV of ripple and
56.99 %, and plain second-order gear over the same 32 periods 1202.64 mV,
58.19 mV and 57.22 % (953 CPU-seconds). Plain gear therefore misses both
limits of the comparison (4.1 mV against 1 mV, 12.3 mV against 3 mV),
although it took no wrong comparator decision at tt, 3.6 V, 2 mA. In the
whole CI run it also stopped with "timestep too small", "cause
unrecorded", in four runs: the load range at ss_cold, 2.7 V at 3.024 us
and in sample 1 at tt, 2.7 V at 3.386 us, both in the 0.1 mA stage after
the load edge at 3.0 us; the regulation run at ss_hot, 3.3 V, 1 mA at
3.143 us; and the no-load run at 5.65 us. Gear with reltol 3e-4 matched the
reference within 0.1 mV on the earlier circuit at about twice the CPU time
of the trapezoidal rule.

After that CI run, gear with reltol 3e-4 was run outside CI on the final
circuit (``signoff sim`` with that setting in a scratch copy). It ran
through three of the four points where plain gear stopped: the load range
at ss_cold, 2.7 V (1.2021 V at 0.1 mA, 1.1814 V and 67.6 mV at 2 mA,
2.60 us, 24.2 mA, 32.9 CPU-minutes), the load range at tt, 2.7 V, sample 1
(1.1988 and 1.1913 V) and the regulation run at ss_hot, 3.3 V, 1 mA
(1.2005 V, 29.1 mV, 55.9 %, 15.3 CPU-minutes). The no-load run was not
tried. Over the 32 reference periods it gave 1200.95 mV and 53.95 mV (1384
CPU-seconds), 2.4 mV and 8.0 mV from the reference, so on this circuit it
misses the comparison too. The bang-bang loop's limit cycle moves with any
change of the integration error, so the comparison of one trajectory over
32 periods may not settle below a few millivolts for any setting cheaper
than the reference; the next step is a longer comparison or one on the
distribution of the figures rather than on one run.

The stop of the regulation run at ss_hot, 3.3 V, 1 mA (3.14279 us) was
traced on a copy of the CI deck with every node saved from 3.12 us. It lies
inside a comparator decision: CMPCLK at 1.04 V of 1.08 V, the latch nodes
regenerating (LN 0.67 to 0.41 V and LP 0.68 to 0.59 V over the last four
points), CLR moving by 0.12 V in one step, and the accepted steps 50 to 70
ps long right up to the stop. The step then falls eight-fold per failed
attempt to 6.25e-22 s, the resolution of a double at 3.1 us, with no node
named. No input of the controller's bridge lies near its threshold there
(CMP and CLK at the pins both at 0 V), and no XSPICE event falls there. The
femtofarad nodes of the latch hold less charge than the default chgtol
(1e-14 C), so the truncation error of the decision itself barely limits the
step. The table gives the same deck under single changes.

.. table:: Stopped deck, ss_hot, 3.3 V, 1 mA, single changes

   ===================================== ============ ============ =========
   Change                                Result       VOUT, ripple CPU
   ===================================== ============ ============ =========
   none (plain second-order gear)        stop 3.143us -            569 s
   bridge thresholds 0.3 and 0.7 VDD     ran through  1.1988 V,    616 s
                                                      36.4 mV
   gmin 1e-11                            ran through  1.1980 V,    613 s
                                                      32.0 mV
   reltol 3e-4                           ran through  1.2005 V,    949 s
                                                      29.1 mV
   chgtol 1e-15                          ran through  1.1992 V     1314 s
   chgtol 1e-16                          cut off      -            1800 s
   ===================================== ============ ============ =========

Any change of the deck moves the stop, so the two that pass at no cost say
nothing about the next point. The settings that integrate the latch more
closely (reltol 3e-4, a lower chgtol) cost 1.5 to 2.1 times the CPU time.
On the present budget, about 600 CPU-minutes for 81 minutes of CI on 8
cores, 1.5 times the full-circuit part would take the CI to about 115
minutes, past the point where it can't land, so plain second-order gear
stays, and each run that still stops stands in ``signoff/pending`` with its
time. The run of the phase-2 change of 1.11 at ss_cold, 2.7 V stopped the
same way at 5.236 us.

4.13 Run time with gear and the load-range bench
------------------------------------------------
The load-range bench holds the wake-up under 1 mA, a 0.1 mA window, the
step to 2 mA and a 2 mA window in 5.3 us of one run per supply point, and
the regulation bench keeps 3.3 V and 1 mA with a twelve-period window. The
table below gives the CPU time of one run of each bench on the circuit with
the phase generator and the late strobe, second-order gear, from the runs
named beside it (``signoff sim``, one run a core).

.. table:: CPU time of one run of each bench

   ===================== ============ ==========================================
   Bench                 CPU time     Run
   ===================== ============ ==========================================
   loadrange             21 to 23 min tt at 2.7 and 3.6 V, ss_cold at 3.6 V
   regulation            12.3 min     tt, 3.6 V, 2 mA, 3.45 us
   regulation, longer    15.9 min     tt, 3.3 V, 1 mA, 32 periods, 4.45 us
   phase_gen             0.8 min      one corner or crossing point
   strobe_timing         about 1 min  one corner
   comparator (offset)   0.3 min      one of 30 samples
   noload                26.4 min     trapezoidal rule, 18 us, before gear
   ===================== ============ ==========================================

On the present circuit (drawn seg_stage with its straps) one regulation
run took 752 to 771 CPU-seconds alone at tt, 3.3 V, 1 mA, and a load-range
run 19.4 to 25.7 CPU-minutes alone (``signoff sim``, one run a core). In
the whole CI run of commit 83c5828, three runs a core, every load-range run
took 28 to 34 CPU-minutes and a regulation run about 17, so that sharing
costs about 1.4 times; the no-load run under gear took about 70. The whole
CI run with these settings is recorded in ``signoff/pending``
(``ci_time``). Gear with reltol 1e-4 would cost about three times the
trapezoidal rule and bring it to about 900 CPU-minutes. The sign-off target
then started three runs a core, so that the no-load run, late in the row
order, ran beside the load-range runs instead of alone at the end; it now
runs one job a core (4.9, 4.14).

4.14 CI time on a slower machine
--------------------------------
The whole CI run of commit 9ac92e7 took 228 minutes of wall time and 1440
CPU-minutes on 8 cores of a machine that ran the typical regulation deck
alone in 26.4 CPU-minutes, 2.1 times the 12.5 to 12.9 of 4.13. The same
commit's CI on the landing machine was stopped at 120 minutes inside the
macro's sign-off, where the previous landing, with the same benches, had
passed in 90. The table below gives the time of each bench in the run of
9ac92e7, where every run had a core of its own, so that the wall time of a
run is its CPU time.

.. table:: CPU time of each bench in the CI run of 9ac92e7

   ===================== ===== ============
   Bench                 Runs  CPU-minutes
   ===================== ===== ============
   loadrange             18    837
   model                 4     141
   noload                1     123
   regulation            4     109
   powerdown             5     87
   strobe_timing         12    44
   phase_gen             12    26
   comparator            30    23
   comparator_threshold  2     17
   cosim                 4     17
   powerseq              2     10
   ===================== ===== ============

A profile (``perf record``) of 60 ns of the regulation deck at tt puts
about 72 % of the time in the kit's PSP 103 model (its evaluation, its
Jacobian and right-hand-side loads and the exp, log and pow calls it
makes). The load-range run accepts about 17,000 points a microsecond
while every period conducts and about 10,000 while none does (4.15), and
most of them fall within 1.5 ns after each clock edge, where the phase
generator, the strobe delay and the comparator switch. The cost
of a simulated microsecond is therefore set by the 533 MOS of the full
circuit and the clock, not by the load.

Two benches were shortened. The no-load bench ends after one whole refresh
cycle (4.9), and the power-down bench averages its current over the last
80 clock periods instead of 200, 0.7 us after the slowest discharge ends
at ss_hot (1.4). The CI run of
commit 7f64927 on the same machine then took 175 minutes of wall time and
1328 CPU-minutes (spec check 169 minutes), with the same figures as before
but the no-load and power-down currents (63.6 and 4.033 uA). The no-load
run took 58 CPU-minutes and the five power-down runs 56, against 123 and
87. The load-range runs that finished took 45 to 58 minutes each, against
42 to 59 before.

The 18 load-range runs (5.3 us each, of which the 40-period wake-up window
and the large parts joining take 3.0 us) follow from the rows, supplies and
mismatch samples of the specification's limits file, and they take 58 % of
the CPU time. On 8 cores they alone need about 105 minutes of wall time on
this machine and about 50 on the faster one, so the whole CI can't finish
within 120 minutes on a machine as slow as this one. Scaled by the same
2.1, the whole run would take about 80 minutes on the faster one.

After that run the strobe delay cells were gated (3.12), and the model
bench takes its full-circuit figures from the regulation bench's run of the
same corner in the same sign-off run, where that run's header, deck lines
and cells are the model bench's, waiting for it to finish; with no such
run it runs the deck itself (``model/bench.py``). Its four full-circuit
runs were the regulation bench's deck at the same points, 116 CPU-minutes
in the run of 7f64927, and the figures they gave were the regulation runs'
to the last digit.

The integration settings were tried on 150 ns of the regulation deck at tt
from the release (``tran`` to 150 ns, run by hand outside CI with the
circuit before 3.12 unless named). The table gives accepted and rejected
time points and Newton iterations, and the CPU time of the runs made alone
on the machine.

.. list-table:: Settings on 150 ns of the regulation deck at tt
   :header-rows: 1

   * - Setting
     - Accepted
     - Rejected
     - Iterations
     - CPU
   * - as in CI
     - 2002
     - 543
     - 11069
     - 51.2 s
   * - chgtol 1e-13
     - 1291
     - 278
     - 8875
     -
   * - chgtol 1e-12
     - 1002
     - 155
     - 7698
     -
   * - xtrtol 14
     - 1636
     - 372
     - 10083
     -
   * - xtrtol 3
     - 2817
     - 957
     - 14908
     -
   * - abstol 1e-10
     - 2000
     - 539
     - 10915
     -
   * - vntol 1e-5
     - 2002
     - 545
     - 10961
     -
   * - bench clock from a tanh of a sine, no breakpoints
     - 1487
     - 639
     - 13269
     - 62.5 s
   * - controller outputs held, strobe in every slot
     - 1889
     - 431
     - 10368
     - 47.2 s
   * - strobe delay cells gated (3.12)
     - 1868
     - 456
     - 9777
     - 43.1 s
   * - as above, bond wire 1 pH instead of 1 nH
     - 1782
     - 391
     - 9373
     -

In one batch of six runs side by side, chgtol 1e-13 and 1e-12 took 40.6
and 34.9 CPU-seconds against 49.8 for the setting in CI. ``bypass=1``,
``itl4=25`` and ``newtrunc`` left every count as it was, so
no step was cut for want of convergence and the kit's PSP 103 devices are
evaluated at every iteration. A ``psp103.osdi`` compiled from the kit's
Verilog-A with the machine's OpenVAF gave the same counts in 59.6 s. The
step count follows the clock-driven switching and the charge tolerance.
A looser chgtol or xtrtol would cut 10 to 30 % of the CPU time, but it
loosens the integration that 4.12 found already short of its reference,
so neither is taken. The bond wire's ringing sets few of the steps, and a
bench clock without breakpoints takes larger steps that need more
iterations.

The whole CI run of commit 2bfa6bc, with both changes, took 145 minutes of
wall time and 1096 CPU-minutes (spec check 139 minutes) on the same
machine. The table below gives the benches whose time changed.

.. table:: CPU time of the benches that changed, CI runs of 7f64927 and 2bfa6bc

   ===================== ===== ============ ============
   Bench                 Runs  7f64927      2bfa6bc
   ===================== ===== ============ ============
   loadrange             18    859          763
   regulation            4     122          97
   model                 4     117          10
   noload                1     58           45
   ===================== ===== ============ ============

The load-range runs that ran through took 41 to 49 minutes each, against
45 to 58. They still take 70 % of the CPU time and alone need about 95
minutes of wall time on 8 cores of this machine, so the whole CI still
can't finish within 120 minutes on a machine as slow as this one, nor
within 200 CPU-minutes on any machine that runs the kit's PSP 103 at this
speed.

4.15 Where the time steps go
----------------------------
The raw file of the load-range run at tt, 3.6 V (``signoff sim``, 2165
CPU-seconds alone) holds every accepted time point. A 100 ns stretch with
no conducting phase takes about 1,010 of them, and one in the wake-up
window, where every period conducts, about 1,700. Each clock edge of an
idle slot takes about 25: four on the bench clock's 100 ps edge, four
after the breakpoint at its end, about ten of some 30 ps while CLKG and
the cells behind it switch, and five more while the step grows back to the
0.5 ns limit. The strobe enable changes twice a phase, and each change of
a controller output costs about nine more. In power-down, with the clock
gated inside the macro, the bench clock's breakpoints alone still take
about 960 points per 200 ns. A profile (``perf record``, 60 ns of the
regulation deck) puts 51 % of the time in the PSP 103 evaluation, 14 % in
the pow, log and exp calls it makes and 5 % in its Jacobian loads.

The table below gives the settings tried on the load-range run at tt,
3.6 V, each run alone from the deck that ``signoff sim`` wrote.

.. table:: Settings on the load-range run at tt, 3.6 V

   ========================= ======== ========== =========== ============
   Setting                   CPU      vout_light vout_full   ripple_full
   ========================= ======== ========== =========== ============
   as in CI                  2165 s   1.2088 V   1.1966 V    67.3 mV
   0.5 to 2 ns step limit    2122 s   1.2088 V   1.1966 V    67.3 mV
   bond wire 1 pH            2072 s   1.2090 V   1.1957 V    58.7 mV
   xtrtol 14                 1732 s   1.2220 V   1.1947 V    89.7 mV
   ========================= ======== ========== =========== ============

The step limit sets no step. A truncation tolerance of 14 saves 20 % but
moves the 2 mA ripple by 22 mV. Over the 32 periods of the reference
comparison (4.12, tt, 3.3 V, 1 mA, 2.85 to 4.45 us) on the present
circuit the settings gave the figures below.

.. list-table:: Settings over the 32 reference periods at tt, 3.3 V, 1 mA
   :header-rows: 1

   * - Setting
     - CPU
     - VOUT
     - Ripple
     - Efficiency
     - Wrong decisions
   * - gear, reltol 1e-4
     - 4442 s
     - 1199.16 mV
     - 45.52 mV
     - 58.35 %
     - 0
   * - gear, as in CI
     - 1797 s
     - 1199.26 mV
     - 46.31 mV
     - 57.50 %
     - 0
   * - trapezoidal, xtrtol 7
     - 1593 s
     - 1297.60 mV
     - 220.3 mV
     - 51.09 %
     - 101
   * - trapezoidal, xmu 0.4
     - 1451 s
     - 1169.51 mV
     - 59.83 mV
     - 52.64 %
     - 49
   * - trapezoidal, xtrtol 3
     -
     - stopped at 0.179 us
     -
     -
     -
   * - gear, xtrtol 14
     -
     - stopped at 1.711 us
     -
     -
     -
   * - gear, chgtol 1e-13
     -
     - stopped at 0.210 us
     -
     -
     -

On this circuit the CI's setting meets the comparison (0.10 mV against 1
mV, 0.79 mV against 3 mV), where the circuit of 4.12 missed it by 4.1 and
12.3 mV. The trapezoidal rule again decides against inputs larger than
2 mV, and every looser setting stops. No setting that these runs allow
takes a third off a full-circuit run, so the load-range runs keep their
cost and set the CI's time (4.14).

The whole CI run of commit c3c303f, with the power-down bench of 1.4, took
130 minutes of wall time and 963 CPU-minutes on the same machine (spec
check 124 minutes). The table below gives each bench's run time from its
run folders.

.. table:: Run time of each bench, CI run of c3c303f

   ===================== ===== ============
   Bench                 Runs  CPU-minutes
   ===================== ===== ============
   loadrange             18    708
   regulation            4     95
   noload                1     38
   powerdown             5     31
   strobe_timing         12    25
   comparator            30    17
   phase_gen             12    15
   cosim                 4     9
   comparator_threshold  2     8
   powerseq              2     6
   ===================== ===== ============

The load-range runs that ran through took 36 to 48 minutes each. With the
four regulation runs they are 22 runs of 24 to 48 minutes on 8 cores, so
the spec check can't end much before three such runs in a row, and the
whole CI stays above 120 minutes on a machine as slow as this one.

4.16 Looser tolerance and mismatch samples from the operating point
-------------------------------------------------------------------
Newton iterations set the cost of a time point: over the first 0.6 us of
the load-range deck at tt, 3.6 V (run by hand from the deck that
``signoff sim`` wrote, ``rusage all``), 89 % of the time was device
loading, 9,593 points were accepted and 2,893 rejected, and each accepted
point took 5.5 iterations. The table gives the settings tried there, four
to six runs side by side.

.. table:: Settings on 0.6 us of the load-range deck at tt, 3.6 V

   ========================= ======== ======== ========== ========
   Setting                   Accepted Rejected Iterations CPU
   ========================= ======== ======== ========== ========
   as in CI                  9593     2893     52727      299 s
   reltol 1.5e-3             8075     2071     44597      247 s
   reltol 2e-3               6996     1658     39150      229 s
   reltol 3e-3               5897     989      33365      188 s
   itl4 20                   9593     2893     52727      296 s
   itl4 6                    9593     2893     52727      307 s
   vntol 1e-5, abstol 1e-10  9586     2884     51437      281 s
   no rshunt                 9611     2872     52599      308 s
   clock edges 300 ps        9027     3007     52818      292 s
   ========================= ======== ======== ========== ========

The iteration limit changes nothing, so no step is cut for want of
convergence there, and a looser relative tolerance is the one setting that
takes a third off. Over the 32 reference periods of 4.12 (tt, 3.3 V, 1 mA,
2.85 to 4.45 us) reltol 2e-3 gave 1200.99 mV and 65.16 mV of ripple in
1436 CPU-seconds, 1.8 mV and 19.6 mV from the reference against 1 and
3 mV, and reltol 1.5e-3 and 3e-3 stopped with "timestep too small" at
2.179 and 2.829 us. The stop at 2.179 us recurred at the same instant with
itl4 40, and the step there had been cut to 6.25e-22 s, an eighth of
ngspice's least step (1e-11 of the 0.5 ns limit), so Newton found no
solution at any step; with abstol 1e-10 the same deck ran past it. The integration stays as it was.

The time a run simulates is the other lever. The mismatch rows read only
the two windows of a sample, and the wake-up and in-rush rows hold at the
four corners, where the bench releases PD with VOUT discharged. A sample
therefore starts near its operating point, as the regulation bench does
(``benches/loadrange_mismatch.sp``: VOUT at 1.2 V, CFLY at VIN/2, 0.1 mA
through the wake-up window), so that most phases of the window skip, and
its windows follow the window's end instead of the slowest corner's
large-part join: 12 whole periods at 0.1 mA from 2.4 us, the step at
3.0 us and 16 whole periods at 2 mA from 3.7 us, 4.5 us in all. The bench
became a command (``benches/loadrange_run.py``) that chooses the deck by
the sample's seed. In ``signoff sim`` at tt, 3.6 V, six runs side by side,
the corner run gave the deck bench's figures to the last digit in 2254
seconds, and the five samples took 1594 to 1695 seconds and gave 1.2022
to 1.2183 V at 0.1 mA and 1.1919 to 1.2095 V at 2 mA (1.2002 to 1.2229 and
1.1912 to 1.2111 V with the wake-up, four samples, in the CI run of
c3c303f).

The whole CI run of commit a7e6b16 took 118 minutes of wall time and 837
CPU-minutes on 8 cores (spec check 112 minutes), against 130 and 963. The
table gives the benches that changed from its run folders.

.. table:: Run time of the benches that changed, CI runs of c3c303f and a7e6b16

   ===================== ===== ============ ============
   Bench                 Runs  c3c303f      a7e6b16
   ===================== ===== ============ ============
   loadrange             18    708          549
   regulation            4     95           102
   noload                1     38           39
   ===================== ===== ============ ============

The eight corner runs gave the figures of the run of c3c303f to the last
digit and took 39 to 48 minutes where they ran through; ss_cold, 3.6 V
stopped at 2.561 us again. The samples at 3.6 V repeated the ``signoff
sim`` runs above (25 to 28 minutes each). Three of the five samples at
2.7 V stopped with "timestep too small" at 1.917, 1.592 and 0.561 us, all
inside the wake-up window, each while the comparator's clock rose and its
inputs, pulled down together by some 40 mV of kickback, lay 0.8, 3.9 and
3.9 mV apart: the latch was deciding near its trip point. The sample deck
holds VOUT at the threshold through the whole 2 us window, so every strobe
there is such a decision, where the corner deck's window has VOUT rising
from zero and far from the trip. A start above the threshold keeps the
window's decisions far from the trip, as in the corner deck: with VOUT at
1.3 V, which 0.1 mA brings down to the trip near the end of the window,
the three decks that stopped (run by hand after the CI run, from the
decks the command wrote, one run a core) all passed the window. Samples 3
and 4 ran through in 1611 and 1636 CPU-seconds (1.1970 and 1.1991 V at
0.1 mA, 1.1911 and 1.1909 V at 2 mA), and sample 2 stopped at 4.454 us,
inside the 2 mA window, as corner runs do. That start is not yet in the
bench. The row order
starts the no-load run (39 minutes) 73 minutes into the spec check, after
the last sample, and it ended the check 7 minutes after the last other run.

5. Layout
=========

The core cells are drawn by ``layout/hake_core.tcl`` with Magic's own
SG13G2 device generators and the kit's ``sg13g2_nor2_1`` (read with ``gds
readonly true``), placed and wired in plain Tcl. ``make layout`` writes
``build/layout/CELL.gds``, and ``layout/extblock.py`` adds the EXTBlock layer
that Magic leaves out over rppd. Each cell has an analog sign-off
configuration (``signoff/CELL_layout.toml``): DRC in the kit's KLayout deck,
LVS, capacitance-only extraction and one row on the extracted netlist at tt,
ss_hot and ff_cold. The table below gives the figures of those runs.

.. table:: Drawn cells, extracted figures

   ============= ========= ========== ========================================
   Cell          Area      Wiring C   Row on the extracted netlist
   ============= ========= ========== ========================================
   seg_switch    604 um2   92.2 fF    BOT to VOUT, all segments on, 2.7 V,
                                      2 mA, straps included: 15.06 ohm at
                                      ff_cold, 23.16 at tt, 39.53 at ss_hot
                                      (at most 40)
   gate_driver   422 um2   42.7 fF    edge into the 125 um segment: 0.25 to
                                      0.38 ns (at most 1 ns)
   seg_stage     2613 um2  -          switch with its three drivers, gate
                                      edge 0.253 to 0.390 ns (at most 1 ns)
   comparator    1992 um2  -          decision for 1 mV: 0.558 ns at tt,
                                      0.913 ns at ss_hot, 0.370 ns at
                                      ff_cold (at most 1 ns)
   ============= ========= ========== ========================================

The switch and the driver are rows of multi-finger devices whose stripes
are strapped on Metal3, with a substrate ring or tap rails. Metal4 and
Metal5 run over the switch's BOT and VOUT straps with via arrays along
their length, and VOUT leaves through a leg as wide as its strap (1.9 um).
The driver's supply straps are 0.6 um wide with via arrays to their rails.
The three segment drivers stand above the switch in ``seg_stage``, segment
5 nearest, and their gate nets are drawn on Metal4 and Metal5 (12.2, 14.5
and 22.3 fF on GS1, GS2 and GS5, where the cell wiring and a 20 fF estimate
gave 25.2 to 40.6 fF). The comparator is one row mirrored about its latch,
with the NOR latch above a channel of Metal3 tracks, inside a closed p+
guard ring that meets VSS only at the VSS port. Its input fingers run INP
INN INN INP on the left and mirror with the partner nets on the right, so
the inputs share one centroid and each meets both dummies; the input
couplings now differ by at most 0.044 fF (to CLK, at the track crossover on
the axis), where INP as the outer unit gave up to 0.086 fF.
``doc/core_layout.png`` shows the cells (``layout/snapshot.py``).

Capacitance-only extraction gives wires no resistance, so the switch's BOT
and VOUT straps are computed from the GDS by ``layout/strap_resistance.py``.
It solves the strap metal on a 0.05 um grid with the kit's ITF sheet and
via resistances, the current entering in equal shares at each Via2 contact
and leaving at a 1 um square at the port label. The merge puts the result in
series between each port and its devices, as a resistor with the
temperature coefficient of the kit's Rparasitic (0.00353 per K): BOT 0.338
and VOUT 0.372 ohm at 25 C, 0.458 and 0.504 ohm at 125 C. Every bench that
places the switch sees them.

5.1 Thick-oxide marker over a lone tap
--------------------------------------
The first substrate ring of seg_switch used 0.3 um of tap diffusion. The
thick-oxide marker that Magic grows round it came out 0.84 um wide, against
0.86 um (TGO.f). Every hv tap is now 0.5 um wide.

5.2 rppd without EXTBlock
-------------------------
LVS found no resistor in seg_switch, because Magic writes rppd without the
EXTBlock layer (111/0). ``layout/extblock.py`` adds it over each rppd cell,
0.18 um beyond the poly, which is the margin of Magic's own output rule.

5.3 Via too short to get a cut
------------------------------
The via2 onto each head of the ballast was drawn 0.18 um tall, below the
0.2 um that holds a cut, so no cut was written and both resistor ends stayed
open in LVS. They are now 0.22 um.

5.4 Well tap enclosure in the driver
------------------------------------
The n-well over the driver's PMOS row enclosed its VIN tap by 0.35 um, where
a tap in thick oxide needs 0.62 um (NW.e1). The well now reaches 0.65 um
past the tap diffusion.

5.5 Comparator rules
--------------------
The first comparator had four kinds of error. A single-finger lv gate row
is shorter than the Metal1 minimum area (M1.d), so both gate rows are carried
out to the gate riser. Risers that start at a via1 need 0.05 um of Metal2
end cap (M2.c1). The substrate tap contacts merged with the contacts of the
NOR cells' own rails into illegal contact bars (CntB). The n-well taps missed
their VDD via, which left the PMOS wells open in LVS.

5.6 Comparator wiring
---------------------
The first comparator passed DRC and LVS but never decided 1 mV after
extraction: OUT stayed still at tt and ss_hot, where the schematic decides
in 0.61 ns at tt. Each net had one metal3 track, and the A B B A pair made
dp run beside tail further than dn (3.95 against 1.10 fF in the first track
order, 2.2 against 0.9 fF in the best of two others). Four changes, each
checked on the extracted netlist, brought the decision back:

* The right half of the channel is now the mirror of the left half on the
  partner nets, and dp and dn, lp and ln, outb and OUT, INP and INN change
  tracks at the axis. dp and dn then differ by 0.02 fF in 11 fF.
* Each input device is two units of two half-width fingers with the drain
  in the middle, and the dummies are shorted to tail. With the dummies on
  VSS, the INN riser ran between two tail stripes and the INP riser did not,
  which gave INN 0.8 fF more to tail; the kickback of the tail edge through
  it held the decision on one side for 1 mV.
* The NOR cells sit side by side above the channel. At the two ends of the
  row they gave outb and OUT 21 fF of wiring each; now 4.4 fF.
* Supply stripes drop to the tap rails below the row instead of rising to
  the top tracks, and the latch nodes have the lowest tracks. This took lp
  from 26 to 17.9 fF.

At ss_hot the extracted comparator still gives no decision for 1 mV: dp and
dn are restored only to 0.99 V of 1.08 V within the 3.1 ns reset half, and
the previous decision wins. It resolves 3 mV in 1.36 ns. With 1 um reset
PMOS in place of 0.5 um (an edit of the extracted netlist alone) it resolves
1 mV in 1.43 ns. The schematic needs 0.96 ns at ss_hot, so the 1 ns row
leaves no room for wiring there, and the comparator itself must gain speed.

Run for these figures: ``signoff run`` on each of the three layout
configurations (about 12 to 20 s of wall time and 24 to 56 CPU-seconds
each), and ``signoff sim signoff/comparator_layout.toml comparator_decision``
at single corners while the comparator was changed. No full-circuit bench
has been run with the extracted cells.

5.7 Comparator speed after extraction
-------------------------------------
The comparator of 5.6 made no decision for 1 mV at ss_hot, and none for
-1 mV at ss_cold in the speed bench, once its wiring was extracted. Scratch
runs of the decision bench on the extracted netlist, with single groups of
wiring capacitors removed, showed where the time went. With 1 um reset PMOS
at ss_cold the extracted comparator took 1.44 ns, and 0.84 ns with no wiring
at all. Of the difference, the wiring on lp and ln cost 0.34 ns, the set,
clr, outb and OUT wiring 0.26 ns and the wiring on dp and dn 0.12 ns. A
larger latch, tail or inverter alone gained 0.04 to 0.07 ns each, because the
latch regenerates near threshold and the fixed wiring dilutes any gain in
transconductance. Latch NMOS of 0.13 um instead of 0.26 um, at the same or
twice the width, were slower (1.67 and 1.56 against 1.33 ns at ss_cold).

Three changes, each checked on the extracted netlist, bring the decision
within 1 ns:

* The row now runs tail, dummy, A B, dummy, latch and inverter from each end
  to the axis, so the latch nodes and set and clr stay beside the NOR cells.
  With 1 um reset PMOS this took the decision at ss_hot from 1.44 to 1.34 ns
  and lp and ln from 18 to 14 fF.
* The input pair is 28 um by 0.72 um instead of 14 um by 1.43 um, the same
  20 um2. Twice the W/L gained 0.21 ns at ss_hot alone and 0.25 ns
  together with the larger devices below, in the scratch runs.
* The tail is 12 um, the latch devices 8 um, and the inverters 2 um (NMOS)
  and 1.8 um (PMOS). The reset PMOS stay at 1 um, which restores dp and dn
  to VDD within the low half at every corner.

The dummies are one finger each with their gate and outer stripe on VSS.
Four two-finger dummies shorted to tail cost 10 uA at tt (81.3 against 71.5
uA in a scratch run), because the tail is charged to about 0.6 V through the
pair on every reset.

The table below gives the decision for 1 mV, the slower of both signs, on
the extracted comparator before and after these changes. The decision bench
is ``comparator_decision`` of ``signoff/comparator_layout.toml``; the speed
bench is ``comparator_speed`` of ``signoff/hake_rail.toml``, which also gives
the supply current at 160 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Decision bench, before / after
     - Speed bench, before / after
     - Current, speed bench, before / after
   * - tt
     - 0.87 / 0.55 ns
     - 0.77 / 0.51 ns
     - 76.8 / 86.4 uA
   * - ss_hot
     - none / 0.90 ns
     - none / 0.86 ns
     - not measured / 83.1 uA
   * - ss_cold
     - not in the configuration
     - none for -1 mV / 0.91 ns
     - not measured / 71.1 uA
   * - ff_cold
     - 0.57 / 0.36 ns
     - 0.49 / 0.31 ns
     - 82.5 / 92.9 uA

The supply current at tt rose by 9.6 uA, and the 50 uA row stays missed. In
a scratch run at tt, 70.5 of the 87.8 uA came through the four reset PMOS,
which restore dp, dn, lp and ln and, through the pair, the tail. The pair's
channel charge is set mostly by its area. How much of the rise comes from
the shorter channel and how much from the larger latch was not measured
separately. Smaller latch devices, a narrower tail or
smaller inverters each saved 1 to 3 uA at a cost of 0.05 to 0.09 ns at
ss_cold, where only 0.09 ns of margin is left, so they were not taken.

Thirty mismatch samples at tt (``comparator``, through the divider) give a
3-sigma band of -13.1 to +13.7 mV (4.47 mV sigma) after the changes. The
extracted comparator of 5.6 gave -18.5 to +20.7 mV (6.54 mV sigma) in the
same bench, and its schematic -15.3 to +14.1 mV. The latch NMOS now have
twice the area, which alone would narrow their share of the spread by a
factor of 1.4; the split between latch and pair was not measured. The 5 mV
row stays missed.

The speed bench was also run once at the crossings of the ranges, outside
CI, from its own ``run.sp`` with the ``.lib`` and ``.temp`` lines edited, as
the following table shows.

.. list-table::
   :header-rows: 1

   * - Process, temperature, VDD, passives
     - Decision
     - Current
   * - ss, -40 C, 1.08 V, res and cap bcs
     - 0.91 ns
     - 70.9 uA
   * - ff, 125 C, 1.32 V, res and cap wcs
     - 0.40 ns
     - 110.3 uA

Runs for these figures: ``signoff run signoff/comparator_layout.toml`` (37
to 41 CPU-seconds each), ``signoff sim signoff/hake_rail.toml
comparator_speed`` at each corner before and after (27 to 45 CPU-seconds
each), the two crossings (34 and 37 CPU-seconds), ``signoff sim
signoff/hake_rail.toml comparator --samples 30`` at tt before and after
(1181 and 1241 CPU-seconds), and scratch runs of the decision bench on
edited extracted netlists. The figures after the changes are from runs with
the divider of 2.11; the speed bench and the crossings gave the same
figures to 0.001 ns and 0.1 uA with the earlier divider. No full-circuit
bench has been run with the new comparator.

5.8 Mirrored two-finger PMOS
----------------------------
The first layout with the new sizes made no decision at any corner. The
right-hand latch PMOS had kept the stripe order of a one-finger device
(ln, VDD, ln instead of VDD, ln, VDD), which LVS accepts, and gave ln
0.48 fF more than lp to CLK. The CLK edge then pushed the decision one way
for both signs of 1 mV. With an even number of fingers the mirror keeps the
stripe order, and lp and ln now differ by less than 0.01 fF to every net.

5.9 Strap resistance against the switch row
-------------------------------------------
With Metal3 straps alone in series, switch_resistance at ss_hot rose from
38.48 to 40.34 ohm against 40. Metal4 and Metal5 over both straps brought it
to 39.53 ohm. They cut the strap resistance by about 40 % rather than two
thirds, because near the Metal3 port the current drops back through Via3
and the Via2 contacts add about 0.1 ohm a strap.

5.10 Kit resistor in the merged netlist
---------------------------------------
signoff reads neither the kit's Rparasitic subcircuit nor an expression as
a resistor value, so the merge writes a plain resistor with the kit's
temperature coefficient. The kit's res_rpara factor is 1 at every corner.

5.11 pSD missing two levels down
--------------------------------
Magic left pSD out of the rppd cells that seg_stage reaches through two
levels of hierarchy, and LVS found no resistor. ``layout/extblock.py`` adds
the same box that Magic draws elsewhere.

5.12 Guard-ring return below the Metal2 area rule
-------------------------------------------------
The 0.3 by 0.3 um Metal2 pad at the comparator ring's return broke M2.d
(0.144 um2 at least); it is 0.3 by 0.6 um.

6. Crossings
============

6.1 Level shifter and command path
----------------------------------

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
to 6 CPU-seconds.

6.2 Power stage, divider, phase generator and power-down block
--------------------------------------------------------------

Each of these blocks has a short bench of its own, which drives it through
source resistances with real edges and loads it with its next stage. The
table below lists them.

.. list-table::
   :header-rows: 1
   :widths: 22 14 36 28

   * - Bench
     - Block
     - Figures
     - Load
   * - ``benches/stage_resistance.sp``
     - power_stage
     - resistance of each switch part at 2 mA, gates held through 350 ohm
     - VOUT source behind 1 ohm
   * - ``benches/divider_step.sp``
     - divider
     - VFB / VOUT, and the error of the VFB step 1 ns and 20 ns after a
       60 mV VOUT step with a 100 ps edge, in percent of the step
     - comparator in its reset half, 10 fF of wiring
   * - ``benches/phase_overlap.sp`` (removed with the block, 4.10)
     - phase_gen
     - PH1 and PH2 non-overlap at 160 MHz, both ways, and the lag of the
       delayed PH2 that gates S3
     - the enable gating of pd_block
   * - ``benches/pd_trip.sp``
     - pd_block
     - VDD-good trip points on 10 us VDD ramps, and PD to VOUT below 50 mV
       with no load
     - ten level shifters on OFF, and the COUT of a power stage with every
       switch off

The four benches are in no configuration and were run by hand, with
``signoff sim`` on a scratch configuration outside the repository that
includes ``signoff/hake_rail.toml`` and adds the crossing corners (ss with
bcs at -40 and 125 C, ff with wcs at -40 and 125 C, and ff with bcs at
125 C). The power stage and the power-down block were run at 2.7 and 3.6 V
in each, and the slow, cold and high-supply crossing is the configured
ss_cold corner at 3.6 V. The configured corners were run as well for
comparison. All figures are from the schematic.

The table below gives the power stage at 2.7 V. At 3.6 V every part has a
lower resistance than at 2.7 V in the same corner.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Corner, VIN 2.7 V (ohm)
     - S1 wake
     - S1 small
     - S1 large
     - S3 small
     - S3 large
     - S4 small
     - S4 large
   * - ss, 125 C, wcs (ss_hot)
     - 1117
     - 156
     - 14.4
     - 88.4
     - 11.8
     - 55.5
     - 9.26
   * - ss, 125 C, bcs
     - 1116
     - 148
     - 14.4
     - 88.4
     - 11.8
     - 55.5
     - 9.26
   * - ss, -40 C, wcs (ss_cold)
     - 818
     - 127
     - 10.6
     - 47.6
     - 6.90
     - 28.9
     - 4.89
   * - ss, -40 C, bcs
     - 790
     - 119
     - 10.6
     - 47.6
     - 6.90
     - 28.9
     - 4.89
   * - ff, 125 C, wcs
     - 814
     - 125
     - 10.3
     - 56.5
     - 8.56
     - 47.6
     - 7.99
   * - ff, 125 C, bcs
     - 784
     - 117
     - 10.3
     - 56.5
     - 8.56
     - 47.6
     - 7.99
   * - ff, -40 C, wcs
     - 495
     - 102
     - 7.30
     - 30.2
     - 4.76
     - 25.0
     - 4.24

At ss, -40 C and 3.6 V the parts give 533, 116, 9.35, 16.6, 2.74, 25.2 and
4.30 ohm. No crossing exceeds the configured ss_hot corner at 2.7 V, which
stays the worst case of the output resistance. Only the wake and small S1
parts carry an rppd ballast, so only they move with the resistor corner.
The S3 small part gives 88 ohm at ss_hot against the 70 ohm in its comment,
because its resistance rises with its 0.18 V drop at 2 mA. The same run at
0.2 mA gives 69 ohm, and the large part, with a seventh of the drop, gives
the 12 ohm of its comment at 2 mA.

The table below gives the power-down block. The trip points do not move
with the passive corner, since the detector holds no resistor, and the
discharge does not move with VIN.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Process, temperature
     - Good, 2.7 V
     - Bad, 2.7 V
     - Good, 3.6 V
     - Bad, 3.6 V
     - Discharge, wcs
     - Discharge, bcs
   * - ss, -40 C
     - 0.934 V
     - 0.835 V
     - 1.028 V
     - 0.907 V
     - 4.28 us
     - 3.27 us
   * - ss, 125 C
     - 0.813 V
     - 0.679 V
     - 0.926 V
     - 0.769 V
     - 5.20 us
     - 4.02 us
   * - ff, -40 C
     - 0.856 V
     - 0.753 V
     - 0.947 V
     - 0.823 V
     - 2.81 us
     - 1.98 us
   * - ff, 125 C
     - 0.743 V
     - 0.602 V
     - 0.850 V
     - 0.689 V
     - 3.30 us
     - 2.38 us

At tt and 3.3 V the trip points are 0.931 and 0.801 V and the discharge
takes 2.87 us. The rising trip reaches 1.028 V at ss, -40 C and 3.6 V, a
crossing, which leaves 52 mV to the lowest VDD of 1.08 V and is the one
point above the 0.82 to 0.95 V of 1.2. The detector lags its VDD ramp: a
2 us ramp at tt gave a rising trip 37 mV higher than a 5 us ramp, so the
bench ramps over 10 us.

The falling trip comes down to 0.60 V at ff, 125 C and 2.7 V, below the
VDD at which the level shifters switch within a slot. The level-shifter
bench at that corner, with VDD set by ``--at``, gave no OUT edge at all with VDD at 0.62 V, 18.2 ns
at 0.68 V and 1.65 ns at 0.80 V. At ss, -40 C and 3.6 V, where the falling
trip is 0.907 V, OUT did not fall with VDD at 0.86 V and took 6.9 ns at
0.90 V. A VDD that sags below about 0.8 V (ff, hot) or 0.95 V (ss, cold)
but stays above the falling trip therefore leaves the switch timing to
level shifters slower than a slot. This lies below the VDD range of the
specification, and no row covers it. It joins the power-sequencing cases of
1.6 to 1.8. Not fixed.

The discharge takes 1.98 to 5.20 us, the longest at ss, 125 C with wcs
resistors, where the 300 ohm rppd is largest and the discharge NMOS has
1.08 V of gate drive. At the crossings it takes 2.38 to 4.28 us. The
``powerdown_discharge`` row holds 5 us at ff, 125 C and 3.6 V alone, where
the bench gives 2.38 us against the 2.40 us of the full circuit, which also
has the divider on VOUT and asserts PD inside a conducting phase.

The table below gives the divider and the phase generator. Neither sees
VIN, and the phase generator holds no resistor or capacitor, so its figures
move only with the MOS corner and temperature.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Process, temperature, passives
     - VFB step error, 1 ns
     - VFB step error, 20 ns
     - PH1, PH2 non-overlap
     - S3 lag
   * - tt, 25 C, typical
     - 0.40 %
     - 0.28 %
     - 6.252 ns
     - 0.38 ns
   * - ss, -40 C, wcs (ss_cold)
     - 0.66 %
     - 0.48 %
     - 6.248 ns
     - 0.49 ns
   * - ss, -40 C, bcs
     - 0.12 %
     - 0.01 %
     - 6.248 ns
     - 0.49 ns
   * - ss, 125 C, wcs (ss_hot)
     - 0.66 %
     - 0.60 %
     - 6.257 ns
     - 0.60 ns
   * - ss, 125 C, bcs
     - 0.12 %
     - 0.14 %
     - 6.257 ns
     - 0.60 ns
   * - ff, -40 C, wcs
     - 0.61 %
     - 0.45 %
     - 6.254 ns
     - 0.26 ns
   * - ff, -40 C, bcs (ff_cold)
     - 0.07 %
     - -0.03 %
     - 6.254 ns
     - 0.26 ns
   * - ff, 125 C, wcs
     - 0.62 %
     - 0.55 %
     - 6.259 ns
     - 0.35 ns
   * - ff, 125 C, bcs
     - 0.08 %
     - 0.09 %
     - 6.259 ns
     - 0.35 ns

The divider ratio is 0.7500 in every run. The step error follows the
capacitor corner. The MIM capacitors are larger at wcs, so the comparator
input, a MOS capacitance, is a smaller part of the bottom capacitance and
VFB overshoots by 0.61 to 0.66 % of the step, against 0.07 to 0.12 % at
bcs. At tt the error is 0.40 %, not the 0.1 % of 2.11, because the bottom
capacitor was sized for the 83 fF input of the extracted comparator, and
this bench loads the schematic comparator and the 10 fF wiring estimate.
The error decays with the divider's time constant of about 130 ns. For a
40 mV step of VOUT, 0.66 % is 0.2 mV at VFB, a fifth of the 1 mV that the
comparator resolves. No crossing is worse than the configured ss corners.

The phases never overlap. The non-overlap is one 6.25 ns slot within
0.01 ns at every corner, because both decodes come from flops on the same
clock edge. The delayed PH2 that gates S3 lags PH2 by 0.26 to 0.60 ns.

Each pd_trip run took about 4 CPU-minutes, each divider_step and
phase_overlap run under a minute and each stage_resistance run a few
seconds. The runs above and the level-shifter runs at low VDD took about 90
CPU-minutes together.

7. Model
========

The model (``model/hake_model.py``) takes its figures from six short block
decks (``model/decks``), run through the corner's netlist by the command
benches ``model`` and ``model_blocks``, and reads the schematic only. It runs the controller's rules slot
by slot on the RC charge of each slot's path, with segment 1 alone behind
its ballast in slot 1, segments 1 and 2 in slot 2 and all three in slot 3,
and the large parts only in continuous conduction. The shares of periods
in which each slot conducts give R_FSL, the conducting phases give R_SSL,
and the two are combined in quadrature. The losses are conduction, the
TOP and BOT parasitics of CFLY, the gate drive of each part per conducting
phase (level shifter, driver and gate, VIN and VDD charge), the
control-rail current with one strobe charge per enabled strobe, the divider
and the VDD-good detector. The ripple is the largest charge of one phase
over COUT. The table below gives the block figures at 3.3 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - S1 small with ballast, S1 large
     - 105.5, 8.4 ohm
     - 140.9, 12.8 ohm
   * - S3 small, S3 large
     - 23.0, 3.8 ohm
     - 36.4, 6.0 ohm
   * - S4 small, S4 large
     - 30.9, 5.3 ohm
     - 46.8, 8.0 ohm
   * - segment 1 with ballast, 1 + 2, 1 + 2 + 5
     - 259, 38.7, 12.3 ohm
     - 359, 60.0, 19.4 ohm
   * - VIN charge per cycle: S1, S3, S4 small; segments 1, 2, 5
     - 1.98, 1.13, 1.78; 1.39, 1.49, 1.83 pC
     - 1.96, 1.14, 1.76; 1.38, 1.49, 1.80 pC
   * - VIN charge per cycle: S1, S3, S4 large
     - 9.35, 4.45, 7.35 pC
     - 9.13, 4.32, 7.16 pC
   * - CFLY, COUT
     - 300.2, 2001 pF
     - 330.3, 2202 pF
   * - BOT and TOP capacitance, plates apart
     - 1.76, 0.53 pF
     - 1.91, 0.54 pF
   * - VDD current of the clocked blocks, charge of one strobe
     - 42.2 uA, 0.445 pC
     - 36.7 uA, 0.432 pC
   * - comparator offset without mismatch, noise at VOUT
     - -0.002 mV, 80 uV
     - -0.017 mV, 89 uV

7.1 Every phase at slot 1 first
-------------------------------
The first model let every phase conduct slot 1 before any phase reached
slot 2. At tt, 3.3 V, 1 mA it had every phase conducting, 430 uW of gate
drive and 51.8 % efficiency, and 51.3 % at ss_hot, where the transistors
give 57.0 %. The controller's rules run slot by slot show a different
pattern: slot 1 of phase 1 (364 ohm at tt) moves too little charge to lift
VOUT past the threshold, so phase 1 runs to slot 2 or 3 once it starts, and
fewer phases start. At tt, 3.3 V, 1 mA phase 1 conducts in 62 % of the
periods and phase 2 in 50 %, and the gate drive falls to 345 uW. The model
now runs the rules slot by slot, which gives 55.4 % at tt.

7.2 Gate drive at light load
----------------------------
The level shifter and the driver, not the gate, set the charge of a
cycle: segment 1 (25 um) costs 1.39 pC from VIN and segment 5 (125 um)
1.83 pC, each with its own level shifter and driver unit. At
3.3 V, 1 mA the gate drive (345 uW at tt) is the largest loss after
conduction (446 uW), ahead of the control rail (105 uW) and the CFLY
parasitics (65 uW). At 0.1 mA the gate drive and the control rail make up
169 of 246 uW of loss, and the model gives 32.8 % against the 50 % stretch
row.

7.3 Noise at the latch nodes
----------------------------
ngspice has no periodic noise analysis, so the estimate comes from .noise
at an operating point with the comparator evaluating (CLK high) and both
inputs at 0.9 V. With the latch nodes as output, the input-referred
spectrum fell from 18 uV/sqrt(Hz) at 10 kHz to 12 nV/sqrt(Hz) at 10 GHz
and gave 8.6 mV rms between 1 MHz and 1 GHz: at the balanced point the
latch is regenerative, not an amplifier, and the figure has no meaning.
The estimate is therefore taken at the comparator's input (VFB - VREF),
where the divider and the reference filter set the noise and their
capacitors bound its band: 57.8 uV rms there at tt, 80 uV referred to
VOUT. Every rppd of the divider and the filter contributes in that run,
no device gives negative or undefined noise (the comparator has no hv
device), and the run uses Sparse, because KLU breaks .noise. The noise of
the input pair and latch themselves is not in the estimate.

7.4 Model against the transistors
---------------------------------
The ``model`` bench compares the model with one full-circuit run of the
regulation deck at 3.3 V and 1 mA at each corner, and ``make sweep`` adds
two regulation runs at tt. The table below gives the runs made so far, all
on the schematic (``signoff sim signoff/hake_rail.toml model`` at each
corner, and the two regulation runs of ``make sweep``).

.. list-table::
   :header-rows: 1

   * - Corner, load
     - Model
     - Full circuit
     - Phases 1 and 2 in the window
     - Ripple, model / full circuit
   * - ss_hot, 1 mA
     - 54.1 %
     - 57.0 %
     - 1 and 3
     - 27.7 / 24.9 mV
   * - tt, 1 mA
     - 55.4 %
     - stopped at 2.12 us
     - none
     - 32.7 mV / none
   * - ss_cold, 1 mA
     - 56.4 %
     - stopped at 0.06 us
     - none
     - 33.4 mV / none
   * - ff_cold, 1 mA
     - 56.6 %
     - stopped at 0.17 us
     - none
     - 55.0 mV / none
   * - tt, 0.1 mA
     - 32.8 %
     - 25.6 %
     - 2 and 0
     - 10.9 / 15.3 mV
   * - tt, 2 mA
     - 58.8 %
     - 52.6 %
     - 2 and 4, 2 with the large parts
     - 50.1 / 56.0 mV

The model differs by 2.9 points at ss_hot, 1 mA, which meets the 4-point
row there, and by 6 to 7 points at tt at the two other loads. The full
circuit's window holds four periods, and the phases in it (counted by the
regulation activity script on each run's raw file) are a small sample of
the pattern that the model averages over 2000 periods. At 0.1 mA the window
holds two phase-1 gate cycles and no phase 2, where the model has phase 1
in 19 % and phase 2 in 27 % of the periods. At 2 mA the full circuit sits
20 mV under the threshold and runs each of its two phase 1 and four phase 2
to slot 3, two of them with the large parts, while the model sits 10 mV
under it with phase 2 in half of the periods and never brings the large
parts in. The model's phase 2 therefore moves more charge per slot than the
full circuit's. Whether that comes from the window, which starts 0.15 us
after the load step, or from the switch resistance seen during a slot, is
not settled. At ss_hot the model's control-rail power is 93.3 uW against
100.5 uW in the full circuit, and the capacitors gave up 46 nJ over the
window (taken out by the bench, note 1.10). The full-circuit runs at tt,
ss_cold and ff_cold stop where the regulation bench stops (note 4.5), and
the bench then fails.

At light load the pattern of phases in the model is sensitive to small
changes: a 1.6 % change of the divider current moved the model's figure at
tt, 3.3 V, 0.1 mA from 32.0 to 32.8 %. At tt, 2.7 V, 10 uA the model has
phase 2 in 55 % and phase 1 in 30 % of the periods, and 95 uW of gate
drive against 12 uW of output (5.0 %). This has not been looked for in the
full circuit.

7.5 Sweep
---------
``make sweep`` runs the block decks at ss_cold, tt and ss_hot, which stand
for -40, 25 and 125 C, at 2.7, 3.3 and 3.6 V, evaluates the model from
10 uA to 2 mA and writes ``doc/sweep.csv`` and ``doc/sweep.png``. The plot
shows the model (lines) and the two full-circuit regulation runs at tt,
3.3 V (circles), all from the schematic. The table below gives the model's
range at three loads.

.. list-table::
   :header-rows: 1

   * - Load
     - Efficiency
     - Ripple
   * - 0.1 mA
     - 31.8 to 34.6 %
     - 4.3 to 15.9 mV
   * - 1 mA
     - 51.5 to 58.6 %
     - 20.2 to 52.7 mV
   * - 2 mA
     - 53.4 to 62.4 %
     - 22.7 to 79.5 mV

The ff_cold corner is not in the sweep, and no corner was run at the
crossings of the ranges.
