# Draws doc/cap_array.png from build/gds/cap_array.gds: klayout -zz -r doc/cap_array_png.py (after make)
import pya

GDS = "build/gds/cap_array.gds"
PNG = "doc/cap_array.png"
SIZE = 900

# LAYERS: bottom to top, (layer, datatype, name, fill colour, dither pattern)
LAYERS = [
    (68, 20, "met1 bit buses", 0x4060c0, 0),
    (69, 20, "met2 bit tracks", 0x20a0a0, 0),
    (70, 20, "met3 plates, vss blanket", 0x909090, 2),
    (89, 44, "capm", 0xd0a040, 1),
    (71, 20, "met4 top plates, tracks, shields", 0xc03030, 3),
    (72, 20, "met5 jumpers", 0x30a030, 5),
]

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.max_hier()
view.clear_layers()
for layer, datatype, name, colour, dither in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = "%d/%d@1" % (layer, datatype)
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(PNG, SIZE, SIZE)
