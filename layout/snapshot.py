# ---------------------------------------------------------------------------
# snapshot.py    PNG of the drawn core for doc/
# ---------------------------------------------------------------------------
# $PYTHON_EXE layout/snapshot.py, after make layout

import klayout.db as db, klayout.lay as lay
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
layout = db.Layout()
top = layout.create_cell("hake_core")
x = 0.0
for name in ["seg_switch", "gate_driver", "comparator"]:
    other = db.Layout(); other.read(f"build/layout/{name}.gds")
    cell = layout.create_cell(name)
    cell.copy_tree(other.top_cell())
    bbox = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - bbox.left, -bbox.bottom)))
    x += bbox.width() + 5.0
layout.write("build/layout/core.gds")
view.load_layout("build/layout/core.gds", True)
view.max_hier()
view.zoom_fit()
view.save_image("doc/core_layout.png", 1600, 420)
