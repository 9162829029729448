"""Tells whether a GDS holds pSD (14/0) over every given rectangle.

usage: psd_band.py GDS CELL x1 y1 x2 y2 [x1 y1 x2 y2 ...]   (um)
"""
import sys

import klayout.db as db


def fail(message):
    print(f"psd_band: {message}")
    sys.exit(1)


def main(argv):
    if len(argv) < 7 or (len(argv) - 3) % 4:
        fail("need GDS, CELL and whole rectangles")
    path, name = argv[1], argv[2]
    try:
        values = [float(v) for v in argv[3:]]
    except ValueError:
        fail("coordinates must be numbers")

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"cannot read {path}: {error}")
    cell = layout.cell(name)
    if cell is None:
        fail(f"{path} has no cell {name}")
    index = layout.find_layer(14, 0)
    if index is None:
        fail(f"{name} has no pSD (14/0) at all")

    have = db.Region(cell.begin_shapes_rec(index)).merged()
    scale = 1.0 / layout.dbu
    for k in range(0, len(values), 4):
        x1, y1, x2, y2 = (round(v * scale) for v in values[k:k + 4])
        missing = db.Region(db.Box(x1, y1, x2, y2)) - have
        if not missing.is_empty():
            area = missing.area() * layout.dbu ** 2
            fail(f"{name}: {area:.4f} um2 of {values[k:k + 4]} has no pSD")
    print(f"psd_band: {name} holds pSD over {len(values) // 4} rectangles")


if __name__ == "__main__":
    main(sys.argv)
