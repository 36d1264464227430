# ==============================================================================
# sauce/checks/centroid.py         common centroid and dummy edge of arrays
# ==============================================================================
"""Centroid check of a capacitor array, from its GDS and extracted connectivity.

The file must be a GDS stream with exactly one top cell, which is flattened.
KLayout's LayoutToNetlist extracts the nets from the layers below. Activ is cut
at GatPoly, so source and drain are separate pieces, and only the n-tap joins
the well.

    ntap     = Activ NOT GatPoly AND NWell NOT pSD
    diff     = Activ NOT GatPoly NOT ntap
    channel  = GatPoly AND Activ AND pSD, each polygon lying wholly in NWell

    NWell - ntap - Cont,  diff - Cont,  GatPoly - Cont
    Cont - Metal1 - Via1 - Metal2 - Via2 - Metal3 - Via3 - Metal4

A text on the pin (2) or text (25) datatype of Metal1 to Metal4 names the net
of that metal under its origin. A label on no metal fails.

Every channel is a pmos capacitor. Its plate is the net of the NWell around it
and its gate the net of the GatPoly over it. A unit is the set of channels on
one gate net (node A). Node A is never a port, so a gate net with a label
fails. A unit's position is the centroid of its gate area, and its key is the
set of its plate-net names. A plate net without a label, or with two different
labels, fails. A capacitor is the set of units of one key and is named by it
(B0/SUM). A dummy is a unit whose only plate net is VCM.

The placement grid is found on each axis. Unit positions within 5 nm of the
first of a group form one column (or row), and the columns must be evenly
spaced to within 5 nm. Their spacing is the grid step. An uneven grid, or one
of a single column or row, fails rather than having its step guessed.

The common centroid is the centre of the placement grid, the point about which
a common-centroid array is symmetric. The mean of the active units would not
serve, because a capacitor with an odd count pairs its lone unit with a dummy
and so pulls that mean off the centre. A capacitor passes when its centroid,
the mean position of its units, lies at most one grid step from the common
centroid on each axis, so exactly one step passes. The outermost columns and rows form the array's edge. Every slot of
the edge must hold a unit, and every unit there must be a dummy.

A missing, unreadable or empty file fails, and so does one without labels,
without a VCM label, without pmos channels or without an active unit.

    python -m sauce.checks.centroid FILE [FILE ...]

prints per file the grid, a line per capacitor with its unit count, centroid
and offset, the worst offset and a verdict line, and exits 1 if any file fails.
"""

from __future__ import annotations

import functools
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from sauce.checks import gds
from sauce.tech import GRID, LAYER

DUMMY_NET = "VCM"
TOLERANCE = GRID    # um, grouping of positions and evenness of the grid
LIMIT = 1.0         # grid steps
DIGITS = 9          # offsets are rounded, so that exactly one step passes

# ==============================================================================
# results
# ==============================================================================
@dataclass(frozen=True)
class Capacitor:
    name: str
    units: int
    centroid: tuple[float, float]   # um
    offset: tuple[float, float]     # grid steps from the common centroid

    @property
    def worst(self) -> float:
        return max(abs(self.offset[0]), abs(self.offset[1]))


@dataclass(frozen=True)
class Result:
    passed: bool
    reason: str
    top: str = ""
    units: int = 0
    dummies: int = 0
    slots: tuple[int, int] = (0, 0)         # columns, rows
    step: tuple[float, float] = (0.0, 0.0)  # um
    capacitors: tuple[Capacitor, ...] = ()

    @property
    def worst(self) -> Capacitor | None:
        """The capacitor farthest off the common centroid, first by name on a tie."""
        return max(self.capacitors, key=lambda capacitor: capacitor.worst, default=None)


@dataclass(frozen=True)
class Unit:
    key: tuple[str, ...]
    position: tuple[float, float]   # um

    @property
    def name(self) -> str:
        return "/".join(self.key)

    @property
    def dummy(self) -> bool:
        return self.key == (DUMMY_NET,)


class Rejected(Exception):
    """The layout can't be judged, or fails before the grid is known."""


def _plural(number: int, noun: str) -> str:
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def _more(number: int) -> str:
    return f" ({number} more)" if number else ""


def _point(point: kdb.Point, dbu: float) -> str:
    return f"({point.x * dbu:g}, {point.y * dbu:g}) um"


# ==============================================================================
# units
# ==============================================================================
def _inner_point(polygon: kdb.Polygon) -> kdb.Point:
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    return kdb.Point(sum(point.x for point in points) // len(points),
                     sum(point.y for point in points) // len(points))


def _moments(polygon: kdb.Polygon) -> tuple[float, float, float]:
    """Area and first moments of a polygon with its holes, in dbu."""
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
    totals = [0.0, 0.0, 0.0]
    for number, points in enumerate(contours):
        area = moment_x = moment_y = 0.0
        for this, after in zip(points, points[1:] + points[:1]):
            cross = this.x * after.y - after.x * this.y
            area += cross / 2
            moment_x += (this.x + after.x) * cross / 6
            moment_y += (this.y + after.y) * cross / 6
        sign = (1 if area > 0 else -1) * (1 if number == 0 else -1)
        for index, value in enumerate((area, moment_x, moment_y)):
            totals[index] += sign * value
    return totals[0], totals[1], totals[2]


def _plate_name(names: dict[int, set[str]], net, where: str) -> str:
    labels = names.get(net.cluster_id, set())
    if not labels:
        raise Rejected(f"the well of the pmos channel at {where} carries no label")
    if len(labels) > 1:
        raise Rejected(f"the well of the pmos channel at {where} carries {len(labels)} labels ({', '.join(sorted(labels))})")
    return next(iter(labels))


def _units(layout, top, extractor, layers, names) -> list[Unit]:
    channels = (layers["gatpoly"] & layers["activ"] & layers["psd"]).inside(layers["nwell"])
    if channels.is_empty():
        raise Rejected("no pmos channel (GatPoly AND Activ AND pSD inside NWell), so no units")

    # channels grouped by gate net
    groups: dict[int, dict] = {}
    for polygon in channels.each():
        point = _inner_point(polygon)
        where = _point(point, layout.dbu)
        gate = extractor.probe_net(layers["gatpoly"], point)
        well = extractor.probe_net(layers["nwell"], point)
        if gate is None or well is None:
            raise Rejected(f"pmos channel at {where} has no gate or well net")
        if gate.cluster_id in names:
            labels = ", ".join(sorted(names[gate.cluster_id]))
            raise Rejected(f"the pmos gate at {where} is on labelled net {labels}, not on a node A of its own")
        group = groups.setdefault(gate.cluster_id, {"plates": set(), "moments": [0.0, 0.0, 0.0]})
        group["plates"].add(_plate_name(names, well, where))
        for index, value in enumerate(_moments(polygon)):
            group["moments"][index] += value

    units = []
    for group in groups.values():
        area, moment_x, moment_y = group["moments"]
        position = (moment_x / area * layout.dbu, moment_y / area * layout.dbu)
        units.append(Unit(tuple(sorted(group["plates"])), position))
    return units


# ==============================================================================
# grid
# ==============================================================================
def _axis(values: list[float], axis: str) -> tuple[float, float, int]:
    """First column (or row), grid step and count of columns on one axis."""
    ordered = sorted(values)
    groups = [[ordered[0]]]
    for value in ordered[1:]:
        if value - groups[-1][0] > TOLERANCE:
            groups.append([value])
        else:
            groups[-1].append(value)
    centres = [sum(group) / len(group) for group in groups]
    if len(centres) < 2:
        raise Rejected(f"every unit lies at one {axis} position, so there is no grid step")

    step = (centres[-1] - centres[0]) / (len(centres) - 1)
    gaps = [after - this for this, after in zip(centres, centres[1:])]
    if any(abs(gap - step) > TOLERANCE for gap in gaps):
        listed = ", ".join(f"{gap:.4g}" for gap in gaps)
        raise Rejected(f"unit {axis} positions are not evenly spaced (gaps {listed} um)")
    return centres[0], step, len(centres)


def _edge_problems(units: list[Unit], origin, step, slots) -> list[str]:
    placed: dict[tuple[int, int], Unit] = {}
    for unit in units:
        slot = tuple(round((unit.position[axis] - origin[axis]) / step[axis]) for axis in (0, 1))
        placed[slot] = unit

    columns, rows = slots
    edge = sorted({(column, row) for column in range(columns) for row in range(rows)
                   if column in (0, columns - 1) or row in (0, rows - 1)},
                  key=lambda slot: (slot[1], slot[0]))
    empty = [slot for slot in edge if slot not in placed]
    active = [slot for slot in edge if slot in placed and not placed[slot].dummy]

    problems = []
    if empty:
        column, row = empty[0]
        problems.append(f"the edge slot at column {column} row {row} holds no unit{_more(len(empty) - 1)}")
    if active:
        column, row = active[0]
        unit = placed[active[0]]
        x, y = unit.position
        problems.append(f"the edge unit at ({x:g}, {y:g}) um, column {column} row {row}, is {unit.name}, "
                        f"not a dummy{_more(len(active) - 1)}")
    return problems


# ==============================================================================
# check
# ==============================================================================
def _judge(layout: kdb.Layout, top: kdb.Cell) -> Result:
    extractor, layers = gds.connectivity(layout, top)
    try:
        names = gds.net_labels(layout, top, extractor, layers)
    except ValueError as error:
        raise Rejected(str(error)) from None
    if not names:
        raise Rejected("no net labels on the pin or text layers of Metal1 to Metal4")
    if not any(DUMMY_NET in labels for labels in names.values()):
        raise Rejected(f"no net is labelled {DUMMY_NET}, so no unit can be a dummy")
    units = _units(layout, top, extractor, layers, names)
    active = [unit for unit in units if not unit.dummy]
    if not active:
        raise Rejected(f"all {len(units)} units are dummies")

    x_origin, x_step, columns = _axis([unit.position[0] for unit in units], "x")
    y_origin, y_step, rows = _axis([unit.position[1] for unit in units], "y")
    step = (x_step, y_step)
    problems = _edge_problems(units, (x_origin, y_origin), step, (columns, rows))

    # capacitors against the common centroid
    common = (x_origin + (columns - 1) / 2 * x_step, y_origin + (rows - 1) / 2 * y_step)
    capacitors = []
    for key in sorted({unit.key for unit in active}):
        members = [unit for unit in active if unit.key == key]
        centroid = tuple(sum(unit.position[axis] for unit in members) / len(members) for axis in (0, 1))
        offset = tuple(round((centroid[axis] - common[axis]) / step[axis], DIGITS) + 0.0 for axis in (0, 1))
        capacitors.append(Capacitor(members[0].name, len(members),
                                    tuple(round(value, 4) for value in centroid), offset))
    outside = [capacitor for capacitor in capacitors if capacitor.worst > LIMIT]
    if outside:
        worst = max(outside, key=lambda capacitor: capacitor.worst)
        axis = "x" if abs(worst.offset[0]) >= abs(worst.offset[1]) else "y"
        problems.append(f"{worst.name} lies {worst.worst:.4f} steps off the common centroid in {axis}, "
                        f"more than one grid step{_more(len(outside) - 1)}")

    return Result(not problems, "; ".join(problems), top.name, len(units), len(units) - len(active),
                  (columns, rows), (round(x_step, 4), round(y_step, 4)), tuple(capacitors))


def check(path) -> Result:
    """Check one GDS file and return the verdict with its capacitors."""
    layout, top, problem = gds.judged_top(Path(path))
    if problem:
        return Result(False, problem, top.name if top else "")

    top.flatten(-1, True)
    try:
        return _judge(layout, top)
    except Rejected as error:
        return Result(False, str(error), top.name)


# ==============================================================================
# command line
# ==============================================================================
def report(path, result: Result) -> str:
    """Return the printed lines for one file, verdict last."""
    lines = []
    if result.capacitors:
        columns, rows = result.slots
        lines.append(f"{path}: top cell {result.top}, {columns} x {rows} slots, "
                     f"step {result.step[0]:g} x {result.step[1]:g} um, "
                     f"{result.units} units, {result.dummies} dummies")
    for capacitor in result.capacitors:
        x, y = capacitor.centroid
        dx, dy = capacitor.offset
        lines.append(f"  {capacitor.name}: {_plural(capacitor.units, 'unit')}, centroid ({x:g}, {y:g}) um, "
                     f"offset ({dx:+.4f}, {dy:+.4f}) steps")
    worst = result.worst
    if worst is not None:
        lines.append(f"  worst offset {worst.worst:.4f} steps, {worst.name}")
    if result.passed:
        lines.append(f"centroid check: PASS {path}: {_plural(len(result.capacitors), 'capacitor')}, "
                     f"worst offset {worst.worst:.4f} steps")
    else:
        lines.append(f"centroid check: FAIL {path}: {result.reason}")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    return gds.run_files(
        argv,
        "python -m sauce.checks.centroid",
        "Fail unless every capacitor of an array shares one centroid and the edge is all dummies.",
        check,
        report,
        functools.partial(Result, False),
    )


if __name__ == "__main__":
    sys.exit(main())
