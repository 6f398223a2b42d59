#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# strap_resistance.py    series resistance of drawn power straps
# ---------------------------------------------------------------------------
"""Effective series resistance of a power strap, from the GDS.

The strap of a net is every shape on Metal3 to Metal5 connected, through
Via3 and Via4, to the Metal3 under its port label. Current enters it through
the Via2 contacts below it, an equal share for each contact (one contact is
the Via2 cuts of one drain or source stripe), and leaves at a 1 um square
at the label. The metal is solved as a resistive grid of square cells, and
the result is the resistance that dissipates the same power at the whole
current:

    R = sum over contacts of V_contact * share + sum of share^2 * RPV / cuts

which for a uniform strip of resistance R0 fed at one end and tapped evenly
along it tends to R0 / 3. Sheet and via resistances are the kit's typical
values from its ITF file. The figure holds at the simulator's nominal
temperature; the kit's Rparasitic model carries the temperature
coefficient.

Usage: strap_resistance.py [--itf FILE] GDS NET [NET ...] > STRAPS
"""

import argparse
import os
import re
import sys

import numpy as np

import klayout.db as db

ITF = "$PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"

# GDS layer, ITF name
METALS = [((30, 0), "Metal3"), ((50, 0), "Metal4"), ((67, 0), "Metal5")]
VIAS = [((49, 0), "Via3"), ((66, 0), "Via4")]
CONTACT = ((29, 0), "Via2")
LABELS = [(30, 25), (50, 25), (67, 25)]    # text of each metal, in order

CELL = 0.05        # grid step, um
PORT = 1.0         # side of the port contact, um
GROUPING = 0.3     # Via2 cuts closer than this form one contact, um


class StrapError(Exception):
    pass


def read_itf(path):
    """Sheet resistance of every conductor and resistance of every via."""
    sheet, via = {}, {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*(CONDUCTOR|VIA)\s+(\S+)\s*\{([^}]*)\}", line)
            if not match:
                continue
            kind, name, body = match.groups()
            fields = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", body))
            key = "RPSQ" if kind == "CONDUCTOR" else "RPV"
            if key not in fields:
                raise StrapError(f"{path}: {name} has no {key}")
            (sheet if kind == "CONDUCTOR" else via)[name] = float(fields[key])
    for _, name in METALS:
        if name not in sheet:
            raise StrapError(f"{path}: no sheet resistance for {name}")
    for _, name in VIAS + [CONTACT]:
        if name not in via:
            raise StrapError(f"{path}: no resistance for {name}")
    return sheet, via


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def label_point(layout, cell, net):
    for layer in LABELS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text.string == net:
                point = shapes.trans() * shape.text.trans.disp
                return layer, db.Point(point.x, point.y)
            shapes.next()
    raise StrapError(f"no label {net} on Metal3 to Metal5")


def strap_shapes(layout, cell, net):
    """Per metal the region of the net's strap, and the vias inside it."""
    layer, point = label_point(layout, cell, net)
    metals = [flat_region(layout, cell, gds) for gds, _ in METALS]
    vias = [flat_region(layout, cell, gds) for gds, _ in VIAS]
    level = LABELS.index(layer)
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    found = [db.Region() for _ in METALS]
    found[level] = metals[level].interacting(probe)
    if found[level].is_empty():
        raise StrapError(f"label {net} lies on no metal")

    # grow through the via stack until nothing new joins
    while True:
        grown = [region.dup() for region in found]
        for k, via in enumerate(vias):
            cuts = via & (grown[k] + grown[k + 1])
            grown[k] = grown[k] + metals[k].interacting(cuts)
            grown[k + 1] = grown[k + 1] + metals[k + 1].interacting(cuts)
        grown = [region.merged() for region in grown]
        if all(g.area() == f.area() for g, f in zip(grown, found)):
            break
        found = grown
    stack_vias = [via & found[k] & found[k + 1] for k, via in enumerate(vias)]
    return found, stack_vias, point


def rasterise(region, origin, shape, dbu):
    """Fraction of each grid cell covered by region (Manhattan shapes)."""
    cover = np.zeros(shape)
    step = CELL / dbu
    edges_x = origin[0] + np.arange(shape[1] + 1) * step
    edges_y = origin[1] + np.arange(shape[0] + 1) * step
    for trapezoid in region.decompose_trapezoids_to_region().each():
        if not trapezoid.is_box():
            raise StrapError("a strap shape is not Manhattan")
        box = trapezoid.bbox()
        along_x = np.clip(np.minimum(edges_x[1:], box.right)
                          - np.maximum(edges_x[:-1], box.left), 0, None) / step
        along_y = np.clip(np.minimum(edges_y[1:], box.top)
                          - np.maximum(edges_y[:-1], box.bottom), 0, None) / step
        cover += np.outer(along_y, along_x)
    return cover


def solve(metal, via_g, sheet, source, ground, tolerance=1e-10, limit=200000):
    """Node voltages of the grid for the source currents, ground held at 0.

    metal: (levels, ny, nx) booleans; via_g: (levels - 1, ny, nx) siemens;
    sheet: ohms per square of each level; source: (levels, ny, nx) amperes.
    """
    g_x = np.zeros(metal.shape)
    g_y = np.zeros(metal.shape)
    for k in range(metal.shape[0]):
        g_x[k, :, :-1] = (metal[k, :, :-1] & metal[k, :, 1:]) / sheet[k]
        g_y[k, :-1, :] = (metal[k, :-1, :] & metal[k, 1:, :]) / sheet[k]
    free = metal & ~ground

    def apply(v):
        out = np.zeros_like(v)
        flow = g_x[:, :, :-1] * (v[:, :, :-1] - v[:, :, 1:])
        out[:, :, :-1] += flow
        out[:, :, 1:] -= flow
        flow = g_y[:, :-1, :] * (v[:, :-1, :] - v[:, 1:, :])
        out[:, :-1, :] += flow
        out[:, 1:, :] -= flow
        flow = via_g * (v[:-1] - v[1:])
        out[:-1] += flow
        out[1:] -= flow
        return np.where(free, out, 0.0)

    diagonal = np.zeros(metal.shape)
    diagonal[:, :, :-1] += g_x[:, :, :-1]
    diagonal[:, :, 1:] += g_x[:, :, :-1]
    diagonal[:, :-1, :] += g_y[:, :-1, :]
    diagonal[:, 1:, :] += g_y[:, :-1, :]
    diagonal[:-1] += via_g
    diagonal[1:] += via_g
    diagonal = np.where(free & (diagonal > 0), diagonal, 1.0)

    # preconditioned conjugate gradients
    b = np.where(free, source, 0.0)
    v = np.zeros(metal.shape)
    r = b.copy()
    z = r / diagonal
    p = z.copy()
    rz = np.sum(r * z)
    norm = np.sqrt(np.sum(b * b))
    for _ in range(limit):
        q = apply(p)
        alpha = rz / np.sum(p * q)
        v += alpha * p
        r -= alpha * q
        if np.sqrt(np.sum(r * r)) < tolerance * norm:
            return v
        z = r / diagonal
        rz_new = np.sum(r * z)
        p = z + (rz_new / rz) * p
        rz = rz_new
    raise StrapError("the grid solution did not converge")


def strap_resistance(layout, net, sheet, via):
    """Effective series resistance of one net's strap, in ohms."""
    cell = layout.top_cell()
    dbu = layout.dbu
    metals, stack_vias, point = strap_shapes(layout, cell, net)

    contacts = flat_region(layout, cell, CONTACT[0]) & metals[0]
    if contacts.is_empty():
        raise StrapError(f"{net}: no Via2 contact under the strap")
    grow = int(round(GROUPING / 2 / dbu))
    groups = contacts.sized(grow).merged()

    bbox = db.Box()
    for region in metals:
        bbox += region.bbox()
    margin = int(round(CELL / dbu))
    origin = (bbox.left - margin, bbox.bottom - margin)
    step = CELL / dbu
    shape = (int((bbox.height() + 2 * margin) // step) + 1,
             int((bbox.width() + 2 * margin) // step) + 1)

    metal = np.array([rasterise(region, origin, shape, dbu) >= 0.5 for region in metals])
    via_g = np.zeros((len(VIAS),) + shape)
    for k, (_, name) in enumerate(VIAS):
        cut_area = None
        for polygon in stack_vias[k].each():
            cut_area = cut_area or polygon.area()
        if cut_area:
            via_g[k] = rasterise(stack_vias[k], origin, shape, dbu) * step ** 2 \
                / cut_area / via[name]
        via_g[k] *= metal[k] & metal[k + 1]

    # port: a square at the label on its own level
    ground = np.zeros(metal.shape, dtype=bool)
    level = LABELS.index(label_point(layout, cell, net)[0])
    ys = (np.arange(shape[0]) + 0.5) * step + origin[1]
    xs = (np.arange(shape[1]) + 0.5) * step + origin[0]
    half = PORT / 2 / dbu
    window = (np.abs(ys - point.y)[:, None] <= half) & (np.abs(xs - point.x)[None, :] <= half)
    ground[level] = window & metal[level]
    if not ground.any():
        raise StrapError(f"{net}: the port square holds no metal")

    # an equal share of the current into each contact, spread over its cuts
    source = np.zeros(metal.shape)
    share = 1.0 / groups.count()
    series = 0.0
    cut_area = next(contacts.each()).area()
    for group in groups.each():
        cuts = contacts & db.Region(group)
        cover = rasterise(cuts, origin, shape, dbu) * metal[0]
        if cover.sum() == 0:
            raise StrapError(f"{net}: a contact lies off the grid")
        source[0] += share * cover / cover.sum()
        series += share ** 2 * via[CONTACT[1]] * cut_area / cuts.area()

    volts = solve(metal, via_g, [sheet[name] for _, name in METALS], source, ground)
    return float(np.sum(volts * source)) + series


def main(argv):
    parser = argparse.ArgumentParser(prog="strap_resistance.py")
    parser.add_argument("--itf", default=ITF)
    parser.add_argument("gds")
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args(argv[1:])
    try:
        sheet, via = read_itf(os.path.expandvars(args.itf))
        layout = db.Layout()
        layout.read(args.gds)
        lines = [f"{net} {strap_resistance(layout, net, sheet, via):.5f}" for net in args.nets]
    except (OSError, RuntimeError, StrapError) as error:
        print(f"strap_resistance: {args.gds}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
