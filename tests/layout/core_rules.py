#!/usr/bin/env python3
# =============================================================================
# core_rules.py    LU.b and wide-line spacing on the drawn core
# =============================================================================

# signoff's command benches must read a netlist, and the rule script reads the
# GDS, so the drawn core's rule figures are held to their limits here.

import re
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "layout" / "rules.py"
GDS    = ROOT / "build" / "layout" / "tekcmp_core.gds"

# figure: (lowest, highest)
LIMITS = {
    "lub_worst_um":          (None, 20.0),
    "nplus_areas":           (1, None),
    "substrate_ties":        (1, None),
    "wide_space_violations": (None, 0),
}

result = subprocess.run([sys.executable, str(SCRIPT), str(GDS), "tekcmp_core"],
                        capture_output=True, text=True)
figures = {}
for line in result.stdout.splitlines():
    match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
    if match:
        figures[match.group(1)] = float(match.group(2))

passed = failed = 0
if result.returncode != 0:
    print(f"rules.py exited {result.returncode}: {result.stderr.strip()}")
    failed += 1
for name, (lowest, highest) in LIMITS.items():
    value = figures.get(name)
    if value is None:
        print(f"{name}: not printed")
        failed += 1
    elif (lowest is not None and value < lowest) or (highest is not None and value > highest):
        print(f"{name} = {value} outside {lowest} to {highest}")
        failed += 1
    else:
        print(f"{name} = {value}")
        passed += 1
print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
