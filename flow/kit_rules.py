#!/usr/bin/env python3
"""Space beside wide metal lines in a GDS, by the kit's rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR.

signoff's drc runs the kit's KLayout deck, which did not flag these rules on
this machine (doc/layout.md), so this script checks them on the flattened top
cell. A line is wide where it is wider than the rule's width; a pair of edges
violates where they face each other closer than the space over a common run
longer than the rule's run, and at least one edge belongs to a wide part.
"""

import sys

import klayout.db as db

# rule, GDS layer, wider than, run above, space (um)
RULES = [
    ("M1.e", (8, 0), 0.30, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.60),
    ("M2.e", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", (10, 0), 10.0, 10.0, 0.60),
    ("M3.e", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", (30, 0), 10.0, 10.0, 0.60),
    ("M4.e", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", (50, 0), 10.0, 10.0, 0.60),
    ("M5.e", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", (67, 0), 10.0, 10.0, 0.60),
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


def violations(layout, cell, layer, width, run, space):
    dbu = layout.dbu
    shapes = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    half = int(round(width / 2 / dbu))
    # sizing down by half the width and back up by one more unit drops every
    # part that is exactly as wide as the rule's width
    wide = shapes.sized(-half - 1).sized(half + 1) & shapes
    if wide.is_empty():
        return []
    wide_edges = wide.edges()
    pairs = shapes.space_check(int(round(space / dbu)), False, db.Metrics.Projection, None,
                               int(round(run / dbu)) + 1, None)
    found = []
    for pair in pairs.each():
        first = db.Edges([pair.first]) & wide_edges
        second = db.Edges([pair.second]) & wide_edges
        if not first.is_empty() or not second.is_empty():
            found.append(pair.bbox().center().to_dtype(dbu))
    return found


def check(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    total = 0
    for name, layer, width, run, space in RULES:
        found = violations(layout, tops[0], layer, width, run, space)
        total += len(found)
        where = ", ".join(f"({point.x:.2f}, {point.y:.2f})" for point in found[:5])
        print(f"{name}: {len(found)}" + (f" at {where}" if found else ""))
    return total


def main(paths):
    if not paths:
        sys.exit("usage: kit_rules.py GDS ...")
    total = 0
    for path in paths:
        try:
            total += check(path)
        except (OSError, RuntimeError, ValueError) as error:
            sys.exit(f"kit_rules: {error}")
    print(f"kit_rules: {total} violations")
    sys.exit(1 if total else 0)


if __name__ == "__main__":
    main(sys.argv[1:])
