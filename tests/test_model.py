# ---------------------------------------------------------------------------
# test_model.py    known answers for the converter model and its block runs
# ---------------------------------------------------------------------------
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from model import hake_model as model                     # noqa: E402
from model.blocks import SimulationError, check_noise, figures, DECK_FIGURES  # noqa: E402


def blocks(**changes):
    """Block figures of a plain stage: 100 ohm in phase 1, 50 ohm in phase 2."""
    figures = {name: 1e-9 for name in model.BLOCK_FIGURES}
    figures.update(
        r_s1_small_ohm=40.0, r_s1_large_ohm=1e9, r_seg1_ohm=60.0, r_seg12_ohm=60.0, r_seg125_ohm=60.0,
        r_s3_small_ohm=20.0, r_s3_large_ohm=1e9, r_s4_small_ohm=30.0, r_s4_large_ohm=1e9,
        c_fly_pf=300.0, c_out_pf=2000.0, c_bot_pf=1.5, c_top_pf=0.5, offset_mv=0.0,
    )
    figures.update(changes)
    return figures


# ---------------------------------------------------------------------------
# Output resistance
# ---------------------------------------------------------------------------

def test_ssl_is_one_over_four_c_f():
    assert model.r_ssl(300e-12, 20e6) == pytest.approx(1 / (4 * 300e-12 * 20e6), rel=1e-9)
    assert model.r_ssl(300e-12, 20e6) == pytest.approx(41.667, abs=0.001)


def test_fsl_of_three_slot_phases():
    # each phase conducts 3 of its 4 slots: R_FSL = 2/3 (R1 + R2)
    resistance = model.output_resistance(blocks(), model.full_shares())
    assert resistance["r_fsl"] == pytest.approx(2 / 3 * (100 + 50), rel=1e-9)
    assert resistance["r_ssl"] == pytest.approx(41.667, abs=0.001)
    assert resistance["r_out"] == pytest.approx(math.hypot(41.667, 100.0), abs=0.001)


def shares(phase1, phase2):
    return {"phase1": phase1, "phase2": phase2, "large1": [0.0] * 3, "large2": [0.0] * 3}


def test_fsl_follows_the_slot_order():
    # segment 1 alone conducts in slot 1, so only its resistance counts there
    ordered = blocks(r_seg1_ohm=260.0, r_seg12_ohm=40.0, r_seg125_ohm=10.0)
    swapped = blocks(r_seg1_ohm=10.0, r_seg12_ohm=40.0, r_seg125_ohm=260.0)
    slot1 = shares([1.0, 0.0, 0.0], [1.0, 0.0, 0.0])
    scale = model.T_SW / 4 / model.T_SLOT
    assert model.output_resistance(ordered, slot1)["r_fsl"] == pytest.approx(scale * (300 + 50))
    assert model.output_resistance(swapped, slot1)["r_fsl"] == pytest.approx(scale * (50 + 50))


def test_skipped_phases_scale_both_limits():
    full = model.output_resistance(blocks(), model.full_shares())
    half = model.output_resistance(blocks(), shares([0.5] * 3, [0.5] * 3))
    assert half["r_ssl"] == pytest.approx(2 * full["r_ssl"])
    assert half["r_fsl"] == pytest.approx(2 * full["r_fsl"])


@pytest.mark.parametrize("phase1, phase2", [([1.0, 0.5, 0.2], [0.3, 0.1, 0.0]), ([0.3, 0.1, 0.0], [1.0, 0.5, 0.2])])
def test_events_and_strobes_follow_each_phase(phase1, phase2):
    activity = model.part_activity(shares(phase1, phase2))
    assert (activity["s1s"], activity["seg1"], activity["seg2"], activity["seg5"]) == tuple(phase1)[:1] * 2 + tuple(phase1)[1:]
    assert activity["s3s"] == activity["s4s"] == phase2[0]
    assert model.strobes_per_period(shares(phase1, phase2)) == pytest.approx(2 + 1.5 + 0.3 + 0.1)


# ---------------------------------------------------------------------------
# Losses and operating point
# ---------------------------------------------------------------------------

def test_bottom_plate_loss():
    # 1.5 pF lifted by 1.2 V with charge paid at VIN/2, 20 MHz
    assert model.bottom_plate_loss(1.5e-12, 3.3, 1.2, 20e6) == pytest.approx(59.4e-6, rel=1e-9)
    assert model.top_plate_loss(0.5e-12, 3.3, 1.2, 20e6) == pytest.approx(0.5e-12 * 2.1**2 * 20e6, rel=1e-9)


def test_regulated_point_holds_the_threshold():
    point = model.operating_point(blocks(c_bot_pf=1e-9, c_top_pf=1e-9), 3.3, 1e-3)
    assert point["vout"] == pytest.approx(1.2, abs=5e-3)
    # with the block losses at nothing, only the conduction loss is left: 2 VOUT / VIN
    assert point["efficiency_pct"] == pytest.approx(100 * 2 * point["vout"] / 3.3, abs=0.01)
    # the output resistance agrees with the headroom the controller leaves
    assert 1e-3 * point["r_out_ohm"] == pytest.approx(3.3 / 2 - point["vout"], rel=0.15)


def test_offset_moves_the_threshold_up_and_down():
    up = model.operating_point(blocks(offset_mv=3.0), 3.3, 1e-3)
    down = model.operating_point(blocks(offset_mv=-3.0), 3.3, 1e-3)
    assert up["vout"] - down["vout"] == pytest.approx(6e-3 / 0.75, abs=1e-3)


def test_overload_runs_every_slot_and_drops_vout():
    point = model.operating_point(blocks(), 2.7, 5e-3)
    assert point["shares"]["phase1"] == pytest.approx([1.0] * 3)
    assert point["shares"]["phase2"] == pytest.approx([1.0] * 3)
    assert point["vout"] < 1.2 - 0.1


def test_ripple_is_one_phase_of_charge():
    # light load: single slot-1 packets; phase 2 (50 ohm) moves more than phase 1 (100 ohm)
    point = model.operating_point(blocks(), 3.3, 1e-5)
    assert point["ripple_mv"] > 0
    assert point["ripple_mv"] < 1e3 * 3 * model.T_SLOT * 3.3 / 50 / 2e-9


# ---------------------------------------------------------------------------
# Block figures
# ---------------------------------------------------------------------------

def test_missing_block_figure_fails():
    stage = blocks()
    del stage["c_bot_pf"]
    with pytest.raises(ValueError, match="c_bot_pf"):
        model.operating_point(stage, 3.3, 1e-3)


@pytest.mark.parametrize("value", [float("nan"), "1.5p", -1.5])
def test_garbled_block_figure_fails(value):
    with pytest.raises(ValueError, match="c_bot_pf"):
        model.operating_point(blocks(c_bot_pf=value), 3.3, 1e-3)


def test_block_log_known_answer():
    log = (CASES / "model_switches_known.log").read_text()
    found = figures(log, DECK_FIGURES["switches"], "switches")
    assert found["r_seg1_ohm"] == pytest.approx(259.0)
    assert found["r_s4_small_ohm"] == pytest.approx(31.0)


@pytest.mark.parametrize("case", ["model_switches_missing.log", "model_switches_garbled.log"])
def test_block_log_missing_or_garbled_fails(case):
    with pytest.raises(SimulationError):
        figures((CASES / case).read_text(), DECK_FIGURES["switches"], "switches")


def test_stopped_full_circuit_fails():
    with pytest.raises(SimulationError, match="(?i)timestep too small"):
        figures((CASES / "model_regulation_stopped.log").read_text(), ["vout_avg"], "full circuit")


def test_noise_known_answer():
    log = (CASES / "model_noise_known.log").read_text()
    check_noise(log)
    assert figures(log, DECK_FIGURES["noise"], "noise")["noise_vout_uv"] == pytest.approx(80.4)


@pytest.mark.parametrize("case, message", [
    ("model_noise_silent.log", "xrtop"),
    ("model_noise_negative.log", "-3.1"),
])
def test_noise_without_resistors_or_negative_fails(case, message):
    with pytest.raises(SimulationError, match=re.escape(message)):
        check_noise((CASES / case).read_text())


# ---------------------------------------------------------------------------
# Node capacitance deck
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, bottom, top", [
    ("model_nodes_known.cir", 1.5, 0.5),
    ("model_nodes_swapped.cir", 0.5, 1.5),
])
def test_nodes_deck_known_answer(case, bottom, top, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* {case} through the nodes deck\n{(CASES / case).read_text()}\n"
                    f"{(ROOT / 'model' / 'decks' / 'nodes.cir').read_text()}")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    found = figures(done.stdout + done.stderr, DECK_FIGURES["nodes"], "nodes")
    assert found["c_fly_pf"] == pytest.approx(300.0, rel=1e-3)
    assert found["c_bot_pf"] == pytest.approx(bottom, rel=1e-2)
    assert found["c_top_pf"] == pytest.approx(top, rel=1e-2)
    assert found["c_out_pf"] == pytest.approx(2000.0, rel=1e-3)


def test_full_circuit_log_known_answer():
    log = (CASES / "model_regulation_known.log").read_text()
    found = figures(log, ["vout_avg", "efficiency_pct", "ripple_mv"], "full circuit")
    assert found == pytest.approx({"vout_avg": 1.197947, "efficiency_pct": 56.961433248, "ripple_mv": 24.898})


def test_full_circuit_deck_is_the_regulation_bench():
    from model.bench import regulation_deck
    deck = regulation_deck("/run/header.spice", "/run/cells.spice", 1e-3)
    assert deck.splitlines()[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "$ROOT" not in deck and ".subckt hake_rail " in deck and ".subckt controller_cosim " in deck
    assert not re.search(r"(?im)^\.param\s+(vin|vdd)\s*=", deck)
    assert re.search(r"(?im)^\.param iload = 0\.001$", deck)
    assert "let efficiency_pct" in deck and "tran 0.5n $&t_end" in deck


# ---------------------------------------------------------------------------
# Ripple, gate drive, control rail and the large-part rule
# ---------------------------------------------------------------------------

def test_ripple_is_the_largest_phase_charge_over_cout(monkeypatch):
    shares = model.full_shares()
    monkeypatch.setattr(model, "controller", lambda *args, **kwargs: (shares, 1.2, 20e-12))
    point = model.operating_point(blocks(noise_vout_uv=1e-9), 3.3, 1e-3)
    assert point["ripple_mv"] == pytest.approx(10.0, rel=1e-6)
    point = model.operating_point(blocks(noise_vout_uv=100.0, c_out_pf=4000.0), 3.3, 1e-3)
    assert point["threshold_spread_mv"] == pytest.approx(0.6, rel=1e-6)
    assert point["ripple_mv"] == pytest.approx(5.0 + 0.6, rel=1e-6)


def test_gate_drive_loss_known_answer():
    figures = blocks(q_vin_seg1=10.0, q_vin_s3s=6.0, q_ret_s3s=4.0)
    # 0.5 x 3.3 V x 10 pC + 3.3 V x 6 pC - 1.2 V x 4 pC = 31.5 pJ a period
    loss = model.gate_drive_loss(figures, {"seg1": 0.5, "s3s": 1.0}, 3.3, 1.2)
    assert loss == pytest.approx(31.5e-12 * model.F_SW, rel=1e-6)


def test_control_rail_current_known_answer():
    figures = blocks(q_strobe_pc=0.1, q_vdd_seg1=0.2, i_vdd_clock_ua=30.0)
    shares = {"phase1": [1.0, 1.0, 0.0], "phase2": [1.0, 0.0, 0.0],
              "large1": [0.0] * 3, "large2": [0.0] * 3}
    activity = {"seg1": 1.0}
    # five strobes of 0.1 pC and one shifter event of 0.2 pC a period, and 30 uA
    current = model.control_rail_current(figures, shares, activity)
    assert current == pytest.approx(30e-6 + 0.7e-12 * model.F_SW, rel=1e-6)


def test_large_parts_join_only_in_continuous_conduction():
    heavy = model.operating_point(blocks(r_s1_large_ohm=40.0, r_s3_large_ohm=20.0, r_s4_large_ohm=30.0),
                                  2.7, 5e-3)
    # both phases start on their small parts and take the large parts from slot 2
    assert heavy["shares"]["large1"] == pytest.approx([0.0, 1.0, 1.0])
    assert heavy["shares"]["large2"] == pytest.approx([0.0, 1.0, 1.0])
    light = model.operating_point(blocks(r_s1_large_ohm=40.0, r_s3_large_ohm=20.0, r_s4_large_ohm=30.0),
                                  3.3, 1e-5)
    assert light["shares"]["large1"] == pytest.approx([0.0] * 3)
    assert light["shares"]["large2"] == pytest.approx([0.0] * 3)


# ---------------------------------------------------------------------------
# The model bench's full-circuit figures from the regulation bench's run
# ---------------------------------------------------------------------------

from model import bench  # noqa: E402

REUSE_DECK = CASES / "model_reuse_deck.sp"


def reuse_tree(tmp_path, log="model_reuse_run.log", run_sp=None, cells=None):
    """A sign-off tree with a regulation run at tt beside a model run."""
    model_dir = tmp_path / "spec" / "model" / "tt_vin_3.3"
    run = tmp_path / "spec" / "regulation" / "tt_iload_0.001_vin_3.3"
    model_dir.mkdir(parents=True)
    run.mkdir(parents=True)
    shutil.copy(CASES / "model_reuse_header.spice", model_dir / "header.spice")
    shutil.copy(CASES / "model_reuse_cells.spice", model_dir / "cells.spice")
    (run / "run.sp").write_text(run_sp or (CASES / "model_reuse_run.sp").read_text())
    (run / "cells.spice").write_text(cells or (CASES / "model_reuse_cells.spice").read_text())
    if log:
        shutil.copy(CASES / log, run / "run.log")
    return model_dir, run


def reuse(model_dir, run, polls=0):
    return bench.reused_run(run, model_dir / "header.spice", model_dir / "cells.spice",
                            polls=polls, wait=0, deck=REUSE_DECK)


def test_regulation_run_lies_beside_the_model_run(tmp_path):
    model_dir, run = reuse_tree(tmp_path)
    assert bench.regulation_run(model_dir, "tt") == run.resolve()
    assert bench.regulation_run(model_dir, "ss_hot").name == "ss_hot_iload_0.001_vin_3.3"


def test_reused_figures_are_the_regulation_run_s(tmp_path):
    model_dir, run = reuse_tree(tmp_path)
    found = reuse(model_dir, run)
    assert found == {"vout_avg": pytest.approx(1.201743, abs=1e-7),
                     "efficiency_pct": pytest.approx(58.028202152, abs=1e-7),
                     "ripple_mv": pytest.approx(53.823, abs=1e-7)}


def test_no_regulation_run_means_a_run_here(tmp_path):
    model_dir, run = reuse_tree(tmp_path)
    shutil.rmtree(run)
    assert reuse(model_dir, run) is None


def test_unfinished_regulation_run_is_polled_then_left(tmp_path):
    model_dir, run = reuse_tree(tmp_path, log="model_reuse_unfinished.log")
    assert reuse(model_dir, run, polls=2) is None
    model_dir, run = reuse_tree(tmp_path / "no_log", log=None)
    assert reuse(model_dir, run, polls=1) is None


def test_other_corner_cell_or_deck_is_not_reused(tmp_path):
    run_sp = (CASES / "model_reuse_run.sp").read_text()
    cells = (CASES / "model_reuse_cells.spice").read_text()
    other_corner = run_sp.replace("mos_tt", "mos_ss")
    other_cell = cells.replace("w=0.5u", "w=0.6u")
    other_deck = run_sp.replace(".param t_end = 3.45u", ".param t_end = 3.25u")
    missing_cell = cells[:cells.index(".SUBCKT buf_b")]
    for index, (sp, netlist) in enumerate([(other_corner, None), (None, other_cell),
                                           (other_deck, None)]):
        model_dir, run = reuse_tree(tmp_path / str(index), run_sp=sp, cells=netlist)
        assert not bench.same_circuit(run, model_dir / "header.spice", model_dir / "cells.spice",
                                      REUSE_DECK)
        assert reuse(model_dir, run) is None
    # the model bench's netlist may hold more cells than the run used (the
    # switch alone, for its block runs), but not fewer
    model_dir, run = reuse_tree(tmp_path / "more", cells=missing_cell)
    assert reuse(model_dir, run)["efficiency_pct"] == pytest.approx(58.028202152, abs=1e-7)
    model_dir, run = reuse_tree(tmp_path / "fewer")
    (model_dir / "cells.spice").write_text(missing_cell)
    assert reuse(model_dir, run) is None


def test_finished_regulation_run_without_figures_fails(tmp_path):
    for log in ("model_reuse_garbled.log", "model_reuse_stopped.log"):
        model_dir, run = reuse_tree(tmp_path / log, log=log)
        with pytest.raises(SimulationError):
            reuse(model_dir, run)


def test_subckts_are_read_whole_and_by_name():
    cells = bench.subckts((CASES / "model_reuse_cells.spice").read_text())
    assert sorted(cells) == ["buf_b", "inv_a"]
    assert cells["buf_b"][0] == ".subckt buf_b x a vdd vss"
    assert cells["buf_b"][-1] == ".ends buf_b"
    assert len(cells["inv_a"]) == 4
