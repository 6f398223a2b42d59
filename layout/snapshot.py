# ---------------------------------------------------------------------------
# snapshot.py    PNG of the drawn core for doc/
# ---------------------------------------------------------------------------
# $PYTHON_EXE layout/snapshot.py, after make layout

import klayout.db as db
import klayout.lay as lay

ROWS = [[("seg_stage", "seg_stage: switch with its three drivers"),
         ("comparator", "comparator: clocked comparator")],
        [("seg_switch", "seg_switch: segmented output switch"),
         ("gate_driver", "gate_driver: segment gate driver")]]
TITLE = (250, 0)
GAP = 8.0
SCALE_UM = 10.0
WIDTH = 1800

layout = db.Layout()
top = layout.create_cell("hake_core")
title_layer = layout.layer(*TITLE)
y = 0.0
for row in reversed(ROWS):
    x = 0.0
    height = 0.0
    for name, title in row:
        other = db.Layout()
        other.read(f"build/layout/{name}.gds")
        cell = layout.create_cell(name)
        cell.copy_tree(other.top_cell())
        bbox = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - bbox.left, y - bbox.bottom)))
        top.shapes(title_layer).insert(db.DText(title, x, y + bbox.height() + 2.5))
        height = max(height, bbox.height())
        x += bbox.width() + GAP
    y += height + GAP

# scale bar under the bottom row
bar_y = -2.5
top.shapes(title_layer).insert(db.DBox(0.0, bar_y - 0.3, SCALE_UM, bar_y))
top.shapes(title_layer).insert(db.DText(f"{SCALE_UM:g} um", SCALE_UM + 1.0, bar_y - 0.9))
layout.write("build/layout/core.gds")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.6")
view.set_config("text-font", "0")
view.set_config("apply-text-trans", "true")
view.load_layout("build/layout/core.gds", True)
view.max_hier()
for layer in view.each_layer():
    if layer.source_layer == TITLE[0] and layer.source_datatype == TITLE[1]:
        layer.fill_color = 0x000000
        layer.frame_color = 0x000000
        layer.dither_pattern = 0
bbox = top.dbbox()
region = db.DBox(bbox.left - 1.5, bbox.bottom - 1.5, bbox.right + 1.5, bbox.top + 4.0)
view.zoom_box(region)
view.save_image("doc/core_layout.png", WIDTH, int(WIDTH * region.height() / region.width()))
