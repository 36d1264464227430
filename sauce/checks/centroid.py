# ==============================================================================
# sauce/checks/centroid.py         common centroid and dummy edge of arrays
# ==============================================================================
"""Centroid check of a capacitor or transistor array, from its GDS and extracted connectivity.

The file must be a GDS stream with exactly one top cell, which is flattened.
KLayout's LayoutToNetlist extracts the nets from the layers below. Activ is cut
at GatPoly, so source and drain are separate pieces, and only the n-tap joins
the well.

    ntap     = Activ NOT GatPoly AND NWell NOT pSD
    diff     = Activ NOT GatPoly NOT ntap
    channel  = GatPoly AND Activ

    NWell - ntap - Cont,  diff - Cont,  GatPoly - Cont
    Cont - Metal1 - Via1 - Metal2 - Via2 - Metal3 - Via3 - Metal4

A text on the pin (2) or text (25) datatype of Metal1 to Metal4 names the net
of that metal under its origin. A label on no metal fails.

Capacitor arrays
----------------
Every channel must be a pmos capacitor (AND pSD, each polygon lying wholly in
NWell). Its plate is the net of the NWell around it and its gate the net of
the GatPoly over it. A unit is the set of channels on one gate net (node A).
Node A is never a port, so a gate net with a label fails. A unit's position is
the centroid of its gate area, and its key is the set of its plate-net names.
A plate net without a label, or with two different labels, fails. A capacitor
is the set of units of one key and is named by it (B0/SUM). A dummy is a unit
whose only plate net is VCM.

Transistor arrays
-----------------
The caller asks for this mode (--transistors); it is never guessed from the
cell. Every channel is a unit, placed at the centroid of its gate area. A
channel must be an nmos (wholly outside NWell, not in pSD) or a pmos (wholly
inside NWell and pSD), and any other channel fails. Its two diffusion pieces
are the diff nets found just outside the two channel edges that border Activ,
and a channel with any other count of such edges fails.

VSS, VDD and WELL are rails and S is the pair's shared source. A unit's key is
its drain net, the labelled net of its one diffusion piece that is neither a
rail nor S. A dummy is a unit whose diffusions and gate are all on rails. A
cascode mirror stacks two devices in each unit column, and the bottom device's
drain is an unlabelled internal node. Such a unit takes the key of the devices
stacked on it, those whose other diffusion piece is that node and whose own
drain is labelled. A unit fails when its key is ambiguous: drains labelled on
both sides, a net with two labels, both diffusions unlabelled, a stack that
reaches no labelled drain or two different ones, or no drain at all beside a
gate that is not on a rail.

Grid, centroid and edge
-----------------------
The placement grid is found on each axis. Unit positions within 5 nm of the
first of a group form one column (or row), and the columns must be evenly
spaced to within 5 nm. Their spacing is the grid step. An uneven grid, or one
of a single column, fails rather than having its step guessed. A capacitor
array of a single row fails too. A transistor array may be a single row, and
every unit then lies on the common centroid in y.

A transistor array's rows are found first, and every row must hold two units
or more and have the same x step as the others. A row may sit a fraction of a
step aside from the lowest row, as a short cascode finger aligned to one edge
of the longer finger below it does. Its positions are taken back by that
fraction before the grid is found, and the report names the row and its
shift, so centroids are given after the shift. A row half a step aside fails,
because its columns match none of the others.

The common centroid is the centre of the placement grid, the point about which
a common-centroid array is symmetric. The mean of the active units would not
serve, because a capacitor with an odd count pairs its lone unit with a dummy
and so pulls that mean off the centre. A group of units of one key passes when
its centroid, the mean position of its units, lies at most one grid step from
the common centroid on each axis, so exactly one step passes.

Every slot of the edge must hold a unit, and every unit there must be a dummy.
A capacitor array's edge is its outermost columns and rows, because it sits in
a full ring of dummies. A transistor array's edge is its outermost columns
only. Its rows are a pair's or a cross-quad's two rows, or a cascode's bottom
and top devices, and all of them hold active units, so dummies stand only at
the ends of each row.

A missing, unreadable or empty file fails, and so does one without labels or
without an active unit. A capacitor array also fails without a VCM label or
without pmos channels, and a transistor array without a rail label or without
channels.

    python -m sauce.checks.centroid [--transistors] FILE [FILE ...]

prints per file the grid, a line per group with its unit count, centroid and
offset, the worst offset and a verdict line, and exits 1 if any file fails.
"""

from __future__ import annotations

import functools
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from sauce.checks import gds
from sauce.tech import GRID

DUMMY_NET = "VCM"
RAILS = ("VSS", "VDD", "WELL")
SOURCES = ("S",)
TOLERANCE = GRID    # um, grouping of positions and evenness of the grid
LIMIT = 1.0         # grid steps
DIGITS = 9          # offsets are rounded, so that exactly one step passes

# ==============================================================================
# results
# ==============================================================================
@dataclass(frozen=True)
class Group:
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
    step: tuple[float, float] = (0.0, 0.0)  # um, 0 in y for a single row
    groups: tuple[Group, ...] = ()
    transistors: bool = False
    shifts: tuple[tuple[float, float], ...] = ()    # um, y of a row and its shift in x

    @property
    def worst(self) -> Group | None:
        """The group farthest off the common centroid, first by name on a tie."""
        return max(self.groups, key=lambda group: group.worst, default=None)


@dataclass(frozen=True)
class Unit:
    key: tuple[str, ...]
    position: tuple[float, float]   # um
    dummy: bool

    @property
    def name(self) -> str:
        return "/".join(self.key)


class Rejected(Exception):
    """The layout can't be judged, or fails before the grid is known."""


def _plural(number: int, noun: str, plural: str = "") -> str:
    return f"{number} {noun}" if number == 1 else f"{number} {plural or noun + 's'}"


def _more(number: int) -> str:
    return f" ({number} more)" if number else ""


def _point(point: kdb.Point, dbu: float) -> str:
    return f"({point.x * dbu:g}, {point.y * dbu:g}) um"


# ==============================================================================
# channels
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


def _centroid(polygon: kdb.Polygon, dbu: float) -> tuple[float, float]:
    area, moment_x, moment_y = _moments(polygon)
    return moment_x / area * dbu, moment_y / area * dbu


# ==============================================================================
# capacitor units
# ==============================================================================
def _plate_name(names: dict[int, set[str]], net, where: str) -> str:
    labels = names.get(net.cluster_id, set())
    if not labels:
        raise Rejected(f"the well of the pmos channel at {where} carries no label")
    if len(labels) > 1:
        raise Rejected(f"the well of the pmos channel at {where} carries {len(labels)} labels ({', '.join(sorted(labels))})")
    return next(iter(labels))


def _capacitor_units(layout, extractor, layers, names) -> list[Unit]:
    if not any(DUMMY_NET in labels for labels in names.values()):
        raise Rejected(f"no net is labelled {DUMMY_NET}, so no unit can be a dummy")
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
        plates = tuple(sorted(group["plates"]))
        units.append(Unit(plates, position, plates == (DUMMY_NET,)))
    return units


# ==============================================================================
# transistor units
# ==============================================================================
@dataclass
class _Channel:
    kind: str                       # nmos or pmos
    where: str
    position: tuple[float, float]   # um
    sides: tuple[int, int]          # diffusion nets by cluster id
    labels: tuple[str | None, str | None]
    gate: str | None

    def describe(self) -> str:
        return f"the {self.kind} channel at {self.where}"


def _label(names: dict[int, set[str]], cluster: int, what: str) -> str | None:
    labels = names.get(cluster, set())
    if len(labels) > 1:
        raise Rejected(f"{what} is on a net with {len(labels)} labels ({', '.join(sorted(labels))})")
    return next(iter(labels), None)


def _diffusion_nets(polygon: kdb.Polygon, extractor, layers) -> list:
    """Nets of the diffusion one database unit outside each channel edge that borders it."""
    nets = []
    for edge in polygon.each_edge():
        if edge.length() < 2:
            continue
        middle = kdb.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
        step_x = (edge.dy() > 0) - (edge.dy() < 0)
        step_y = (edge.dx() < 0) - (edge.dx() > 0)
        outside = kdb.Point(middle.x + step_x, middle.y + step_y)
        if polygon.inside(outside):
            outside = kdb.Point(middle.x - step_x, middle.y - step_y)
        net = extractor.probe_net(layers["diff"], outside)
        if net is not None:
            nets.append(net)
    return nets


def _channels(layout, extractor, layers, names) -> list[_Channel]:
    every = layers["gatpoly"] & layers["activ"]
    if every.is_empty():
        raise Rejected("no channel (GatPoly AND Activ), so no units")
    kinds = {
        "nmos": every.outside(layers["nwell"]).not_overlapping(layers["psd"]),
        "pmos": every.inside(layers["nwell"]).inside(layers["psd"]),
    }
    stray = every - kinds["nmos"] - kinds["pmos"]
    if not stray.is_empty():
        polygon = next(iter(stray.each()))
        where = _point(_inner_point(polygon), layout.dbu)
        raise Rejected(f"the channel at {where} is neither an nmos outside NWell and pSD "
                       f"nor a pmos inside NWell and pSD")

    channels = []
    for kind, region in kinds.items():
        for polygon in region.each():
            point = _inner_point(polygon)
            where = _point(point, layout.dbu)
            gate = extractor.probe_net(layers["gatpoly"], point)
            sides = _diffusion_nets(polygon, extractor, layers)
            if gate is None:
                raise Rejected(f"the {kind} channel at {where} has no gate net")
            if len(sides) != 2:
                raise Rejected(f"the {kind} channel at {where} borders diffusion on {_plural(len(sides), 'edge')}, not 2")
            what = f"the {kind} channel at {where}"
            clusters = (sides[0].cluster_id, sides[1].cluster_id)
            channels.append(_Channel(
                kind, where, _centroid(polygon, layout.dbu), clusters,
                (_label(names, clusters[0], f"a diffusion of {what}"), _label(names, clusters[1], f"a diffusion of {what}")),
                _label(names, gate.cluster_id, f"the gate of {what}"),
            ))
    return channels


def _drain(channel: _Channel) -> str | None:
    """The drain label of a channel, or None when neither side carries one."""
    drains = sorted({label for label in channel.labels if label and label not in RAILS + SOURCES})
    if len(drains) > 1:
        raise Rejected(f"{channel.describe()} has labelled drains on both sides ({', '.join(drains)}), "
                       f"so its key is ambiguous")
    return drains[0] if drains else None


def _stacked_drain(channel: _Channel, node: int, channels: list[_Channel]) -> str:
    """The drain reached through the devices whose other diffusion is the internal node."""
    reached = set()
    for other in channels:
        if other is channel or node not in other.sides or other.sides[0] == other.sides[1]:
            continue
        drain = _drain(other)
        if drain is not None and other.labels[other.sides.index(node)] is None:
            reached.add(drain)
    if not reached:
        raise Rejected(f"{channel.describe()} has an unlabelled drain that reaches no labelled drain "
                       f"through a stacked device")
    if len(reached) > 1:
        raise Rejected(f"{channel.describe()} has an unlabelled drain that reaches {len(reached)} drains "
                       f"({', '.join(sorted(reached))}), so its key is ambiguous")
    return reached.pop()


def _transistor_units(layout, extractor, layers, names) -> list[Unit]:
    if not any(labels & set(RAILS) for labels in names.values()):
        raise Rejected(f"no net is labelled {', '.join(RAILS[:-1])} or {RAILS[-1]}, so no unit can be a dummy")
    channels = _channels(layout, extractor, layers, names)

    units = []
    for channel in channels:
        terminals = (*channel.labels, channel.gate)
        if all(label in RAILS for label in terminals):
            units.append(Unit(tuple(sorted(set(terminals))), channel.position, True))
            continue

        drain = _drain(channel)
        if drain is None:
            internal = [cluster for cluster, label in zip(channel.sides, channel.labels) if label is None]
            if not internal:
                sides = " and ".join(label for label in channel.labels)
                raise Rejected(f"{channel.describe()} has no drain net (its diffusions are on {sides}) "
                               f"and its gate is on {channel.gate or 'an unlabelled net'}, so it is no dummy")
            if len(internal) == 2:
                raise Rejected(f"{channel.describe()} has no labelled diffusion on either side, so its key is ambiguous")
            drain = _stacked_drain(channel, internal[0], channels)
        units.append(Unit((drain,), channel.position, False))
    return units


# ==============================================================================
# grid
# ==============================================================================
def _axis(values: list[float], axis: str, single: bool = False) -> tuple[float, float, int]:
    """First column (or row), grid step and count of columns on one axis.

    A single column is refused unless single is set, and its step is then 0.
    """
    ordered = sorted(values)
    groups = [[ordered[0]]]
    for value in ordered[1:]:
        if value - groups[-1][0] > TOLERANCE:
            groups.append([value])
        else:
            groups[-1].append(value)
    centres = [sum(group) / len(group) for group in groups]
    if len(centres) < 2:
        if single:
            return centres[0], 0.0, 1
        raise Rejected(f"every unit lies at one {axis} position, so there is no grid step")

    step = (centres[-1] - centres[0]) / (len(centres) - 1)
    gaps = [after - this for this, after in zip(centres, centres[1:])]
    if any(abs(gap - step) > TOLERANCE for gap in gaps):
        listed = ", ".join(f"{gap:.4g}" for gap in gaps)
        raise Rejected(f"unit {axis} positions are not evenly spaced (gaps {listed} um)")
    return centres[0], step, len(centres)


def _slot(value: float, origin: float, step: float) -> int:
    return round((value - origin) / step) if step else 0


def _rows(units: list[Unit]) -> list[list[Unit]]:
    ordered = sorted(units, key=lambda unit: unit.position[1])
    rows = [[ordered[0]]]
    for unit in ordered[1:]:
        if unit.position[1] - rows[-1][0].position[1] > TOLERANCE:
            rows.append([unit])
        else:
            rows[-1].append(unit)
    return rows


def _aligned(units: list[Unit]) -> tuple[list[Unit], tuple[tuple[float, float], ...]]:
    """Units with each row taken back by the fraction of a step it sits aside.

    Returns the moved units and the (y, shift) of every row that was moved, in um.
    """
    rows = _rows(units)
    for row in rows:
        if len(row) < 2:
            raise Rejected(f"the row at y {row[0].position[1]:g} um holds one unit, so it has no x step")
    grids = [_axis([unit.position[0] for unit in row], "x") for row in rows]
    steps = [step for _, step, _ in grids]
    if max(steps) - min(steps) > TOLERANCE:
        listed = ", ".join(f"{step:.4g}" for step in steps)
        raise Rejected(f"the rows have different x steps ({listed} um), so they share no grid")

    step = steps[0]
    reference = grids[0][0]
    moved, shifts = [], []
    for row, (origin, _, _) in zip(rows, grids):
        shift = (origin - reference + step / 2) % step - step / 2
        y = row[0].position[1]
        if abs(abs(shift) - step / 2) <= TOLERANCE:
            raise Rejected(f"the row at y {y:g} um sits half a step aside, so its columns match none of the others")
        if abs(shift) <= TOLERANCE:
            shift = 0.0
        else:
            shifts.append((round(y, 4), round(shift, 4)))
        moved += [Unit(unit.key, (unit.position[0] - shift, unit.position[1]), unit.dummy) for unit in row]
    return moved, tuple(shifts)


def _edge_problems(units: list[Unit], origin, step, slots, rows_are_edge: bool) -> list[str]:
    placed: dict[tuple[int, int], Unit] = {}
    for unit in units:
        slot = tuple(_slot(unit.position[axis], origin[axis], step[axis]) for axis in (0, 1))
        placed[slot] = unit

    columns, rows = slots
    edge = sorted({(column, row) for column in range(columns) for row in range(rows)
                   if column in (0, columns - 1) or (rows_are_edge and row in (0, rows - 1))},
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
def _judge(layout: kdb.Layout, top: kdb.Cell, transistors: bool) -> Result:
    extractor, layers = gds.connectivity(layout, top)
    try:
        names = gds.net_labels(layout, top, extractor, layers)
    except ValueError as error:
        raise Rejected(str(error)) from None
    if not names:
        raise Rejected("no net labels on the pin or text layers of Metal1 to Metal4")
    find = _transistor_units if transistors else _capacitor_units
    units = find(layout, extractor, layers, names)
    active = [unit for unit in units if not unit.dummy]
    if not active:
        raise Rejected(f"all {len(units)} units are dummies")

    shifts: tuple[tuple[float, float], ...] = ()
    if transistors:
        units, shifts = _aligned(units)
        active = [unit for unit in units if not unit.dummy]

    x_origin, x_step, columns = _axis([unit.position[0] for unit in units], "x")
    y_origin, y_step, rows = _axis([unit.position[1] for unit in units], "y", single=transistors)
    step = (x_step, y_step)
    problems = _edge_problems(units, (x_origin, y_origin), step, (columns, rows), rows_are_edge=not transistors)

    # groups against the common centroid
    common = (x_origin + (columns - 1) / 2 * x_step, y_origin + (rows - 1) / 2 * y_step)
    groups = []
    for key in sorted({unit.key for unit in active}):
        members = [unit for unit in active if unit.key == key]
        centroid = tuple(sum(unit.position[axis] for unit in members) / len(members) for axis in (0, 1))
        offset = tuple(round((centroid[axis] - common[axis]) / step[axis], DIGITS) + 0.0 if step[axis] else 0.0
                       for axis in (0, 1))
        groups.append(Group(members[0].name, len(members), tuple(round(value, 4) for value in centroid), offset))
    outside = [group for group in groups if group.worst > LIMIT]
    if outside:
        worst = max(outside, key=lambda group: group.worst)
        axis = "x" if abs(worst.offset[0]) >= abs(worst.offset[1]) else "y"
        problems.append(f"{worst.name} lies {worst.worst:.4f} steps off the common centroid in {axis}, "
                        f"more than one grid step{_more(len(outside) - 1)}")

    return Result(not problems, "; ".join(problems), top.name, len(units), len(units) - len(active),
                  (columns, rows), (round(x_step, 4), round(y_step, 4)), tuple(groups), transistors, shifts)


def check(path, transistors: bool = False) -> Result:
    """Check one GDS file and return the verdict with its groups of units.

    Capacitor arrays are judged unless transistors is set.
    """
    layout, top, problem = gds.judged_top(Path(path))
    if problem:
        return Result(False, problem, top.name if top else "", transistors=transistors)

    top.flatten(-1, True)
    try:
        return _judge(layout, top, transistors)
    except Rejected as error:
        return Result(False, str(error), top.name, transistors=transistors)


# ==============================================================================
# command line
# ==============================================================================
def report(path, result: Result) -> str:
    """Return the printed lines for one file, verdict last."""
    noun = "drain net" if result.transistors else "capacitor"
    lines = []
    if result.groups:
        columns, rows = result.slots
        step = f"{result.step[0]:g} x {result.step[1]:g} um" if rows > 1 else f"{result.step[0]:g} um"
        lines.append(f"{path}: top cell {result.top}, {columns} x {rows} slots, step {step}, "
                     f"{_plural(result.units, 'unit')}, {_plural(result.dummies, 'dummy', 'dummies')}")
    for y, shift in result.shifts:
        lines.append(f"  row at y {y:g} um sits {shift:+g} um aside in x, taken back")
    for group in result.groups:
        x, y = group.centroid
        dx, dy = group.offset
        lines.append(f"  {group.name}: {_plural(group.units, 'unit')}, centroid ({x:g}, {y:g}) um, "
                     f"offset ({dx:+.4f}, {dy:+.4f}) steps")
    worst = result.worst
    if worst is not None:
        lines.append(f"  worst offset {worst.worst:.4f} steps, {worst.name}")
    if result.passed:
        lines.append(f"centroid check: PASS {path}: {_plural(len(result.groups), noun)}, "
                     f"worst offset {worst.worst:.4f} steps")
    else:
        lines.append(f"centroid check: FAIL {path}: {result.reason}")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    return gds.run_files(
        argv,
        "python -m sauce.checks.centroid",
        "Fail unless every group of units of an array shares one centroid and the edge is all dummies.",
        check,
        report,
        functools.partial(Result, False),
        flags={"--transistors": "judge transistor arrays, units keyed by drain net"},
    )


if __name__ == "__main__":
    sys.exit(main())
