# ---------------------------------------------------------------------------
# extblock.py    adds EXTBlock and pSD over rppd resistors in a GDS
# ---------------------------------------------------------------------------

import sys

import klayout.db as db

GATPOLY  = (5, 0)
EXTBLOCK = (111, 0)
PSD      = (14, 0)
MARGIN   = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*GATPOLY)
    block = layout.layer(*EXTBLOCK)
    implant = layout.layer(*PSD)
    grow = int(round(MARGIN / layout.dbu))
    resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
    for cell in resistors:
        body = db.Region(cell.begin_shapes_rec(poly)).merged()
        if body.is_empty():
            sys.exit(f"extblock: {cell.name} in {path} has no GatPoly")
        cover = db.Region(body.bbox()).sized(grow)
        cell.shapes(block).insert(cover)
        # Magic leaves pSD out of rppd cells that it reaches through two
        # levels of hierarchy (seg_stage); elsewhere it draws this same box
        if cell.shapes(implant).is_empty():
            cell.shapes(implant).insert(cover)
    layout.write(path)
    return len(resistors)


if __name__ == "__main__":
    for path in sys.argv[1:]:
        print(f"{path}: EXTBlock over {add_extblock(path)} resistor cells")
