# ==============================================================================
# sauce/primitives/logic.py        logic gates placed in one tap row
# ==============================================================================
"""Logic gates of GATE_KINDS, drawn column by column in one row.

A column is an nmos finger with its gate head up and a pmos finger above it
with its head down; poly joins the two heads, so both gates are one input.
nmos tops and pmos bottoms line up along the row, and sources reach the VSS
p-tap rail below or the VDD n-tap rail above on Metal1. Each net leaves a
gate on a Metal2 riser: an input from a via on its nmos bar, stretched left
to the column's edge, and the output from vias at the far ends of the drain
strips. Risers of one gate and of its neighbours stay a via pitch apart.
"""

from __future__ import annotations

from dataclasses import dataclass

import gdsfactory as gf

from sauce.devices import PSD_MARGIN_Y, snap
from sauce.netlist.circuits import GATE_KINDS, NMOS, PMOS, Gate, GateKind
from sauce.primitives.draw import TAP_WIDTH, Box, contacts_along, rect, via1
from sauce.primitives.finger import GAP, PAD, RISER, Finger, finger_width, place_finger
from sauce.primitives.moscap import HEAD_POLY, metal2_wire
from sauce.tech import LAYER
from sauce.tech.rules import rule

# ------------------------------------------------------------------------------
# row template, heights from the bottom of the VSS rail
# ------------------------------------------------------------------------------
LARGEST_NMOS = 1.0
LARGEST_PMOS = 2.0

# both gate heads, with their bars M1.b apart and a margin
HEAD_ZONE = 1.20

NMOS_TOP    = snap(TAP_WIDTH + rule("pSD.c1") + rule("pSD.j") + LARGEST_NMOS)
PMOS_BOTTOM = snap(NMOS_TOP + HEAD_ZONE)
PSD_TOP     = snap(PMOS_BOTTOM + LARGEST_PMOS + PSD_MARGIN_Y)
VDD_RAIL    = snap(PSD_TOP + rule("pSD.d1"))
ROW_TOP     = snap(VDD_RAIL + TAP_WIDTH)


@dataclass(frozen=True)
class Pin:
    net: str
    x: float        # centre of the net's Metal2 riser
    y: float        # via1 the riser starts from


@dataclass(frozen=True)
class Placed:
    gate: Gate
    x0: float
    x1: float
    pins: tuple[Pin, ...]


@dataclass(frozen=True)
class Rails:
    vss: Box
    vdd: Box
    nwell: Box


@dataclass(frozen=True)
class Column:
    nmos: Finger
    pmos: Finger


def column_pitch(l: float) -> float:
    return snap(finger_width(l) + GAP)


def column_count(kind: GateKind) -> int:
    return kind.inputs if kind.inputs > 1 else kind.fingers


def gate_width(kind: GateKind) -> float:
    return snap(column_count(kind) * column_pitch(kind.l))


# ------------------------------------------------------------------------------
# columns and their wiring
# ------------------------------------------------------------------------------
def place_column(component: gf.Component, x: float, kind: GateKind, body: str) -> Column:
    """nmos and pmos fingers with their gate heads facing, poly between the heads."""
    nmos = place_finger(component, NMOS, x, snap(NMOS_TOP - kind.wn), kind.wn, kind.l, True, body)
    pmos = place_finger(component, PMOS, x, PMOS_BOTTOM, kind.wp, kind.l, False, body)
    half = max(kind.l, rule("Cnt.a") + 2 * rule("Cnt.d")) / 2
    rect(component, LAYER.GATPOLY, (nmos.gate_x - half, NMOS_TOP + HEAD_POLY,
                                    nmos.gate_x + half, PMOS_BOTTOM - HEAD_POLY))
    return Column(nmos, pmos)


def to_rail(component: gf.Component, finger: Finger, side: str) -> None:
    """A strip straight out to the rail past the channel's far end."""
    strip = finger.strip(side)
    if finger.up:
        rect(component, LAYER.METAL1, (strip[0], 0.0, strip[2], strip[1]))
    else:
        rect(component, LAYER.METAL1, (strip[0], strip[3], strip[2], ROW_TOP))


def drain_via(component: gf.Component, finger: Finger, side: str) -> tuple[float, float]:
    """Via1 at the strip's end away from the gate head."""
    x = finger.strip_x(side)
    y = snap(finger.strip_edge + finger.outward * PAD / 2)
    via1(component, x, y)
    return x, y


def strap(component: gf.Component, left: Finger, right: Finger) -> None:
    """Metal1 from one finger's right strip to the next one's left strip, at the far end."""
    edge = left.strip_edge
    low = min(edge, snap(edge + left.outward * RISER))
    rect(component, LAYER.METAL1, (left.strip("right")[0], low, right.strip("left")[2], snap(low + RISER)))


def parallel(component: gf.Component, fingers: list[Finger]) -> list[tuple[float, float]]:
    """Fingers from the rail to the output in parallel; returns the output vias.

    Even fingers have the rail on the left and odd ones on the right, so each
    pair shares its output strip across a strap.
    """
    vias = []
    for index, finger in enumerate(fingers):
        if index % 2 == 0:
            to_rail(component, finger, "left")
            vias.append(drain_via(component, finger, "right"))
        else:
            to_rail(component, finger, "right")
            strap(component, fingers[index - 1], finger)
    return vias


def series(component: gf.Component, fingers: list[Finger]) -> list[tuple[float, float]]:
    """Fingers in series, the first on the rail and the last on the output."""
    to_rail(component, fingers[0], "left")
    for lower, upper in zip(fingers, fingers[1:]):
        strap(component, lower, upper)
    return [drain_via(component, fingers[-1], "right")]


def input_via(component: gf.Component, finger: Finger) -> tuple[float, float]:
    """Via1 on the nmos bar, stretched left to the column's edge."""
    bar = finger.bar
    rect(component, LAYER.METAL1, (finger.x, bar[1], bar[2], bar[3]))
    x, y = snap(finger.x + PAD / 2), snap((bar[1] + bar[3]) / 2)
    via1(component, x, y)
    return x, y


def join_output(component: gf.Component, low: list[tuple[float, float]],
                high: list[tuple[float, float]]) -> tuple[float, float]:
    """Metal2 from the nmos output vias to the pmos ones; returns the riser's foot.

    The riser stands on the first pmos via's line. nmos vias join it along
    their own height, below every input via, and pmos vias along theirs.
    """
    x = high[0][0]
    y = low[0][1]
    for point in low:
        metal2_wire(component, point, (x, y))
    for point in high:
        metal2_wire(component, point, (x, point[1]))
    metal2_wire(component, (x, y), (x, high[0][1]))
    return x, y


# ------------------------------------------------------------------------------
# gates
# ------------------------------------------------------------------------------
def place_gate(component: gf.Component, gate: Gate, x: float, body: str) -> Placed:
    """One gate whose left edge is at x; returns its span and pins.

    A NAND's nmos fingers are in series, the first input's at the top of the
    stack next to the output. Every other device is one finger or fingers in
    parallel, their nmos bars joined on Metal1.
    """
    kind = GATE_KINDS[gate.kind]
    pitch = column_pitch(kind.l)
    columns = [place_column(component, snap(x + GAP / 2 + index * pitch), kind, body)
               for index in range(column_count(kind))]
    nmos = [column.nmos for column in columns]
    pmos = [column.pmos for column in columns]

    low = series(component, nmos) if kind.inputs > 1 else parallel(component, nmos)
    high = parallel(component, pmos)
    out_x, out_y = join_output(component, low, high)

    pins = []
    if kind.inputs > 1:
        for net, column in zip(gate.inputs, reversed(columns)):
            pins.append(Pin(net, *input_via(component, column.nmos)))
    else:
        first, last = nmos[0], nmos[-1]
        if len(nmos) > 1:
            rect(component, LAYER.METAL1, (first.x, first.bar[1], last.bar[2], first.bar[3]))
        pins.append(Pin(gate.inputs[0], *input_via(component, first)))
    pins.append(Pin(gate.output, out_x, out_y))
    return Placed(gate, snap(x), snap(x + gate_width(kind)), tuple(pins))


def draw_rails(component: gf.Component, x0: float, x1: float) -> Rails:
    """VSS p-tap rail, VDD n-tap rail, the n-well and one pSD over every pmos."""
    vss = (x0, 0.0, x1, TAP_WIDTH)
    vdd = (x0, VDD_RAIL, x1, ROW_TOP)
    for box in (vss, vdd):
        rect(component, LAYER.ACTIV, box)
        rect(component, LAYER.METAL1, box)
        contacts_along(component, box, inset=rule("Cnt.c"))
    margin = rule("pSD.c1")
    rect(component, LAYER.PSD, (x0 - margin, -margin, x1 + margin, TAP_WIDTH + margin))
    edge = GAP / 2 - rule("pSD.c")
    rect(component, LAYER.PSD, (x0 + edge, PMOS_BOTTOM - PSD_MARGIN_Y, x1 - edge, PSD_TOP))
    nwell = (x0 - rule("NW.e"), PMOS_BOTTOM - rule("NW.c"), x1 + rule("NW.e"), ROW_TOP + rule("NW.e"))
    rect(component, LAYER.NWELL, nwell)
    return Rails(vss, vdd, tuple(snap(value) for value in nwell))


def place_row(component: gf.Component, gates: tuple[Gate, ...], x0: float,
              body: str) -> tuple[list[Placed], Rails]:
    """Gates abutted left to right from x0 over one pair of rails."""
    placed = []
    x = x0
    for gate in gates:
        placed.append(place_gate(component, gate, x, body))
        x = placed[-1].x1
    return placed, draw_rails(component, x0, x)
