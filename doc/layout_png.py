# Draws a layout picture of doc/: klayout -zz -rd picture=cap_array -r doc/layout_png.py (after make),
# or -rd picture=logic_layout (after make flow)
import pya

# PICTURES: gds, png, size in pixels, text shown, layers bottom to top as
# (layer, datatype, name, fill colour, dither pattern)
PICTURES = {
    "cap_array": ("build/gds/cap_array.gds", "doc/cap_array.png", 900, True, [
        (68, 20, "met1 bit buses", 0x4060c0, 0),
        (69, 20, "met2 bit tracks", 0x20a0a0, 0),
        (70, 20, "met3 plates, vss blanket", 0x909090, 2),
        (89, 44, "capm", 0xd0a040, 1),
        (71, 20, "met4 top plates, tracks, shields", 0xc03030, 3),
        (72, 20, "met5 jumpers", 0x30a030, 5),
    ]),
    "logic_layout": ("build/flow/results/sky130hd/vco_mash_ctrl/base/6_final.gds", "doc/logic_layout.png", 700,
                     False, [
        (65, 20, "diff", 0x40a040, 1),
        (66, 20, "poly", 0xc04040, 1),
        (67, 20, "li1", 0x8060c0, 2),
        (68, 20, "met1", 0x4060c0, 3),
        (69, 20, "met2", 0x20a0a0, 5),
        (70, 20, "met3", 0xd0a040, 5),
        (71, 20, "met4", 0xc03030, 9),
    ]),
}

gds, png, size, text, layers = PICTURES[picture]  # noqa: F821 (set by -rd)
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.clear_layers()
for layer, datatype, name, colour, dither in layers:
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
view.set_config("text-visible", "true" if text else "false")
view.zoom_fit()
view.save_image(png, size, size)
