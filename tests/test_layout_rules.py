import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "jial_core.gds"

LUB_LIMIT_UM = 20.0


def figures():
    assert GDS.is_file(), "run make gds first"
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "rulecheck.py"), str(GDS), "jial_core"],
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    values = {}
    for line in done.stdout.splitlines():
        name, _, number = line.partition(" = ")
        values[name] = float(number)
    return values


def test_core_substrate_ties_within_lub():
    values = figures()
    assert values["lub_ties"] > 0
    assert values["lub_far_um"] <= LUB_LIMIT_UM


def test_core_wide_metal_space():
    assert figures()["wide_space_faults"] == 0
