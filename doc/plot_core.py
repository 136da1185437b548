# klayout -zz -r doc/plot_core.py: doc/core.png from the three drawn cells in build/layout
import os
import pya

root = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
pdk = os.environ["PDK_ROOT"]
cells = ["dewtrip_ladder", "dewtrip_duplicator", "dewtrip_reference"]

# the ladder on top, the duplicator and the reference below it, 10 um apart
layout = pya.Layout()
for cell in cells:
    layout.read(os.path.join(root, "build", "layout", cell + ".gds"))
top = layout.create_cell("dewtrip_core")
gap = int(10 / layout.dbu)
x = 0
y = 0
for cell in cells:
    index = layout.cell_by_name(cell)
    box = layout.cell(index).bbox()
    if cell == "dewtrip_ladder":
        offset = pya.Trans(-box.left, -box.bottom)
        y = -gap
    else:
        offset = pya.Trans(x - box.left, y - box.top)
        x += box.width() + gap
    top.insert(pya.CellInstArray(index, offset))

view = pya.LayoutView()
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
handle = view.create_layout(True)
view.cellview(handle).layout().assign(layout)
view.cellview(handle).cell = view.cellview(handle).layout().cell("dewtrip_core")
view.load_layer_props(os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(root, "doc", "core.png"), 1400, 420)
