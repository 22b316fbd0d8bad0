# ----------------------------------------------------------------------------
# core_layout.py: picture of the drawn core for the documents
# ----------------------------------------------------------------------------

import sys

import klayout.db as db
import klayout.lay as lay

# ---------------------------------------------------------------- layers
# Drawn layers only, from the bottom up, each with its fill colour.
LAYERS = [
    ((64, 20), 0xc8e6c9, "nwell"),
    ((65, 20), 0x66bb6a, "diffusion"),
    ((66, 20), 0xe53935, "poly"),
    ((67, 20), 0x8d6e63, "li"),
    ((68, 20), 0x1e88e5, "metal1"),
    ((69, 20), 0xab47bc, "metal2"),
    ((70, 20), 0x00acc1, "metal3"),
    ((71, 20), 0xffb300, "metal4"),
]

source, target = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.clear_layers()
for (layer, datatype), colour, name in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0
    props.transparent = True
    props.name = name
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(target, 600, 900)
