# ------------------------------------------------------------------------------
# png.py    Datasheet picture of the drawn core
# ------------------------------------------------------------------------------

import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# layer, colour, dither pattern
LAYERS = [
    ((64, 18), 0x9e9e9e, 1),   # deep n-well
    ((64, 20), 0x4caf50, 2),   # n-well
    ((65, 20), 0x2e7d32, 0),   # diffusion
    ((65, 44), 0x795548, 0),   # tap
    ((66, 20), 0xd32f2f, 0),   # poly
    ((67, 20), 0x8e24aa, 3),   # local interconnect
    ((68, 20), 0x1e88e5, 3),   # metal1
    ((69, 20), 0xec407a, 3),   # metal2
    ((70, 20), 0x00acc1, 3),   # metal3
    ((89, 44), 0xfbc02d, 2),   # MIM top plate
    ((71, 20), 0xff7043, 3),   # metal4
    ((72, 20), 0x5d4037, 4),   # metal5
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, pattern in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image_with_options(png, 1000, 700, 0, 0, 0, db.DBox(), False)
