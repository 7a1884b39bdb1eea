"""Draw the int1_core layout into a small PNG."""
import os
import sys

import klayout.lay as lay

WIDTH = 1600


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(layers)
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(5.0, 5.0)
    height = int(WIDTH * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, WIDTH, height)
    print(f"layout_png: {png}, {WIDTH} x {height} pixels")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
