import os
import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS SHOWN
# GDS layer and datatype, fill colour, drawn in this order
LAYERS = [
    ((64, 20), 0xC8C8C8),  # n-well
    ((65, 20), 0x4CAF50),  # diffusion
    ((66, 20), 0xE53935),  # poly
    ((67, 20), 0x8D6E63),  # local interconnect
    ((68, 20), 0x1E88E5),  # metal1
    ((69, 20), 0x8E24AA),  # metal2
    ((70, 20), 0x00ACC1),  # metal3
    ((71, 20), 0xFDD835),  # metal4
    ((75, 20), 0xFB8C00),  # MIM top plate
]


def render(gds_path, png_path, width=900):
    layout = db.Layout()
    layout.read(gds_path)
    top = layout.top_cell()
    if top is None:
        raise RuntimeError(f"{gds_path} has no top cell")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds_path, True)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0
        properties.transparent = False
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png_path, width, height)
    return box.width(), box.height()


def main(argv):
    gds_path = argv[1] if len(argv) > 1 else "build/layout/modrin.gds"
    png_path = argv[2] if len(argv) > 2 else "doc/layout_top.png"
    if not os.path.isfile(gds_path):
        print(f"plot_layout: no {gds_path}; run make layout first", file=sys.stderr)
        return 1
    width, height = render(gds_path, png_path)
    print(f"plot_layout: {png_path} written, top cell {width:.1f} x {height:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
