# ==============================================================================
# make_rule_layouts.py  writes the known-answer layouts for layout/rules.py
# ==============================================================================
# Usage: $PYTHON_EXE tests/cases/make_rule_layouts.py OUTPUT_FOLDER
# Each case is one GDS file whose name starts with clean_ or fail_.

import os
import sys

import klayout.db as db

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def write(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(os.path.join(folder, name + ".gds"))


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2)), (CONT, (x + 0.4, y + 0.4, x + 0.56, y + 0.56))]


def main(folder):
    os.makedirs(folder, exist_ok=True)
    transistor = [(ACTIV, (0, 0, 2, 1))]

    # LU.b: the far end of the N+ area is 19 um or 21 um from the tie
    write(folder, "clean_lu_near", transistor + tie(-18, 0))
    write(folder, "fail_lu_far", transistor + tie(-20, 0))
    # An N+ area inside an n-well is no latch-up case, and an uncontacted tie is no tie
    write(folder, "clean_lu_in_well", transistor + [(NWELL, (-1, -1, 3, 2))])
    write(folder, "fail_lu_tie_without_contact", transistor + [(ACTIV, (-5, 0, -4, 1)), (PSD, (-5.2, -0.2, -3.8, 1.2))])

    # Metal1 wider than 0.3 um over a 2 um run: 0.22 um is legal, 0.20 um is not
    wide_m1 = (METAL1, (0, 0, 0.4, 2))
    write(folder, "clean_m1_wide", [wide_m1, (METAL1, (0.62, 0, 0.82, 2))])
    write(folder, "fail_m1_wide", [wide_m1, (METAL1, (0.60, 0, 0.80, 2))])
    # The same space beside a 0.3 um line, or over a 0.8 um run, needs only 0.18 um
    write(folder, "clean_m1_narrow", [(METAL1, (0, 0, 0.3, 2)), (METAL1, (0.5, 0, 0.7, 2))])
    write(folder, "clean_m1_short_run", [(METAL1, (0, 0, 0.4, 0.8)), (METAL1, (0.6, 0, 0.8, 0.8))])

    # Metal2 wider than 0.39 um: 0.24 um
    wide_m2 = (METAL2, (0, 0, 0.5, 3))
    write(folder, "clean_m2_wide", [wide_m2, (METAL2, (0.74, 0, 0.94, 3))])
    write(folder, "fail_m2_wide", [wide_m2, (METAL2, (0.72, 0, 0.92, 3))])

    # Metal2 wider than 10 um over a run above 10 um: 0.6 um
    huge_m2 = (METAL2, (0, 0, 12, 20))
    write(folder, "clean_m2_huge", [huge_m2, (METAL2, (12.6, 0, 12.8, 20))])
    write(folder, "fail_m2_huge", [huge_m2, (METAL2, (12.5, 0, 12.7, 20))])

    # TopMetal2 wider than 5 um over a run above 50 um: 5 um
    top = (TOPMETAL2, (0, 0, 6, 60))
    write(folder, "clean_tm2_wide", [top, (TOPMETAL2, (11, 0, 13, 60))])
    write(folder, "fail_tm2_wide", [top, (TOPMETAL2, (10, 0, 12, 60))])


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_rule_layouts.py OUTPUT_FOLDER")
    main(sys.argv[1])
