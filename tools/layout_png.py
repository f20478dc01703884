# Renders a GDS to a PNG: klayout -zz -r tools/layout_png.py -rd gds=IN -rd png=OUT [-rd width=PIXELS] [-rd layers=met1,met2]
import pya

width = int(globals().get("width", 1200))
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# sky130 drawing layers, bottom to top
palette = {
    "nwell": ((64, 20), "#c8e6c9"),
    "diff": ((65, 20), "#2e7d32"),
    "tap": ((65, 44), "#1b5e20"),
    "poly": ((66, 20), "#c62828"),
    "li1": ((67, 20), "#8e24aa"),
    "met1": ((68, 20), "#1565c0"),
    "met2": ((69, 20), "#ef6c00"),
    "met3": ((70, 20), "#00838f"),
    "capm": ((89, 44), "#6d4c41"),
    "met4": ((71, 20), "#ad1457"),
    "met5": ((72, 20), "#9e9d24"),
}
shown = globals().get("layers", ",".join(palette)).split(",")
colours = dict(palette[name] for name in shown)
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
