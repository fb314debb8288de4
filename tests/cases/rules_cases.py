#!/usr/bin/env python3
# =============================================================================
# rules_cases.py    Small GDS cases for the layout rule script
# =============================================================================

import random
import sys
from pathlib import Path

import klayout.db as db

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
NSD       = (7, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL2PIN = (10, 2)
PSD       = (14, 0)
IND       = (27, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)


# -----------------------------------------------------------------------------
# Shapes, in um
# -----------------------------------------------------------------------------

def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (NSD, (x1, y1, x2, y2))]


def pair(layer, x, width, space, run, other=0.2):
    # line of the given width, and a second line beside it over the run
    return [(layer, (x, 0, x + width, run)),
            (layer, (x + width + space, 0, x + width + space + other, run))]


def draw(layout, cell, shapes):
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))


def write(folder, name, shapes, child=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    draw(layout, top, shapes)
    if child:
        offset, child_shapes = child
        block = layout.create_cell("BLOCK")
        draw(layout, block, child_shapes)
        top.insert(db.DCellInstArray(block.cell_index(), db.DTrans(db.DVector(*offset))))
    layout.write(str(folder / f"{name}.gds"))


# -----------------------------------------------------------------------------
# LU.b cases
# -----------------------------------------------------------------------------

LATCHUP = {
    "lub_19":             tie(0, 0, 1, 1) + nplus(10, 0, 20, 1),
    "lub_21":             tie(0, 0, 1, 1) + nplus(10, 0, 22, 1),
    "lub_diagonal":       tie(0, 0, 1, 1) + nplus(5, 5, 13, 17),
    "lub_tie_on_nsd":     tie(0, 0, 1, 1) + nplus(10, 0, 26, 1)
                          + nplus(27, 0, 28, 1),
    "lub_nplus_in_nwell": tie(0, 0, 1, 1) + nplus(10, 0, 20, 1)
                          + nplus(40, 0, 45, 1) + [(NWELL, (39, -1, 46, 2))],
    "lub_tie_in_nwell":   tie(0, 0, 1, 1) + nplus(10, 0, 20, 1)
                          + tie(21, 0, 22, 1) + [(NWELL, (20.5, -1, 23, 2))],
    "lub_no_tie":         nplus(10, 0, 20, 1),
    "lub_order_left":     tie(0, 0, 1, 1) + nplus(5, 0, 13, 1)
                          + nplus(-17, 0, -5, 1),
    "lub_order_right":    tie(0, 0, 1, 1) + nplus(-12, 0, -4, 1)
                          + nplus(6, 0, 18, 1),
}


# -----------------------------------------------------------------------------
# Wide-line spacing cases
# -----------------------------------------------------------------------------

SPACING = {
    "m1_space_0p21":     pair(METAL1, 0, 0.31, 0.21, 2),
    "m1_space_0p23":     pair(METAL1, 0, 0.31, 0.23, 2),
    "m1_run_0p9":        pair(METAL1, 0, 0.31, 0.21, 0.9),
    "m1_run_1p1":        pair(METAL1, 0, 0.31, 0.21, 1.1),
    "m1_width_0p29":     pair(METAL1, 0, 0.29, 0.21, 2),
    "m1_both_wide":      pair(METAL1, 0, 0.31, 0.21, 2, other=0.31),
    "m1_width_0p35":     pair(METAL1, 0, 0.35, 0.23, 2),
    "m2_space_0p23":     pair(METAL2, 0, 0.40, 0.23, 2),
    "m2_space_0p25":     pair(METAL2, 0, 0.40, 0.25, 2),
    "m2_width_0p38":     pair(METAL2, 0, 0.38, 0.23, 2),
    "m345_space_0p23":   pair(METAL3, 0, 0.40, 0.23, 2)
                         + pair(METAL4, 100, 0.40, 0.23, 2)
                         + pair(METAL5, 200, 0.40, 0.23, 2),
    "m1_wide_0p59":      pair(METAL1, 0, 10.5, 0.59, 10.5),
    "m1_wide_0p61":      pair(METAL1, 0, 10.5, 0.61, 10.5),
    "m1_wide_run_9p5":   pair(METAL1, 0, 10.5, 0.59, 9.5),
    "m1_wide_width_9p5": pair(METAL1, 0, 9.5, 0.59, 10.5),
    "m2_wide_0p59":      pair(METAL2, 0, 10.5, 0.59, 10.5),
    "tm2_space_4p9":     pair(TOPMETAL2, 0, 6, 4.9, 60, other=2),
    "tm2_space_5p1":     pair(TOPMETAL2, 0, 6, 5.1, 60, other=2),
    "tm2_run_49":        pair(TOPMETAL2, 0, 6, 4.9, 49, other=2),
    "tm2_width_4p9":     pair(TOPMETAL2, 0, 4.9, 4.9, 60, other=2),
    "tm2_in_ind":        pair(TOPMETAL2, 0, 6, 4.9, 60, other=2)
                         + [(IND, (-1, -1, 7, 61))],
    "wrong_layer":       pair(TOPMETAL1, 0, 6, 4.9, 60, other=2)
                         + pair(METAL2PIN, 100, 0.40, 0.23, 2)
                         + pair(METAL1, 200, 0.31, 0.25, 2),
    "margin_order_a":    pair(METAL1, 0, 0.31, 0.23, 2)
                         + pair(METAL1, 10, 0.31, 0.25, 2),
    "margin_order_b":    pair(METAL1, 0, 0.31, 0.25, 2)
                         + pair(METAL1, 10, 0.31, 0.23, 2),
    "violation_order_a": pair(METAL1, 0, 0.31, 0.20, 2)
                         + pair(METAL1, 10, 0.31, 0.21, 2),
    "violation_order_b": pair(METAL1, 0, 0.31, 0.21, 2)
                         + pair(METAL1, 10, 0.31, 0.20, 2),
}


# -----------------------------------------------------------------------------
# Writing
# -----------------------------------------------------------------------------

def main():
    if len(sys.argv) != 2:
        sys.exit("usage: rules_cases.py FOLDER")
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)

    for name, shapes in {**LATCHUP, **SPACING}.items():
        write(folder, name, shapes)

    # flat reading of a placed block
    write(folder, "lub_hier", tie(0, 0, 1, 1),
          child=((10, 0), nplus(0, 0, 10, 1)))

    # inputs that must be refused
    write(folder, "no_layers", [(GATPOLY, (0, 0, 1, 1)), (CONT, (0, 0, 1, 1))])
    empty = db.Layout()
    empty.write(str(folder / "no_top.gds"))
    layout = db.Layout()
    for name in ("TOP", "SPARE"):
        draw(layout, layout.create_cell(name), tie(0, 0, 1, 1)
             + nplus(10, 0, 20, 1))
    layout.write(str(folder / "two_tops.gds"))

    (folder / "empty.gds").write_bytes(b"")
    noise = random.Random(1)
    (folder / "garbled.gds").write_bytes(
        bytes(noise.randrange(256) for _ in range(4096)))
    whole = (folder / "lub_19.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(whole[:len(whole) // 2])
    missing = folder / "missing.gds"
    if missing.exists():
        missing.unlink()


if __name__ == "__main__":
    main()
