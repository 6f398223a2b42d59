# ---------------------------------------------------------------------------
# test_threshold.py    known answers for the comparator trip point
# ---------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import threshold  # noqa: E402

SLOT = 6.25e-9
STEP = 25e-12
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ---------------------------------------------------------------------------
# Synthetic run
# ---------------------------------------------------------------------------

def strobed(offset, bias, flips=(), inverted=False, lift=0.0):
    """Vectors of 1.2 us of strobes, 4 ns into each slot.

    VOUT is a 60 mV triangle of 203 ns, VFB is 0.75 VOUT plus bias, VREF_F
    is 0.905 V, lifted by lift for 2.2 ns around each strobe start, and the
    comparator goes high when VFB - VREF_F exceeds offset. The strobes
    listed in flips decide the other way."""
    time = np.arange(0, 1.2e-6, STEP)
    phase = (time / 203e-9) % 1.0
    vout = 1.17 + 0.06 * np.where(phase < 0.5, 2 * phase, 2 - 2 * phase)
    vfb = 0.75 * vout + bias
    slot = np.floor(time / SLOT)
    into = time - slot * SLOT
    vref = 0.905 + np.where((into >= 1.9e-9) & (into < 4.1e-9), lift, 0.0)
    clock = np.where((into >= 4e-9) & (into < 6.2e-9), 1.2, 0.0)

    output = np.zeros_like(time)
    held = 0.0
    for index in range(int(time[-1] / SLOT) + 1):
        begin = index * SLOT + 4e-9
        sample = np.interp(begin - STEP, time, vfb - vref)
        high = sample > offset
        if index in flips:
            high = not high
        if inverted:
            high = not high
        settle = (time >= begin + 0.5e-9) & (time < begin + SLOT + 0.5e-9)
        output[settle] = 1.2 if high else 0.0
        if index == 0:
            output[time < begin + 0.5e-9] = held
    return {"time": time, "v(vout)": vout, "v(xdut.vfb)": vfb, "v(xdut.vref_f)": vref,
            "v(xdut.cmpclk)": clock, "v(xdut.cmp_raw)": output}


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors["time"])
    lines = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    table = np.stack([vectors[name] for name in names], axis=1)
    for index, row in enumerate(table):
        lines.append(f" {index}\t{row[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def run_folder(tmp_path, vectors):
    write_raw(tmp_path / "regulation.raw", vectors)
    (tmp_path / "run.log").write_text("activity window from 2e-07 to 1.1e-06\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "threshold.py"), str(tmp_path)],
                          capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in
               re.findall(rf"(?m)^(\w+) = ({NUMBER})$", done.stdout)}
    return done.returncode, figures, done.stdout + done.stderr


def large_inputs(vectors, count):
    """Strobes in the window whose input exceeds 5 mV."""
    chosen = []
    for index in range(40, 170):
        begin = index * SLOT + 4e-9
        sample = np.interp(begin - STEP, vectors["time"], vectors["v(xdut.vfb)"] - vectors["v(xdut.vref_f)"])
        if abs(sample) > 5e-3:
            chosen.append(index)
        if len(chosen) == count:
            return chosen
    raise AssertionError("the synthetic run has too few large inputs")


# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

def test_divider_ratio_from_netlist():
    assert threshold.divider_ratio() == pytest.approx(0.75, abs=1e-9)


@pytest.mark.parametrize("offset, bias", [(1e-3, 3e-3), (-1e-3, -3e-3)])
def test_threshold_known_answer(offset, bias, tmp_path):
    clean = strobed(offset, bias)
    vectors = strobed(offset, bias, flips=large_inputs(clean, 3))
    code, figures, log = run_folder(tmp_path, vectors)
    assert code == 0, log
    assert figures["threshold_vout"] == pytest.approx((0.905 - bias + offset) / 0.75, abs=0.7e-3), log
    assert figures["threshold_offset_mv"] == pytest.approx(1e3 * offset, abs=0.5), log
    assert figures["wrong_decisions"] == 3, log
    assert figures["strobes"] == 144, log
    assert figures["reference_lift_mv"] == pytest.approx(0.0, abs=1e-6), log


def test_threshold_reference_lift():
    figures = threshold.threshold(strobed(1e-3, 3e-3, lift=4e-3), 2e-7, 1.1e-6)
    assert figures["reference_lift_mv"] == pytest.approx(4.0 * (1 - 2.2 / 6.25), abs=0.05), figures
    assert figures["threshold_vout"] == pytest.approx((0.909 - 3e-3 + 1e-3) / 0.75, abs=0.7e-3), figures


def test_threshold_small_inputs_are_not_wrong():
    # with a 1.5 mV offset, inputs from 0 to 1.5 mV decide low: against the
    # input, but under 2 mV
    figures = threshold.threshold(strobed(1.5e-3, 0.0), 2e-7, 1.1e-6)
    assert figures["wrong_decisions"] == 0, figures
    assert figures["threshold_vout"] == pytest.approx((0.905 + 1.5e-3) / 0.75, abs=0.7e-3), figures


def test_threshold_inverted_output_fails(tmp_path):
    code, figures, log = run_folder(tmp_path, strobed(1e-3, 3e-3, inverted=True))
    assert code != 0 and not figures, log


@pytest.mark.parametrize("missing", ["v(xdut.vref_f)", "v(xdut.cmpclk)", "v(xdut.cmp_raw)"])
def test_threshold_missing_vector_fails(missing, tmp_path):
    vectors = strobed(1e-3, 3e-3)
    del vectors[missing]
    code, figures, log = run_folder(tmp_path, vectors)
    assert code != 0 and not figures, log


def test_threshold_one_sided_window_fails():
    vectors = strobed(1e-3, 3e-3)
    vectors["v(xdut.vfb)"] = vectors["v(xdut.vfb)"] + 0.1
    vectors["v(xdut.cmp_raw)"] = np.full_like(vectors["time"], 1.2)
    with pytest.raises(ValueError):
        threshold.threshold(vectors, 2e-7, 1.1e-6)


def test_threshold_labelled_windows(tmp_path):
    # wrong decisions only in the second window: 2 in "full", none in "light"
    clean = strobed(1e-3, 3e-3)
    late = [index for index in range(110, 170)
            if abs(np.interp(index * SLOT + 4e-9 - STEP, clean["time"],
                             clean["v(xdut.vfb)"] - clean["v(xdut.vref_f)"])) > 5e-3][:2]
    assert len(late) == 2
    write_raw(tmp_path / "loadrange.raw", strobed(1e-3, 3e-3, flips=late))
    (tmp_path / "run.log").write_text("activity window light from 2e-07 to 6e-07\n"
                                      "activity window full from 6.5e-07 to 1.1e-06\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "threshold.py"), str(tmp_path),
                           "--raw", "loadrange.raw"], capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in
               re.findall(rf"(?m)^(\w+) = ({NUMBER})$", done.stdout)}
    assert done.returncode == 0, done.stderr
    assert figures["light_wrong_decisions"] == 0, figures
    assert figures["full_wrong_decisions"] == 2, figures
    for label in ("light", "full"):
        assert figures[f"{label}_threshold_vout"] == pytest.approx((0.905 - 3e-3 + 1e-3) / 0.75, abs=1e-3)


def test_threshold_one_sided_window_gives_no_trip_point(tmp_path):
    # VOUT held 97 mV above the trip with every decision high: no wrong
    # decision and no trip point
    vectors = strobed(1e-3, 3e-3)
    vectors["v(xdut.vfb)"] = vectors["v(xdut.vfb)"] + 0.1
    vectors["v(xdut.cmp_raw)"] = np.full_like(vectors["time"], 1.2)
    code, figures, log = run_folder(tmp_path, vectors)
    assert code == 0, log
    assert "threshold_vout" not in figures and "one kind only" in log, log
    assert figures["wrong_decisions"] == 0 and figures["strobes"] == 144, log


def test_threshold_one_sided_window_counts_wrong_decisions():
    # every decision low while the input sits 97 mV above the trip
    vectors = strobed(1e-3, 3e-3)
    vectors["v(xdut.vfb)"] = vectors["v(xdut.vfb)"] + 0.1
    vectors["v(xdut.cmp_raw)"] = np.zeros_like(vectors["time"])
    figures = threshold.threshold(vectors, 2e-7, 1.1e-6, one_sided=True)
    assert figures == {"wrong_decisions": 144, "strobes": 144}
