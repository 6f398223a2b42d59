# ---------------------------------------------------------------------------
# test_measurements.py    known answers for the benches' measurements
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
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


def test_regulation_missing_vout_fails(tmp_path):
    values, log = run("regulation", "regulation_missing.cir", tmp_path)
    assert "ripple_mv" not in values and "efficiency_pct" not in values, log
    assert re.search(r"(?i)failed|no such vector|invalid", log), log


# ---------------------------------------------------------------------------
# Currents
# ---------------------------------------------------------------------------

def test_noload_known_answer(tmp_path):
    values, log = run("noload", "noload_known.cir", tmp_path)
    assert values["cycle_us"] == pytest.approx(1.9, abs=0.001), log
    assert values["i_vin_ua"] == pytest.approx(1 + 90 / 5.7, rel=0.005), log
    assert values["i_total_ua"] == pytest.approx(81 + 90 / 5.7, rel=0.005), log


def test_noload_three_refreshes_fail(tmp_path):
    values, log = run("noload", "noload_three.cir", tmp_path)
    assert "i_total_ua" not in values, log


def test_powerdown_known_answer(tmp_path):
    values, log = run("powerdown", "powerdown_known.cir", tmp_path)
    assert values["t_discharge_us"] == pytest.approx(2.36, abs=0.02), log
    assert values["i_total_ua"] == pytest.approx(2.0, rel=0.01), log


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


def test_powerseq_missing_gate_fails(tmp_path):
    values, log = run("powerseq", "powerseq_missing.cir", tmp_path)
    for name in ("s1s3_overlap_ns", "i_after_ua", "vout_max_v"):
        assert name not in values, log


# ---------------------------------------------------------------------------
# Wake-up
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["wakeup_known.cir", "wakeup_known_swapped.cir"])
def test_wakeup_known_answer(case, tmp_path):
    values, log = run("wakeup", case, tmp_path)
    assert values["t_wake_us"] == pytest.approx(2.804 - 0.05, abs=0.01), log
    assert values["iin_peak_ma"] == pytest.approx(12.0, rel=0.01), log


def test_wakeup_never_in_band_fails(tmp_path):
    values, log = run("wakeup", "wakeup_never.cir", tmp_path)
    assert "t_wake_us" not in values, log


# ---------------------------------------------------------------------------
# Load step
# ---------------------------------------------------------------------------

def test_loadstep_known_answer(tmp_path):
    values, log = run("loadstep", "loadstep_known.cir", tmp_path)
    assert values["undershoot_mv"] == pytest.approx(35.0, abs=0.3), log


# ---------------------------------------------------------------------------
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
