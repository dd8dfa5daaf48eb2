#!/usr/bin/env python3
# ======================================================================================================
# layout_rules.py    latch-up and wide-line spacing on a GDS
# ======================================================================================================

import argparse
import math
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------------------------------
# Kit layers and rules
# ------------------------------------------------------------------------------------------------------

ACTIV = (1, 0)
PSD   = (14, 0)
NWELL = (31, 0)
CONT  = (6, 0)

LATCHUP_RANGE = 20.0        # LU.b, um from a substrate tie
CIRCLE_POINTS = 256         # vertices on the circle, so LU.b reads up to 1.5 nm short off the axes

# Lines wider than the width, over a parallel run longer than the run, need at least the space (um).
WIDE_RULES = [
    # rule     layer        gds        width  run   space
    ("M1.e",   "Metal1",    (8, 0),    0.30,  1.0,  0.22),
    ("M1.f",   "Metal1",    (8, 0),    10.0,  10.0, 0.60),
    ("M2.e",   "Metal2",    (10, 0),   0.39,  1.0,  0.24),
    ("M2.f",   "Metal2",    (10, 0),   10.0,  10.0, 0.60),
    ("M3.e",   "Metal3",    (30, 0),   0.39,  1.0,  0.24),
    ("M3.f",   "Metal3",    (30, 0),   10.0,  10.0, 0.60),
    ("M4.e",   "Metal4",    (50, 0),   0.39,  1.0,  0.24),
    ("M4.f",   "Metal4",    (50, 0),   10.0,  10.0, 0.60),
    ("M5.e",   "Metal5",    (67, 0),   0.39,  1.0,  0.24),
    ("M5.f",   "Metal5",    (67, 0),   10.0,  10.0, 0.60),
    ("TM2.bR", "TopMetal2", (134, 0),  5.0,   50.0, 5.0),
]

METAL1 = WIDE_RULES[0][2]


class LayoutError(Exception):
    pass


# ------------------------------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------------------------------

def load(path, top_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"{path}: not a readable layout ({str(error).splitlines()[0]})")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path}: no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name one with --top")
        top = tops[0]
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def place(layout, box):
    centre = box.center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})"


# ------------------------------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------------------------------

def latchup(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    contacts = region(layout, top, CONT) & region(layout, top, METAL1)

    n_plus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(contacts)

    # Every tie grows by a true circle, so a corner reaches 20 um on the diagonal too.
    radius = LATCHUP_RANGE / layout.dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    far = n_plus - ties.minkowski_sum(circle).merged()

    return [f"LU.b: N+ active at {place(layout, piece.bbox())} lies more than {LATCHUP_RANGE:g} um "
            f"from every substrate tie" for piece in far.each()]


# ------------------------------------------------------------------------------------------------------
# Space beside wide lines
# ------------------------------------------------------------------------------------------------------

def wide_spacing(layout, top):
    found = []
    for rule, name, layer, width, run, space in WIDE_RULES:
        metal = region(layout, top, layer)
        if metal.is_empty():
            continue

        # The part of every line wider than the rule's width survives shrinking by half of it.
        half = round(width / layout.dbu) // 2
        wide = (metal.sized(-half).sized(half) & metal).merged()
        if wide.is_empty():
            continue
        outline = wide.edges() & metal.edges()

        pairs = metal.space_check(round(space / layout.dbu), False, db.Region.Projection)
        for pair in pairs.each():
            beside = max((db.Edges([edge]) & outline).length() for edge in (pair.first, pair.second))
            if beside * layout.dbu > run + 1e-9:
                distance = pair.distance() * layout.dbu
                found.append(f"{rule}: {name} space {distance:.3f} um beside a line wider than {width:g} um "
                             f"over {beside * layout.dbu:.3f} um at {place(layout, pair.bbox())}, "
                             f"needs {space:g} um")
    return found


# ------------------------------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Checks LU.b and the wide-line spacing rules of SG13G2.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check, when the file has several top cells")
    arguments = parser.parse_args(argv)

    try:
        layout, top = load(arguments.gds, arguments.top)
    except LayoutError as error:
        print(f"layout_rules: {error}")
        return 2

    violations = latchup(layout, top) + wide_spacing(layout, top)
    for line in violations:
        print(line)
    print(f"layout_rules: {top.name}: {len(violations)} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
