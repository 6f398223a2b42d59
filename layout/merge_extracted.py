#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_extracted.py    one device per finger group in an extracted netlist
# ---------------------------------------------------------------------------
"""Merge the parallel fingers of Magic's extraction into one device each.

Magic writes every finger of a MOS as a device of its own. Fingers with the
same model, gate, bulk, channel length and finger width whose drain and
source join the same two nets are one transistor in parallel, so they become
one device with

    w  = n * w_finger        ng = n
    ad = sum of the finger diffusion areas on the merged drain net
    as = sum of the finger diffusion areas on the merged source net

and the perimeters likewise. A finger drawn source-first gives its drain
area to the source side of the merged device, so the junction capacitance of
each net stays what the layout holds. Resistors, capacitors and every other
line pass through unchanged, wiring capacitance included.

Usage: merge_extracted.py IN.spice OUT.spice
"""

import re
import sys
from collections import OrderedDict

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$")


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: value '{text}' is not a number")
    return float(match.group(1)) * SI[match.group(2)]


def parse_mos(line, number):
    """Terminals, model and sizes of one extracted MOS line."""
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"line {number}: too few fields for a MOS")
    name, d, g, s, b, model = fields[:6]
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"line {number}: '{field}' is not key=value")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    if "m" in params or "mult" in params:
        raise NetlistError(f"line {number}: a multiplier cannot be merged by area")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"line {number}: {name} has no {key}")
    where = f"line {number}"
    fingers = int(value(params.get("ng", "1"), where))
    if fingers < 1:
        raise NetlistError(f"line {number}: ng below 1")
    w = value(params["w"], where)
    return {
        "name": name, "d": d, "g": g, "s": s, "b": b, "model": model,
        "w_finger": w / fingers, "fingers": fingers, "l": value(params["l"], where),
        "ad": value(params.get("ad", "0"), where), "as": value(params.get("as", "0"), where),
        "pd": value(params.get("pd", "0"), where), "ps": value(params.get("ps", "0"), where),
        "rest": {k: v for k, v in params.items()
                 if k not in ("w", "l", "ng", "ad", "as", "pd", "ps")},
    }


def merge(lines):
    """The merged netlist as a list of lines."""
    out = []
    groups = OrderedDict()
    in_subckt = False
    seen_subckt = False
    pending_end = None
    for number, raw in enumerate(lines, 1):
        line = raw.rstrip("\n")
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            if in_subckt:
                raise NetlistError(f"line {number}: nested .subckt")
            in_subckt = seen_subckt = True
            out.append(line)
            continue
        if word == ".ends":
            if not in_subckt:
                raise NetlistError(f"line {number}: .ends without .subckt")
            out.extend(emit(groups))
            groups.clear()
            out.append(line)
            in_subckt = False
            continue
        if line.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not read")
        fields = line.split()
        if in_subckt and len(fields) >= 6 and word.startswith("x") and fields[5] in MOS_MODELS:
            mos = parse_mos(line, number)
            ends = tuple(sorted((mos["d"], mos["s"])))
            key = (mos["model"], mos["g"], mos["b"], ends,
                   round(mos["l"] * 1e12), round(mos["w_finger"] * 1e12),
                   tuple(sorted(mos["rest"].items())))
            groups.setdefault(key, []).append(mos)
            continue
        out.append(line)
    if not seen_subckt:
        raise NetlistError("no .subckt in the netlist")
    if in_subckt:
        raise NetlistError("the last .subckt has no .ends")
    return out


def emit(groups):
    lines = []
    for index, members in enumerate(groups.values()):
        first = members[0]
        drain, source = first["d"], first["s"]
        area = {"d": 0.0, "s": 0.0}
        perimeter = {"d": 0.0, "s": 0.0}
        fingers = 0
        for mos in members:
            fingers += mos["fingers"]
            same = mos["d"] == drain
            area["d"] += mos["ad"] if same else mos["as"]
            area["s"] += mos["as"] if same else mos["ad"]
            perimeter["d"] += mos["pd"] if same else mos["ps"]
            perimeter["s"] += mos["ps"] if same else mos["pd"]
        rest = " ".join(f"{k}={v}" for k, v in sorted(first["rest"].items()))
        names = ",".join(m["name"] for m in members)
        lines.append(f"* {names}")
        lines.append(
            f"Xm{index} {drain} {first['g']} {source} {first['b']} {first['model']}"
            f" w={fingers * first['w_finger']:.6g} l={first['l']:.6g} ng={fingers}"
            f" ad={area['d']:.6g} as={area['s']:.6g}"
            f" pd={perimeter['d']:.6g} ps={perimeter['s']:.6g}"
            + (f" {rest}" if rest else ""))
    return lines


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            merged = merge(handle.readlines())
    except (OSError, NetlistError) as error:
        print(f"merge_extracted: {argv[1]}: {error}", file=sys.stderr)
        return 1
    header = [f"* generated by layout/merge_extracted.py from {argv[1]}:",
              "* parallel fingers merged, wiring capacitance as extracted"]
    with open(argv[2], "w") as handle:
        handle.write("\n".join(header + merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
