# klayout -zz -r layout/png.py [-rd gds=FILE] [-rd png=FILE] [-rd size=PIXELS]
import os

import pya

gds = globals().get("gds", "build/gds/sensor_cell.gds")
png = globals().get("png", "doc/sensor_cell_layout.png")
size = int(globals().get("size", 800))

# (layer, datatype, colour, dither pattern); the plate and the met3 fill are
# outlined only, so that the circuit below them stays visible
layers = [
    (64, 18, 0x9a9a9a, 1, "deep n-well"),
    (64, 20, 0xc8b400, 1, "n-well"),
    (65, 20, 0x00a000, 0, "diffusion"),
    (65, 44, 0x006000, 0, "tap"),
    (66, 20, 0xd00000, 0, "poly"),
    (67, 20, 0x8040c0, 0, "li"),
    (68, 20, 0x2060ff, 5, "met1"),
    (69, 20, 0xff40ff, 9, "met2"),
    (70, 20, 0x00b0b0, 1, "met3"),
    (89, 44, 0x606060, 2, "capm"),
    (71, 20, 0xff8000, 3, "met4"),
    (71, 44, 0x000000, 0, "via4"),
    (72, 20, 0x404040, 1, "met5"),
]

view = pya.LayoutView()
index = view.load_layout(gds, True)
view.clear_layers()
for layer, datatype, colour, dither, name in layers:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = dither
    node.width = 1
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image_with_options(png, size, size, 0, 0, 0, pya.DBox(), False)
