# hake-rail

hake-rail is a 2:1 switched-capacitor step-down hard macro for IHP SG13G2. It
makes a switchable 1.2 V rail at up to 2 mA from a 2.7 to 3.6 V supply over
-40 to 125 C, with power-down and a defined wake-up. It is regulated by
ordered-sequential switching: the phase-1 output switch is split into
segments of width 1:2:5, and a clocked comparator adds them one per clock
slot while VOUT is below its threshold, so the effective switch resistance
falls as the load rises and the wake-up in-rush stays limited.

## 1 Block diagram

```
 VIN ──S1(p: wake, small, large)── TOP
                                    │ CFLY 300 pF
 BOT ──S2 segments 1:2:5 (n)──┬─── VOUT ──┬── COUT 2 nF
 BOT ──S4 (n) ── VSS          │           ├── divider 3:4 ── VFB ──> comparator <── VREF filter <── VREF pin
 TOP ──S3 (n) ── VOUT         │           └── load
 CLK ─> pd_block (clock stop, sync release) ─> phase_gen (PH1, PH2) ─┐
                    controller (SystemVerilog) ─> enables ─> gating ─┴─> level shifters ─> gate drivers ─> S1..S4
 PD  ─> pd_block: reset, VOUT discharge; VDD-good detector forces every level shifter off
```

A switching period of 50 ns holds two phases of four 6.25 ns slots. Slot 0 of
each phase is the non-overlap slot. Phase 1 (series) conducts through S1 and
the segments 1, 1+2 and 1+2+5 in slots 1 to 3; phase 2 (parallel) conducts
through S3 and S4. A phase that begins with VOUT above the threshold is
skipped, a phase stops once VOUT crosses it, and conducting phases alternate.

## 2 Results

The table below is the specification table that `signoff run
signoff/hake_rail.toml` wrote (build/signoff/hake_rail/spec/table.md) in one
whole CI run of these circuits, benches and configuration, on 8 cores, in 74
minutes of wall time and 535 CPU-minutes. Only this README, the design notes
and the list of open items have changed since. Every figure comes from the schematic: transistor-level
netlists in ngspice with the controller in the loop through d_cosim and
Verilator; no layout is drawn yet. "Not measured" means that a run stopped
(ngspice's "timestep too small" under the trapezoidal rule, see
doc/design_notes.rst) or that its bench is not built yet. That run ended
SIGNOFF FAIL, because four of the rows it missed (function, efficiency,
comparator_decision and comparator_power) were not yet on the list of open
items in `signoff/pending`. They were added from its report afterwards; the
whole run has not been repeated with the new list.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cycle-averaged VOUT at 3.3 V and 1 mA, typical corner alone | at least 1.152, at most 1.248 | 1.2037 | V | tt iload=0.001 vin=3.3 | 1.2037 | 1.2037 | met on the schematic |
| cycle-averaged VOUT at 3.3 V and 1 mA, every corner | at least 1.152, at most 1.248 |  | V |  |  |  | not measured |
| cycle-averaged VOUT, 0.1 to 2 mA, VIN 2.7 to 3.6 V | at least 1.152, at most 1.248 |  | V |  |  |  | not measured |
| cycle-averaged VOUT under mismatch, 0.1 to 2 mA, VIN 2.7 to 3.6 V | at least 1.152, at most 1.248 |  | V |  |  |  | not measured |
| VOUT ripple peak-to-peak at 0.1 and 2 mA | at most 40 |  | mV |  |  |  | not measured |
| efficiency at 3.3 V and 1 mA, VIN and control-rail power of the transistor blocks | at least 55 |  | % |  |  |  | not measured |
| power-down release to VOUT within 4 % under a 1 mA load | at most 10 | 2.4367 | us | ss_hot vin=2.7 | 1.2018 | 2.4367 | met on the schematic |
| peak VIN current during wake-up | at most 25 | 39.058 | mA | ss_hot vin=3.6 | 8.604 | 39.058 | missed on the schematic |
| power-down current of the transistor blocks, VIN plus control rail | at most 5 | 3.9976 | uA | ff_cold temp=125 vin=3.6 | 3.9976 | 3.9976 | met on the schematic |
| enabled no-load current of the transistor blocks, VIN plus control rail | at most 100 | 100.88 | uA | tt vin=3.3 | 100.88 | 100.88 | missed on the schematic |
| untrimmed comparator input offset, mean plus and minus 3 sigma | at least -5, at most 5 | -15.267 | mV | tt, 3sigma of 30 samples | -15.267 | 14.053 | missed on the schematic |
| model against transistors, efficiency at 3.3 V and 1 mA | at most 4 |  | pts |  |  |  | not measured |
| self-checking controller bench, failed checks | at most 0 | 0 | count | tt | 0 | 0 | met |
| controller outputs unknown after reset in Icarus | at most 0 | 0 | count | tt | 0 | 0 | met |
| routed controller, worst setup slack at the slow corner with 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| routed controller, worst hold slack at the fast corner with 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| routed controller, router and DRC violations | at most 0 |  | count |  |  |  | not measured |
| VOUT undershoot for a 0.1 to 2 mA step with a 100 ns edge | at most 50 |  | mV |  |  |  | not measured (stretch) |
| model efficiency at 0.1 mA and 3.3 V | at least 50 |  | % |  |  |  | not measured (stretch) |
| CLK rise to OUT for +1 mV and -1 mV, the slower of the two | at most 1 | 87.832 | ns | ff_cold | 0.5181 | 87.832 | missed on the schematic |
| average VDD current at 160 MHz, OUT toggling every cycle | at most 50 | 61.033 | uA | tt | 61.033 | 61.033 | missed on the schematic |
| level shifter delay, larger of both edges and both outputs | at most 1.5 | 1.0888 | ns | ss_hot vin=3.6 | 0.36563 | 1.0888 | met on the schematic |
| level shifter delay under mismatch; the latch must flip in every sample | at most 1.5 | 0.6493 | ns | tt vin=2.7 sample 1 | 0.58144 | 0.6493 | met on the schematic |
| level shifter VIN plus VDD current with IN held high or low | at most 100 | 2.9114 | nA | ss_hot | 0.10708 | 2.9114 | met on the schematic |
| CLK edge at the enable gate to the 125 um segment switch on or off | at most 2 | 1.8936 | ns | ss_hot vin=2.7 | 0.71713 | 1.8936 | met on the schematic |
| PD asserted inside a conducting phase to VOUT below 50 mV, no load | at most 5 | 2.397 | us | ff_cold temp=125 vin=3.6 | 2.397 | 2.397 | met on the schematic |

Measured runs that the table folds into "not measured" rows gave these
figures:

| Condition | VOUT average | Ripple | Efficiency |
|---|---|---|---|
| tt, 3.3 V, 1 mA | 1.204 V | 67 mV | 58.6 % |
| ss_hot, 3.3 V, 1 mA | 1.195 V | 41 mV | 50.7 % |
| ss_hot, 2.7 V, 2 mA | 1.100 V | 105 mV | |
| ss_hot, 3.6 V, 2 mA | 1.200 V | 109 mV | |
| tt, 2.7 V, 2 mA | 1.184 V | 45 mV | |
| ss_cold, 3.6 V, 2 mA | 1.193 V | 77 mV | |
| ff_cold, 2.7 V, 0.1 mA | 1.207 V | 21 mV | |
| ff_cold, 3.6 V, 0.1 mA | 1.212 V | 25 mV | |

## 3 Set-up and use

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds the controller's co-simulation library, simulates the whole circuit at the typical corner (3.3 V, 1 mA) and prints each row with met or missed; it fails only when the run gave no figure |
| `make test` | what CI runs: the measurement tests, then `signoff run signoff/hake_rail.toml` |

`.ci/run` installs what these use and calls `make test`.

The project needs these tools on PATH: ngspice 45 with XSPICE d_cosim,
Verilator, Icarus Verilog, Python 3 with pytest, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the sign-off command. The last line that
`signoff run` prints decides: only `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means that everything that failed stands in `signoff/pending`.

## 4 Files

The table below gives the layout of the repository.

| Path | Contents |
|---|---|
| `spice/` | one subcircuit per block, and the top level `hake_rail.spice` |
| `rtl/` | the controller and its co-simulation wrapper |
| `tb/` | the controller's self-checking bench and reset test |
| `benches/` | ngspice benches, one per figure group |
| `layout/` | Magic script of the drawn core (seg_switch, gate_driver, comparator) and its GDS post-step |
| `signoff/` | the sign-off configuration, the analog configurations of the drawn cells, the locked limits and the pending list |
| `tests/` | known-answer tests of the benches' measurements, and planted faults |
| `doc/` | design review and design notes |
