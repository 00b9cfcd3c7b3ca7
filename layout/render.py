import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

# layer colours, drawn bottom to top
layers = [
    ((64, 20), "#c8e6c9", "nwell"),
    ((65, 20), "#2e7d32", "diff"),
    ((66, 20), "#d32f2f", "poly"),
    ((67, 20), "#7e57c2", "li"),
    ((68, 20), "#1e88e5", "met1"),
    ((69, 20), "#e91e63", "met2"),
    ((70, 20), "#00897b", "met3"),
    ((89, 44), "#fbc02d", "capm"),
    ((71, 20), "#6d4c41", "met4"),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, name in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 0
    props.transparent = True
    props.name = name
    view.insert_layer(view.end_layers(), props)
if len(sys.argv) > 4:
    x1, y1, x2, y2 = (float(v) for v in sys.argv[4].split(","))
    box = db.DBox(x1, y1, x2, y2)
else:
    layout = view.cellview(index).layout()
    box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
