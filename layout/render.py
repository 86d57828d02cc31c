# Slice layout picture
# Generates doc/slice_layout.png from build/gds/slice.gds.
import sys

import klayout.lay as lay

COLOURS = [
    # layer, fill colour, dither pattern
    ("64/20", 0xd0d0a0, 1),
    ("65/20", 0x40b040, 0),
    ("65/44", 0x90c090, 0),
    ("66/20", 0xd03030, 0),
    ("67/20", 0x8080ff, 2),
    ("68/20", 0x3060e0, 3),
    ("69/20", 0xe060e0, 4),
    ("70/20", 0x40c0c0, 5),
]

source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/slice.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/slice_layout.png"

# Load the layout and show the drawn layers only
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.max_hier()
view.clear_layers()
for layer, colour, pattern in COLOURS:
    properties = lay.LayerPropertiesNode()
    properties.source = layer
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()

# Write a small picture
print("writing %s" % target)
view.save_image(target, 420, 1100)
