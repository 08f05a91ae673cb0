# ==============================================================================
# finish.py  adds rhigh implant layers Magic leaves out of the core GDS
# ==============================================================================
# Usage: $PYTHON_EXE layout/finish.py IN.gds OUT.gds
# Every resistor of the core is an rhigh. Magic writes its body without
# EXTBlock (111/0) and nSD (7/0), so both are added over its body (128/0) and
# heads, grown by 0.18 um as the kit's own rhigh cells draw them.

import sys

import klayout.db as db

POLY, RESISTOR, NSD, EXTBLOCK = (5, 0), (128, 0), (7, 0), (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    scale = 1 / layout.dbu

    bodies = db.Region(top.begin_shapes_rec(layout.layer(*RESISTOR)))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    if bodies.is_empty():
        sys.exit(f"{source}: no resistor body (128/0) found")
    grown = (poly.interacting(bodies) + bodies).merged().sized(round(0.18 * scale))

    top.shapes(layout.layer(*NSD)).insert(grown)
    top.shapes(layout.layer(*EXTBLOCK)).insert(grown.sized(round(0.155 * scale)).sized(-round(0.155 * scale)))
    layout.write(target)
    print(f"finish: {bodies.count()} rhigh bodies given nSD and EXTBlock in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: finish.py IN.gds OUT.gds")
    main(*sys.argv[1:])
