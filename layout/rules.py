#!/usr/bin/env python3
"""Measures latch-up tie distance (LU.b) and the wide-line spaces on drawn GDS files."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# layers (number, datatype), as the kit's DRC deck reads them
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
INDUCTOR = (27, 0)
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm2": (134, 0)}
METAL_NAMES = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5", "tm2": "TopMetal2"}

LU_B_LIMIT = 20.0
LU_B_TOLERANCE = 0.005
CIRCLE_POINTS = 256


@dataclass(frozen=True)
class WideRule:
    name: str
    metal: str
    width: float
    run: float
    space: float


WIDE_RULES = (
    WideRule("m1_e", "m1", 0.3, 1.0, 0.22),
    WideRule("m1_f", "m1", 10.0, 10.0, 0.6),
    *(WideRule(f"{metal}_e", metal, 0.39, 1.0, 0.24) for metal in ("m2", "m3", "m4", "m5")),
    *(WideRule(f"{metal}_f", metal, 10.0, 10.0, 0.6) for metal in ("m2", "m3", "m4", "m5")),
    WideRule("tm2_br", "tm2", 5.0, 50.0, 5.0),
)


class RuleError(Exception):
    """A file that can't be measured."""


@dataclass
class Result:
    figure: str
    value: float | None
    limit: str
    broken: bool
    note: str = ""

    def line(self, name):
        shown = "none" if self.value is None else f"{self.value:.3f}"
        verdict = "BROKEN" if self.broken else "met"
        note = f", {self.note}" if self.note else ""
        return f"{name}: {self.figure} = {shown} ({self.limit}{note}) {verdict}"


def load(path):
    """The flattened top cell of a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} can't be read: {error}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path} has {len(tops)} top cells ({names}), not one")
    top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path} has no shapes in its top cell {top.name}")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def lu_b(layout, top):
    """Worst distance from any point of N+ Activ in the p-well to a p+ substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    digisub = region(layout, top, DIGISUB)

    # layer logic of the kit's deck: the p-well is the whole extent less n-well, p-well block
    # and the DigiSub outline; N+ is Activ without pSD or nSD block; a tie is p+ Activ in it
    extent = db.Region(top.bbox())
    pwell = extent - region(layout, top, PWELL_BLOCK) - region(layout, top, NWELL) - (digisub - digisub.sized(-1))
    nplus = (activ - (psd + region(layout, top, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell

    limit = f"limit {LU_B_LIMIT:g}"
    if nplus.is_empty():
        return Result("lu_b_worst_um", None, limit, False, "no N+ area outside an n-well")
    if ties.is_empty():
        return Result("lu_b_worst_um", math.inf, limit, True, "N+ area and no substrate tie")

    # Bisect on the radius around the ties. The circle is inscribed, so the figure can only
    # come out a little high, never low.
    def covered(radius):
        circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
        return (nplus - ties.minkowski_sum(circle)).is_empty()

    low = 0
    high = int(math.hypot(extent.bbox().width(), extent.bbox().height())) + 1
    tolerance = max(1, round(LU_B_TOLERANCE / layout.dbu))
    while high - low > tolerance:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    worst = high * layout.dbu
    return Result("lu_b_worst_um", worst, limit, worst > LU_B_LIMIT)


def wide_space(layout, top, rule):
    """Least space beside a line wider than rule.width over a parallel run above rule.run."""
    metal = region(layout, top, METALS[rule.metal])

    def to_dbu(value):
        return round(value / layout.dbu)

    search = max(10 * rule.space, 2.0)
    limit = f"required {rule.space:g} beside {METAL_NAMES[rule.metal]} wider than {rule.width:g} over a run above {rule.run:g}"

    # Wide parts as in the kit's deck, by shrinking and growing by half the width. The space is
    # measured unshielded, because the deck's shielded check lets a wide line's own edge hide
    # its neighbour, and so misses two wide lines that are too close.
    lines = metal - region(layout, top, INDUCTOR) if rule.metal == "tm2" else metal
    half = to_dbu(rule.width / 2)
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return Result(f"{rule.name}_space_um", None, limit, False, "no wide line")
    pairs = metal.separation_check(wide, to_dbu(search), False, db.Metrics.Euclidian, None, to_dbu(rule.run) + 1, None, False)
    spaces = [pair.distance() for pair in pairs.each()]
    spaces += neighbour_spaces(metal, wide, to_dbu(search), to_dbu(rule.run))
    if not spaces:
        return Result(f"{rule.name}_space_um", None, limit, False, f"nothing within {search:g}")
    least = min(spaces) * layout.dbu
    return Result(f"{rule.name}_space_um", least, limit, least < rule.space - 1e-9)


def neighbour_spaces(metal, wide, search, run):
    """Least space to each other polygon that runs beside a wide part for longer than run (all in dbu).

    The run is the length of the wide part's outline that the neighbour faces within the search
    distance, taken whole. Edge by edge, a line with via pads that reach in closer than the rule
    is cut into short pieces, none of which runs long enough to count."""
    spaces = []
    for piece in wide.each():
        own = db.Region(piece)
        for polygon in metal.not_interacting(own).interacting(own.sized(search)).each():
            neighbour = db.Region(polygon)
            facing = neighbour.separation_check(own, search, False, db.Metrics.Projection, None, None, None, False)
            outline = db.Edges([pair.second for pair in facing.each()]).merged()
            if max((edge.length() for edge in outline.each()), default=0) <= run:
                continue
            near = neighbour.separation_check(own, search, False, db.Metrics.Euclidian, None, None, None, False)
            spaces += [pair.distance() for pair in near.each()]
    return spaces


def measure(path):
    layout, top = load(path)
    return [lu_b(layout, top)] + [wide_space(layout, top, rule) for rule in WIDE_RULES]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", type=Path)
    options = parser.parse_args(arguments)

    broken = []
    failed = []
    for path in options.gds:
        try:
            results = measure(path)
        except RuleError as error:
            print(f"rules: {error}")
            failed.append(path.name)
            continue
        for result in results:
            print(result.line(path.name))
            if result.broken:
                broken.append(f"{path.name} {result.figure}")

    if broken:
        print(f"rules: FAIL, broken: {', '.join(broken)}")
    if failed:
        print(f"rules: FAIL, not measured: {', '.join(failed)}")
        return 2
    if broken:
        return 1
    print(f"rules: {len(options.gds)} files, every rule met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
