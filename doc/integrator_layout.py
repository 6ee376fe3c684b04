"""Integrator layout picture"""

import os
import sys

import klayout.lay as lay

GDS = "build/layout/kloslope_integrator.gds"
PNG = "doc/integrator_layout.png"
WIDTH = 1000

# Layer, fill colour and stipple (0 solid, 1 hollow, others hatched)
LAYERS = [
    ("64/20", "nwell", 0xd8d8d8, 1),
    ("65/20", "diffusion", 0x30a030, 0),
    ("65/44", "tap", 0x80c080, 0),
    ("66/20", "poly", 0xd03030, 0),
    ("68/20", "metal1", 0x3050e0, 5),
    ("69/20", "metal2", 0xc040c0, 9),
    ("70/20", "metal3", 0x00a0a0, 0),
    ("71/20", "metal4", 0xe08000, 5),
    ("89/44", "MIM", 0x806000, 10),
]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else GDS
    png = sys.argv[2] if len(sys.argv) > 2 else PNG

    print(f"reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # set the layer styles
    view.clear_layers()
    for source, name, colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{name} {source}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        node.transparent = True
        view.insert_layer(view.end_layers(), node)

    # draw the whole top cell
    cell = view.active_cellview().layout().top_cell()
    box = cell.dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.zoom_box(box)
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)
    print(f"core {box.width():.2f} x {box.height():.2f} um")
    print(f"wrote {png}, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main()
