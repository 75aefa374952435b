# Writes doc/layout.png, the generated picture of the cutsail_core GDS (make layout-png)
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# GDS layer, fill colour, stipple (0 solid, 1 hollow, others hatched)
layers = [
    ((65, 20), 0x2e8b57, 2),   # diffusion
    ((66, 20), 0xd62728, 2),   # poly
    ((67, 20), 0x9467bd, 3),   # li
    ((68, 20), 0x1f77b4, 4),   # metal1
    ((69, 20), 0xff7f0e, 5),   # metal2
    ((70, 20), 0x17becf, 3),   # metal3
    ((89, 44), 0xe377c2, 0),   # MIM
    ((71, 20), 0xbcbd22, 6),   # metal4
    ((72, 20), 0x8c564b, 7),   # metal5
]

view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, stipple in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1200, 860)
