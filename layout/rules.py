# ==============================================================================
# rules.py  measures LU.b and wide-metal spacing on a GDS
# ==============================================================================
# Usage: $PYTHON_EXE layout/rules.py LAYOUT.gds [CELL]
# Prints each measurement and exits 1 on any violation, 2 on a missing or
# unreadable input.

import sys

import klayout.db as db

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)

# ------------------------------------------------------------------------------
# Wide-metal rules: layer, wider than (um), run above (um), space (um)
# ------------------------------------------------------------------------------
WIDE = [
    ("Metal1", (8, 0), 0.30, 1.0, 0.22),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal2", (10, 0), 10.0, 10.0, 0.60),
    ("Metal3", (30, 0), 10.0, 10.0, 0.60),
    ("Metal4", (50, 0), 10.0, 10.0, 0.60),
    ("Metal5", (67, 0), 10.0, 10.0, 0.60),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.00),
]
TIE_REACH = 20.0


def region(cell, layout, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def latch_up(cell, layout):
    """N+ active outside an n-well that lies farther than 20 um from every contacted substrate tie."""
    um = 1 / layout.dbu
    active, implant, well, contact = (region(cell, layout, layer) for layer in (ACTIV, PSD, NWELL, CONT))
    n_plus = (active - implant) - well
    ties = ((active & implant) - well).interacting(contact)
    reach = ties.sized(round(TIE_REACH * um))
    far = n_plus - reach
    print(f"LU.b: {n_plus.count()} N+ areas outside n-wells, {ties.count()} substrate ties, "
          f"{far.count()} pieces beyond {TIE_REACH:g} um")
    for piece in list(far.each())[:5]:
        print(f"  LU.b violation at {piece.bbox().center().to_dtype(layout.dbu)}")
    return far.count()


def wide_spacing(cell, layout):
    """Space beside each wide line, with a projected run above the rule's length."""
    um = 1 / layout.dbu
    failures = 0
    for name, layer, width, run, space in WIDE:
        metal = region(cell, layout, layer)
        if metal.is_empty():
            continue
        # Wide parts: what survives shrinking by half the width limit
        half = round(width * um / 2)
        wide = metal.sized(-half).sized(half) & metal
        pairs = wide.separation_check(metal - wide, round(space * um), False, db.Metrics.Projection, None,
                                      round(run * um), None)
        pairs += wide.space_check(round(space * um), False, db.Metrics.Projection, None, round(run * um), None)
        print(f"{name} wider than {width:g} um, run above {run:g} um: space {space:g} um, {pairs.count()} violations")
        for pair in list(pairs.each())[:5]:
            print(f"  {name} violation at {pair.bbox().center().to_dtype(layout.dbu)}")
        failures += pairs.count()
    return failures


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py LAYOUT.gds [CELL]")
        return 2
    layout = db.Layout()
    try:
        layout.read(argv[1])
    except Exception as error:
        print(f"rules: cannot read {argv[1]}: {error}")
        return 2
    cell = layout.cell(argv[2]) if len(argv) == 3 else (layout.top_cells() or [None])[0]
    if cell is None:
        print(f"rules: {argv[1]} holds no such cell")
        return 2
    failures = latch_up(cell, layout) + wide_spacing(cell, layout)
    print(f"rules: {'FAIL' if failures else 'PASS'} ({failures} violations) in {cell.name}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
