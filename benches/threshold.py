#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# threshold.py    comparator trip point at VOUT and wrong decisions
# ---------------------------------------------------------------------------
"""Reads the strobes of a full-circuit run and gives the VOUT at which the
comparator trips, averaged over the strobes of a window, and the number of
decisions taken against an input larger than 2 mV."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DIVIDER = ROOT / "spice" / "divider.spice"
WRONG_INPUT = 2e-3
MIN_EACH = 3
WINDOW = re.compile(r"(?:activity|threshold) window (?:(\w+) )?from\s+(\S+)\s+to\s+(\S+)")


# ---------------------------------------------------------------------------
# Divider ratio
# ---------------------------------------------------------------------------

def divider_ratio(path=DIVIDER):
    """VFB over VOUT from the rppd string of the divider subcircuit."""
    text = Path(path).read_text()
    body = re.search(r"(?ms)^\.subckt\s+divider\s+(.*?)^\.ends", text)
    if not body:
        raise ValueError(f"{path} has no divider subcircuit")
    ports = body[1].split("\n", 1)[0].split()
    vout, vfb, vss = ports[0].lower(), ports[2].lower(), ports[4].lower()

    resistors = []
    for line in body[1].splitlines():
        words = line.split()
        if len(words) < 5 or words[0].startswith("*") or words[4] != "rppd":
            continue
        size = dict(word.lower().split("=") for word in words[5:] if "=" in word)
        length = float(size["l"].rstrip("u"))
        width = float(size["w"].rstrip("u"))
        resistors.append((words[1].lower(), words[2].lower(), length / width))

    # nodal analysis with VOUT at 1 and VSS at 0, over the nets tied to VOUT
    nets = {vout}
    grown = True
    while grown:
        grown = False
        for a, b, _ in resistors:
            if (a in nets) != (b in nets) and vss not in (a, b):
                nets |= {a, b}
                grown = True
    inner = sorted(nets - {vout})
    if vfb not in inner:
        raise ValueError("the divider has no resistive path from VOUT to VFB")
    index = {net: row for row, net in enumerate(inner)}
    matrix = np.zeros((len(inner), len(inner)))
    source = np.zeros(len(inner))
    for a, b, squares in resistors:
        if a not in nets and b not in nets:
            continue
        conductance = 1.0 / squares
        for here, there in ((a, b), (b, a)):
            if here not in index:
                continue
            matrix[index[here], index[here]] += conductance
            if there in index:
                matrix[index[here], index[there]] -= conductance
            elif there == vout:
                source[index[here]] += conductance
    return float(np.linalg.solve(matrix, source)[index[vfb]])


# ---------------------------------------------------------------------------
# Strobes
# ---------------------------------------------------------------------------

def crossings(time, signal, level, rising):
    """Times at which signal passes level, upwards or downwards."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def vector(vectors, node):
    for name in (f"v({node})", node):
        if name in vectors:
            return vectors[name]
    raise KeyError(f"no vector {node} in the raw file")


def threshold(vectors, start, stop, ratio=None, prefix="xdut.", one_sided=False):
    """Trip point at VOUT, wrong decisions and strobe count in [start, stop).

    The input of each strobe is VFB - VREF_F just before the clock edge and
    its decision is the comparator output at the end of the strobe. The trip
    offset is the input that separates the decisions with the fewest errors,
    and each strobe then refers it to VOUT through the divider. A window whose
    decisions are all of one kind has no trip point: it fails, or with
    one_sided gives the wrong decisions and strobes alone."""
    if ratio is None:
        ratio = divider_ratio()
    time = vector(vectors, "time")
    clock = vector(vectors, f"{prefix}cmpclk")
    vfb = vector(vectors, f"{prefix}vfb")
    vref = vector(vectors, f"{prefix}vref_f")
    vout = vector(vectors, "vout")
    try:
        output = vector(vectors, f"{prefix}cmp_raw")
    except KeyError:
        output = vector(vectors, f"{prefix}cmp")

    low, high = float(clock.min()), float(clock.max())
    if not high - low > 0.5:
        raise ValueError("the strobe clock does not toggle")
    begins = crossings(time, clock, low + 0.1 * (high - low), rising=True)
    ends = crossings(time, clock, 0.5 * (low + high), rising=False)
    begins = begins[(begins >= start) & (begins < stop)]
    strobes = []
    for begin in begins:
        later = ends[ends > begin]
        if len(later):
            strobes.append((begin, later[0]))
    if not strobes:
        raise ValueError("no whole strobe in the window")
    begins, ends = np.array(strobes).T

    inputs = np.interp(begins, time, vfb) - np.interp(begins, time, vref)
    decided = np.interp(ends, time, output) > 0.5 * (low + high)
    wrong = ((inputs > WRONG_INPUT) & ~decided) | ((inputs < -WRONG_INPUT) & decided)
    if min(decided.sum(), (~decided).sum()) < MIN_EACH:
        if not one_sided:
            raise ValueError(f"fewer than {MIN_EACH} decisions of one kind in the window")
        return {"wrong_decisions": int(np.count_nonzero(wrong)), "strobes": len(inputs)}

    # offset with the fewest errors; the middle of the best ones
    order = np.sort(inputs)
    candidates = np.concatenate(([order[0] - 1e-3], 0.5 * (order[:-1] + order[1:]), [order[-1] + 1e-3]))
    errors = np.array([np.count_nonzero((inputs > offset) != decided) for offset in candidates])
    best = candidates[errors == errors.min()]
    offset = 0.5 * (best.min() + best.max())
    inverted = min(np.count_nonzero((inputs > offset) == decided) for offset in candidates)
    if inverted < errors.min():
        raise ValueError("decisions fall as the input rises; is the output inverted?")

    trip = np.interp(begins, time, vout) - (inputs - offset) / ratio

    # kickback residue: the reference at the strobes against its mean
    grid = np.linspace(start, stop, 20000)
    lift = np.interp(begins, time, vref).mean() - np.interp(grid, time, vref).mean()
    return {
        "threshold_vout": float(trip.mean()),
        "threshold_offset_mv": 1e3 * offset,
        "wrong_decisions": int(np.count_nonzero(wrong)),
        "reference_lift_mv": 1e3 * float(lift),
        "strobes": len(inputs),
    }


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--raw", default="regulation.raw")
    parser.add_argument("--prefix", default="xdut.")
    options = parser.parse_args(arguments)

    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from regulation_activity import read_raw

    folder = Path(options.folder)
    windows = WINDOW.findall((folder / "run.log").read_text(errors="replace"))
    if not windows:
        raise ValueError("run.log has no window line")
    vectors = read_raw(folder / options.raw)
    for label, start, stop in windows:
        start, stop = float(start), float(stop)
        if not stop > start:
            raise ValueError(f"empty window {label}".rstrip())
        figures = threshold(vectors, start, stop, prefix=options.prefix, one_sided=True)
        if "threshold_vout" not in figures:
            where = f"window {label}" if label else "the window"
            print(f"threshold: {where} holds decisions of one kind only, so it has no trip point",
                  file=sys.stderr)
        for name, value in figures.items():
            print(f"{label + '_' if label else ''}{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, KeyError, ValueError, IndexError) as error:
        print(f"threshold: {error}", file=sys.stderr)
        sys.exit(1)
