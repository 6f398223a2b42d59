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

and the perimeters likewise. Resistors, capacitors and every other line pass
through unchanged, wiring capacitance included.

Magic orders drain and source of each finger as it finds them, while PSP
evaluates a device in reverse mode where the two are swapped. Every merged
device therefore takes its drain and source from the schematic device with
the same model, gate, bulk, drain and source nets, length and finger width,
and each finger's diffusion area goes to the side its net lands on, so the
junction capacitance of each net stays what the layout holds. Standard cells
in the schematic are expanded from the library netlists given, with their
inner nets named INSTANCE_NET as Magic names them. A finger group without
such a schematic device, one whose schematic devices disagree on the
orientation, or a finger count that differs from the schematic's is an
error. A group whose drain and source are the same net keeps its first
finger's order.

With --straps, each net listed in the file (a line "NET OHMS", from
strap_resistance.py) gets the resistance of its drawn strap in series: a
resistor with the body of the kit's Rparasitic (its value at the nominal
temperature and its temperature coefficient) joins the port NET to a node NET_strap,
and every device terminal on NET moves to NET_strap. The wiring capacitance stays on the port.

Usage: merge_extracted.py [--library CELLS.spice ...] [--straps FILE]
                          IN.spice SCHEMATIC.spice OUT.spice
"""

import argparse
import re
import sys
from collections import OrderedDict

# Temperature coefficient of the kit's Rparasitic (resistors_mod.lib). Its
# body is written out flat, because signoff reads neither that subcircuit nor
# an expression as a value; its process factor res_rpara is 1 at every corner.
METAL_TC1 = 0.00353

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



# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

def statements(lines, origin):
    """Logical lines with continuations joined, comments dropped."""
    joined = []
    for number, raw in enumerate(lines, 1):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{origin} line {number}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
            continue
        joined.append((number, line))
    return joined


def subcircuits(lines, origin):
    """Every .subckt of a netlist as name -> (ports, statements)."""
    found = {}
    current = None
    for number, line in statements(lines, origin):
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"{origin} line {number}: nested .subckt")
            if len(fields) < 2:
                raise NetlistError(f"{origin} line {number}: .subckt without a name")
            ports = [f for f in fields[2:] if "=" not in f]
            current = (fields[1], ports, [])
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"{origin} line {number}: .ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append((number, line))
    if current is not None:
        raise NetlistError(f"{origin}: .subckt {current[0]} has no .ends")
    return found


def schematic_devices(cell, schematic, library, origin):
    """The MOS devices of one schematic cell, standard cells expanded.

    Each device is (name, drain, gate, source, bulk, model, l, w_finger,
    fingers).
    """
    if cell not in schematic:
        raise NetlistError(f"{origin}: no .subckt {cell}")
    cells = dict(library)
    cells.update(schematic)
    devices = []

    def expand(name, nets, prefix, depth):
        ports, body = cells[name]
        if depth > 8:
            raise NetlistError(f"{origin}: {name} nests too deep")
        for number, line in body:
            fields = line.split()
            if not fields[0].lower().startswith(("x", "m")):
                continue
            nodes = [f for f in fields[1:] if "=" not in f]
            params = {}
            for field in fields[1:]:
                if "=" in field:
                    key, text = field.split("=", 1)
                    params[key.lower()] = text
            if not nodes:
                raise NetlistError(f"{origin} line {number}: {fields[0]} has no model")
            model = nodes[-1]
            terminals = [nets.get(node, prefix + node) for node in nodes[:-1]]
            where = f"{origin} line {number}"
            if model in MOS_MODELS:
                if len(terminals) != 4:
                    raise NetlistError(f"{where}: {fields[0]} needs four terminals")
                for key in ("w", "l"):
                    if key not in params:
                        raise NetlistError(f"{where}: {fields[0]} has no {key}")
                if value(params.get("m", "1"), where) != 1:
                    raise NetlistError(f"{where}: {fields[0]} has a multiplier")
                fingers = int(value(params.get("ng", "1"), where))
                if fingers < 1:
                    raise NetlistError(f"{where}: ng below 1")
                drain, gate, source, bulk = terminals
                devices.append((prefix + fields[0], drain, gate, source, bulk, model,
                                value(params["l"], where),
                                value(params["w"], where) / fingers, fingers))
            elif model in cells:
                inner = cells[model][0]
                if len(inner) != len(terminals):
                    raise NetlistError(f"{where}: {fields[0]} has {len(terminals)} nodes, "
                                       f"{model} has {len(inner)} ports")
                expand(model, dict(zip(inner, terminals)), prefix + fields[0] + "_",
                       depth + 1)

    ports = schematic[cell][0]
    expand(cell, {port: port for port in ports}, "", 0)
    if not devices:
        raise NetlistError(f"{origin}: {cell} holds no MOS device")
    return devices


def device_key(model, gate, bulk, drain, source, length, w_finger):
    return (model, gate, bulk, frozenset((drain, source)),
            round(length * 1e12), round(w_finger * 1e12))


class Schematic:
    """Drain and source orientation of the schematic MOS devices."""

    def __init__(self, schematic_lines, library_lines=(), origin="schematic"):
        self.origin = origin
        self.cells = subcircuits(schematic_lines, origin)
        if not self.cells:
            raise NetlistError(f"{origin}: no .subckt")
        self.library = {}
        for index, lines in enumerate(library_lines):
            self.library.update(subcircuits(lines, f"library {index + 1}"))

    def cell(self, name):
        """Schematic devices of one cell by merge key."""
        found = {}
        for device in schematic_devices(name, self.cells, self.library, self.origin):
            _, drain, gate, source, bulk, model, length, w_finger, _ = device
            key = device_key(model, gate, bulk, drain, source, length, w_finger)
            found.setdefault(key, []).append(device)
        return found


def orientation(devices, key, names):
    """Drain and source of the schematic devices under key."""
    matches = devices.get(key)
    if not matches:
        model, gate, bulk, ends, length, w_finger = key
        raise NetlistError(
            f"{names}: no schematic {model} with gate {gate}, bulk {bulk}, "
            f"drain and source {'/'.join(sorted(ends))}, l {length} pm, "
            f"finger {w_finger} pm")
    orders = {(device[1], device[3]) for device in matches}
    if len(key[3]) == 2 and len(orders) > 1:
        raise NetlistError(f"{names}: schematic devices "
                           f"{','.join(d[0] for d in matches)} disagree on drain and source")
    return orders.pop()


# ---------------------------------------------------------------------------
# Merge
# ---------------------------------------------------------------------------

def merge(lines, schematic):
    """The merged netlist as a list of lines."""
    out = []
    groups = OrderedDict()
    devices = None
    seen_subckt = False
    for number, raw in enumerate(lines, 1):
        line = raw.rstrip("\n")
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            if devices is not None:
                raise NetlistError(f"line {number}: nested .subckt")
            if len(line.split()) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            devices = schematic.cell(line.split()[1])
            seen_subckt = True
            out.append(line)
            continue
        if word == ".ends":
            if devices is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            out.extend(emit(groups, devices))
            groups.clear()
            out.append(line)
            devices = None
            continue
        if line.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not read")
        fields = line.split()
        if devices is not None and len(fields) >= 6 and word.startswith("x") \
                and fields[5] in MOS_MODELS:
            mos = parse_mos(line, number)
            key = device_key(mos["model"], mos["g"], mos["b"], mos["d"], mos["s"],
                             mos["l"], mos["w_finger"])
            groups.setdefault((key, tuple(sorted(mos["rest"].items()))), []).append(mos)
            continue
        out.append(line)
    if not seen_subckt:
        raise NetlistError("no .subckt in the netlist")
    if devices is not None:
        raise NetlistError("the last .subckt has no .ends")
    return out


def emit(groups, devices):
    lines = []
    fingers_drawn = {}
    for index, ((key, _), members) in enumerate(groups.items()):
        first = members[0]
        names = ",".join(m["name"] for m in members)
        drain, source = orientation(devices, key, names)
        if drain == source:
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
        fingers_drawn[key] = fingers_drawn.get(key, 0) + fingers
        rest = " ".join(f"{k}={v}" for k, v in sorted(first["rest"].items()))
        lines.append(f"* {names}")
        lines.append(
            f"Xm{index} {drain} {first['g']} {source} {first['b']} {first['model']}"
            f" w={fingers * first['w_finger']:.6g} l={first['l']:.6g} ng={fingers}"
            f" ad={area['d']:.6g} as={area['s']:.6g}"
            f" pd={perimeter['d']:.6g} ps={perimeter['s']:.6g}"
            + (f" {rest}" if rest else ""))

    # finger count against the schematic
    for key, matches in devices.items():
        drawn = fingers_drawn.get(key, 0)
        wanted = sum(device[8] for device in matches)
        if drawn != wanted:
            raise NetlistError(f"{','.join(d[0] for d in matches)}: {drawn} fingers "
                               f"extracted, {wanted} in the schematic")
    return lines


# ---------------------------------------------------------------------------
# Strap resistance
# ---------------------------------------------------------------------------

def read_straps(lines, origin="straps"):
    """Net -> ohms from the lines of a straps file."""
    straps = {}
    for number, raw in enumerate(lines, 1):
        fields = raw.split()
        if not fields or fields[0].startswith("*"):
            continue
        if len(fields) != 2:
            raise NetlistError(f"{origin} line {number}: expected NET OHMS")
        ohms = value(fields[1], f"{origin} line {number}")
        if ohms <= 0:
            raise NetlistError(f"{origin} line {number}: {fields[1]} ohm is not positive")
        if fields[0] in straps:
            raise NetlistError(f"{origin} line {number}: {fields[0]} given twice")
        straps[fields[0]] = ohms
    if not straps:
        raise NetlistError(f"{origin}: no strap")
    return straps


def add_straps(lines, straps):
    """Merged lines with each strap in series between its port and devices."""
    out = []
    moved = {net: 0 for net in straps}
    ports = []
    for line in lines:
        fields = line.split()
        word = fields[0].lower() if fields else ""
        if word == ".subckt":
            ports = fields[2:]
            missing = [net for net in straps if net not in ports]
            if missing:
                raise NetlistError(f"{fields[1]}: strap net {', '.join(missing)} is no port")
        elif word == ".ends":
            for net, ohms in straps.items():
                out.append(f"* {net} strap, {ohms:.5f} ohm at the nominal temperature")
                out.append(f"Rstrap_{net} {net} {net}_strap {ohms:.5f} tc1={METAL_TC1}")
        elif word.startswith("x"):
            nodes = [i for i, f in enumerate(fields) if i > 0 and "=" not in f][:-1]
            for i in nodes:
                if fields[i] in straps:
                    moved[fields[i]] += 1
                    fields[i] += "_strap"
            line = " ".join(fields)
        out.append(line)
    for net, count in moved.items():
        if not count:
            raise NetlistError(f"strap net {net} reaches no device")
    return out


def main(argv):
    parser = argparse.ArgumentParser(prog="merge_extracted.py")
    parser.add_argument("--library", action="append", default=[],
                        help="standard-cell netlist for the schematic's cell instances")
    parser.add_argument("--straps", help="NET OHMS lines from strap_resistance.py")
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    parser.add_argument("output")
    try:
        args = parser.parse_args(argv[1:])
    except SystemExit:
        return 2
    try:
        with open(args.schematic) as handle:
            schematic_lines = handle.readlines()
        library_lines = []
        for path in args.library:
            with open(path) as handle:
                library_lines.append(handle.readlines())
        schematic = Schematic(schematic_lines, library_lines, args.schematic)
        with open(args.extracted) as handle:
            merged = merge(handle.readlines(), schematic)
        if args.straps:
            with open(args.straps) as handle:
                merged = add_straps(merged, read_straps(handle.readlines(), args.straps))
    except (OSError, NetlistError) as error:
        print(f"merge_extracted: {args.extracted}: {error}", file=sys.stderr)
        return 1
    header = [f"* generated by layout/merge_extracted.py from {args.extracted}:",
              f"* parallel fingers merged in the orientation of {args.schematic},",
              "* wiring capacitance as extracted"]
    if args.straps:
        header.append(f"* strap resistance from {args.straps}")
    with open(args.output, "w") as handle:
        handle.write("\n".join(header + merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
