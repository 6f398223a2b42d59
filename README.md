# hake-rail

hake-rail is a 2:1 switched-capacitor step-down hard macro for IHP SG13G2. It
makes a switchable 1.2 V rail at up to 2 mA from a 2.7 to 3.6 V supply over
-40 to 125 C, with power-down and a defined wake-up. It is regulated by
ordered-sequential switching: the phase-1 output switch is split into
segments of width 1:2:5, and a clocked comparator adds them one per clock
slot while VOUT is below its threshold, so the effective switch resistance
falls as the load rises and the wake-up in-rush stays limited.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). Nothing is signed
off yet: the four drawn cells pass their own sign-off, and the macro's
open rows and parts stand in `signoff/pending` (section 2).

## 1 Block diagram

```
 VIN ──S1(p: wake, small, large)── TOP
                                    │ CFLY 300 pF
 BOT ──S2 segments 1:2:5 (n)──┬─── VOUT ──┬── COUT 2 nF
 BOT ──S4 (n) ── VSS          │           ├── divider 3:4 ── VFB ──> comparator <── VREF filter <── VREF pin
 TOP ──S3 (n) ── VOUT         │           └── load
 CLK ─> pd_block (clock stop, strobe gate) ─> controller (SystemVerilog: release synchroniser, slots)
                                             └─> phase_gen (TSPC Johnson counter: PH1, PH2), reset by the controller
                    controller ─> enables ─> gating by PH1, PH2 ─> level shifters ─> gate drivers ─> S1..S4
 PD  ─> pd_block: reset, VOUT discharge; VDD-good detector forces every level shifter off
```

A switching period of 50 ns holds two phases of four 6.25 ns slots. Slot 0 of
each phase is the non-overlap slot. Phase 1 (series) conducts through S1 and
the segments 1, 1+2 and 1+2+5 in slots 1 to 3; phase 2 (parallel) conducts
through S3 and S4. A phase that begins with VOUT above the threshold is
skipped, and a phase stops once VOUT crosses it. Each phase starts on its
small parts: the large parts of S1, S3 and S4 join from slot 2, only in
continuous conduction, when the two phases before both ran to their last
slot, and never before VOUT has crossed the threshold once after release or
the small parts have run 24 full phases after the 40-period wake-up window.
The comparator strobes late in the slot, about 3.8 ns after the clock edge
at tt, only in the non-overlap slots and in the slots of a conducting phase
whose decision the controller uses.

## 2 Results

Nothing is signed off yet. The last whole run ended with SIGNOFF OPEN: every
row that failed stands in `signoff/pending`. The table below is the
specification table that `signoff run signoff/hake_rail.toml` wrote
(build/signoff/hake_rail/spec/table.md) in one whole CI run (`bash .ci/run`
on a clean clone of commit 28fe55a, 8 cores, one job a core, 67 minutes of
wall time). Every figure of a
circuit comes from transistor netlists in ngspice with the controller in the
loop through d_cosim and Verilator, with second-order gear integration. The
drawn cells (segmented switch with its drivers, gate-driver unit,
comparator) are simulated from their merged extraction (capacitance only,
with the switch straps' resistance) in every bench of the macro, and the
other blocks from their schematics; signoff's table calls both "schematic".
The model rows come from the Python model fed by block runs at each corner,
and the flow rows from the routed controller. "Not measured" means that at
least one run of the row stopped with ngspice's "timestep too small"
(doc/design_notes.rst 4.12); `signoff/pending` gives its other points.
Cycle-averaged VOUT is the mean of VOUT over the whole switching periods of
the measured window (12 periods, or 16 at 2 mA), and the average of a single
period can leave the 4 % band at 3.6 V and 1 mA.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cycle-averaged VOUT at 3.3 V and 1 mA, typical corner alone | at least 1.152, at most 1.248 | 1.1992 | V | tt iload=0.001 vin=3.3 | 1.1992 | 1.1992 | met on the schematic |
| cycle-averaged VOUT at 3.3 V and 1 mA, every corner | at least 1.152, at most 1.248 | 1.2091 | V | ff_cold iload=0.001 vin=3.3 | 1.1978 | 1.2091 | met on the schematic |
| cycle-averaged VOUT at 0.1 mA, VIN 2.7 to 3.6 V | at least 1.152, at most 1.248 |  | V |  |  |  | not measured |
| cycle-averaged VOUT at 2 mA, VIN 2.7 to 3.6 V | at least 1.152, at most 1.248 |  | V |  |  |  | not measured |
| cycle-averaged VOUT under mismatch at 0.1 mA, VIN 2.7 to 3.6 V | at least 1.152, at most 1.248 |  | V |  |  |  | not measured |
| cycle-averaged VOUT under mismatch at 2 mA, VIN 2.7 to 3.6 V | at least 1.152, at most 1.248 |  | V |  |  |  | not measured |
| VOUT ripple peak-to-peak at 0.1 mA, VIN 2.7 to 3.6 V | at most 40 |  | mV |  |  |  | not measured |
| VOUT ripple peak-to-peak at 2 mA, VIN 2.7 to 3.6 V | at most 40 |  | mV |  |  |  | not measured |
| efficiency at 3.3 V and 1 mA, VIN and control-rail power of the transistor blocks | at least 55 | 55.935 | % | ss_hot iload=0.001 vin=3.3 | 55.935 | 57.873 | met on the schematic |
| power-down release to VOUT within 4 % under a 1 mA load | at most 10 |  | us |  |  |  | not measured |
| peak VIN current during wake-up | at most 25 |  | mA |  |  |  | not measured |
| power-down current of the transistor blocks, VIN plus control rail | at most 5 | 3.862 | uA | ff_cold temp=125 vin=3.6 | 3.862 | 3.862 | met on the schematic |
| enabled no-load current of the transistor blocks, VIN plus control rail | at most 100 | 55.208 | uA | tt vin=3.3 | 55.208 | 55.208 | met on the schematic |
| untrimmed comparator input offset, mean plus and minus 3 sigma | at least -5, at most 5 | 12.21 | mV | tt, 3sigma of 30 samples | -11.51 | 12.21 | missed on the schematic |
| model against transistors, efficiency at 3.3 V and 1 mA | at most 4 | 1.8647 | pts | tt vin=3.3 | 0.35048 | 1.8647 | met on the schematic |
| self-checking controller bench, failed checks | at most 0 | 0 | count | tt | 0 | 0 | met |
| controller outputs unknown after reset in Icarus | at most 0 | 0 | count | tt | 0 | 0 | met |
| routed controller, worst setup slack at the slow corner with 5 % derate | at least 0 | 1.422 | ns | tt | 1.422 | 1.422 | met |
| routed controller, worst hold slack at the fast corner with 5 % derate | at least 0 | 0.118 | ns | tt | 0.118 | 0.118 | met |
| routed controller, router and DRC violations | at most 0 | 0 | count | tt | 0 | 0 | met |
| VOUT undershoot for a 0.1 to 2 mA step with a 100 ns edge | at most 50 |  | mV |  |  |  | not measured (stretch) |
| model efficiency at 0.1 mA and 3.3 V | at least 50 | 32.492 | % | ss_cold vin=3.3 | 32.492 | 38.752 | missed on the schematic (stretch) |
| peak VIN current during wake-up at 3.5 V, load 1 mA x tanh(VOUT / 0.3 V) | at most 25 | 12.315 | mA | ss_hot vin=3.5 | 12.315 | 12.315 | met on the schematic |
| CLK rise to OUT for +1 mV and -1 mV, the slower of the two | at most 1 | 0.8466 | ns | ss_cold | 0.3006 | 0.8466 | met on the schematic |
| average VDD current at 160 MHz, OUT toggling every cycle | at most 50 | 83.969 | uA | tt | 83.969 | 83.969 | missed on the schematic |
| sampling CLKG edge less strobe and decision at the latch output, +1 and -1 mV | at least 0.4 | 0.7209 | ns | ss_hot | 0.7209 | 2.157 | met on the schematic |
| segment gate edge to strobe, the shorter of its on and off slots | at least 2 | 2.1206 | ns | ss_hot | 2.1206 | 2.806 | met on the schematic |
| segment gate edge to strobe at VIN 2.7 and 3.6 V | at least 2 | 2.1206 | ns | ss_hot vin=2.7 | 2.1206 | 2.806 | met on the schematic |
| trip point at VOUT through the divider, strobes in every slot and in one of four | at least 1.195, at most 1.205 | 1.201 | V | tt every=4 | 1.1997 | 1.201 | met on the schematic |
| decisions against an input above 2 mV, strobes in every slot and in one of four | at most 0 | 0 | count | tt every=1 | 0 | 0 | met on the schematic |
| level shifter delay, larger of both edges and both outputs | at most 1.5 | 1.1071 | ns | ss_hot vin=3.6 | 0.37147 | 1.1071 | met on the schematic |
| level shifter delay under mismatch; the latch must flip in every sample | at most 1.5 | 0.66229 | ns | tt vin=2.7 sample 1 | 0.59088 | 0.66229 | met on the schematic |
| level shifter VIN plus VDD current with IN held high or low | at most 100 | 2.9114 | nA | ss_hot | 0.10708 | 2.9114 | met on the schematic |
| CLK edge at the enable gate to the 125 um segment switch on or off | at most 2 | 1.8985 | ns | ss_hot vin=2.7 | 0.70464 | 1.8985 | met on the schematic |
| phase-1 and phase-2 enables of the co-simulated controller high together | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
| PH1 and PH2 phase windows from the phase generator beside the co-simulated controller high together | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
| PH1 and PH2 of the phase generator high together, under the enable gating | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
| slots whose PH1 and PH2 differ from the slot count after reset, two releases, 150 slots | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| wrong slots as above at the crossings of supply and temperature | at most 0 | 0 | count | ss_cold temp=-40 vdd=1.08 | 0 | 0 | met on the schematic |
| PD asserted inside a conducting phase to VOUT below 50 mV, no load | at most 5 | 3.4914 | us | ss_hot vin=3.6 | 1.7476 | 3.4914 | met on the schematic |
| S1 and S3 gates on together while VIN and VDD ramp in either order, PD high or low | at most 0 | 6.8498 | ns | ff_cold | 0 | 6.8498 | missed on the schematic |
| largest VIN plus VDD current once both supplies have ramped, CLK held low | at most 1000 | 6.7074 | uA | ff_cold | 5.7187 | 6.7074 | met on the schematic |
| largest VOUT while VIN and VDD ramp in either order, PD high or low | at most 1.32 | 0.0020324 | V | ff_cold | 0.0006311 | 0.0020324 | met on the schematic |
| mean comparator trip point at VOUT in the 0.1 mA window | at least 1.195, at most 1.205 |  | V |  |  |  | not measured |
| mean comparator trip point at VOUT in the 2 mA window | at least 1.195, at most 1.205 | 1.2004 | V | tt vin=3.6 | 1.2004 | 1.2004 | met on the schematic |
| largest gate-to-source or gate-to-drain voltage of the hv switches, 0.1 mA window | at most 3.3 |  | V |  |  |  | not measured |
| largest gate-to-source or gate-to-drain voltage of the hv switches, 2 mA window | at most 3.3 |  | V |  |  |  | not measured |
| cycle-averaged VOUT at 3.6 V and 0.1 mA | at least 1.152, at most 1.248 |  | V |  |  |  | not measured |
| cycle-averaged VOUT at 3.6 V and 2 mA | at least 1.152, at most 1.248 |  | V |  |  |  | not measured |
| cycle-averaged VOUT under mismatch at 3.6 V and 0.1 mA | at least 1.152, at most 1.248 | 1.2183 | V | tt vin=3.6 sample 5 | 1.2022 | 1.2183 | met on the schematic |
| cycle-averaged VOUT under mismatch at 3.6 V and 2 mA | at least 1.152, at most 1.248 | 1.2095 | V | tt vin=3.6 sample 5 | 1.1919 | 1.2095 | met on the schematic |
| VOUT ripple peak-to-peak at 3.6 V and 0.1 mA | at most 40 |  | mV |  |  |  | not measured |
| model loss in the TOP and BOT parasitics at 3.3 V, 20 MHz, every phase conducting | at most 150 | 117.66 | uW | tt vin=3.3 | 117.66 | 117.66 | met on the schematic |

The table below gives the load-range runs behind the folded rows, one for
each corner, supply and sample, from the same CI run. Each corner run
releases PD under a load of 1 mA x tanh(VOUT / 0.3 V), which is 1 mA once
VOUT is in its band and less while VOUT is low, then holds 0.1 mA, steps to
2 mA in 100 ns and holds 2 mA. The wake-up and in-rush figures hold for this
load. The table and the 3.5 V figure come from the CI of 28fe55a, before
phase 1 took S1's large part from slot 2. With the present circuit,
`signoff sim` outside CI gave at 2.7 V 17.2, 17.8 and 18.3 mA of in-rush at
tt, ss_hot and ff_cold, VOUT at 2 mA 1.1879, 1.1255 and 1.1716 V, 2 mA
ripple 15.0, 15.6 and 77.3 mV and undershoot 57.5, 76.3 and 73.4 mV, and
at 3.6 V the figures of that CI. A load that draws its full 1 mA from low
VOUT (1 mA x tanh(VOUT / 0.01 V)) gave 19.6 mA at ss_hot, 2.7 V in a run of
the wakeup deck outside CI; other points were not run with that load.
Inside the supply range the wakeup bench (benches/wakeup.sp, to 3.2 us
after release) runs the same wake-up in two project rows, at ss_hot,
3.5 V and at ff_cold, 2.86 V (20.99 mA with `signoff sim`). Its runs
outside CI near the supply where VOUT first crosses the threshold before
the 24-phase count ends gave 19.64 to 20.99 mA at ff_cold, 2.80 to 2.86 V,
21.33 mA at ss_hot, 3.34 V, 19.74 to 20.67 mA at ss_cold, 2.96 to 3.06 V,
and 19.04 to 19.71 mA at tt, 2.91 to 2.99 V, and 11.4 to 14.1 mA above
those supplies up to 2.90, 3.38, 3.10 and 3.06 V; no run exceeded 25 mA.
The run at ss_hot, 3.30 V stopped at 3.049 us with 21.02 mA to the stop
(doc/design_notes.rst 1.15). A mismatch sample starts near its
operating point (VOUT at 1.2 V, CFLY at VIN/2) under 0.1 mA and holds the
same windows and step 1.0 us earlier (benches/loadrange_mismatch.sp), so it
has no wake-up or in-rush figure; those rows hold at the corners. A run that
stopped gives no figure to the rows; the table gives its stop time and, at a
corner, the wake-up time that its log holds once VOUT had entered the band.
The run at ss_cold, 2.7 V stopped in the 2 mA window, after its wake-up.
Three samples at 2.7 V stopped inside a comparator decision during the
wake-up window, where the sample deck holds VOUT at the threshold
(doc/design_notes.rst 4.16).

| Corner | VIN | Sample | VOUT 0.1 mA | Ripple 0.1 mA | VOUT 2 mA | Ripple 2 mA | Wake-up | In-rush | Undershoot |
|---|---|---|---|---|---|---|---|---|---|
| ff_cold | 2.7 V |  | 1.2041 V | 15.3 mV | 1.1755 V | 76.7 mV | 2.63 us | 23.6 mA | 70.4 mV |
| ff_cold | 3.6 V |  | 1.2095 V | 27.3 mV | 1.2057 V | 81.3 mV | 1.53 us | 14.2 mA | 37.8 mV |
| ss_cold | 2.7 V |  | stopped at 5.24 us |  |  |  | 2.75 us |  |  |
| ss_cold | 3.6 V |  | stopped at 2.56 us |  |  |  | 2.17 us |  |  |
| ss_hot | 2.7 V |  | 1.2002 V | 7.2 mV | 1.1289 V | 14.9 mV | 2.98 us | 19.4 mA | 72.9 mV |
| ss_hot | 3.6 V |  | 1.2084 V | 16.1 mV | 1.1958 V | 101.5 mV | 2.31 us | 12.7 mA | 43.7 mV |
| tt | 2.7 V |  | 1.2029 V | 12.3 mV | 1.1906 V | 13.5 mV | 2.73 us | 21.7 mA | 33.6 mV |
| tt | 2.7 V | 1 | 1.2022 V | 8.1 mV | 1.1898 V | 13.2 mV |  |  | 23.3 mV |
| tt | 2.7 V | 2 | stopped at 1.92 us |  |  |  |  |  |  |
| tt | 2.7 V | 3 | stopped at 1.59 us |  |  |  |  |  |  |
| tt | 2.7 V | 4 | stopped at 0.56 us |  |  |  |  |  |  |
| tt | 2.7 V | 5 | 1.2137 V | 9.4 mV | 1.1911 V | 13.3 mV |  |  | 28.5 mV |
| tt | 3.6 V |  | 1.2086 V | 17.7 mV | 1.1946 V | 78.9 mV | 2.09 us | 14.0 mA | 37.6 mV |
| tt | 3.6 V | 1 | 1.2112 V | 27.5 mV | 1.1952 V | 60.1 mV |  |  | 41.5 mV |
| tt | 3.6 V | 2 | 1.2022 V | 13.5 mV | 1.1954 V | 67.8 mV |  |  | 33.8 mV |
| tt | 3.6 V | 3 | 1.2029 V | 26.2 mV | 1.1922 V | 58.6 mV |  |  | 39.7 mV |
| tt | 3.6 V | 4 | 1.2056 V | 28.2 mV | 1.1919 V | 58.4 mV |  |  | 41.7 mV |
| tt | 3.6 V | 5 | 1.2183 V | 20.6 mV | 1.2095 V | 69.6 mV |  |  | 34.9 mV |

The table below gives the regulation runs at 3.3 V and 1 mA from the same
run, with the model's efficiency at the same point.

| Corner | VOUT | Ripple | Efficiency | Model efficiency |
|---|---|---|---|---|
| tt | 1.1992 V | 46.1 mV | 57.87 % | 56.01 % |
| ss_cold | 1.2020 V | 46.0 mV | 57.36 % | 56.81 % |
| ss_hot | 1.1978 V | 29.1 mV | 55.93 % | 54.26 % |
| ff_cold | 1.2091 V | 71.1 mV | 56.85 % | 57.20 % |

The table below gives the figures of the routed controller, from the flow
bench of the same run. They come from ORFS on
ihp-sg13g2 and from OpenSTA on its final database, with one Liberty corner
per session, a 5 % derate and the flow's OpenRCX parasitics, whose single
rule set is nominal, so the wires are not moved to their RC corners.

| Figure | Value | Corner |
|---|---|---|
| worst setup slack | 1.422 ns | slow, 1.08 V, 125 C |
| worst hold slack | 0.118 ns | fast, 1.32 V, -40 C |
| router, antenna and DRC violations | 0 | |
| power at 160 MHz, default switching activity | 352.9 uW | typical, 1.2 V, 25 C |
| standard cells, fill excluded | 131 cells, 2453.1 um2 | |

The efficiency row counts the transistor blocks only, the phase generator
among them, and the controller runs in the loop through d_cosim, so its own
power is in no simulated figure.

## 3 Set-up and use

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds the controller's co-simulation library and the drawn cells, simulates the whole circuit at the typical corner (3.3 V, 1 mA) and prints each row with met or missed; it fails only when the run gave no figure or a row was not measured |
| `make test` | what CI runs: the measurement tests, then `signoff run` on every configuration in `signoff/` |
| `make flow-bench` | places and routes the controller from an empty folder (1.5 to 2 CPU-minutes, under 2 minutes of wall time) and prints its slack, violations, power and cell figures |
| `make sweep` | model efficiency and ripple from 10 uA to 2 mA at 2.7, 3.3 and 3.6 V and -40, 25 and 125 C, with two full-circuit runs for comparison, into `doc/sweep.csv` and `doc/sweep.png` |

`make` and `make test` install the Python packages of `requirements.txt`
themselves. On a machine without make, install it first
(`apt-get install make patch`); `.ci/run` does that and then calls `make
test`. The typical run
takes 13 to 27 CPU-minutes, depending on the machine (doc/design_notes.rst
4.14). Some full-circuit runs at other points still
stop with ngspice's "timestep too small" (doc/design_notes.rst 4.12).

The project needs these tools on PATH: ngspice 45 with XSPICE d_cosim,
Verilator, Icarus Verilog, Magic, KLayout's Python module, Python 3 with
pytest, NumPy and Matplotlib, the IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD,
Yosys with read_slang and OpenROAD-flow-scripts under `$FLOW_HOME`, and
`signoff`, the sign-off command. The last line that `signoff run` prints
decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`.

## 4 Files

The table below gives the layout of the repository.

| Path | Contents |
|---|---|
| `spice/` | one subcircuit per block, and the top level `hake_rail.spice` |
| `rtl/` | the controller and its co-simulation wrapper |
| `tb/` | the controller's self-checking bench and reset test |
| `flow/` | the controller's ORFS settings, constraints, post-tree repair and its timing and report scripts |
| `benches/` | ngspice benches, one per figure group, the activity and threshold scripts of the full-circuit runs, and the load-range command, which runs a corner from power-down and a mismatch sample from its operating point |
| `model/` | Python model of the converter, its block decks and command bench, and the sweep script |
| `layout/` | Magic script of the drawn core (seg_switch, gate_driver, seg_stage, comparator), its GDS post-step, the merge of extracted fingers and the strap-resistance script |
| `signoff/` | the sign-off configuration of the macro (its parts under `signoff/parts/`), the analog configurations of the drawn cells, the locked limits and the pending list |
| `tests/` | known-answer tests of the benches' measurements, and planted faults |
| `doc/` | design review, design notes and a picture of the drawn core |
