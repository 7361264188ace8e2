# ----------------------------------------------------------------------------
# lieda_string_png.py : picture of the drawn string array
# ----------------------------------------------------------------------------
# Run by `klayout -zz -rd gds=... -rd png=... -rd lyp=... -r`, which defines
# gds, png and lyp as globals.

import pya

layout = pya.Layout()
layout.read(gds)
array = layout.top_cell()

# The array is tall, so the picture turns it a quarter to lie across the page.
turned = layout.create_cell("lieda_string_turned")
turned.insert(pya.CellInstArray(array.cell_index(), pya.Trans(1, False, 0, 0)))

view = pya.LayoutView()
index = view.show_layout(layout, False)
view.active_cellview().cell = turned
view.load_layer_props(lyp)

# Cuts and implants would hide the resistors at this scale.
hidden = {(66, 44), (67, 44), (68, 44), (69, 44), (95, 20), (86, 20), (94, 20)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
        view.set_layer_properties(layer, node)
    layer.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 200)
