# Draws doc/CELL_layout.png from build/gds/CELL.gds (klayout -zz -rd cell=CELL -r layout/plot.py).
import os

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
name = globals().get("cell", "buffer")
gds = os.path.join(root, "build", "gds", f"{name}.gds")
picture = os.path.join(root, "doc", f"{name}_layout.png")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.exists(gds):
    raise SystemExit(f"{gds} is missing: run layout/{name}.py first")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# The fill and implant layers hide the devices, so only the wiring and device layers are shown.
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (30, 25), (49, 0), (50, 0),
         (31, 0), (128, 0), (36, 0), (126, 0)}
node = view.begin_layers()
while not node.at_end():
    current = node.current()
    current.visible = (current.source_layer, current.source_datatype) in shown
    node.next()

box = view.active_cellview().cell.dbbox().enlarged(6.0, 2.0)
view.zoom_box(box)
width = 1000
view.save_image(picture, width, max(1, round(width * box.height() / box.width())))
print(f"{picture}: {os.path.getsize(picture) // 1024} kB")
