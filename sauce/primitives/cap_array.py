# ==============================================================================
# sauce/primitives/cap_array.py    common-centroid array of series units
# ==============================================================================
"""cap_array: series units on a common-centroid grid inside rings of dummies.

A slot holds one series unit: the plate-side capacitor P, a lane with a
substrate-tap strip and the node-A reset switch, and the summing-side
capacitor S. Odd columns are mirrored, so S faces S and P faces P across the
column gaps. Every gap between slots is NW.b1 wide; where the wells on both
sides share a net the gap is filled with NWell, so wells of one net merge.

Each P ring climbs to Metal4 onto the track of its net in the channel between
two facing P cores, and the tracks end on Metal3 buses above the array, where
the ports are labelled. S rings reach a Metal2 riser in their column gap,
which ends on the SUM bus. The switch gates join Metal3 lines in the lanes and
the RST bus below the array. Dummies hold both plates on VCM.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from fractions import Fraction

import gdsfactory as gf

from sauce.devices import SD_EXTENSION, snap
from sauce.primitives import params
from sauce.primitives.draw import (METAL3, TAP_WIDTH, VIA_PAD, Box, contacts_along, grow, pin, rect,
                                   shift, via, via1, via_stack)
from sauce.primitives.guard_ring import WELL_TO_RING, label_box, record, substrate_ring
from sauce.primitives.moscap import HEAD_METAL, SWITCH_LAYOUT, capacitor_core, core_inner, metal2_wire, switch
from sauce.tech import LAYER
from sauce.tech.rules import rule

SUM = "SUM"
VCM = "VCM"
RESERVED = ("SUM", "VCM", "RST", "VSS")

WEIGHT_STAGE = (("B0", 1), ("B1", 2), ("B2", 4), ("B3", 8), ("CF", 15),
                ("CFH", 1, 0.5), ("T0", 1, 0.125), ("T1", 1, 0.25), ("T2", 1, 0.5))
BINARY_124 = (("B0", 1), ("B1", 2), ("B2", 4))

# switch height from the full core's Activ origin; keeps its drain pad clear
# of a dummy's Metal2 link along the ring bottoms
SWITCH_Y = -0.10

TRACK_PITCH = 0.50
TRACK_WIDTH = 0.20
BUS_PITCH = 0.60
BUS_GAP = 0.60
LINE_WIDTH = VIA_PAD

# tracks keep this far from a P core's centre, where node A leaves for the lane
CLEAR = 0.50

# a lone unit of a whole capacitor may leave its centroid this far off, in steps
LONE_OFFSET = 0.5


# ==============================================================================
# placement
# ==============================================================================
@dataclass(frozen=True)
class Capacitor:
    name: str
    units: int
    fraction: float = 1.0


@dataclass(frozen=True)
class Plan:
    rows: int                               # active rows
    columns: int                            # active columns
    rings: int
    slots: tuple[tuple[str, ...], ...]      # whole grid, row 0 at the bottom; VCM for a dummy

    @property
    def total_rows(self) -> int:
        return self.rows + 2 * self.rings

    @property
    def total_columns(self) -> int:
        return self.columns + 2 * self.rings


def parse(capacitors) -> tuple[Capacitor, ...]:
    """Capacitors from (name, units) or (name, units, fraction) entries."""
    if isinstance(capacitors, (str, bytes)) or not isinstance(capacitors, (tuple, list)) or not capacitors:
        raise ValueError(f"capacitors={capacitors!r} is not allowed; give one or more (name, units) entries")
    result = []
    for entry in capacitors:
        if isinstance(entry, Capacitor):
            entry = (entry.name, entry.units, entry.fraction)
        if isinstance(entry, (str, bytes)) or not isinstance(entry, (tuple, list)) or len(entry) not in (2, 3):
            raise ValueError(f"capacitor entry {entry!r} is not allowed; give (name, units) or (name, units, fraction)")
        name, units = entry[0], entry[1]
        fraction = entry[2] if len(entry) == 3 else 1.0
        if not isinstance(name, str) or not name.isidentifier() or not name.isupper() or name in RESERVED:
            raise ValueError(f"capacitor name {name!r} is not allowed; allowed: upper-case names other than "
                             f"{', '.join(RESERVED)}")
        if isinstance(units, bool) or not isinstance(units, int) or not 1 <= units <= 64:
            raise ValueError(f"capacitor {name} units={units!r} is out of range; allowed 1 to 64")
        if isinstance(fraction, bool) or not isinstance(fraction, (int, float)) or not 0 < fraction <= 1:
            raise ValueError(f"capacitor {name} fraction={fraction!r} is out of range; allowed above 0 to 1")
        if fraction < 1 and units != 1:
            raise ValueError(f"capacitor {name} has {units} fractional units; a fractional capacitor is one unit")
        result.append(Capacitor(name, units, float(fraction)))
    names = [capacitor.name for capacitor in result]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"capacitor names repeat: {', '.join(repeated)}")
    total = sum(capacitor.units for capacitor in result)
    if total > 200:
        raise ValueError(f"capacitors hold {total} units; allowed at most 200")
    return tuple(result)


class Unplaceable(ValueError):
    """A grid on which the request has no common-centroid placement.

    rank orders the reasons: a capacitor that fits no grid is named ahead of a
    grid that is merely too small.
    """

    def __init__(self, message: str, rank: int):
        super().__init__(message)
        self.rank = rank


def units_text(count: int) -> str:
    return f"{count} unit" + ("s" if count != 1 else "")


def fill(capacitors: tuple[Capacitor, ...], rows: int, columns: int,
         pitch: tuple[float, float]) -> dict[tuple[int, int], str]:
    """Active slots (row, column) -> capacitor name on one grid, or Unplaceable."""
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    slots: dict[tuple[int, int], str] = {}

    def mirror(slot):
        return (rows - 1 - slot[0], columns - 1 - slot[1])

    def distance(slot):
        return math.hypot((slot[0] - centre[0]) * pitch[1], (slot[1] - centre[1]) * pitch[0])

    def free(candidates):
        return [slot for slot in candidates if slot not in slots]

    everything = sorted(((row, column) for row in range(rows) for column in range(columns)),
                        key=lambda slot: (distance(slot), slot))
    whole = [capacitor for capacitor in capacitors if capacitor.fraction == 1]
    fractional = [capacitor for capacitor in capacitors if capacitor.fraction < 1]
    odd = sorted((capacitor for capacitor in whole if capacitor.units % 2),
                 key=lambda capacitor: (capacitor.units, capacitors.index(capacitor)))
    left = {capacitor.name: capacitor.units for capacitor in capacitors}

    # centre slot: the smallest odd whole capacitor
    if odd:
        if rows % 2 == 0 or columns % 2 == 0:
            raise Unplaceable(f"capacitor {odd[0].name} has {units_text(odd[0].units)}, an odd count, "
                              f"and a grid of {rows} x {columns} has no centre slot", 1)
        middle = (rows // 2, columns // 2)
        slots[middle] = odd[0].name
        left[odd[0].name] -= 1

    # fractional units: in mirrored pairs within one step of the centre
    near = [slot for slot in everything
            if abs(slot[0] - centre[0]) <= 1 and abs(slot[1] - centre[1]) <= 1 and slot != mirror(slot)]
    pending = None
    for capacitor in sorted(fractional, key=lambda capacitor: (-capacitor.fraction, capacitors.index(capacitor))):
        spots = free(near)
        if not spots:
            raise Unplaceable(f"fractional capacitor {capacitor.name} ({capacitor.units} unit of "
                              f"{capacitor.fraction:g}) finds no slot within one step of the centre", 2)
        slot = pending if pending in spots else spots[0]
        pending = None if slot == pending else mirror(slot)
        slots[slot] = capacitor.name
        left[capacitor.name] -= 1

    # lone units of the other odd whole capacitors
    for capacitor in odd[1:]:
        spots = free(everything)
        if not spots:
            raise Unplaceable(f"capacitor {capacitor.name} finds no slot", 0)
        slot = spots[0]
        offset = max(abs(slot[0] - centre[0]), abs(slot[1] - centre[1])) / capacitor.units
        if offset > LONE_OFFSET:
            raise Unplaceable(f"capacitor {capacitor.name} has {units_text(capacitor.units)}, an odd count, "
                              f"and the centre slot holds {odd[0].name}; its centroid would sit "
                              f"{offset:.2f} steps off", 3)
        slots[slot] = capacitor.name
        left[capacitor.name] -= 1

    # pairs from the centre outwards, each to the capacitor furthest behind
    pairs = []
    for slot in free(everything):
        partner = mirror(slot)
        if partner != slot and partner not in slots and (partner, slot) not in pairs:
            pairs.append((slot, partner))
    totals = {capacitor.name: max(left[capacitor.name] // 2, 1) for capacitor in capacitors}
    order = {capacitor.name: index for index, capacitor in enumerate(capacitors)}
    for pair in pairs:
        waiting = [name for name in left if left[name] >= 2]
        if not waiting:
            break
        name = max(waiting, key=lambda name: (Fraction(left[name], 2 * totals[name]), totals[name], -order[name]))
        slots[pair[0]] = slots[pair[1]] = name
        left[name] -= 2
    short = [name for name in left if left[name]]
    if short:
        raise Unplaceable(f"a {rows} x {columns} grid holds too few slots for {', '.join(short)}", 0)
    return slots


def plan(capacitors, rings: int = 1, pitch: tuple[float, float] = (1.0, 1.0)) -> Plan:
    """The smallest common-centroid grid for the request, dummies included."""
    capacitors = parse(capacitors)
    params.check_count("rings", rings, params.RINGS_RANGE)
    total = sum(capacitor.units for capacitor in capacitors)

    def outline(shape):
        rows, columns = shape
        width = (columns + 2 * rings) * pitch[0]
        height = (rows + 2 * rings) * pitch[1]
        return (width * height, rows * columns, rows)

    shapes = sorted(((rows, columns) for rows in range(1, total + 2) for columns in range(1, total + 2)
                     if total <= rows * columns <= total + rows + columns), key=outline)
    reasons: list[Unplaceable] = []
    for rows, columns in shapes:
        try:
            active = fill(capacitors, rows, columns, pitch)
        except Unplaceable as error:
            reasons.append(error)
            continue
        grid = []
        for row in range(rows + 2 * rings):
            line = []
            for column in range(columns + 2 * rings):
                line.append(active.get((row - rings, column - rings), VCM))
            grid.append(tuple(line))
        return Plan(rows, columns, rings, tuple(grid))

    worst = max(reasons, key=lambda error: error.rank)
    raise ValueError(f"no common-centroid placement: {worst}")


# ==============================================================================
# slot geometry
# ==============================================================================
@dataclass(frozen=True)
class Frame:
    """Slot geometry in um, normal orientation, origin at the P well's corner."""
    w: float
    l: float
    switch_w: float
    switch_l: float

    @property
    def well_margin(self) -> float:
        return TAP_WIDTH + rule("NW.e")

    def well(self, w: float) -> Box:
        """A core's NWell from its Activ origin."""
        return grow(core_inner(w, self.l), self.well_margin)

    @property
    def origin(self) -> tuple[float, float]:
        box = self.well(self.w)
        return (-box[0], -box[1])

    @property
    def well_width(self) -> float:
        box = self.well(self.w)
        return snap(box[2] - box[0])

    @property
    def well_height(self) -> float:
        box = self.well(self.w)
        return snap(box[3] - box[1])

    @property
    def tap_x(self) -> tuple[float, float]:
        start = snap(self.well_width + rule("NW.f"))
        return (start, snap(start + TAP_WIDTH))

    @property
    def switch_x(self) -> float:
        return snap(self.tap_x[1] + rule("Act.b"))

    @property
    def lane(self) -> float:
        switch_width = snap(self.switch_l + 2 * SD_EXTENSION)
        clear = max(rule("NW.d"), SWITCH_LAYOUT["jog"] + rule("M1.b") - rule("NW.e"))
        return snap(max(rule("NW.b1"), self.switch_x + switch_width + clear - self.well_width))

    @property
    def summing_x(self) -> float:
        return snap(self.well_width + self.lane)

    @property
    def width(self) -> float:
        return snap(2 * self.well_width + self.lane)

    @property
    def pitch(self) -> tuple[float, float]:
        return (snap(self.width + rule("NW.b1")), snap(self.well_height + rule("NW.b1")))

    def lift(self, w: float) -> float:
        """Raise of a narrower core, so it stays centred in the slot."""
        return snap((self.w - w) / 2)

    def cores(self, w: float) -> dict[str, tuple[float, float]]:
        """Activ origins of the P and S cores."""
        x, y = self.origin
        y = snap(y + self.lift(w))
        return {"P": (x, y), "S": (snap(self.summing_x + x), y)}


@gf.cell
def array_unit(w: float, l: float, w_cap: float, switch_w: float, switch_l: float, body: str,
               dummy: bool) -> gf.Component:
    """One slot: P core, lane with the reset switch, S core; a dummy links P to S."""
    frame = Frame(w, l, switch_w, switch_l)
    component = gf.Component()
    origins = frame.cores(w_cap)
    plate = capacitor_core(component, *origins["P"], w_cap, l, body)
    summing = capacitor_core(component, *origins["S"], w_cap, l, body)

    # reset switch, source to the lane's tap strip
    switch_y = snap(frame.origin[1] + SWITCH_Y)
    reset = switch(component, frame.switch_x, switch_y, switch_w, switch_l, body)
    rect(component, LAYER.METAL1, (frame.tap_x[0], switch_y, reset["source_x"][1], switch_y + switch_w))

    # node A on Metal2
    via1(component, *plate.gate_via)
    via1(component, *summing.gate_via)
    metal2_wire(component, plate.gate_via, summing.gate_via)
    drain = reset["drain_via"]
    metal2_wire(component, drain, (drain[0], plate.gate_via[1]))
    bar = reset["gate_bar"]
    if drain[1] + VIA_PAD / 2 + rule("M2.b") > plate.gate_via[1] - VIA_PAD / 2 or \
            (bar[1] + bar[3]) / 2 + VIA_PAD / 2 + rule("M2.b") > plate.gate_via[1] - VIA_PAD / 2:
        raise ValueError(f"switch_w={switch_w:g} um does not fit below node A of a {w_cap:g} um capacitor")

    # gate up to the lane's Metal3 line
    via_stack(component, snap((bar[0] + bar[2]) / 2), snap((bar[1] + bar[3]) / 2), top=3)

    # dummy: P ring to S ring along the ring bottoms
    if dummy:
        y = snap(plate.ring[1] + TAP_WIDTH / 2)
        start = (snap(plate.ring[2] - TAP_WIDTH / 2), y)
        end = (snap(summing.ring[0] + TAP_WIDTH / 2), y)
        via1(component, *start)
        via1(component, *end)
        metal2_wire(component, start, end)
    return component


# ==============================================================================
# array
# ==============================================================================
@dataclass(frozen=True)
class Slot:
    row: int
    column: int
    net: str                   # plate-side net: a capacitor or VCM
    wells: dict                # "P"/"S" -> NWell box
    rings: dict                # "P"/"S" -> tap-ring outer box
    tap: tuple[float, float]   # lane strip x range
    gate: tuple[float, float]  # centre of the switch's gate bar
    centre_y: float
    mirrored: bool

    @property
    def summing(self) -> str:
        return VCM if self.net == VCM else SUM

    def net_of(self, side: str) -> str:
        return self.net if side == "P" else self.summing

    def facing(self, side: str) -> str:
        """The core on one side of the slot: 'left' or 'right'."""
        return ("S" if side == "left" else "P") if self.mirrored else ("P" if side == "left" else "S")


def widths(capacitors: tuple[Capacitor, ...], w: float) -> dict[str, float]:
    """Gate width of each capacitor's unit; a fractional one scales W."""
    result = {VCM: w}
    for capacitor in capacitors:
        width = w * capacitor.fraction
        if abs(snap(width) - width) > 1e-9:
            raise ValueError(f"capacitor {capacitor.name}: fraction {capacitor.fraction:g} of w={w:g} um gives "
                             f"{width:g} um, off the 5 nm grid")
        if width < 0.3 - 1e-9:
            raise ValueError(f"capacitor {capacitor.name}: fraction {capacitor.fraction:g} of w={w:g} um gives "
                             f"{width:g} um; allowed at least 0.3 um")
        result[capacitor.name] = snap(width)
    return result


def place_slots(component: gf.Component, grid: Plan, frame: Frame, gates: dict[str, float],
                body: str) -> list[Slot]:
    slots = []
    pitch_x, pitch_y = frame.pitch
    for row, line in enumerate(grid.slots):
        for column, net in enumerate(line):
            x0, y0 = snap(column * pitch_x), snap(row * pitch_y)
            mirrored = column % 2 == 1
            unit = array_unit(frame.w, frame.l, gates[net], frame.switch_w, frame.switch_l, body, net == VCM)
            reference = component.add_ref(unit)
            if mirrored:
                reference.dmirror_x(frame.width / 2)
            reference.dmove((x0, y0))

            def place(box: Box) -> Box:
                if mirrored:
                    box = (frame.width - box[2], box[1], frame.width - box[0], box[3])
                return tuple(snap(value) for value in shift(box, x0, y0))

            wells, rings = {}, {}
            for side, (dx, dy) in frame.cores(gates[net]).items():
                inner = shift(core_inner(gates[net], frame.l), dx, dy)
                rings[side] = place(grow(inner, TAP_WIDTH))
                wells[side] = place(grow(inner, frame.well_margin))
            tap = place((frame.tap_x[0], 0, frame.tap_x[1], 1))
            switch_width = snap(frame.switch_l + 2 * SD_EXTENSION)
            gate = place((frame.switch_x, 0, frame.switch_x + switch_width, 1))
            gate_y = snap(y0 + frame.origin[1] + SWITCH_Y + frame.switch_w + sum(HEAD_METAL) / 2)
            slots.append(Slot(row, column, net, wells, rings, (tap[0], tap[2]),
                              (snap((gate[0] + gate[2]) / 2), gate_y), snap(y0 + frame.well_height / 2), mirrored))
    return slots


def merge_wells(component: gf.Component, slots: list[Slot]) -> int:
    """NWell over each gap whose two sides share a net; returns the fills."""
    at = {(slot.row, slot.column): slot for slot in slots}
    fills = []
    for (row, column), slot in at.items():
        right = at.get((row, column + 1))
        if right:
            a, b = slot.facing("right"), right.facing("left")
            if slot.net_of(a) == right.net_of(b):
                well_a, well_b = slot.wells[a], right.wells[b]
                fills.append((well_a[2], min(well_a[1], well_b[1]), well_b[0], max(well_a[3], well_b[3])))
        above = at.get((row + 1, column))
        if above:
            for side in ("P", "S"):
                if slot.net_of(side) == above.net_of(side):
                    well_a, well_b = slot.wells[side], above.wells[side]
                    fills.append((max(well_a[0], well_b[0]), well_a[3], min(well_a[2], well_b[2]), well_b[1]))
        corner = at.get((row + 1, column + 1))
        if right and above and corner:
            a, b = slot.facing("right"), right.facing("left")
            four = {slot.net_of(a), above.net_of(a), right.net_of(b), corner.net_of(b)}
            if len(four) == 1:
                x0 = max(slot.wells[a][2], above.wells[a][2])
                x1 = min(right.wells[b][0], corner.wells[b][0])
                y0 = max(slot.wells[a][3], right.wells[b][3])
                y1 = min(above.wells[a][1], corner.wells[b][1])
                fills.append((x0, y0, x1, y1))
    for box in fills:
        rect(component, LAYER.NWELL, box)
    return len(fills)


def channel_pairs(columns: int) -> list[tuple[int | None, int | None]]:
    """(left, right) columns whose P cores face one channel; None past an edge."""
    pairs = [(None, 0)]
    pairs += [(column, column + 1) for column in range(1, columns - 1, 2)]
    if columns % 2 == 0:
        pairs.append((columns - 1, None))
    return pairs


def assign_tracks(slots: list[Slot], left: int | None, right: int | None,
                  order: list[str]) -> list[tuple[float, str, tuple[int, ...]]]:
    """Tracks of one channel as (x, net, columns served).

    A track over a P core's outer half serves that column alone; a track in the
    gap serves both, through a Metal1 tab from each ring. Tracks keep CLEAR from
    the core's centre, so none crosses a node-A wire, which runs from the
    centre towards the lane.
    """
    rings = {column: next(slot for slot in slots if slot.column == column and slot.row == 0).rings["P"]
             for column in (left, right) if column is not None}
    nets = {column: [net for net in order if any(slot.column == column and slot.net == net for slot in slots)]
            for column in rings}
    reach = rule("M1.b") + VIA_PAD / 2
    places = {}
    if left is not None:
        ring = rings[left]
        start, stop = ring[2] - VIA_PAD / 2, (ring[0] + ring[2]) / 2 + CLEAR
        places[(left,)] = [snap(start - index * TRACK_PITCH)
                           for index in range(int((start - stop) / TRACK_PITCH + 1e-6) + 1)]
    if right is not None:
        ring = rings[right]
        start, stop = ring[0] + VIA_PAD / 2, (ring[0] + ring[2]) / 2 - CLEAR
        places[(right,)] = [snap(start + index * TRACK_PITCH)
                            for index in range(int((stop - start) / TRACK_PITCH + 1e-6) + 1)]
    if left is not None and right is not None:
        low, high = rings[left][2] + reach, rings[right][0] - reach
        count = int((high - low) / TRACK_PITCH + 1e-6) + 1
        middle = (low + high) / 2
        places[(left, right)] = [snap(middle + (index - (count - 1) / 2) * TRACK_PITCH) for index in range(count)]

    result = []

    def take(key, net, users):
        if not places.get(key):
            return False
        result.append((places[key].pop(0), net, users))
        return True

    both = (left, right)
    shared = [net for net in order if left is not None and right is not None
              and net in nets[left] and net in nets[right]]
    for net in shared:
        if not take(both, net, both):
            if not (take((left,), net, (left,)) and take((right,), net, (right,))):
                raise ValueError(f"channel between columns {left} and {right}: no room for the track of {net}")
    for column in (left, right):
        if column is None:
            continue
        for net in nets[column]:
            if net in shared:
                continue
            if not (take((column,), net, (column,)) or take(both, net, (column,))):
                raise ValueError(f"{len(nets[column])} tracks do not fit beside the cores of column {column}; "
                                 f"a wider core or fewer capacitors is needed")
    return result


@params.checked
@gf.cell
def cap_array(capacitors: tuple = BINARY_124, w: float = 3.0, l: float = 3.0, bias: float = 0.6,
              device: str = "sg13_lv_pmos", switch_w: float = 0.5, switch_l: float = 0.13, rings: int = 1,
              body: str = "auto") -> gf.Component:
    """Series units of each capacitor on one centroid, in rings of VCM dummies."""
    capacitors = parse(capacitors)
    frame = Frame(w, l, switch_w, switch_l)
    grid = plan(capacitors, rings, frame.pitch)
    gates = widths(capacitors, w)
    tracks = [capacitor.name for capacitor in capacitors] + [VCM]
    component = gf.Component()

    slots = place_slots(component, grid, frame, gates, body)
    fills = merge_wells(component, slots)

    # substrate ring around every well
    extent = (0.0, 0.0, snap(grid.total_columns * frame.pitch[0] - rule("NW.b1")),
              snap(grid.total_rows * frame.pitch[1] - rule("NW.b1")))
    inner = grow(extent, WELL_TO_RING)
    outer = substrate_ring(component, inner)

    # lane strips: substrate taps from the bottom ring to the top ring
    for slot in slots:
        if slot.row:
            continue
        strip = (slot.tap[0], inner[1] - TAP_WIDTH, slot.tap[1], inner[3] + TAP_WIDTH)
        rect(component, LAYER.ACTIV, strip)
        rect(component, LAYER.METAL1, strip)
        rect(component, LAYER.PSD, grow(strip, rule("pSD.c1")))
        gap = rule("Cnt.b") - rule("Cnt.c")
        contacts_along(component, (strip[0], inner[1] + gap, strip[2], inner[3] - gap))

    # buses above the ring and RST below it
    bus_y = {net: snap(outer[3] + BUS_GAP + index * BUS_PITCH) for index, net in enumerate(tracks + [SUM])}
    rst_y = snap(outer[1] - BUS_GAP)
    half = LINE_WIDTH / 2

    # Metal4 tracks in the channels between facing P cores
    right_end = outer[2]
    for left, right in channel_pairs(grid.total_columns):
        for x, net, users in assign_tracks(slots, left, right, tracks):
            stacks = []
            for slot in slots:
                if slot.column in users and slot.net == net:
                    ring = slot.rings["P"]
                    top = slot.column == left
                    y = snap(ring[3] - TAP_WIDTH / 2) if top else snap(ring[1] + TAP_WIDTH / 2)
                    if not ring[0] + VIA_PAD / 2 <= x <= ring[2] - VIA_PAD / 2:
                        edge = ring[2] - TAP_WIDTH if top else ring[0] + TAP_WIDTH
                        rect(component, LAYER.METAL1, (min(edge, x - half), y - TAP_WIDTH / 2,
                                                       max(edge, x + half), y + TAP_WIDTH / 2))
                    via_stack(component, x, y, top=4)
                    stacks.append(y)
            rect(component, LAYER.METAL4, (x - TRACK_WIDTH / 2, min(stacks) - half,
                                           x + TRACK_WIDTH / 2, bus_y[net] + half))
            via(component, LAYER.VIA3, LAYER.METAL3, LAYER.METAL4, x, bus_y[net])
            right_end = max(right_end, x + half)

    # SUM risers in the S gaps
    for column in range(0, grid.total_columns - 1, 2):
        pair = [slot for slot in slots if slot.column in (column, column + 1)]
        left = next(slot for slot in pair if slot.column == column)
        right = next(slot for slot in pair if slot.column == column + 1)
        x = snap((left.wells["S"][2] + right.wells["S"][0]) / 2)
        stubs = []
        for slot in pair:
            if slot.summing != SUM:
                continue
            ring = slot.rings["S"]
            edge = ring[2] - TAP_WIDTH if slot.column == column else ring[0] + TAP_WIDTH
            y = slot.centre_y
            rect(component, LAYER.METAL1, (min(edge, x - half), y - half, max(edge, x + half), y + half))
            via1(component, x, y)
            stubs.append(y)
        if stubs:
            rect(component, LAYER.METAL2, (x - half, min(stubs) - half, x + half, bus_y[SUM] + half))
            via(component, LAYER.VIA2, LAYER.METAL2, LAYER.METAL3, x, bus_y[SUM])
            right_end = max(right_end, x + half)

    # RST lines in the lanes
    top_gate: dict[float, float] = {}
    for slot in slots:
        top_gate[slot.gate[0]] = max(top_gate.get(slot.gate[0], slot.gate[1]), slot.gate[1])
    for x, y in top_gate.items():
        rect(component, LAYER.METAL3, (x - half, rst_y - half, x + half, y + half))
    left_end = outer[0]
    rect(component, LAYER.METAL3, (left_end, rst_y - half, max(top_gate) + half, rst_y + half))
    for net, y in bus_y.items():
        rect(component, LAYER.METAL3, (left_end, y - half, right_end, y + half))

    # ports
    for net, y in bus_y.items():
        pin(component, net, label_box((left_end, y - half, left_end + 2 * LINE_WIDTH, y + half)), METAL3)
    pin(component, "RST", label_box((left_end, rst_y - half, left_end + 2 * LINE_WIDTH, rst_y + half)), METAL3)

    dummies = sum(line.count(VCM) for line in grid.slots)
    box = component.dbbox()
    record(component, w=w, l=l, bias=bias, device=device, switch_w=switch_w, switch_l=switch_l,
           rows=grid.total_rows, columns=grid.total_columns, rings=rings, units=sum(c.units for c in capacitors),
           dummies=dummies, fills=fills, pitch_x_um=frame.pitch[0], pitch_y_um=frame.pitch[1],
           ring_width_um=snap(outer[2] - outer[0]), ring_height_um=snap(outer[3] - outer[1]),
           width_um=snap(box.width()), height_um=snap(box.height()),
           slots=["|".join(line) for line in reversed(grid.slots)])
    return component
