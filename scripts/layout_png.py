#!/usr/bin/env python3
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 800


def fail(message):
    print(f"layout_png: {message}", file=sys.stderr)
    sys.exit(1)


def main(argv):
    if len(argv) != 4:
        fail("usage: layout_png.py CELL.gds LAYERS.lyp OUT.png")
    gds, layer_props, png = argv[1:]
    layout = db.Layout()
    try:
        layout.read(gds)
    except Exception as error:
        fail(f"{gds}: cannot read: {error}")
    box = layout.top_cell().dbbox()
    if box.empty():
        fail(f"{gds}: the top cell is empty")

    # VIEW
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layer_props)
    view.max_hier()
    view.zoom_fit()
    height = max(200, int(WIDTH_PX * box.height() / box.width()) + 60)
    view.save_image(png, WIDTH_PX, height)
    print(f"layout_png: {png}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv)
