# ==============================================================================
# render.py   GDS to PNG through a KLayout layout view
# ==============================================================================
import os
import pya

gds    = os.environ["GDS"]
png    = os.environ["PNG"]
width  = int(os.environ.get("WIDTH", "900"))
height = int(os.environ.get("HEIGHT", "600"))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.max_hier()

# name, layer, datatype, colour, stipple
styles = [
    ("Activ",      1, 0, 0x00a000, 1),
    ("GatPoly",    5, 0, 0xc00000, 1),
    ("Metal1",     8, 0, 0x4040c0, 1),
    ("Metal2",    10, 0, 0xa000a0, 1),
    ("Metal3",    30, 0, 0x00a0a0, 1),
    ("Metal4",    50, 0, 0x3070ff, 2),
    ("Metal5",    67, 0, 0xa0a0a0, 1),
    ("MIM",       36, 0, 0xe08000, 3),
    ("TopVia1",  125, 0, 0x000000, 0),
    ("TopMetal1",126, 0, 0x20b020, 5),
    ("TopVia2",  133, 0, 0x000000, 0),
    ("TopMetal2",134, 0, 0xd02020, 9),
    ("Via4",      66, 0, 0x000000, 0),
]
view.clear_layers()
for name, layer, datatype, colour, stipple in styles:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
for layer in ("50/25", "67/25", "134/25"):
    props = pya.LayerPropertiesNode()
    props.source = layer + "@1"
    props.frame_color = 0x000000
    props.fill_color = 0x000000
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(png, width, height)
