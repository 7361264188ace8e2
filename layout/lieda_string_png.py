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
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 200)
