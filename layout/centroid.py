"""Common-centroid and row-end balance of the matched transistor sets, measured on a GDS."""

from __future__ import annotations

import math
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

# the rule check beside this file reads a GDS the same way
sys.path.insert(0, str(Path(__file__).resolve().parent))
import rulecheck  # noqa: E402

# LAYERS (GDS layer, datatype) of IHP SG13G2
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
POLYRES = (128, 0)
METALS = ((8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0))
VIAS = ((19, 0), (29, 0), (49, 0), (66, 0), (125, 0))
LABEL_PURPOSES = (25, 2)

EVEN_TOLERANCE_UM = 0.01
END_SHARE_TOLERANCE = 1e-9
PROBE_OFFSET_UM = 0.005     # how far outside a gate edge its diffusion is probed


class CentroidError(Exception):
    """The layout cannot be read or holds nothing to judge."""


@dataclass(eq=False)
class Finger:
    kind: str
    x: float
    y: float
    l: float
    w: float
    gate: str
    left: str | None
    right: str | None
    active: int
    active_shape: kdb.DPolygon
    index: int = 0
    first: bool = False
    last: bool = False

    @property
    def nets(self) -> set[str]:
        return {net for net in (self.left, self.right) if net is not None}

    @property
    def area(self) -> float:
        return self.w * self.l

    @property
    def end(self) -> bool:
        return self.first or self.last


@dataclass(frozen=True)
class Half:
    gate: str
    drain: str
    rails: frozenset[str]

    def names(self) -> list[str]:
        return [self.gate, self.drain, *sorted(self.rails)]


@dataclass(frozen=True)
class MatchedSet:
    name: str
    a: Half
    b: Half


@dataclass
class Extraction:
    fingers: list[Finger]
    nets: frozenset[str]


@dataclass
class Verdict:
    name: str
    status: str
    reasons: list[str]
    counts: tuple[int, int] = (0, 0)
    centroids: tuple[tuple[float, float], tuple[float, float]] | None = None
    distance: float = math.nan
    tolerance: float = math.nan
    pitch: float = math.nan
    ends: tuple[tuple[int, int], tuple[int, int]] | None = None

    @property
    def passed(self) -> bool:
        return self.status == "pass"

    @property
    def reason(self) -> str:
        return "; ".join(self.reasons)


def half(gate: str, drain: str, *rails: str) -> Half:
    return Half(gate, drain, frozenset(rails))


# SETS OF THE DRAWN CORE
CORE_SETS = (
    MatchedSet("OTA input pair M1/M2", half("FB", "MIR", "TAIL"), half("VREF", "GATE", "TAIL")),
    MatchedSet("OTA mirror M3/M4", half("MIR", "MIR", "VIN"), half("MIR", "GATE", "VIN")),
    MatchedSet("OpAmp input pair M1/M2", half("VREF", "Y", "TP"), half("FB", "X", "TP")),
    MatchedSet("OpAmp load mirror M3/M4", half("Y", "Y", "VSS"), half("Y", "X", "VSS")),
    MatchedSet("injector pair M8/M9", half("OUT", "MIR", "SA", "SB"), half("VREF", "GATE", "SA", "SB")),
    MatchedSet("injector tails M10/M11", half("NB", "SA", "VSS"), half("NB", "SB", "VSS")),
    MatchedSet("bias mirror MP1/MP2", half("PMIR", "NREF", "VIN"), half("PMIR", "PMIR", "VIN")),
    MatchedSet("beta multiplier MN1/MN2", half("NREF", "NREF", "VSS", "NR"), half("NREF", "PMIR", "VSS", "NR")),
)


# READING

def load(path: str | Path, top: str | None = None) -> tuple[kdb.Layout, kdb.Cell]:
    """The layout in `path` and its cell `top`, or its only top cell, read as the rule check reads it."""
    try:
        return rulecheck.load(path, top)
    except rulecheck.RuleError as error:
        raise CentroidError(str(error)) from None


# EXTRACTION

def extract(path: str | Path, top: str | None = None) -> Extraction:
    """Every gate finger under the top cell, flattened, with the nets at its gate and either side."""
    layout, cell = load(path, top)

    # Flatten first: even from a shape iterator the extractor keeps one circuit per PCell, and a strip
    # that is wired only inside its PCell would then come back as that circuit's net, not the top's.
    cell.flatten(True)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

    def make(layer: tuple[int, int], name: str) -> kdb.Region:
        return l2n.make_layer(layout.layer(*layer), name)

    activ = make(ACTIV, "activ")
    gatpoly = make(GATPOLY, "gatpoly")
    cont = make(CONT, "cont")
    psd = make(PSD, "psd")
    metals = [make(layer, f"metal{level}") for level, layer in enumerate(METALS, 1)]
    vias = [make(layer, f"via{level}") for level, layer in enumerate(VIAS, 1)]

    # The rhigh body is GatPoly too; cut it at the PolyRes marker, or each resistor shorts its two ends.
    diffusion = activ - gatpoly
    poly = gatpoly - make(POLYRES, "polyres")
    l2n.register(diffusion, "diffusion")
    l2n.register(poly, "poly")

    # connectivity
    for conductor in (diffusion, poly, cont, *metals, *vias):
        l2n.connect(conductor)
    l2n.connect(diffusion, cont)
    l2n.connect(poly, cont)
    l2n.connect(cont, metals[0])
    for low, via, high in zip(metals, vias, metals[1:]):
        l2n.connect(low, via)
        l2n.connect(via, high)
    for level, (number, _) in enumerate(METALS, 1):
        for purpose in LABEL_PURPOSES:
            texts = l2n.make_text_layer(layout.layer(number, purpose), f"label{level}_{purpose}")
            l2n.connect(metals[level - 1], texts)
    l2n.extract_netlist()

    circuit = next(l2n.netlist().each_circuit())
    named = frozenset(net.name for net in circuit.each_net() if net.name)

    # net names
    dbu = layout.dbu
    placeholders: dict[int, str] = {}

    def probe(region: kdb.Region, x: float, y: float) -> str | None:
        net = l2n.probe_net(region, kdb.DPoint(x, y))
        if net is None:
            return None
        if net.name:
            return net.name
        return placeholders.setdefault(net.cluster_id, f"?{x:.3f},{y:.3f}")

    # active areas
    actives = sorted(activ.merged().each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    gates = (activ & gatpoly).merged()
    ptype = {polygon.to_s() for polygon in gates.overlapping(psd).each()}
    polygons = sorted(gates.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))

    fingers: list[Finger] = []
    for polygon in polygons:
        box = polygon.bbox()
        centre = box.center()
        holder = next((i for i, active in enumerate(actives)
                       if active.bbox().contains(centre) and active.inside(centre)), None)
        if holder is None:
            raise CentroidError(f"gate at {centre.x * dbu:.3f}, {centre.y * dbu:.3f} lies in no active area")
        x, y = centre.x * dbu, centre.y * dbu
        gate = probe(poly, x, y)
        if gate is None:
            raise CentroidError(f"gate at {x:.3f}, {y:.3f} has no poly net")
        fingers.append(Finger(
            kind="p" if polygon.to_s() in ptype else "n",
            x=x, y=y, l=box.width() * dbu, w=box.height() * dbu, gate=gate,
            left=probe(diffusion, box.left * dbu - PROBE_OFFSET_UM, y),
            right=probe(diffusion, box.right * dbu + PROBE_OFFSET_UM, y),
            active=holder, active_shape=actives[holder].to_dtype(dbu)))

    # place in each active
    by_active: dict[int, list[Finger]] = {}
    for finger in fingers:
        by_active.setdefault(finger.active, []).append(finger)
    for row in by_active.values():
        row.sort(key=lambda finger: finger.x)
        for i, finger in enumerate(row):
            finger.index, finger.first, finger.last = i, i == 0, i == len(row) - 1
    return Extraction(fingers, named)


# HALVES

def chains(fingers: list[Finger], gate: str, stops: frozenset[str]) -> list[list[Finger]]:
    """Fingers on `gate`, grouped where they share a diffusion net that is not one of `stops`."""
    gated = [finger for finger in fingers if finger.gate == gate]
    parent = list(range(len(gated)))

    def root(i: int) -> int:
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    holders: dict[str, int] = {}
    for i, finger in enumerate(gated):
        for net in finger.nets - stops:
            if net in holders:
                parent[root(i)] = root(holders[net])
            else:
                holders[net] = i

    groups: dict[int, list[Finger]] = {}
    for i, finger in enumerate(gated):
        groups.setdefault(root(i), []).append(finger)
    return list(groups.values())


def half_fingers(fingers: list[Finger], side: Half) -> list[Finger]:
    """The fingers of the chains on the half's gate that reach both its drain and one of its rails.

    Chains break at the drain as well as at the rails. OTA M2 and injector M9 share gate VREF and
    drain GATE, and a chain running through GATE would hand each set the other's finger.
    """
    kept = []
    for chain in chains(fingers, side.gate, side.rails | {side.drain}):
        nets = set().union(*(finger.nets for finger in chain))
        if side.drain in nets and nets & side.rails:
            kept.extend(chain)
    return kept


# JUDGING

def centroid(fingers: list[Finger]) -> tuple[float, float]:
    total = sum(finger.area for finger in fingers)
    return (sum(finger.x * finger.area for finger in fingers) / total,
            sum(finger.y * finger.area for finger in fingers) / total)


def unit_pitch(fingers: list[Finger]) -> float | None:
    """Median centre distance of neighbouring fingers that share an active area, or None."""
    by_active: dict[int, list[Finger]] = {}
    for finger in fingers:
        by_active.setdefault(finger.active, []).append(finger)
    steps = []
    for row in by_active.values():
        row.sort(key=lambda finger: finger.x)
        steps += [math.dist((a.x, a.y), (b.x, b.y)) for a, b in zip(row, row[1:])]
    return statistics.median(steps) if steps else None


def unlabelled(extraction: Extraction, name: str) -> str:
    # KLayout names a net that carries several different labels by joining them with commas.
    joined = sorted(net for net in extraction.nets if name in net.split(","))
    if joined:
        return f"{name} is labelled only on net {joined[0]}, which carries other labels too"
    return f"no net labelled {name}"


def judge(extraction: Extraction, matched: MatchedSet) -> Verdict:
    needed = dict.fromkeys(matched.a.names() + matched.b.names())
    missing = [name for name in needed if name not in extraction.nets]
    if missing:
        return Verdict(matched.name, "unjudged", [unlabelled(extraction, name) for name in missing])

    a = half_fingers(extraction.fingers, matched.a)
    b = half_fingers(extraction.fingers, matched.b)
    verdict = Verdict(matched.name, "fail", [], (len(a), len(b)))
    empty = [label for label, side in (("A", a), ("B", b)) if not side]
    if empty:
        verdict.reasons = [f"half {label} has no fingers" for label in empty]
        return verdict
    shared = set(a) & set(b)
    if shared:
        verdict.reasons = [f"{len(shared)} fingers belong to both halves, their chains reaching both drains"]
        return verdict

    # centroids
    verdict.centroids = (centroid(a), centroid(b))
    verdict.distance = math.dist(*verdict.centroids)
    pitch = unit_pitch(a + b)
    verdict.pitch = math.nan if pitch is None else pitch
    if len(a) % 2 or len(b) % 2:
        if pitch is None:
            verdict.status = "unjudged"
            verdict.reasons = ["odd counts, and no two fingers of the set share an active to give a pitch"]
            return verdict
        verdict.tolerance = pitch / 2
    else:
        verdict.tolerance = EVEN_TOLERANCE_UM
    if verdict.distance > verdict.tolerance:
        verdict.reasons.append(f"centroids {verdict.distance:.3f} um apart, over {verdict.tolerance:.3f}")

    # row ends
    verdict.ends = ((sum(finger.end for finger in a), len(a)), (sum(finger.end for finger in b), len(b)))
    (ends_a, count_a), (ends_b, count_b) = verdict.ends
    if abs(ends_a / count_a - ends_b / count_b) > END_SHARE_TOLERANCE:
        verdict.reasons.append(f"row ends uneven, A {ends_a}/{count_a} against B {ends_b}/{count_b}")

    if not verdict.reasons:
        verdict.status = "pass"
    return verdict


def judge_all(extraction: Extraction, sets=CORE_SETS) -> list[Verdict]:
    return [judge(extraction, matched) for matched in sets]


# REPORT

def table(verdicts: list[Verdict]) -> str:
    def point(value) -> str:
        return "-" if value is None else f"{value[0]:.3f},{value[1]:.3f}"

    def number(value: float) -> str:
        return "-" if math.isnan(value) else f"{value:.3f}"

    def share(value) -> str:
        return "-" if value is None else f"{value[0]}/{value[1]}"

    header = ("set", "A", "B", "centroid A", "centroid B", "distance", "tolerance", "ends A", "ends B",
              "verdict", "reason")
    rows = [header]
    for verdict in verdicts:
        centroids = verdict.centroids or (None, None)
        ends = verdict.ends or (None, None)
        rows.append((verdict.name, str(verdict.counts[0]), str(verdict.counts[1]), point(centroids[0]),
                     point(centroids[1]), number(verdict.distance), number(verdict.tolerance), share(ends[0]),
                     share(ends[1]), verdict.status, verdict.reason))
    widths = [max(len(row[i]) for row in rows) for i in range(len(header))]
    widths[-1] = 0
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows)


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) not in (1, 2):
        print("usage: centroid.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        extraction = extract(*args)
    except CentroidError as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 1
    verdicts = judge_all(extraction)
    print(table(verdicts))
    return 0 if all(verdict.passed for verdict in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
