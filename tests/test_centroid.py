"""Tests of layout/centroid.py on layouts drawn from tests/cases/centroid, and on the drawn core."""

from __future__ import annotations

import importlib.util
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "centroid.py"
CASES = ROOT / "tests" / "cases" / "centroid"
GDS = ROOT / "build" / "gds" / "jial_core.gds"
_SPEC = importlib.util.spec_from_file_location("centroid", SCRIPT)
centroid = importlib.util.module_from_spec(_SPEC)
sys.modules["centroid"] = centroid     # dataclasses look their module up here while it loads
_SPEC.loader.exec_module(centroid)

# Kit layers, typed again rather than imported, so that a wrong number in the script shows
ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
METAL1, METAL1_PIN, METAL1_TEXT = (8, 0), (8, 2), (8, 25)

STRIP_UM = 0.5
CONTACT_UM = 0.16
HEAD_UM = 0.5
HEAD_SPACE_UM = 0.4
ACTIVE_SPACE_UM = 1.0
ROW_SPACE_UM = 3.0

REQUIRED_CASES = {"abba_end_dummies", "aabb_end_dummies", "abba_island_dummies", "odd_27_25",
                  "stack_one_row", "stack_crossed", "drain_unlabelled"}
STATUSES = ("pass", "fail", "unjudged")


# CASE FILES

class CaseError(Exception):
    """A case file line that does not parse."""


@dataclass
class Case:
    name: str
    width: float | None = None
    length: float | None = None
    halves: dict[str, centroid.Half] = field(default_factory=dict)
    rows: list[list[tuple[str, list[str]]]] = field(default_factory=lambda: [[]])
    status: str | None = None
    reason: str = ""

    def matched(self) -> centroid.MatchedSet:
        return centroid.MatchedSet(self.name, self.halves["A"], self.halves["B"])


def logical_lines(text: str):
    """(first line number, words) of each line, comments dropped and continued lines joined."""
    start, words = None, []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].rstrip()
        more = line.endswith("\\")
        if more:
            line = line[:-1]
        if start is None:
            start = number
        words += line.split()
        if more:
            continue
        if words:
            yield start, words
        start, words = None, []
    if start is not None:
        raise CaseError(f"line {start}: continued past the end of the file")


def parse_text(name: str, text: str) -> Case:
    case = Case(name)
    for number, words in logical_lines(text):
        keyword, args = words[0], words[1:]
        where = f"{name}:{number}"
        if keyword == "finger" and len(args) == 2:
            try:
                case.width, case.length = float(args[0]), float(args[1])
            except ValueError:
                raise CaseError(f"{where}: finger needs two numbers, has {' '.join(args)}") from None
            if case.width <= 0 or case.length <= 0:
                raise CaseError(f"{where}: finger sizes must be positive")
        elif keyword == "half" and len(args) >= 4 and args[0] in ("A", "B"):
            if args[0] in case.halves:
                raise CaseError(f"{where}: half {args[0]} given twice")
            case.halves[args[0]] = centroid.half(*args[1:])
        elif keyword == "active" and args and args[0] in ("n", "p"):
            nets = args[1:]
            if len(nets) < 3 or len(nets) % 2 == 0:
                raise CaseError(f"{where}: an active needs strip, gate, strip, ..., strip; has {len(nets)} nets")
            case.rows[-1].append((args[0], nets))
        elif keyword == "row" and not args:
            if not case.rows[-1]:
                raise CaseError(f"{where}: row with no active before it")
            case.rows.append([])
        elif keyword == "expect" and args and args[0] in STATUSES:
            if case.status is not None:
                raise CaseError(f"{where}: expect given twice")
            if args[0] == "pass" and len(args) > 1:
                raise CaseError(f"{where}: a pass has no reason")
            case.status, case.reason = args[0], " ".join(args[1:])
        else:
            raise CaseError(f"{where}: cannot read '{' '.join(words)}'")

    missing = [label for label, absent in (("finger", case.width is None), ("half A", "A" not in case.halves),
                                           ("half B", "B" not in case.halves), ("active", not case.rows[-1]),
                                           ("expect", case.status is None)) if absent]
    if missing:
        raise CaseError(f"{name}: no {', '.join(missing)} line")
    return case


def parse(path: Path) -> Case:
    return parse_text(path.stem, path.read_text())


# DRAWING

def draw(case: Case, path: Path) -> Path:
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("CASE")

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(kdb.DBox(x1, y1, x2, y2))

    def contact(x, y):
        box(CONT, x - CONTACT_UM / 2, y - CONTACT_UM / 2, x + CONTACT_UM / 2, y + CONTACT_UM / 2)

    def text(layer, net, x, y):
        if not net.startswith("~"):
            cell.shapes(layout.layer(*layer)).insert(kdb.DText(net, kdb.DTrans(x, y)))

    width, length = case.width, case.length
    pitch = length + STRIP_UM
    head = max(length, HEAD_UM)
    for row_number, row in enumerate(case.rows):
        y = row_number * (width + ROW_SPACE_UM)
        x = 0.0
        for kind, nets in row:
            strips, gates = nets[0::2], nets[1::2]
            right = x + len(gates) * pitch + STRIP_UM
            box(ACTIV, x, y, right, y + width)
            if kind == "p":
                box(PSD, x - 0.2, y - 0.3, right + 0.2, y + width + 0.3)

            # strips
            for i, net in enumerate(strips):
                middle = x + i * pitch + STRIP_UM / 2
                contact(middle, y + width / 2)
                box(METAL1, middle - 0.12, y, middle + 0.12, y + width)
                text(METAL1_TEXT, net, middle, y + width / 2)

            # gates and their heads
            for i, net in enumerate(gates):
                left = x + STRIP_UM + i * pitch
                middle = left + length / 2
                bottom = y + width + HEAD_SPACE_UM
                box(GATPOLY, left, y - 0.2, left + length, bottom)
                box(GATPOLY, middle - head / 2, bottom, middle + head / 2, bottom + HEAD_UM)
                box(METAL1, middle - head / 2, bottom, middle + head / 2, bottom + HEAD_UM)
                contact(middle, bottom + HEAD_UM / 2)
                text(METAL1_PIN, net, middle, bottom + HEAD_UM / 2)
            x = right + ACTIVE_SPACE_UM
    layout.write(str(path))
    return path


def drawn(name: str, tmp_path: Path) -> tuple[Case, centroid.Extraction]:
    case = parse(CASES / f"{name}.txt")
    return case, centroid.extract(draw(case, tmp_path / f"{name}.gds"))


def run_script(*args) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          timeout=300)


# KNOWN ANSWERS

CASE_FILES = sorted(CASES.glob("*.txt"))


def test_case_folder_holds_every_case():
    assert REQUIRED_CASES <= {path.stem for path in CASE_FILES}


@pytest.mark.parametrize("path", CASE_FILES, ids=lambda path: path.stem)
def test_case(path, tmp_path):
    case = parse(path)
    verdict = centroid.judge(centroid.extract(draw(case, tmp_path / f"{path.stem}.gds")), case.matched())
    assert verdict.status == case.status, centroid.table([verdict])
    assert case.reason in verdict.reason, centroid.table([verdict])


def test_odd_counts_pass_within_half_a_pitch(tmp_path):
    case, extraction = drawn("odd_27_25", tmp_path)
    verdict = centroid.judge(extraction, case.matched())
    assert verdict.counts == (27, 25)
    assert verdict.pitch == pytest.approx(case.length + STRIP_UM)
    assert verdict.tolerance == pytest.approx(verdict.pitch / 2)
    assert 0.1 * verdict.pitch < verdict.distance < 0.15 * verdict.pitch


# EXTRACTION

def test_fingers_of_an_abba_row(tmp_path):
    _, extraction = drawn("abba_end_dummies", tmp_path)
    fingers = sorted(extraction.fingers, key=lambda finger: finger.x)
    assert [finger.gate for finger in fingers] == ["VSS", "FB", "VREF", "VREF", "FB", "VSS"]
    assert [(finger.left, finger.right) for finger in fingers] == [
        ("TAIL", "MIR"), ("MIR", "TAIL"), ("TAIL", "GATE"), ("GATE", "TAIL"), ("TAIL", "MIR"), ("MIR", "TAIL")]
    assert [finger.index for finger in fingers] == list(range(6))
    assert [finger.end for finger in fingers] == [True, False, False, False, False, True]
    assert {finger.active for finger in fingers} == {fingers[0].active}
    assert {finger.kind for finger in fingers} == {"n"}
    assert all(finger.l == pytest.approx(1.0) and finger.w == pytest.approx(2.0) for finger in fingers)
    assert fingers[1].x - fingers[0].x == pytest.approx(1.0 + STRIP_UM)
    assert extraction.nets == {"TAIL", "VSS", "MIR", "FB", "VREF", "GATE"}


def test_island_dummies_are_their_own_actives(tmp_path):
    _, extraction = drawn("abba_island_dummies", tmp_path)
    fingers = sorted(extraction.fingers, key=lambda finger: finger.x)
    assert len({finger.active for finger in fingers}) == 3
    assert [finger.end for finger in fingers] == [True, True, False, False, True, True]


def test_pmos_fingers_are_p(tmp_path):
    _, extraction = drawn("mirror_abbaabba_p", tmp_path)
    assert {finger.kind for finger in extraction.fingers} == {"p"}


def test_unlabelled_strips_get_their_own_names(tmp_path):
    _, extraction = drawn("stack_crossed", tmp_path)
    unnamed = {net for finger in extraction.fingers for net in finger.nets} - extraction.nets
    assert len(unnamed) == 8
    assert all(net.startswith("?") for net in unnamed)
    again = centroid.extract(tmp_path / "stack_crossed.gds")
    assert [(finger.left, finger.right) for finger in again.fingers] == \
        [(finger.left, finger.right) for finger in extraction.fingers]


# CHAINS

def finger(gate: str, left: str, right: str, x: float, active: int = 0) -> centroid.Finger:
    return centroid.Finger(kind="n", x=x, y=0.0, l=1.0, w=1.0, gate=gate, left=left, right=right, active=active,
                           active_shape=kdb.DPolygon())


STACKS = [finger("Y", "Y", "y1", 0), finger("Y", "y1", "y2", 1), finger("Y", "y2", "VSS", 2),
          finger("Y", "VSS", "x2", 3), finger("Y", "x2", "x1", 4), finger("Y", "x1", "X", 5),
          finger("VSS", "X", "VSS", 6)]


def test_series_stacks_split_at_the_rail():
    groups = centroid.chains(STACKS, "Y", frozenset({"VSS"}))
    assert sorted([item.x for item in group] for group in groups) == [[0, 1, 2], [3, 4, 5]]
    assert [item.x for item in centroid.half_fingers(STACKS, centroid.half("Y", "Y", "VSS"))] == [0, 1, 2]
    assert [item.x for item in centroid.half_fingers(STACKS, centroid.half("Y", "X", "VSS"))] == [3, 4, 5]


def test_without_the_rail_the_stacks_are_one_chain():
    assert len(centroid.chains(STACKS, "Y", frozenset())) == 1


def test_chains_break_at_the_drain():
    fingers = [finger("VREF", "TAIL", "GATE", 0), finger("VREF", "GATE", "TAIL", 1), finger("VREF", "SB", "GATE", 2)]
    assert [item.x for item in centroid.half_fingers(fingers, centroid.half("VREF", "GATE", "TAIL"))] == [0, 1]
    assert [item.x for item in centroid.half_fingers(fingers, centroid.half("VREF", "GATE", "SA", "SB"))] == [2]


def test_a_chain_needs_its_drain_and_a_rail():
    fingers = [finger("G", "D", "n", 0), finger("G", "n", "S", 1), finger("G", "D", "T", 2), finger("G", "E", "S", 3)]
    assert [item.x for item in centroid.half_fingers(fingers, centroid.half("G", "D", "S"))] == [0, 1]
    assert centroid.half_fingers(fingers, centroid.half("G", "D", "R")) == []
    assert [item.x for item in centroid.half_fingers(fingers, centroid.half("G", "E", "S", "R"))] == [3]


# CASE PARSING

@pytest.mark.parametrize("text", [
    "finger 2 1\nhalf A G D S\nhalf B H E S\nactive n S G D H S\n",
    "finger 2 1\nhalf A G D S\nhalf B H E S\nactive n S G D H\nexpect pass\n",
    "finger 2 1\nhalf A G D S\nhalf B H E S\nactive n S G D\nexpect maybe\n",
    "finger 2 one\nhalf A G D S\nhalf B H E S\nactive n S G D\nexpect pass\n",
    "finger 2 1\nhalf A G D S\nhalf C H E S\nactive n S G D\nexpect pass\n",
    "finger 2 1\nhalf A G D S\nhalf B H E S\nrow\nactive n S G D\nexpect pass\n",
    "finger 2 1\nhalf A G D S\nhalf B H E S\nactive n S G \\\n",
    "finger 2 1\nhalf A G D S\nhalf B H E S\nactive n S G D\nexpect pass\nmirror\n",
], ids=["no_expect", "even_nets", "unknown_verdict", "bad_number", "third_half", "empty_row", "open_continuation",
        "unknown_line"])
def test_unreadable_case_is_refused(text):
    with pytest.raises(CaseError):
        parse_text("bad", text)


# THE SCRIPT

def test_script_tables_the_core_sets(tmp_path):
    case = parse(CASES / "abba_end_dummies.txt")
    result = run_script(draw(case, tmp_path / "pair.gds"))
    assert result.returncode == 1, result.stderr
    rows = {line.split("  ")[0]: line for line in result.stdout.splitlines()[1:]}
    assert set(rows) == {matched.name for matched in centroid.CORE_SETS}
    assert rows["OTA input pair M1/M2"].endswith(" pass")
    assert " unjudged " in rows["OTA mirror M3/M4"]


@pytest.mark.parametrize("args", [["missing.gds"], []], ids=["missing", "no_arguments"])
def test_script_fails_without_a_layout(tmp_path, args):
    result = run_script(*[tmp_path / arg for arg in args])
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


# THE DRAWN CORE

def test_core_sets_are_matched():
    if not GDS.is_file():
        pytest.fail(f"{GDS.relative_to(ROOT)} is missing: run `make gds` first")
    verdicts = centroid.judge_all(centroid.extract(GDS, "jial_core"))
    failed = [verdict for verdict in verdicts if not verdict.passed]
    assert not failed, "\n" + centroid.table(failed)


def test_uncrossed_load_mirror_is_caught(tmp_path):
    """The planted fault in tests/faults/stacks_uncrossed.patch, built from a patched copy of the layout."""
    script = tmp_path / "layout" / "jial_core.py"
    script.parent.mkdir()
    script.write_text((ROOT / "layout" / "jial_core.py").read_text())
    patch = ROOT / "tests" / "faults" / "stacks_uncrossed.patch"
    applied = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    gds = tmp_path / "jial_core.gds"
    built = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"out={gds}"],
                           capture_output=True, text=True, env={**os.environ, "KLAYOUT_PATH": str(kit)})
    assert built.returncode == 0 and gds.is_file(), built.stdout + built.stderr
    verdicts = {verdict.name: verdict for verdict in centroid.judge_all(centroid.extract(gds, "jial_core"))}
    mirror = verdicts.pop("OpAmp load mirror M3/M4")
    assert mirror.status == "fail" and "centroids" in mirror.reason
    assert all(verdict.passed for verdict in verdicts.values()), centroid.table(list(verdicts.values()))
