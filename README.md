# hake-rail

hake-rail is a 2:1 switched-capacitor step-down hard macro for IHP SG13G2. It
makes a switchable 1.2 V rail at up to 2 mA from a 2.7 to 3.6 V supply over
-40 to 125 C, with power-down and a defined wake-up. It is regulated by
ordered-sequential switching: the phase-1 output switch is split into
segments of width 1:2:5, and a clocked comparator adds them one per clock
slot while VOUT is below its threshold, so the effective switch resistance
falls as the load rises and the wake-up in-rush stays limited.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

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
skipped, and a phase stops once VOUT crosses it. Phase 2 always starts on the
small parts of S3 and S4. The large parts of S1, S3 and S4 join only in
continuous conduction, when the two phases before both ran to their last
slot, and never before VOUT has crossed the threshold once after release or
the small parts have run 16 full phases after the 40-period wake-up window.
The comparator strobes late in the slot, about 3.9 ns after the clock edge
at tt, only in the non-overlap slots and in the slots of a conducting phase
whose decision the controller uses.

## 2 Results

The table below is the specification table that `signoff run
signoff/hake_rail.toml` wrote (build/signoff/hake_rail/spec/table.md) in one
whole CI run (`bash .ci/run` on a clean clone of the commit that took the
widened large parts back, 8 cores, 70 minutes of wall time, 353
CPU-minutes). Every figure of a circuit comes from transistor netlists in
ngspice with the controller in the loop through d_cosim and Verilator. The
drawn cells (segmented switch, gate-driver unit, comparator) are simulated
from their merged extraction (capacitance only) in every bench of the macro,
the full circuit included, and the other blocks from their schematics;
signoff's table calls both "schematic". The model rows come from the Python
model fed by block runs at each corner, and the flow rows from the routed
controller. comparator_layout, gate_driver_layout and seg_switch_layout
ended SIGNOFF PASS in that run. "Not measured" means that at least one run
of the row stopped with ngspice's "timestep too small" (doc/design_notes.rst
4.5). The run ended SIGNOFF FAIL for the macro because the open items had
been written before it; signoff/pending has followed its report since, and
nothing that the simulations see was changed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cycle-averaged VOUT at 3.3 V and 1 mA, typical corner alone | at least 1.152, at most 1.248 | 1.1974 | V | tt iload=0.001 vin=3.3 | 1.1974 | 1.1974 | met on the schematic |
| cycle-averaged VOUT at 3.3 V and 1 mA, every corner | at least 1.152, at most 1.248 | 1.2197 | V | ff_cold iload=0.001 vin=3.3 | 1.1962 | 1.2197 | met on the schematic |
| cycle-averaged VOUT, 0.1 to 2 mA, VIN 2.7 to 3.6 V | at least 1.152, at most 1.248 |  | V |  |  |  | not measured |
| cycle-averaged VOUT under mismatch, 0.1 to 2 mA, VIN 2.7 to 3.6 V | at least 1.152, at most 1.248 |  | V |  |  |  | not measured |
| VOUT ripple peak-to-peak at 0.1 and 2 mA | at most 40 |  | mV |  |  |  | not measured |
| efficiency at 3.3 V and 1 mA, VIN and control-rail power of the transistor blocks | at least 55 | 51.995 | % | ss_hot iload=0.001 vin=3.3 | 51.995 | 64.252 | missed on the schematic |
| power-down release to VOUT within 4 % under a 1 mA load | at most 10 | 2.6807 | us | ss_hot vin=2.7 | 1.1818 | 2.6807 | met on the schematic |
| peak VIN current during wake-up | at most 25 | 23.12 | mA | ff_cold vin=2.7 | 8.6907 | 23.12 | met on the schematic |
| power-down current of the transistor blocks, VIN plus control rail | at most 5 | 3.9297 | uA | ff_cold temp=125 vin=3.6 | 3.9297 | 3.9297 | met on the schematic |
| enabled no-load current of the transistor blocks, VIN plus control rail | at most 100 | 38.228 | uA | tt vin=3.3 | 38.228 | 38.228 | met on the schematic |
| untrimmed comparator input offset, mean plus and minus 3 sigma | at least -5, at most 5 | 15.302 | mV | tt, 3sigma of 30 samples | -14.878 | 15.302 | missed on the schematic |
| model against transistors, efficiency at 3.3 V and 1 mA | at most 4 | 6.7397 | pts | ff_cold vin=3.3 | 2.1837 | 6.7397 | missed on the schematic |
| self-checking controller bench, failed checks | at most 0 | 0 | count | tt | 0 | 0 | met |
| controller outputs unknown after reset in Icarus | at most 0 | 0 | count | tt | 0 | 0 | met |
| routed controller, worst setup slack at the slow corner with 5 % derate | at least 0 | 1.42 | ns | tt | 1.42 | 1.42 | met |
| routed controller, worst hold slack at the fast corner with 5 % derate | at least 0 | 0.117 | ns | tt | 0.117 | 0.117 | met |
| routed controller, router and DRC violations | at most 0 | 0 | count | tt | 0 | 0 | met |
| VOUT undershoot for a 0.1 to 2 mA step with a 100 ns edge | at most 50 |  | mV |  |  |  | not measured (stretch) |
| model efficiency at 0.1 mA and 3.3 V | at least 50 | 33.92 | % | ss_hot vin=3.3 | 33.92 | 36.543 | missed on the schematic (stretch) |
| CLK rise to OUT for +1 mV and -1 mV, the slower of the two | at most 1 | 0.8547 | ns | ss_cold | 0.297 | 0.8547 | met on the schematic |
| average VDD current at 160 MHz, OUT toggling every cycle | at most 50 | 81.446 | uA | tt | 81.446 | 81.446 | missed on the schematic |
| level shifter delay, larger of both edges and both outputs | at most 1.5 | 1.106 | ns | ss_hot vin=3.6 | 0.37105 | 1.106 | met on the schematic |
| level shifter delay under mismatch; the latch must flip in every sample | at most 1.5 | 0.66147 | ns | tt vin=2.7 sample 1 | 0.59026 | 0.66147 | met on the schematic |
| level shifter VIN plus VDD current with IN held high or low | at most 100 | 2.9114 | nA | ss_hot | 0.10708 | 2.9114 | met on the schematic |
| CLK edge at the enable gate to the 125 um segment switch on or off | at most 2 | 1.8958 | ns | ss_hot vin=2.7 | 0.70347 | 1.8958 | met on the schematic |
| phase-1 and phase-2 enables of the co-simulated controller high together | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
| PH1 and PH2 phase windows of the co-simulated controller high together | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
| PD asserted inside a conducting phase to VOUT below 50 mV, no load | at most 5 | 2.3967 | us | ff_cold temp=125 vin=3.6 | 2.3967 | 2.3967 | met on the schematic |
| S1 and S3 gates on together while VIN and VDD ramp in either order, PD high or low | at most 0 | 7.2549 | ns | ff_cold | 0 | 7.2549 | missed on the schematic |
| largest VIN plus VDD current once both supplies have ramped, CLK held low | at most 1000 | 6.8345 | uA | ff_cold | 5.4565 | 6.8345 | met on the schematic |
| largest VOUT while VIN and VDD ramp in either order, PD high or low | at most 1.32 | 0.0020288 | V | ff_cold | 0.00062931 | 0.0020288 | met on the schematic |
| cycle-averaged VOUT at 3.6 V and 0.1 mA | at least 1.152, at most 1.248 |  | V |  |  |  | not measured |
| cycle-averaged VOUT at 3.6 V and 2 mA | at least 1.152, at most 1.248 |  | V |  |  |  | not measured |
| cycle-averaged VOUT under mismatch at 3.6 V and 0.1 mA | at least 1.152, at most 1.248 | 1.2323 | V | tt iload=0.0001 vin=3.6 sample 3 | 1.213 | 1.2323 | met on the schematic |
| cycle-averaged VOUT under mismatch at 3.6 V and 2 mA | at least 1.152, at most 1.248 |  | V |  |  |  | not measured |
| VOUT ripple peak-to-peak at 3.6 V and 0.1 mA | at most 40 |  | mV |  |  |  | not measured |
| power-down release to VOUT within 4 % under a 1 mA load, 2.7 V | at most 10 | 2.6807 | us | ss_hot vin=2.7 | 2.4248 | 2.6807 | met on the schematic |
| peak VIN current during wake-up, 2.7 V | at most 25 | 23.12 | mA | ff_cold vin=2.7 | 18.786 | 23.12 | met on the schematic |
| model loss in the TOP and BOT parasitics at 3.3 V, 20 MHz, every phase conducting | at most 150 | 117.34 | uW | tt vin=3.3 | 117.34 | 117.34 | met on the schematic |

The table below gives the regulation runs behind the folded rows, one for
each corner, point and sample, from the same run. The efficiency is taken
over the eight measured periods at every point; the row holds it at 3.3 V,
1 mA only.

| Corner | VIN | Load | Sample | VOUT average | Ripple | Efficiency |
|---|---|---|---|---|---|---|
| ff_cold | 2.7 V | 0.1 mA |  | stopped at 1.70 us |  |  |
| ff_cold | 3.6 V | 0.1 mA |  | 1.2309 V | 32.5 mV | 35.0 % |
| ff_cold | 3.3 V | 1 mA |  | 1.2197 V | 69.3 mV | 64.3 % |
| ff_cold | 2.7 V | 2 mA |  | stopped at 1.70 us |  |  |
| ff_cold | 3.6 V | 2 mA |  | 1.1891 V | 107.9 mV | 54.2 % |
| ss_cold | 2.7 V | 0.1 mA |  | 1.2021 V | 5.8 mV | 32.7 % |
| ss_cold | 3.6 V | 0.1 mA |  | stopped at 0.80 us |  |  |
| ss_cold | 3.3 V | 1 mA |  | 1.2004 V | 27.9 mV | 62.6 % |
| ss_cold | 2.7 V | 2 mA |  | 1.1728 V | 66.3 mV | 61.3 % |
| ss_cold | 3.6 V | 2 mA |  | stopped at 0.80 us |  |  |
| ss_hot | 2.7 V | 0.1 mA |  | 1.2009 V | 5.8 mV | 33.0 % |
| ss_hot | 3.6 V | 0.1 mA |  | 1.2075 V | 15.7 mV | 54.7 % |
| ss_hot | 3.3 V | 1 mA |  | 1.1962 V | 29.7 mV | 52.0 % |
| ss_hot | 2.7 V | 2 mA |  | 1.1451 V | 11.3 mV | 55.8 % |
| ss_hot | 3.6 V | 2 mA |  | 1.1960 V | 111.5 mV | 50.9 % |
| tt | 2.7 V | 0.1 mA |  | 1.2119 V | 2.4 mV | 23.8 % |
| tt | 2.7 V | 0.1 mA | 1 | 1.2096 V | 2.6 mV | 25.3 % |
| tt | 2.7 V | 0.1 mA | 2 | 1.2235 V | 2.4 mV | 22.6 % |
| tt | 2.7 V | 0.1 mA | 3 | stopped at 0.71 us |  |  |
| tt | 2.7 V | 0.1 mA | 4 | 1.2008 V | 19.1 mV | 29.4 % |
| tt | 2.7 V | 0.1 mA | 5 | 1.2086 V | 4.4 mV | 22.8 % |
| tt | 3.6 V | 0.1 mA |  | 1.2181 V | 11.1 mV | 38.8 % |
| tt | 3.6 V | 0.1 mA | 1 | 1.2166 V | 13.2 mV | 33.0 % |
| tt | 3.6 V | 0.1 mA | 2 | 1.2294 V | 7.4 mV | 44.8 % |
| tt | 3.6 V | 0.1 mA | 3 | 1.2323 V | 7.5 mV | 35.2 % |
| tt | 3.6 V | 0.1 mA | 4 | 1.2130 V | 17.4 mV | 52.2 % |
| tt | 3.6 V | 0.1 mA | 5 | 1.2138 V | 7.9 mV | 35.5 % |
| tt | 3.3 V | 1 mA |  | 1.1974 V | 49.5 mV | 58.3 % |
| tt | 2.7 V | 2 mA |  | 1.1705 V | 43.3 mV | 59.9 % |
| tt | 2.7 V | 2 mA | 1 | 1.1818 V | 61.0 mV | 60.3 % |
| tt | 2.7 V | 2 mA | 2 | 1.1754 V | 44.2 mV | 59.5 % |
| tt | 2.7 V | 2 mA | 3 | stopped at 0.71 us |  |  |
| tt | 2.7 V | 2 mA | 4 | 1.1373 V | 67.8 mV | 60.2 % |
| tt | 2.7 V | 2 mA | 5 | stopped at 2.20 us |  |  |
| tt | 3.6 V | 2 mA |  | 1.1884 V | 74.1 mV | 53.5 % |
| tt | 3.6 V | 2 mA | 1 | 1.1852 V | 63.8 mV | 55.1 % |
| tt | 3.6 V | 2 mA | 2 | 1.1956 V | 69.3 mV | 57.0 % |
| tt | 3.6 V | 2 mA | 3 | 1.1854 V | 93.7 mV | 55.8 % |
| tt | 3.6 V | 2 mA | 4 | stopped at 2.23 us |  |  |
| tt | 3.6 V | 2 mA | 5 | 1.1821 V | 60.6 mV | 56.7 % |

The model against the transistors at 3.3 V, 1 mA: 56.2 against 58.3 % at
tt, 54.5 against 52.0 % at ss_hot, 57.0 against 62.6 % at ss_cold and 57.5
against 64.3 % at ff_cold.

The table below gives the figures of the routed controller, from the flow
bench of the same run. They come from ORFS on
ihp-sg13g2 and from OpenSTA on its final database, with one Liberty corner
per session, a 5 % derate and the flow's OpenRCX parasitics, whose single
rule set is nominal, so the wires are not moved to their RC corners.

| Figure | Value | Corner |
|---|---|---|
| worst setup slack (cmp to en_strobe) | 1.420 ns | slow, 1.08 V, 125 C |
| worst hold slack (release synchroniser, flop to flop) | 0.117 ns | fast, 1.32 V, -40 C |
| router, antenna and DRC violations | 0 | |
| power at 160 MHz, default switching activity | 352.2 uW | typical, 1.2 V, 25 C |
| standard cells, fill excluded | 132 cells, 2460.3 um2 | |

The flip-flops take 72 % of this power and the clock tree 27 %. The
efficiency row counts the transistor blocks only, and the controller runs in
the loop through d_cosim, so this power is in no simulated figure.

## 3 Set-up and use

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds the controller's co-simulation library and the drawn cells, simulates the whole circuit at the typical corner (3.3 V, 1 mA) and prints each row with met or missed; it fails only when the run gave no figure or a row was not measured |
| `make test` | what CI runs: the measurement tests, then `signoff run` on every configuration in `signoff/` |
| `make flow-bench` | places and routes the controller from an empty folder (1.5 to 2 CPU-minutes, under 2 minutes of wall time) and prints its slack, violations, power and cell figures |
| `make sweep` | model efficiency and ripple from 10 uA to 2 mA at 2.7, 3.3 and 3.6 V and -40, 25 and 125 C, with two full-circuit runs for comparison, into `doc/sweep.csv` and `doc/sweep.png` |

`.ci/run` installs what these use and calls `make test`. The typical run
takes about 6 CPU-minutes. Some full-circuit runs at other points still
stop with ngspice's "timestep too small" (doc/design_notes.rst 4.5).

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
| `benches/` | ngspice benches, one per figure group, and the regulation bench's activity script |
| `model/` | Python model of the converter, its block decks and command bench, and the sweep script |
| `layout/` | Magic script of the drawn core (seg_switch, gate_driver, comparator) and its GDS post-step |
| `signoff/` | the sign-off configuration of the macro (its parts under `signoff/parts/`), the analog configurations of the drawn cells, the locked limits and the pending list |
| `tests/` | known-answer tests of the benches' measurements, and planted faults |
| `doc/` | design review, design notes and a picture of the drawn core |
