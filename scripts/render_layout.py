# Layout plots

import sys
import klayout.db as db
import klayout.lay as lay

# layer, colour and fill of each drawn layer, bottom first
LAYERS = [
    ((31, 0), 0x80C080, "NWell"),
    ((1, 0), 0x40A040, "Activ"),
    ((5, 0), 0xD04040, "GatPoly"),
    ((8, 0), 0x4060D0, "Metal1"),
    ((10, 0), 0xC0A020, "Metal2"),
    ((30, 0), 0x20A0C0, "Metal3"),
    ((50, 0), 0xA040C0, "Metal4"),
    ((67, 0), 0x808080, "Metal5"),
    ((36, 0), 0xE08020, "MIM"),
    ((126, 0), 0x606060, "TopMetal1"),
]

if len(sys.argv) != 3:
    sys.exit("usage: render_layout.py CELL.gds OUT.png")
source, target = sys.argv[1:]

# Load the cell and show only the layers above
view = lay.LayoutView()
index = view.load_layout(source, True)
view.max_hier()
layout = view.cellview(index).layout()
for (layer, datatype), colour, name in LAYERS:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 5
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.zoom_fit()

# Write a small plot
view.save_image(target, 640, 480)
print(f"render_layout: wrote {target}")
