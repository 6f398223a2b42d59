# ---------------------------------------------------------------------------
# test_measurements.py    known answers for the benches' measurements
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def control(bench):
    """The measurement part of a bench: its .control section, unchanged."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    found = re.search(r"(?ms)^\.control\b.*?^\.endc\b", text)
    assert found, f"{bench}.sp has no .control section"
    return found[0]


def run(bench, case, tmp_path):
    """Run a bench's measurements on a synthetic circuit; {name: value} and the log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* {case} through {bench}\n{(CASES / case).read_text()}\n{control(bench)}\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    log = done.stdout + done.stderr
    values = {}
    for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s*$", log):
        values[name.lower()] = float(value)
    return values, log


# ---------------------------------------------------------------------------
# Regulation
# ---------------------------------------------------------------------------

def test_regulation_known_answer(tmp_path):
    values, log = run("regulation", "regulation_known.cir", tmp_path)
    assert values["ripple_mv"] == pytest.approx(40.0, abs=0.3), log
    assert values["efficiency_pct"] == pytest.approx(100 * 1.2e-3 / 1.71e-3, abs=0.1), log
    average = re.search(rf"vout_avg\s+=\s+({NUMBER})", log)
    assert average and float(average[1]) == pytest.approx(1.2, abs=1e-4), log


@pytest.mark.parametrize("case, efficiency", [
    ("regulation_stored.cir", 100 * 1.2 / (1.71 - 0.096)),
    ("regulation_stored_down.cir", 100 * 1.2 / (1.71 + 0.168)),
])
def test_regulation_stored_energy_taken_out(case, efficiency, tmp_path):
    values, log = run("regulation", case, tmp_path)
    assert values["efficiency_pct"] == pytest.approx(efficiency, abs=0.05), log


def test_regulation_missing_vout_fails(tmp_path):
    values, log = run("regulation", "regulation_missing.cir", tmp_path)
    assert "ripple_mv" not in values and "efficiency_pct" not in values, log
    assert re.search(r"(?i)failed|no such vector|invalid", log), log


# ---------------------------------------------------------------------------
# Currents
# ---------------------------------------------------------------------------

def test_noload_known_answer(tmp_path):
    values, log = run("noload", "noload_known.cir", tmp_path)
    assert values["cycle_us"] == pytest.approx(1.8, abs=0.001), log
    assert values["i_vin_ua"] == pytest.approx(1 + 30 / 1.8, rel=0.005), log
    assert values["i_total_ua"] == pytest.approx(81 + 30 / 1.8, rel=0.005), log


def test_noload_one_refresh_fails(tmp_path):
    values, log = run("noload", "noload_one.cir", tmp_path)
    assert "i_total_ua" not in values, log


def test_powerdown_known_answer(tmp_path):
    values, log = run("powerdown", "powerdown_known.cir", tmp_path)
    assert values["t_discharge_us"] == pytest.approx(2.36, abs=0.02), log
    assert values["i_total_ua"] == pytest.approx(2.0, rel=0.01), log
    assert values["s1_drive_at_pd_v"] == pytest.approx(3.6, abs=0.01), log


def test_powerdown_in_skipped_phase_reads_no_drive(tmp_path):
    values, log = run("powerdown", "powerdown_skipped.cir", tmp_path)
    assert values["s1_drive_at_pd_v"] == pytest.approx(0.0, abs=0.01), log


def test_powerdown_never_asserted_fails(tmp_path):
    values, log = run("powerdown", "powerdown_missing.cir", tmp_path)
    assert "t_discharge_us" not in values, log


# ---------------------------------------------------------------------------
# Power sequencing
# ---------------------------------------------------------------------------

def test_powerseq_known_answer(tmp_path):
    values, log = run("powerseq", "powerseq_known.cir", tmp_path)
    assert values["overlap_ns_vin_first_pd_high"] == pytest.approx(5.0, abs=0.2), log
    assert values["overlap_ns_vdd_first_pd_low"] == pytest.approx(20.0, abs=0.2), log
    assert values["s1s3_overlap_ns"] == pytest.approx(20.0, abs=0.2), log
    assert values["i_after_ua_vdd_first_pd_high"] == pytest.approx(300, rel=0.01), log
    assert values["i_after_ua"] == pytest.approx(700, rel=0.01), log
    assert values["vout_max_v"] == pytest.approx(1.25, abs=0.005), log


def test_powerseq_worst_in_the_other_order(tmp_path):
    values, log = run("powerseq", "powerseq_swapped.cir", tmp_path)
    assert values["overlap_ns_vin_first_pd_high"] == pytest.approx(20.0, abs=0.2), log
    assert values["overlap_ns_vdd_first_pd_low"] == pytest.approx(5.0, abs=0.2), log
    assert values["s1s3_overlap_ns"] == pytest.approx(20.0, abs=0.2), log
    assert values["i_after_ua"] == pytest.approx(700, rel=0.01), log
    assert values["vout_max_v"] == pytest.approx(1.25, abs=0.005), log


def test_powerseq_missing_gate_fails(tmp_path):
    values, log = run("powerseq", "powerseq_missing.cir", tmp_path)
    for name in ("s1s3_overlap_ns", "i_after_ua", "vout_max_v"):
        assert name not in values, log


# ---------------------------------------------------------------------------
# Load range
# ---------------------------------------------------------------------------

def loadrange_activity(case, tmp_path):
    """The load-range bench's measurements, then the activity of both windows."""
    values, log = run("loadrange", case, tmp_path)
    (tmp_path / "run.log").write_text(log)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "regulation_activity.py"), str(tmp_path),
                           "--raw", "loadrange.raw"], capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in
               re.findall(rf"(?m)^(\w+) = ({NUMBER})$", done.stdout)}
    return values, done.returncode, figures, done.stdout + done.stderr + log


def assert_load_windows(values, log):
    """The light and full windows of both load-range cases: 1.205 V and 10 mV,
    35 mV of undershoot, 1.17 V and 40 mV."""
    assert values["ripple_light_mv"] == pytest.approx(10.0, abs=0.1), log
    assert values["undershoot_mv"] == pytest.approx(35.0, abs=0.2), log
    assert values["ripple_full_mv"] == pytest.approx(40.0, abs=0.1), log
    for name, expected in (("vout_light", 1.205), ("vout_full", 1.17)):
        average = re.search(rf"{name}\s+=\s+({NUMBER})", log)
        assert average and float(average[1]) == pytest.approx(expected, abs=2e-4), log


def test_loadrange_known_answer(tmp_path):
    values, code, figures, log = loadrange_activity("loadrange_known.cir", tmp_path)
    assert values["t_wake_us"] == pytest.approx(2.804 - 0.05005, abs=0.002), log
    assert values["iin_peak_ma"] == pytest.approx(12.0, rel=0.01), log
    assert_load_windows(values, log)
    assert code == 0, log
    expected = {"light_window_periods": 11, "light_cycle_periods": 2, "light_large_phases_2": 6,
                "light_phases_1": 11, "full_window_periods": 15, "full_cycle_periods": 2,
                "full_large_phases_2": 8, "full_slot3_phases_1": 15}
    for name, count in expected.items():
        assert figures[name] == count, (name, figures)


def test_loadrange_never_in_band_fails(tmp_path):
    values, log = run("loadrange", "loadrange_never.cir", tmp_path)
    assert "t_wake_us" not in values, log


def test_loadrange_missing_vin_current_fails(tmp_path):
    values, log = run("loadrange", "loadrange_no_vin.cir", tmp_path)
    assert "iin_peak_ma" not in values, log


def test_loadrange_activity_missing_raw_fails(tmp_path):
    values, log = run("loadrange", "loadrange_known.cir", tmp_path)
    (tmp_path / "run.log").write_text(log)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "regulation_activity.py"), str(tmp_path)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0 and " = " not in done.stdout, done.stdout + done.stderr


def test_loadrange_mismatch_known_answer(tmp_path):
    values, log = run("loadrange_mismatch", "loadrange_mismatch_known.cir", tmp_path)
    assert_load_windows(values, log)
    assert "t_wake_us" not in values and "iin_peak_ma" not in values, log


def test_loadrange_mismatch_missing_vout_fails(tmp_path):
    values, log = run("loadrange_mismatch", "loadrange_mismatch_no_vout.cir", tmp_path)
    for name in ("ripple_light_mv", "ripple_full_mv"):
        assert name not in values, log
    assert not re.search(rf"vout_(light|full)\s+=\s+{NUMBER}", log), log


def test_wakeup_known_answer(tmp_path):
    values, log = run("wakeup", "wakeup_known.cir", tmp_path)
    assert values["iin_peak_ma"] == pytest.approx(24.0, abs=0.05), log


def test_wakeup_missing_vin_current_fails(tmp_path):
    values, log = run("wakeup", "wakeup_no_vin.cir", tmp_path)
    assert "iin_peak_ma" not in values, log


# ---------------------------------------------------------------------------
# Regulation activity
# ---------------------------------------------------------------------------

def activity(case, tmp_path, drop=None):
    """The regulation bench's measurements, then its activity script."""
    values, log = run("regulation", case, tmp_path)
    (tmp_path / "run.log").write_text(log)
    if drop:
        raw = tmp_path / "regulation.raw"
        raw.write_bytes(raw.read_bytes().replace(drop.encode(), b"v(xdut.unused)"))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "regulation_activity.py"), str(tmp_path)],
                          capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in
               re.findall(rf"(?m)^(\w+) = ({NUMBER})$", done.stdout)}
    return done.returncode, figures, done.stdout + done.stderr + log


@pytest.mark.parametrize("case", ["regulation_activity.cir", "regulation_activity_swapped.cir"])
def test_regulation_activity_known_answer(case, tmp_path):
    code, figures, log = activity(case, tmp_path)
    assert code == 0, log
    expected = {"phases_1": 9, "slot2_phases_1": 4, "slot3_phases_1": 4, "large_phases_1": 2,
                "phases_2": 6, "slot2_phases_2": 6, "slot3_phases_2": 0, "large_phases_2": 1}
    for name, count in expected.items():
        assert figures[name] == count, (name, figures)
    assert figures["rise_slot_mv"] == pytest.approx(15.0, abs=0.3), figures
    assert figures["rise_phase_mv"] == pytest.approx(30.0, abs=0.3), figures
    assert figures["s1s3_overlap_ns"] == pytest.approx(2.077, abs=0.01), figures
    assert figures["vox_max_v"] == pytest.approx(3.5, abs=0.01), figures
    assert figures["vox_thin_v"] == pytest.approx(2.4, abs=0.01), figures


def test_regulation_activity_missing_gate_fails(tmp_path):
    code, figures, log = activity("regulation_activity.cir", tmp_path, drop="v(xdut.g3l)")
    assert code != 0 and not figures, log


def test_regulation_activity_missing_window_fails(tmp_path):
    code, figures, log = activity("regulation_known.cir", tmp_path)
    assert code != 0 and not figures, log


# Comparator
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, up, down", [
    ("comparator_speed_known.cir", 0.4, 0.7),
    ("comparator_speed_known_swapped.cir", 0.7, 0.4),
])
def test_comparator_speed_known_answer(case, up, down, tmp_path):
    values, log = run("comparator_speed", case, tmp_path)
    assert values["t_decide_up_ns"] == pytest.approx(up, abs=0.01), log
    assert values["t_decide_down_ns"] == pytest.approx(down, abs=0.01), log
    assert values["t_decide_ns"] == pytest.approx(0.7, abs=0.01), log
    assert values["i_vdd_ua"] == pytest.approx(30.0, rel=0.01), log


def test_comparator_speed_late_decision_fails(tmp_path):
    values, log = run("comparator_speed", "comparator_speed_late.cir", tmp_path)
    assert "t_decide_ns" not in values, log


# Drawn cells
# ---------------------------------------------------------------------------

def test_switch_resistance_known_answer(tmp_path):
    values, log = run("switch_resistance", "switch_resistance_known.cir", tmp_path)
    assert values["r_on_ohm"] == pytest.approx(35.0, rel=1e-3), log


def test_switch_resistance_missing_sense_fails(tmp_path):
    values, log = run("switch_resistance", "switch_resistance_missing.cir", tmp_path)
    assert "r_on_ohm" not in values, log


@pytest.mark.parametrize("case, rise, fall", [
    ("driver_edge_known.cir", 0.4, 0.2),
    ("driver_edge_swapped.cir", 0.2, 0.4),
])
def test_driver_edge_known_answer(case, rise, fall, tmp_path):
    values, log = run("driver_edge", case, tmp_path)
    assert values["t_rise_ns"] == pytest.approx(rise, abs=0.01), log
    assert values["t_fall_ns"] == pytest.approx(fall, abs=0.01), log
    assert values["t_edge_ns"] == pytest.approx(max(rise, fall), abs=0.01), log


def test_driver_edge_stuck_gate_fails(tmp_path):
    values, log = run("driver_edge", "driver_edge_stuck.cir", tmp_path)
    assert "t_edge_ns" not in values and "t_fall_ns" not in values, log


@pytest.mark.parametrize("case, rise, fall", [
    ("stage_edge_known.cir", 0.6, 0.8),
    ("stage_edge_swapped.cir", 0.6, 0.8),
])
def test_stage_edge_takes_the_slowest_gate(case, rise, fall, tmp_path):
    values, log = run("stage_edge", case, tmp_path)
    assert values["t_rise_ns"] == pytest.approx(rise, abs=0.01), log
    assert values["t_fall_ns"] == pytest.approx(fall, abs=0.01), log
    assert values["t_edge_ns"] == pytest.approx(fall, abs=0.01), log


def test_stage_edge_stuck_gate_fails(tmp_path):
    values, log = run("stage_edge", "stage_edge_stuck.cir", tmp_path)
    assert "t_edge_ns" not in values and "t_rise_ns" not in values, log


@pytest.mark.parametrize("case, up, down", [
    ("comparator_decision_known.cir", 0.3, 0.6),
    ("comparator_decision_swapped.cir", 0.6, 0.3),
])
def test_comparator_decision_known_answer(case, up, down, tmp_path):
    values, log = run("comparator_decision", case, tmp_path)
    assert values["t_up_ns"] == pytest.approx(up, abs=0.005), log
    assert values["t_down_ns"] == pytest.approx(down, abs=0.005), log
    assert values["t_decide_ns"] == pytest.approx(max(up, down), abs=0.005), log


def test_comparator_decision_stuck_output_fails(tmp_path):
    values, log = run("comparator_decision", "comparator_decision_stuck.cir", tmp_path)
    assert "t_decide_ns" not in values and "t_down_ns" not in values, log


# Co-simulated controller
# ---------------------------------------------------------------------------

def test_cosim_overlap_known_answer(tmp_path):
    values, log = run("cosim", "cosim_overlap.cir", tmp_path)
    assert values["s1s3_overlap_ns"] == pytest.approx(16.24, abs=0.3), log


def test_cosim_no_overlap_is_zero(tmp_path):
    values, log = run("cosim", "cosim_clear.cir", tmp_path)
    assert values["s1s3_overlap_ns"] == 0, log


def test_cosim_missing_enable_fails(tmp_path):
    values, log = run("cosim", "cosim_missing.cir", tmp_path)
    assert "s1s3_overlap_ns" not in values, log


# ---------------------------------------------------------------------------
# Level shifter and command path
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, rise, fall, delay, static", [
    ("level_shifter_known.cir", 0.6, 0.9, 0.9, 4.5),
    ("level_shifter_swapped.cir", 1.1, 0.7, 1.1, 5.0),
])
def test_level_shifter_known_answer(case, rise, fall, delay, static, tmp_path):
    values, log = run("level_shifter", case, tmp_path)
    assert values["ls_delay_rise_ns"] == pytest.approx(rise, abs=0.01), log
    assert values["ls_delay_fall_ns"] == pytest.approx(fall, abs=0.01), log
    assert values["ls_delay_ns"] == pytest.approx(delay, abs=0.01), log
    assert values["i_static_na"] == pytest.approx(static, rel=0.01), log


def test_level_shifter_stuck_output_fails(tmp_path):
    values, log = run("level_shifter", "level_shifter_stuck.cir", tmp_path)
    assert "ls_delay_ns" not in values, log


@pytest.mark.parametrize("case, on, off, command, edge", [
    ("command_path_known.cir", 1.6167, 1.2227, 1.6167, 0.8),
    ("command_path_swapped.cir", 1.2833, 1.6318, 1.6318, 1.0),
])
def test_command_path_known_answer(case, on, off, command, edge, tmp_path):
    values, log = run("command_path", case, tmp_path)
    assert values["t_cmd_on_ns"] == pytest.approx(on, abs=0.005), log
    assert values["t_cmd_off_ns"] == pytest.approx(off, abs=0.005), log
    assert values["t_cmd_ns"] == pytest.approx(command, abs=0.005), log
    assert values["t_edge_ns"] == pytest.approx(edge, abs=0.005), log
    assert values["e_cycle_pj"] == pytest.approx(9.0, rel=0.01), log


# ---------------------------------------------------------------------------
# Comparator offset
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, offset", [
    ("comparator_offset_known.cir", 2.0),
    ("comparator_offset_negative.cir", -2.0),
])
def test_comparator_offset_known_answer(case, offset, tmp_path):
    values, log = run("comparator", case, tmp_path)
    assert values["offset_mv"] == pytest.approx(offset, abs=0.06), log
    assert values["hysteresis_mv"] == pytest.approx(2.0, abs=0.15), log


def test_comparator_offset_stuck_output_fails(tmp_path):
    values, log = run("comparator", "comparator_offset_stuck.cir", tmp_path)
    assert "offset_mv" not in values, log


# ---------------------------------------------------------------------------
# Phase generator
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, gap12, gap21", [
    ("phase_gen_known.cir", 4.75, 5.25),
    ("phase_gen_swapped.cir", 5.25, 4.75),
])
def test_phase_gen_known_answer(case, gap12, gap21, tmp_path):
    values, log = run("phase_gen", case, tmp_path)
    assert values["ph_overlap_ns"] == 0, log
    assert values["wrong_states"] == 0, log
    assert values["running_slots"] == 143, log
    assert values["t_gap12_ns"] == pytest.approx(gap12, abs=0.02), log
    assert values["t_gap21_ns"] == pytest.approx(gap21, abs=0.02), log
    assert values["t_gap_ns"] == pytest.approx(4.75, abs=0.02), log
    assert values["i_vdd_ua"] == pytest.approx(100.0, rel=1e-3), log
    assert values["p_vdd_uw"] == pytest.approx(120.0, rel=1e-3), log


def test_phase_gen_overlap_counted(tmp_path):
    values, log = run("phase_gen", "phase_gen_overlap.cir", tmp_path)
    assert values["ph_overlap_ns"] == pytest.approx(1.58, abs=0.06), log
    assert values["wrong_states"] == 1, log


def test_phase_gen_late_release_counted(tmp_path):
    values, log = run("phase_gen", "phase_gen_late.cir", tmp_path)
    assert values["wrong_states"] == 51, log
    assert values["ph_overlap_ns"] == 0, log


def test_phase_gen_missing_window_fails(tmp_path):
    values, log = run("phase_gen", "phase_gen_missing.cir", tmp_path)
    for name in ("ph_overlap_ns", "wrong_states", "t_gap_ns", "i_vdd_ua"):
        assert name not in values, log


def test_phase_gen_no_release_fails(tmp_path):
    values, log = run("phase_gen", "phase_gen_no_release.cir", tmp_path)
    for name in ("wrong_states", "running_slots", "i_vdd_ua"):
        assert name not in values, log


# Strobe timing
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, up, down, decide_a, decide_b", [
    ("strobe_timing_known.cir", 2.658, 2.171, 1.1, 0.6),
    ("strobe_timing_swapped.cir", 2.158, 2.671, 0.6, 1.1),
])
def test_strobe_timing_known_answer(case, up, down, decide_a, decide_b, tmp_path):
    values, log = run("strobe_timing", case, tmp_path)
    assert values["delay_up_ns"] == pytest.approx(up, abs=0.005), log
    assert values["delay_down_ns"] == pytest.approx(down, abs=0.005), log
    assert values["strobe_delay_ns"] == pytest.approx(min(up, down), abs=0.005), log
    assert values["t_strobe_ns"] == pytest.approx(3.9, abs=0.005), log
    assert values["t_decide_a_ns"] == pytest.approx(decide_a, abs=0.005), log
    assert values["t_decide_b_ns"] == pytest.approx(decide_b, abs=0.005), log
    assert values["strobe_margin_ns"] == pytest.approx(1.25, abs=0.005), log


def test_strobe_timing_late_decision_is_negative(tmp_path):
    values, log = run("strobe_timing", "strobe_timing_late.cir", tmp_path)
    assert values["strobe_margin_ns"] == pytest.approx(-0.25, abs=0.005), log


def test_strobe_timing_stuck_output_fails(tmp_path):
    values, log = run("strobe_timing", "strobe_timing_stuck.cir", tmp_path)
    assert "strobe_margin_ns" not in values, log


# ---------------------------------------------------------------------------
# Datasheet table
# ---------------------------------------------------------------------------

def spec_table(case, tmp_path):
    doc = tmp_path / "sheet.rst"
    doc.write_text("Intro.\n\n.. spec-table begin\nold\n.. spec-table end\n\nAfter.\n")
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "plots" / "spec_table.py"),
                           str(CASES / case), str(doc), "CI-X"], capture_output=True, text=True)
    return done, doc.read_text()


def test_spec_table_known_rows(tmp_path):
    done, text = spec_table("spec_table_known.md", tmp_path)
    assert done.returncode == 0, done.stderr
    assert '"ripple at 2 mA", "at most 40", "102.9"' in text.replace('","', '", "')
    assert "old" not in text and text.startswith("Intro.") and text.rstrip().endswith("After.")
    assert text.index("VOUT at 1 mA") < text.index("ripple at 2 mA")


def test_spec_table_garbled_fails(tmp_path):
    done, text = spec_table("spec_table_garbled.md", tmp_path)
    assert done.returncode != 0 and "old" in text
