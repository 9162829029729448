"""Merges the routed DEF with the cells' own GDS into one GDS.

Run from the project's root:
    $PYTHON_EXE block/stream.py build/block/6_final.def build/block/6_final.gds
"""

import argparse
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SITE_LEF = os.path.join(ROOT, "lef", "stageslice_site.lef")


def fail(message):
    sys.stderr.write("stream: %s\n" % message)
    sys.exit(1)


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", *parts)
    if not os.path.isfile(path):
        fail("no kit file %s" % path)
    return path


def masters(def_path):
    """The cell names that the DEF's components place."""
    with open(def_path) as handle:
        text = handle.read()
    section = re.search(r"^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not section:
        fail("%s has no COMPONENTS section" % def_path)
    found = re.findall(r"^\s*-\s+\S+\s+(\S+)", section.group(2), re.M)
    if len(found) != int(section.group(1)):
        fail("%s lists %s components and holds %d" % (def_path, section.group(1), len(found)))
    return sorted(set(found))


def same_shapes(first, first_cell, second, second_cell):
    """Whether two cells hold the same shapes on every layer, texts aside."""
    layers = {}
    for layout, cell, side in ((first, first_cell, 0), (second, second_cell, 1)):
        scale = db.ICplxTrans(layout.dbu / 0.001)
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            key = (info.layer, info.datatype)
            region = db.Region(cell.begin_shapes_rec(index)).transformed(scale)
            layers.setdefault(key, [db.Region(), db.Region()])[side] += region
    return all((pair[0] ^ pair[1]).is_empty() for pair in layers.values())


def main(argv):
    parser = argparse.ArgumentParser(prog="stream.py")
    parser.add_argument("def_path", metavar="DEF")
    parser.add_argument("gds_path", metavar="GDS")
    parser.add_argument("--cells", default=os.path.join(ROOT, "build"),
                        help="folder that holds gds/CELL.gds and lef/CELL.lef")
    arguments = parser.parse_args(argv[1:])
    def_path, gds_path = arguments.def_path, arguments.gds_path
    gds_folder = os.path.join(arguments.cells, "gds")
    lef_folder = os.path.join(arguments.cells, "lef")
    if not os.path.isfile(def_path):
        fail("no DEF %s" % def_path)

    cells = masters(def_path)
    layouts = []
    lefs = [kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef"), SITE_LEF]
    for cell in cells:
        gds = os.path.join(gds_folder, cell + ".gds")
        lef = os.path.join(lef_folder, cell + ".lef")
        for path in (gds, lef):
            if not os.path.isfile(path):
                fail("no %s for the placed cell %s" % (path, cell))
        lefs.append(lef)
        layouts.append(gds)

    # READ
    # KLayout finds LEF and macro files relative to the DEF's folder, so
    # every path is made absolute. Mode 2 takes every macro from its GDS and never draws its LEF
    # abstract, so a cell missing from the GDS list fails below.
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = kit_file("libs.tech", "klayout", "tech", "sg13g2.map")
    config.read_lef_with_def = False
    config.lef_files = [os.path.abspath(path) for path in lefs]
    config.macro_layout_files = [os.path.abspath(path) for path in layouts]
    config.macro_resolution_mode = 2
    config.produce_labels = True
    config.produce_pins = True

    layout = db.Layout()
    layout.read(def_path, options)

    # CHECK
    tops = layout.top_cells()
    if len(tops) != 1:
        fail("%d top cells after reading %s" % (len(tops), def_path))
    top = tops[0]
    placed = {layout.cell(index).name for index in top.each_child_cell()}
    for cell in cells:
        if cell not in placed:
            fail("the merged layout has no cell %s" % cell)
        own = db.Layout()
        own.read(os.path.join(gds_folder, cell + ".gds"))
        if not same_shapes(own, own.top_cell(), layout, layout.cell(layout.cell_by_name(cell))):
            fail("%s in the merged layout is not its own GDS" % cell)

    layout.write(gds_path)
    print("stream: %s, %d cells placed from %s" % (gds_path, len(cells), gds_folder))


if __name__ == "__main__":
    main(sys.argv)
