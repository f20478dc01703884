# Renders a GDS to a PNG: klayout -zz -r tools/layout_png.py -rd gds=IN -rd png=OUT [-rd width=PIXELS]
import pya

width = int(globals().get("width", 1200))
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# sky130 drawing layers, bottom to top
colours = {
    (64, 20): "#c8e6c9",  # nwell
    (65, 20): "#2e7d32",  # diff
    (65, 44): "#1b5e20",  # tap
    (66, 20): "#c62828",  # poly
    (67, 20): "#8e24aa",  # li1
    (68, 20): "#1565c0",  # met1
    (69, 20): "#ef6c00",  # met2
    (70, 20): "#00838f",  # met3
    (89, 44): "#6d4c41",  # capm
    (71, 20): "#ad1457",  # met4
    (72, 20): "#9e9d24",  # met5
}
layout = view.cellview(0).layout()
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    key = (node.source_layer, node.source_datatype)
    node.visible = key in colours
    if key in colours:
        node.fill_color = int(colours[key][1:], 16)
        node.frame_color = int(colours[key][1:], 16)
        node.dither_pattern = 1
        node.transparent = True
    view.set_layer_properties(iterator, node)
    iterator.next()
box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
