#!/usr/bin/env python3
# =============================================================================
# test_rules.py    Known answers for the layout rule script
# =============================================================================

import re
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "layout" / "rules.py"
WRITER = ROOT / "tests" / "cases" / "rules_cases.py"
CASES  = ROOT / "build" / "rules_cases"

LUB    = 0.01
MARGIN = 0.0005

# -----------------------------------------------------------------------------
# Expected figures
# -----------------------------------------------------------------------------

# case: {figure: (value, tolerance)}, a value of None means never printed
LATCHUP = {
    "lub_19":             {"lub_worst_um": (19.0, LUB), "nplus_areas": (1, 0)},
    "lub_21":             {"lub_worst_um": (21.0, LUB), "nplus_areas": (1, 0)},
    "lub_diagonal":       {"lub_worst_um": (20.0, LUB)},
    "lub_hier":           {"lub_worst_um": (19.0, LUB), "nplus_areas": (1, 0)},
    "lub_tie_on_nsd":     {"lub_worst_um": (27.0, LUB), "nplus_areas": (2, 0),
                           "substrate_ties": (1, 0)},
    "lub_nplus_in_nwell": {"lub_worst_um": (19.0, LUB), "nplus_areas": (1, 0)},
    "lub_tie_in_nwell":   {"lub_worst_um": (19.0, LUB),
                           "substrate_ties": (1, 0)},
    "lub_no_tie":         {"lub_worst_um": (None, 0), "nplus_areas": (1, 0),
                           "substrate_ties": (0, 0)},
    "lub_order_left":     {"lub_worst_um": (17.0, LUB), "nplus_areas": (2, 0)},
    "lub_order_right":    {"lub_worst_um": (17.0, LUB), "nplus_areas": (2, 0)},
}


def spacing(violations, pairs, margin=None):
    return {"wide_space_violations": (violations, 0),
            "wide_pairs":            (pairs, 0),
            "wide_space_margin_um":  (margin, MARGIN)}


SPACING = {
    "m1_space_0p21":     spacing(1, 1, -0.01),
    "m1_space_0p23":     spacing(0, 1, 0.01),
    "m1_run_0p9":        spacing(0, 0),
    "m1_run_1p1":        spacing(1, 1, -0.01),
    "m1_width_0p29":     spacing(0, 0),
    "m1_both_wide":      spacing(1, 1, -0.01),
    "m1_width_0p35":     spacing(0, 1, 0.01),
    "m2_space_0p23":     spacing(1, 1, -0.01),
    "m2_space_0p25":     spacing(0, 1, 0.01),
    "m2_width_0p38":     spacing(0, 0),
    "m345_space_0p23":   spacing(3, 3, -0.01),
    "m1_wide_0p59":      spacing(1, 1, -0.01),
    "m1_wide_0p61":      spacing(0, 1, 0.01),
    "m1_wide_run_9p5":   spacing(0, 0),
    "m1_wide_width_9p5": spacing(0, 0),
    "m2_wide_0p59":      spacing(1, 1, -0.01),
    "tm2_space_4p9":     spacing(1, 1, -0.1),
    "tm2_space_5p1":     spacing(0, 1, 0.1),
    "tm2_run_49":        spacing(0, 0),
    "tm2_width_4p9":     spacing(0, 0),
    "tm2_in_ind":        spacing(0, 0),
    "wrong_layer":       spacing(0, 1, 0.03),
    "margin_order_a":    spacing(0, 2, 0.01),
    "margin_order_b":    spacing(0, 2, 0.01),
    "violation_order_a": spacing(2, 2, -0.02),
    "violation_order_b": spacing(2, 2, -0.02),
}

# metal alone must leave LU.b unmeasured, never passed
SPACING["m1_space_0p23"].update({"nplus_areas": (0, 0),
                                 "lub_worst_um": (None, 0)})

REFUSED = {
    "missing":         ["missing.gds"],
    "empty":           ["empty.gds"],
    "garbled":         ["garbled.gds"],
    "truncated":       ["truncated.gds"],
    "no_top":          ["no_top.gds"],
    "no_layers":       ["no_layers.gds"],
    "two_tops":        ["two_tops.gds"],
    "wrong_top":       ["lub_19.gds", "NOCELL"],
}

NAMED_TOP = {"two_tops": (["two_tops.gds", "TOP"],
                          {"lub_worst_um": (19.0, LUB)})}


# -----------------------------------------------------------------------------
# Running
# -----------------------------------------------------------------------------

def run(arguments):
    paths = [str(CASES / arguments[0])] + arguments[1:]
    return subprocess.run([sys.executable, str(SCRIPT)] + paths,
                          capture_output=True, text=True, timeout=300)


def figures(output):
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def main():
    written = subprocess.run([sys.executable, str(WRITER), str(CASES)])
    if written.returncode != 0:
        print("case writer failed")
        print("0 passed, 1 failed")
        sys.exit(1)

    passed = 0
    failed = 0

    def check(ok, message):
        nonlocal passed, failed
        if ok:
            passed += 1
        else:
            failed += 1
            print("FAIL " + message)

    # known answers
    measured = {name: ([name + ".gds"], expected)
                for name, expected in {**LATCHUP, **SPACING}.items()}
    measured.update(NAMED_TOP)
    for name, (arguments, expected) in measured.items():
        result = run(arguments)
        check(result.returncode == 0,
              f"{name}: exit {result.returncode}: {result.stderr.strip()}")
        found = figures(result.stdout)
        for figure, (value, tolerance) in expected.items():
            got = found.get(figure)
            if value is None:
                check(got is None, f"{name}: {figure} = {got}, expected none")
            else:
                check(got is not None and abs(got - value) <= tolerance,
                      f"{name}: {figure} = {got}, expected {value}")

    # refused inputs
    for name, arguments in REFUSED.items():
        result = run(arguments)
        check(result.returncode != 0, f"{name}: exit 0, expected a failure")
        check(result.stderr.strip() != "", f"{name}: no message on stderr")
        check(not figures(result.stdout), f"{name}: figures printed")

    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
