# Draws doc/logic_layout.png from the flow's build/flow/.../6_final.gds: klayout -zz -r doc/logic_layout_png.py (after make flow)
import pya

GDS = "build/flow/results/sky130hd/vco_mash_ctrl/base/6_final.gds"
PNG = "doc/logic_layout.png"
SIZE = 700

# LAYERS: bottom to top, (layer, datatype, name, fill colour, dither pattern)
LAYERS = [
    (65, 20, "diff", 0x40a040, 1),
    (66, 20, "poly", 0xc04040, 1),
    (67, 20, "li1", 0x8060c0, 2),
    (68, 20, "met1", 0x4060c0, 3),
    (69, 20, "met2", 0x20a0a0, 5),
    (70, 20, "met3", 0xd0a040, 5),
    (71, 20, "met4", 0xc03030, 9),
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
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, SIZE, SIZE)
