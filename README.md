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
 CLK ─> pd_block (clock stop, sync release, strobe gate) ─> phase_gen (PH1, PH2) ─┐
                    controller (SystemVerilog) ─> enables ─> gating ─┴─> level shifters ─> gate drivers ─> S1..S4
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
The comparator strobes mid-slot only in the non-overlap slots and in the
slots of a conducting phase whose decision the controller uses.

## 2 Results

RESULTS

## 3 Set-up and use

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds the controller's co-simulation library and the drawn cells, simulates the whole circuit at the typical corner (3.3 V, 1 mA) and prints each row with met or missed; it fails only when the run gave no figure or a row was not measured |
| `make test` | what CI runs: the measurement tests, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs what these use and calls `make test`.

The project needs these tools on PATH: ngspice 45 with XSPICE d_cosim,
Verilator, Icarus Verilog, Magic, KLayout's Python module, Python 3 with
pytest and NumPy, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command. The last line that `signoff run` prints decides: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`.

## 4 Files

The table below gives the layout of the repository.

| Path | Contents |
|---|---|
| `spice/` | one subcircuit per block, and the top level `hake_rail.spice` |
| `rtl/` | the controller and its co-simulation wrapper |
| `tb/` | the controller's self-checking bench and reset test |
| `benches/` | ngspice benches, one per figure group, and the regulation bench's activity script |
| `layout/` | Magic script of the drawn core (seg_switch, gate_driver, comparator) and its GDS post-step |
| `signoff/` | the sign-off configuration of the macro (its parts under `signoff/parts/`), the analog configurations of the drawn cells, the locked limits and the pending list |
| `tests/` | known-answer tests of the benches' measurements, and planted faults |
| `doc/` | design review, design notes and a picture of the drawn core |
