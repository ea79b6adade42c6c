"""Tests of layout/rulecheck.py on small layouts built here, whose answers are known by construction."""

from __future__ import annotations

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rulecheck.py"
_SPEC = importlib.util.spec_from_file_location("rulecheck", SCRIPT)
rc = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(rc)

# Kit layers, written out here so that a swapped number in the script shows
ACTIV, CONT, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (6, 0), (7, 21), (14, 0), (31, 0), (46, 21)
M1, M2, M3, M4, M5, TM2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)


# ---------------------------------------------------------------- helpers

def build(shapes: list[tuple[tuple[int, int], tuple[float, float, float, float]]]):
    """A layout with one cell holding boxes (x1, y1, x2, y2 in um) on the given layers."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("TOP")
    for layer, (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(*layer)).insert(kdb.DBox(x1, y1, x2, y2))
    return layout, cell


def tie(x: float, y: float, size: float = 1.0):
    """A substrate tie: P+ active with a contact, lower left corner at (x, y)."""
    return [(ACTIV, (x, y, x + size, y + size)), (PSD, (x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)),
            (CONT, (x + 0.4, y + 0.4, x + 0.56, y + 0.56))]


def lines(layer, width: float, length: float, gap: float, other: float, run: float | None = None, start=0.0):
    """A line `width` by `length`, and above it at `gap` a neighbour `other` wide, `run` long."""
    run = length if run is None else run
    return [(layer, (0.0, 0.0, length, width)), (layer, (start, width + gap, start + run, width + gap + other))]


def run_script(*args) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          timeout=120)


def figures(stdout: str) -> dict[str, float]:
    result = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and name.replace("_", "").isalnum(), line
        result[name] = float(value)
    return result


NPLUS = [(ACTIV, (0.0, 0.0, 4.0, 1.0))]


# ---------------------------------------------------------------- LU.b

@pytest.mark.parametrize("far", [19.0, 21.0])
def test_lub_tie_in_line(far):
    # the N+ bar is 4 um long: its nearest point is far - 4 from the tie, its farthest far
    layout, cell = build(NPLUS + tie(far, 0.0))
    distance, ties = rc.lu_b(layout, cell)
    assert distance == pytest.approx(far, abs=0.05)
    assert ties == 1


@pytest.mark.parametrize("far", [19.0, 21.0])
def test_lub_tie_on_the_diagonal(far):
    # the tie's lower left corner is `far` from the farthest N+ corner (-1, -1), at 45 degrees
    offset = far / math.sqrt(2.0) - 1.0
    layout, cell = build([(ACTIV, (-1.0, -1.0, 0.0, 0.0))] + tie(offset, offset))
    distance, _ = rc.lu_b(layout, cell)
    assert distance == pytest.approx(far, abs=0.05)


def test_lub_ignores_other_layers():
    shapes = NPLUS + tie(19.0, 0.0)
    shapes += [(NWELL, (-1.0, 40.0, 6.0, 46.0)), (ACTIV, (0.0, 42.0, 4.0, 43.0))]   # N+ in NWell, 42 um off
    shapes += [(NSD_BLOCK, (-1.0, -40.0, 6.0, -36.0)), (ACTIV, (0.0, -39.0, 4.0, -38.0))]  # no N+ under nSD block
    shapes += [(PWELL_BLOCK, (-1.0, 60.0, 6.0, 66.0)), (ACTIV, (0.0, 62.0, 4.0, 63.0))]  # no PWell
    shapes += [(NWELL, (-1.0, 2.0, 3.0, 6.0))] + tie(0.0, 3.0)   # P+ in NWell is no substrate tie
    shapes += [(ACTIV, (0.0, -3.0, 1.0, -2.0)), (PSD, (-0.2, -3.2, 1.2, -1.8))]  # P+ without contact
    layout, cell = build(shapes)
    distance, ties = rc.lu_b(layout, cell)
    assert distance == pytest.approx(19.0, abs=0.05)
    assert ties == 1


def test_lub_ring_tie():
    # a guard ring with a 21 um square hole; the N+ centre is 10.5 um from each side
    ring = [(-11.0, -11.0, 12.0, -10.0), (-11.0, 11.0, 12.0, 12.0), (-11.0, -10.0, -10.0, 11.0),
            (11.0, -10.0, 12.0, 11.0)]
    shapes = [(ACTIV, box) for box in ring] + [(CONT, (-10.6, 0.0, -10.44, 0.16))]
    shapes += [(PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)) for x1, y1, x2, y2 in ring]
    layout, cell = build([(ACTIV, (0.0, 0.0, 1.0, 1.0))] + shapes)
    distance, ties = rc.lu_b(layout, cell)
    assert distance == pytest.approx(10.5, abs=0.05)
    assert ties == 1


def test_lub_without_tie_is_infinite():
    layout, cell = build(NPLUS)
    assert rc.lu_b(layout, cell) == (math.inf, 0)


def test_lub_without_nplus_raises():
    layout, cell = build([(NWELL, (-1.0, -1.0, 5.0, 2.0))] + NPLUS + tie(8.0, 0.0))
    with pytest.raises(rc.RuleError):
        rc.lu_b(layout, cell)


# ---------------------------------------------------------------- space beside wide metal

@pytest.mark.parametrize("shapes, name, space, faults", [
    (lines(M1, 0.5, 5.0, 0.23, 0.2), "metal1", 0.23, 0),
    (lines(M1, 0.5, 5.0, 0.21, 0.2), "metal1", 0.21, 1),
    (lines(M1, 0.5, 5.0, 0.21, 0.5), "metal1", 0.21, 1),          # both lines wide: one place
    (lines(M1, 0.5, 5.0, 0.21, 0.2, run=1.5, start=2.0), "metal1", 0.21, 1),
    (lines(M2, 0.5, 5.0, 0.25, 0.2), "metal2", 0.25, 0),
    (lines(M2, 0.5, 5.0, 0.23, 0.2), "metal2", 0.23, 1),
    (lines(M3, 12.0, 12.0, 0.61, 0.5), "metal3", 0.61, 0),
    (lines(M3, 12.0, 12.0, 0.59, 0.5), "metal3", 0.59, 1),
    (lines(M3, 12.0, 12.0, 0.2, 0.5), "metal3", 0.2, 1),          # below both rules: one place
    (lines(TM2, 6.0, 60.0, 5.1, 2.0), "topmetal2", 5.1, 0),
    (lines(TM2, 6.0, 60.0, 4.9, 2.0), "topmetal2", 4.9, 1),
])
def test_wide_space(shapes, name, space, faults):
    layout, cell = build(shapes)
    least, found = rc.wide_space(layout, cell)
    assert least == {name: pytest.approx(space, abs=1e-6)}
    assert found == faults


@pytest.mark.parametrize("layer, name", [(M2, "metal2"), (M3, "metal3"), (M4, "metal4"), (M5, "metal5")])
def test_wide_space_names_the_layer(layer, name):
    layout, cell = build(lines(layer, 0.5, 5.0, 0.23, 0.2))
    assert rc.wide_space(layout, cell) == ({name: pytest.approx(0.23, abs=1e-6)}, 1)


def test_wide_space_short_run_is_no_fault():
    layout, cell = build(lines(M1, 0.5, 5.0, 0.21, 0.2, run=0.8, start=2.0))
    least, found = rc.wide_space(layout, cell)
    assert least == {"metal1": math.inf}
    assert found == 0


@pytest.mark.parametrize("shapes", [
    lines(M1, 0.2, 5.0, 0.21, 0.2),       # narrow Metal1
    lines(M2, 0.38, 5.0, 0.23, 0.2),      # wide for Metal1, not for Metal2
    lines(TM2, 4.0, 60.0, 4.0, 4.0),      # narrower than 5 um
])
def test_narrow_lines_have_no_wide_part(shapes):
    layout, cell = build(shapes)
    assert rc.wide_space(layout, cell) == ({}, 0)


# ---------------------------------------------------------------- the script

def write(path: Path, shapes, top_cells=("TOP",)) -> Path:
    layout, cell = build(shapes)
    for name in top_cells[1:]:
        layout.create_cell(name)
    layout.write(str(path))
    return path


def test_script_prints_figures(tmp_path):
    gds = write(tmp_path / "cell.gds", NPLUS + tie(19.0, 0.0) + lines(M1, 0.5, 5.0, 0.21, 0.2))
    result = run_script(gds)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"lub_far_um", "lub_ties", "metal1_wide_space_um", "wide_space_faults"}
    assert values["lub_far_um"] == pytest.approx(19.0, abs=0.05)
    assert values["lub_ties"] == 1
    assert values["metal1_wide_space_um"] == pytest.approx(0.21)
    assert values["wide_space_faults"] == 1


def test_script_names_the_top_cell(tmp_path):
    gds = write(tmp_path / "two.gds", NPLUS + tie(21.0, 0.0), top_cells=("TOP", "OTHER"))
    assert run_script(gds).returncode != 0
    result = run_script(gds, "TOP")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"lub_far_um": pytest.approx(21.0, abs=0.05), "lub_ties": 1,
                                      "wide_space_faults": 0}
    assert run_script(gds, "NOCELL").returncode != 0


def garbled(tmp_path: Path) -> Path:
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no layout")
    return path


def truncated(tmp_path: Path) -> Path:
    gds = write(tmp_path / "whole.gds", NPLUS + tie(19.0, 0.0))
    data = gds.read_bytes()
    (tmp_path / "truncated.gds").write_bytes(data[: len(data) // 2])
    return tmp_path / "truncated.gds"


@pytest.mark.parametrize("make", [
    lambda tmp: tmp / "missing.gds",
    garbled,
    truncated,
    lambda tmp: write(tmp / "no_nplus.gds", lines(M1, 0.5, 5.0, 0.21, 0.2) + tie(0.0, 0.0)),
    lambda tmp: write(tmp / "nplus_in_nwell.gds", [(NWELL, (-1.0, -1.0, 5.0, 2.0))] + NPLUS + tie(8.0, 0.0)),
], ids=["missing", "garbled", "truncated", "no_nplus", "nplus_in_nwell"])
def test_script_fails_without_a_measurement(tmp_path, make):
    result = run_script(make(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()
