"""LU.b and the wide-metal space rules of IHP SG13G2, measured on a GDS."""

from __future__ import annotations

import math
import sys
from pathlib import Path

import klayout.db as kdb

# DEFINITIONS (GDS layer, datatype), from the kit's sg13g2.map and layers_def.drc
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0),
          "metal4": (50, 0), "metal5": (67, 0), "topmetal2": (134, 0)}

# (width above, parallel run above, least space), um, from sg13g2_tech_default.json
_MN = ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))
WIDE_RULES = {"metal1": ((0.3, 1.0, 0.22), (10.0, 10.0, 0.6)),
              "metal2": _MN, "metal3": _MN, "metal4": _MN, "metal5": _MN,
              "topmetal2": ((5.0, 50.0, 5.0),)}
WINDOW = 10.0               # space search window, in multiples of the layer's largest rule space
CIRCLE_POINTS = 64          # vertices of the polygon inscribed in the distance circle
TOLERANCE_UM = 0.01         # bisection step where the LU.b distance stops


class RuleError(Exception):
    """The layout gives nothing real to measure."""


# READING

def load(path: str | Path, top: str | None = None) -> tuple[kdb.Layout, kdb.Cell]:
    """The layout in `path` and its cell `top`, or its only top cell."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as error:
        raise RuleError(f"{path}: unreadable ({error})") from None
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise RuleError(f"{path}: no cell {top}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path}: needs exactly one top cell, has {names}; name one")
    return layout, tops[0]


def region(layout: kdb.Layout, cell: kdb.Cell, layer: tuple[int, int]) -> kdb.Region:
    """Merged shapes of `layer` in `cell` and below."""
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


# RULES

def lu_b(layout: kdb.Layout, cell: kdb.Cell) -> tuple[float, int]:
    """Farthest distance (um) of any N+ active point in PWell from a substrate tie, and the tie count.

    The distance is inf when there is no tie. Raises RuleError when there is no N+ active in PWell.
    """
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    no_pwell = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    nplus = activ - psd - region(layout, cell, NSD_BLOCK) - no_pwell
    ties = ((activ & psd) - no_pwell).interacting(region(layout, cell, CONT))
    if nplus.is_empty():
        raise RuleError("no N+ active outside NWell: nothing to judge for LU.b")
    if ties.is_empty():
        return math.inf, 0

    def covered(radius: int) -> bool:
        step = 2.0 * math.pi / CIRCLE_POINTS
        circle = kdb.Polygon([kdb.Point(round(radius * math.cos(i * step)), round(radius * math.sin(i * step)))
                              for i in range(CIRCLE_POINTS)])
        return (nplus - ties.minkowski_sum(circle)).is_empty()

    box = (nplus + ties).bbox()
    low, high = 0, 2 * math.ceil(math.hypot(box.width(), box.height())) + 2
    while high - low > max(1, round(TOLERANCE_UM / layout.dbu)):
        middle = (low + high) // 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return high * layout.dbu, ties.count()


def wide_space(layout: kdb.Layout, cell: kdb.Cell) -> tuple[dict[str, float], int]:
    """Least space (um) beside wide metal for each layer with a wide part, and the count of faults.

    Wide parts are the opening of the layer by half the width threshold. Only facing edges whose
    parallel run exceeds the rule's count; faults at one place under several rules count once.
    """
    dbu = layout.dbu
    least, faults = {}, 0
    for name, layer in METALS.items():
        metal = region(layout, cell, layer)
        window = round(WINDOW * max(rule[2] for rule in WIDE_RULES[name]) / dbu)
        spaces, marks, wide_found = [], kdb.Region(), False
        for width, run, space in WIDE_RULES[name]:
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                continue
            wide_found = True
            pairs = metal.separation_check(wide, window, False, kdb.Metrics.Projection, None,
                                           round(run / dbu) + 1, None, False)
            for pair in pairs.each():
                spaces.append(pair.distance())
                if pair.distance() < round(space / dbu):
                    marks.insert(pair.normalized().polygon(0))
        if wide_found:
            least[name] = min(spaces) * dbu if spaces else math.inf
            faults += marks.merged().count()
    return least, faults


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) not in (1, 2):
        print("usage: rulecheck.py GDS [TOPCELL]", file=sys.stderr)
        return 2
    try:
        layout, cell = load(*args)
        far, ties = lu_b(layout, cell)
        least, faults = wide_space(layout, cell)
    except RuleError as error:
        print(f"rulecheck: {error}", file=sys.stderr)
        return 1
    # A distance that found nothing (no tie, no facing metal) is left unprinted, never a number.
    if math.isfinite(far):
        print(f"lub_far_um = {far:.2f}")
    print(f"lub_ties = {ties}")
    for name, space in least.items():
        if math.isfinite(space):
            print(f"{name}_wide_space_um = {space:.3f}")
    print(f"wide_space_faults = {faults}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
