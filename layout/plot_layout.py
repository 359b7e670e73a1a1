#!/usr/bin/env python3
"""sense_columns layout plot"""

import pathlib
import sys

import klayout.lay as lay

WIDTH = 1000
HEIGHT = 320

# Layers shown, bottom to top: (layer, datatype, fill colour)
SHOWN = [
    (64, 18, 0xc8c8c8), (64, 20, 0x9ec3e6), (65, 20, 0x2e9e3e), (65, 44, 0xb08a2e),
    (66, 20, 0xd03030), (67, 20, 0x8040c0), (68, 20, 0x3060d0), (69, 20, 0xd08020), (70, 20, 0x20a0a0),
]


def plot(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # Draw each layer with a light fill so the wells show under the devices
    view.clear_layers()
    for layer, datatype, colour in SHOWN:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1 if (layer, datatype) == (64, 18) else 2
        view.insert_layer(view.end_layers(), properties)

    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, HEIGHT)
    print(f"wrote {png}")


if __name__ == "__main__":
    gds = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sense_columns.gds")
    png = pathlib.Path(sys.argv[2] if len(sys.argv) > 2 else "doc/sense_columns.png")
    plot(gds, png)
