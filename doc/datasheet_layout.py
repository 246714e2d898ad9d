# Renders a GDS to a PNG in batch: klayout -zz -r doc/datasheet_layout.py -rd gds=... -rd out=... [-rd lyp=...]
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds")
out = globals().get("out")
lyp = globals().get("lyp", "")
width = int(globals().get("width", "1200"))
height = int(globals().get("height", "420"))

if not gds or not out:
    sys.exit("datasheet_layout.py: give -rd gds=FILE -rd out=FILE")
if not os.path.isfile(gds):
    sys.exit(f"datasheet_layout.py: no layout {gds}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
if lyp:
    view.load_layer_props(lyp)
view.max_hier()

# Pins, labels and outlines clutter the picture, so only drawn layers stay visible.
shown = {(66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (65, 20), (64, 20),
         (75, 20), (89, 44), (94, 20)}
layout = view.cellview(index).layout()
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    node.visible = info is not None and (info.layer, info.datatype) in shown
    iterator.next()

view.zoom_fit()
view.save_image(out, width, height)
if not os.path.isfile(out) or os.path.getsize(out) == 0:
    sys.exit(f"datasheet_layout.py: no image written to {out}")
