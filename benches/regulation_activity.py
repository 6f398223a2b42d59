#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# regulation_activity.py    controller activity and switch stress of a run
# ---------------------------------------------------------------------------
"""Reads the raw file and run.log of one full-circuit run and prints, for each
measured window, what the controller did, the largest VOUT lift in one slot
and in one phase, the largest gate-oxide voltage of the power switches, the
time that S1 and S3 conduct together and the repeat length of the switching
pattern. A labelled window prefixes its figures with the label.

Usage: regulation_activity.py [FOLDER] [--raw NAME]"""

import os
import re
import sys
from pathlib import Path

import numpy as np

SLOT = 6.25e-9
ON_VGS = 0.3
WINDOW = re.compile(r"activity window (?:(\w+) )?from\s+(\S+)\s+to\s+(\S+)")


# ---------------------------------------------------------------------------
# Raw file
# ---------------------------------------------------------------------------

def read_raw(path):
    """Vectors of the first plot of an ngspice raw file, binary or ASCII."""
    data = path.read_bytes()
    names = []
    points = variables = None
    offset = 0
    while True:
        end = data.index(b"\n", offset)
        line = data[offset:end].decode("latin-1")
        offset = end + 1
        key, _, value = line.partition(":")
        if key == "No. Variables":
            variables = int(value)
        elif key == "No. Points":
            points = int(value)
        elif key == "Flags" and "complex" in value:
            raise ValueError("complex raw file")
        elif key == "Variables":
            for _ in range(variables):
                end = data.index(b"\n", offset)
                names.append(data[offset:end].decode("latin-1").split()[1].lower())
                offset = end + 1
        elif key in ("Binary", "Values"):
            break
    if key == "Binary":
        table = np.frombuffer(data, dtype="<f8", count=points * variables, offset=offset)
    else:
        numbers = data[offset:].decode("latin-1").split()
        table = np.array([float(word) for index, word in enumerate(numbers)
                          if index % (variables + 1) != 0])
    table = table.reshape(points, variables)
    return {name: table[:, index] for index, name in enumerate(names)}


def vector(vectors, node):
    for name in (f"v({node})", node):
        if name in vectors:
            return vectors[name]
    raise KeyError(f"no vector {node} in the raw file")


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def rising_edges(time, signal, level):
    """Times at which signal rises through level."""
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def activity(vectors, start, stop):
    time = vector(vectors, "time")
    vdd = float(np.median(vector(vectors, "vdd_p")))
    half = vdd / 2

    def high(node, when):
        return np.interp(when, time, vector(vectors, f"xdut.{node}")) > half

    figures = {}
    for phase, enable, large, first_large in ((1, "a_seg1", "a_s1l", 1), (2, "a_s4s", "a_s4l", 2)):
        starts = rising_edges(time, vector(vectors, f"xdut.ph{phase}"), half)
        starts = starts[(starts - SLOT >= start) & (starts + 3 * SLOT <= stop)]
        if len(starts) == 0:
            raise ValueError(f"no whole phase {phase} in the window")
        middles = starts[:, None] + SLOT * (np.arange(3) + 0.5)
        on = high(enable, middles)
        heavy = high(large, middles)
        figures[f"phases_{phase}"] = int(on[:, 0].sum())
        figures[f"slot2_phases_{phase}"] = int((on[:, 0] & on[:, 1]).sum())
        figures[f"slot3_phases_{phase}"] = int((on[:, 0] & on[:, 1] & on[:, 2]).sum())
        figures[f"large_phases_{phase}"] = int((on & heavy)[:, first_large - 1:].any(axis=1).sum())

    # Repeat length of the switching pattern: the shortest shift under which
    # every whole period of the window matches the one that many periods on.
    # It equals the window's period count when nothing repeats inside it.
    periods = rising_edges(time, vector(vectors, "xdut.ph1"), half) - SLOT
    periods = periods[(periods >= start) & (periods + 8 * SLOT <= stop)]
    if len(periods) < 2:
        raise ValueError("fewer than two whole periods in the window")
    slots = periods[:, None] + SLOT * (np.array([1, 2, 3, 5, 6, 7]) + 0.5)
    pattern = np.concatenate([high(name, slots) for name in ("a_seg1", "a_s1l", "a_s4s", "a_s4l")], axis=1)
    count = len(pattern)
    figures["window_periods"] = count
    figures["cycle_periods"] = next((shift for shift in range(1, count)
                                     if (pattern[shift:] == pattern[:-shift]).all()), count)

    # VOUT lift in one slot and in one phase, from the slot grid of PH1
    first = rising_edges(time, vector(vectors, "xdut.ph1"), half)
    first = first[first - SLOT >= start][0] - SLOT
    edges = first + SLOT * np.arange(int((stop - first) / SLOT) + 1)
    vout = vector(vectors, "vout")

    def largest_lift(bounds):
        lift = 0.0
        for begin, end in zip(bounds[:-1], bounds[1:]):
            inside = (time >= begin) & (time <= end)
            peak = max(vout[inside].max(initial=-np.inf), np.interp(end, time, vout))
            lift = max(lift, peak - np.interp(begin, time, vout))
        return lift

    figures["rise_slot_mv"] = 1e3 * largest_lift(edges)
    figures["rise_phase_mv"] = 1e3 * largest_lift(edges[::4])

    # gate oxide of the power switches, thick-oxide and 0.45 um devices
    window = (time >= start) & (time <= stop)

    def node(name):
        return vector(vectors, name)[window]

    vin, top, bot, out = node("vin_p"), node("xdut.top"), node("xdut.bot"), node("vout")
    ground = np.zeros_like(vin)
    thick = [(node(f"xdut.{gate}"), vin, top) for gate in ("g1w", "g1s", "g1l")]
    thick += [(node(f"xdut.{gate}"), bot, ground) for gate in ("g4s", "g4l")]
    thin = [(node(f"xdut.{gate}"), top, out) for gate in ("g3s", "g3l")]
    thin += [(node(f"xdut.{gate}"), bot, out) for gate in ("gs1", "gs2", "gs5")]

    def oxide(devices):
        return max(np.abs(np.stack([gate - side for gate, *sides in devices for side in sides])).max(), 0.0)

    figures["vox_thin_v"] = oxide(thin)
    figures["vox_max_v"] = max(oxide(thick), figures["vox_thin_v"])

    # S1 and S3 conducting together, on a 10 ps grid
    grid = np.arange(start, stop, 1e-11)

    def fine(name):
        return np.interp(grid, time, vector(vectors, name))

    supply, output = fine("vin_p"), fine("vout")
    s1_on = np.max([supply - fine(f"xdut.{gate}") for gate in ("g1w", "g1s", "g1l")], axis=0) > ON_VGS
    s3_on = np.max([fine(f"xdut.{gate}") - output for gate in ("g3s", "g3l")], axis=0) > ON_VGS
    figures["s1s3_overlap_ns"] = 1e9 * 1e-11 * float(np.count_nonzero(s1_on & s3_on))
    return figures


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------

def main(folder, raw="regulation.raw"):
    folder = Path(folder)
    windows = WINDOW.findall((folder / "run.log").read_text(errors="replace"))
    if not windows:
        raise ValueError("run.log has no activity window line")
    vectors = read_raw(folder / raw)
    for label, start, stop in windows:
        start, stop = float(start), float(stop)
        if not stop > start:
            raise ValueError(f"empty activity window {label}".rstrip())
        prefix = f"{label}_" if label else ""
        for name, value in activity(vectors, start, stop).items():
            print(f"{prefix}{name} = {value:.6g}")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    raw = "regulation.raw"
    if "--raw" in arguments:
        index = arguments.index("--raw")
        raw = arguments[index + 1] if index + 1 < len(arguments) else ""
        del arguments[index:index + 2]
    try:
        if not raw:
            raise ValueError("--raw needs a file name")
        main(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."), raw)
    except (OSError, KeyError, ValueError, IndexError) as error:
        print(f"regulation_activity: {error}", file=sys.stderr)
        sys.exit(1)
