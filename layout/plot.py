import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1600


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if top is None or top.name != "mootrim_line":
        sys.exit(f"{gds}: top cell is not mootrim_line")
    box = top.dbbox()
    height = int(WIDTH * box.height() / box.width()) + 40

    # Top view rendered by the klayout Python module with the PDK's layer colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
