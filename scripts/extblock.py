#!/usr/bin/env python3
import sys

import klayout.db as db

SALBLOCK = (28, 0)
POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
HEAD_MARGIN_UM = 0.18


def fail(message):
    print(f"extblock: {message}", file=sys.stderr)
    sys.exit(1)


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def main(argv):
    if len(argv) != 2:
        fail("usage: extblock.py FILE.gds")
    path = argv[1]
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"{path}: cannot read: {error}")
    if len(layout.top_cells()) != 1:
        fail(f"{path}: expected one top cell, found {len(layout.top_cells())}")
    top = layout.top_cell()

    salblock = flat(layout, top, SALBLOCK)
    polyres = flat(layout, top, POLYRES)
    gatpoly = flat(layout, top, GATPOLY)
    margin = int(round(HEAD_MARGIN_UM / layout.dbu))

    # BODIES AND HEADS
    # Magic writes rppd without EXTBlock, so the kit's decks see no resistor.
    # One rectangle a body: the SalBlock's width, and along the body the
    # contact heads plus 0.18 um.
    blocks = []
    for body in salblock.interacting(polyres).each():
        box = body.bbox()
        heads = gatpoly.interacting(db.Region(body)).bbox()
        if heads.empty():
            fail(f"{path}: resistor body at {box} has no contact heads")
        if heads.height() - box.height() >= heads.width() - box.width():
            block = db.Box(box.left, heads.bottom - margin,
                           box.right, heads.top + margin)
        else:
            block = db.Box(heads.left - margin, box.bottom,
                           heads.right + margin, box.top)
        blocks.append(block)

    # WRITE BACK
    target = layout.layer(*EXTBLOCK)
    for block in blocks:
        top.shapes(target).insert(block)
    layout.write(path)
    print(f"extblock: {path}: {len(blocks)} EXTBlock rectangle(s) added")


if __name__ == "__main__":
    main(sys.argv)
