# klayout -zz -r layout/png.py [-rd gds=...] [-rd png=...] [-rd size=...]
import os

import pya

gds = globals().get("gds", "build/gds/sensor_cell.gds")
png = globals().get("png", "doc/sensor_cell_layout.png")
size = int(globals().get("size", 900))
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# drawing layers shown; the plate (met5) and the fill (met3) are drawn as outlines
# so that the circuit below them stays visible
shown = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (72, 20), (89, 44), (71, 44)}
outlined = {(70, 20), (72, 20)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
for node in view.each_layer():
    key = (node.source_layer, node.source_datatype)
    node.visible = key in shown
    if key in outlined:
        node.dither_pattern = 1
        node.width = 1
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image_with_options(png, size, size, 0, 0, 0, pya.DBox(), True)
