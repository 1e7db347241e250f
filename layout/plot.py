import sys

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]

# LAYERS, BOTTOM UP
styles = [
    ((1, 0), 0x40a040, "Activ"),
    ((5, 0), 0xd03030, "GatPoly"),
    ((128, 0), 0xe08000, "PolyRes"),
    ((8, 0), 0x3050d0, "Metal1"),
    ((10, 0), 0x7070ff, "Metal2"),
    ((67, 0), 0x909090, "Metal5"),
    ((36, 0), 0x202020, "MIM"),
    ((126, 0), 0xc0a000, "TopMetal1"),
    ((134, 0), 0x00a0a0, "TopMetal2"),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(source, False)
view.max_hier()
view.clear_layers()
for (layer, datatype), color, name in styles:
    node = lay.LayerPropertiesNode()
    node.source = "%d/%d@%d" % (layer, datatype, index + 1)
    node.name = name
    node.fill_color = color
    node.frame_color = color
    node.dither_pattern = 5
    node.transparent = True
    view.insert_layer(view.end_layers(), node)

view.zoom_fit()
view.save_image_with_options(target, 1000, 880, 0, 0, 0, db.DBox(), False)
