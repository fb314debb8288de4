#!/usr/bin/env python3
# =============================================================================
# rules.py    LU.b and wide-line spacing on a drawn GDS
# =============================================================================

import math
import os
import sys

import klayout.db as db

# -----------------------------------------------------------------------------
# SG13G2 layers and rules
# -----------------------------------------------------------------------------

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
IND         = (27, 0)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# rule, layer, width above (um), run above (um), space (um)
WIDE_RULES = [
    ("M1.e",   "Metal1",    0.30,  1.0, 0.22),
    ("M1.f",   "Metal1",   10.00, 10.0, 0.60),
    ("M2.e",   "Metal2",    0.39,  1.0, 0.24),
    ("M2.f",   "Metal2",   10.00, 10.0, 0.60),
    ("M3.e",   "Metal3",    0.39,  1.0, 0.24),
    ("M3.f",   "Metal3",   10.00, 10.0, 0.60),
    ("M4.e",   "Metal4",    0.39,  1.0, 0.24),
    ("M4.f",   "Metal4",   10.00, 10.0, 0.60),
    ("M5.e",   "Metal5",    0.39,  1.0, 0.24),
    ("M5.f",   "Metal5",   10.00, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.00, 50.0, 5.00),
]

CIRCLE_POINTS = 256


def fail(message):
    print("rules.py: " + message, file=sys.stderr)
    sys.exit(1)


# -----------------------------------------------------------------------------
# Layout input
# -----------------------------------------------------------------------------

def load(path, top_name):
    if not os.path.isfile(path):
        fail(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path}: cannot be read ({error})")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            fail(f"{path}: no cell named {top_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            fail(f"{path}: no top cell")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            fail(f"{path}: several top cells ({names}), name one")
        top = tops[0]
    return layout, top


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------

def circle(radius):
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)),
                               round(radius * math.sin(angle))))
    return db.Polygon(points)


def farthest_from_ties(nplus, ties):
    # Bisect on the radius that first covers every N+ point. The circle is
    # inscribed, so the result errs high, by 75 ppm at most.
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        radius = (low + high) // 2
        if (nplus - ties.minkowski_sum(circle(radius))).is_empty():
            high = radius
        else:
            low = radius
    return high


def latchup(layout, top):
    activ = flat_region(layout, top, ACTIV)
    psd = flat_region(layout, top, PSD)
    wells = (flat_region(layout, top, NWELL)
             + flat_region(layout, top, PWELL_BLOCK))

    # N+ is any Activ not under pSD or nSD:block, as in the kit's deck
    nplus = activ - psd - flat_region(layout, top, NSD_BLOCK) - wells
    ties = (activ & psd) - wells
    nplus.merge()
    ties.merge()

    figures = {"nplus_areas": nplus.count(), "substrate_ties": ties.count()}
    if nplus.is_empty():
        print("rules.py: no N+ area outside an N-well, LU.b not measured",
              file=sys.stderr)
    elif ties.is_empty():
        print("rules.py: N+ areas but no substrate tie, LU.b fails",
              file=sys.stderr)
    else:
        worst = farthest_from_ties(nplus, ties) * layout.dbu
        figures["lub_worst_um"] = f"{worst:.3f}"
    return figures


# -----------------------------------------------------------------------------
# Space beside a wide line
# -----------------------------------------------------------------------------

def edge_key(edge):
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


def wide_pairs(layout, top, layer_name, width, run, space):
    dbu = layout.dbu
    metal = flat_region(layout, top, METALS[layer_name])
    candidates = metal
    if layer_name == "TopMetal2":
        candidates = metal - flat_region(layout, top, IND)

    # Opening by half the width keeps the parts wider than the limit. Pairs
    # are gathered out to twice the space so that a margin can be given.
    half = round(width / dbu / 2)
    wide = candidates.sized(-half).sized(half)

    # Shielding is off because the coincident edges of a second wide line
    # shield the pair away, which hides two wide lines at any space. A pair
    # measured through a third line is always farther than its nearer pair.
    found = metal.separation_check(wide, round(2 * space / dbu),
                                   metrics=db.Region.Projection,
                                   min_projection=round(run / dbu) + 1,
                                   shielded=False)

    # A pair of two wide lines is found from both sides
    spaces = {}
    for pair in found.each():
        key = tuple(sorted([edge_key(pair.first), edge_key(pair.second)]))
        spaces[key] = (pair.distance() * dbu, pair.bbox().center())
    return spaces.values()


def wide_spacing(layout, top):
    violations = 0
    margins = []
    for rule, layer_name, width, run, space in WIDE_RULES:
        for distance, center in wide_pairs(layout, top, layer_name,
                                           width, run, space):
            margins.append(distance - space)
            if distance < space - 1e-9:
                violations += 1
                print(f"rules.py: {rule} space {distance:.3f} um at "
                      f"({center.x * layout.dbu:.3f}, "
                      f"{center.y * layout.dbu:.3f})", file=sys.stderr)

    figures = {"wide_space_violations": violations, "wide_pairs": len(margins)}
    if margins:
        figures["wide_space_margin_um"] = f"{min(margins):.3f}"
    return figures


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    if len(sys.argv) not in (2, 3):
        fail("usage: rules.py FILE.gds [TOP_CELL]")
    layout, top = load(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else None)

    needed = [ACTIV] + list(METALS.values())
    if all(flat_region(layout, top, layer).is_empty() for layer in needed):
        fail(f"{sys.argv[1]}: no Activ and no metal in cell {top.name}")

    figures = latchup(layout, top)
    figures.update(wide_spacing(layout, top))
    for name in ("lub_worst_um", "nplus_areas", "substrate_ties",
                 "wide_space_violations", "wide_space_margin_um",
                 "wide_pairs"):
        if name in figures:
            print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
