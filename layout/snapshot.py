# ---------------------------------------------------------------------------
# snapshot.py    PNG of the four drawn leaf cells
# ---------------------------------------------------------------------------
# Run as: klayout -zz -r layout/snapshot.py, after make layout. It reads the
# GDS files that the layout script wrote and never draws anything itself.
import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["nicrail_steer", "nicrail_clamp", "nicrail_trigger", "nicrail_hold"]
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
GAP = 20.0

# one layout with the cells in a row
top_layout = pya.Layout()
top = top_layout.create_cell("nicrail_cells")
x = 0.0
for name in CELLS:
    path = os.path.join(ROOT, "build", "layout", name + ".gds")
    if not os.path.isfile(path):
        sys.exit(f"snapshot: {path} is missing, run make layout first")
    source = pya.Layout()
    source.read(path)
    cell = top_layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP

# view and picture
view = pya.LayoutView()
index = view.load_layout(os.path.join(ROOT, "build", "layout", "nicrail_steer.gds"), False)
view.cellview(index).layout().assign(top_layout)
view.cellview(index).cell = view.cellview(index).layout().cell("nicrail_cells")
if os.path.isfile(LAYERS):
    view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.set_config("cell-box-visible", "false")
view.save_image(os.path.join(ROOT, "doc", "layout.png"), 1400, 420)
print("wrote doc/layout.png")
