import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KEEP = object()
OUTER_MAKE = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


def environment() -> dict:
    """This process's environment without what an outer make (make test) passes to its children."""
    return {key: value for key, value in os.environ.items() if key not in OUTER_MAKE}


def make(*goals, pdk_root=KEEP):
    """make in the project's root, with PDK_ROOT as given, kept, or unset for None."""
    env = environment()
    if pdk_root is None:
        env.pop("PDK_ROOT", None)
    elif pdk_root is not KEEP:
        env["PDK_ROOT"] = str(pdk_root)
    return subprocess.run(["make", "--no-print-directory", *goals], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=120)


def said(done) -> list[str]:
    return [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]


def phony_targets() -> list[str]:
    found = re.search(r"^\.PHONY:(.*)$", (ROOT / "Makefile").read_text(), re.M)
    assert found, "the Makefile has no .PHONY line"
    return found.group(1).split()


# KIT

@pytest.mark.parametrize("pdk_root", ["/nonexistent", "", "nokit", None])
@pytest.mark.parametrize("goal", ["tt", "test", "sweeps", "netlists"])
def test_a_missing_or_wrong_kit_stops_at_once(tmp_path, pdk_root, goal):
    if pdk_root == "nokit":
        pdk_root = tmp_path / "nokit"
        pdk_root.mkdir()
    done = make(goal, pdk_root=pdk_root)
    assert done.returncode != 0
    lines = said(done)
    assert len(lines) == 1, lines
    assert "PDK_ROOT" in lines[0] and "ihp-sg13g2" in lines[0]


def test_the_shell_forms_stop_with_the_message():
    for command in ("PDK_ROOT=/nonexistent make tt", "env -u PDK_ROOT make tt"):
        done = subprocess.run(["sh", "-c", command], cwd=ROOT, capture_output=True, text=True, timeout=120,
                              env=environment())
        assert done.returncode != 0, command
        assert len(said(done)) == 1 and "PDK_ROOT" in said(done)[0], command


@pytest.mark.parametrize("goal", ["help", "model"])
def test_goals_without_the_kit_run_without_it(goal):
    done = make("-n", goal, pdk_root=None)
    assert done.returncode == 0, said(done)
    assert not any("PDK_ROOT" in line for line in said(done))


# HELP

def test_help_lists_every_target_once():
    done = make("help")
    assert done.returncode == 0
    lines = said(done)
    named = [line.split()[1] for line in lines]
    assert sorted(named) == sorted(phony_targets())
    assert all(line.startswith("make ") and len(line.split()) > 2 for line in lines)


# SWEEPS

def test_sweeps_fits_afresh_and_has_no_fallback_to_an_old_fit():
    assert os.environ.get("PDK_ROOT"), "the sweeps rule needs the kit to be read"
    done = make("-n", "sweeps")
    assert done.returncode == 0, said(done)
    text = done.stdout
    assert "test -s" not in text and "params.json" not in text
    removed = text.index("rm -rf build/signoff/jial.sweeps")
    checked = text.index("import matplotlib, numpy")
    assert checked < removed < text.index("signoff sim signoff/jial.toml model --corner $corner")
    assert "jialmeas.sweeps build/signoff/jial.sweeps/tt/spec/model/tt build/signoff/jial.sweeps/slow" in text
