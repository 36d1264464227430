# ==============================================================================
# sauce/primitives/clkgen.py       non-overlapping two-phase clock generator
# ==============================================================================
"""clkgen: the gates of CLKGEN_GATES in one row, in signal order.

Every net runs on one Metal3 track in a channel above the row, and each of
its pins rises to that track on Metal2. Tracks are packed from the row
upwards with the phase outputs first, so those stay short and sit right
above their drivers.
"""

from __future__ import annotations

import gdsfactory as gf

from sauce.devices import snap
from sauce.netlist.circuits import CLKGEN_GATES, CLKGEN_PORTS
from sauce.primitives import params
from sauce.primitives.draw import METAL3, grow, pin, rect
from sauce.primitives.finger import MARGIN, PAD, PITCH, content_box, riser, track, via2
from sauce.primitives.guard_ring import label_box, record, substrate_ring
from sauce.primitives.logic import ROW_TOP, Pin, place_row
from sauce.tech import LAYER
from sauce.tech.rules import rule

PHASES = ("P1", "P1B", "P1E", "P1EB", "P2", "P2B")

# first track above the VDD rail
CHANNEL_GAP = 0.60

# a net with one pin still gets a track of the M3.d area
SHORTEST_TRACK = 0.25


# ------------------------------------------------------------------------------
# channel
# ------------------------------------------------------------------------------
def spans(pins: list[Pin]) -> dict[str, tuple[float, float]]:
    """Leftmost and rightmost riser of each net."""
    found: dict[str, tuple[float, float]] = {}
    for item in pins:
        low, high = found.get(item.net, (item.x, item.x))
        found[item.net] = (min(low, item.x), max(high, item.x))
    for net, (low, high) in found.items():
        if high - low < SHORTEST_TRACK:
            middle = (low + high) / 2
            found[net] = (snap(middle - SHORTEST_TRACK / 2), snap(middle + SHORTEST_TRACK / 2))
    return found


def pack(extent: dict[str, tuple[float, float]], order: list[str]) -> dict[str, int]:
    """Left-edge packing: each net in turn on the lowest track where it fits."""
    clearance = PAD + rule("M3.b")
    rows: list[list[tuple[float, float]]] = []
    chosen = {}
    for net in order:
        low, high = extent[net]
        for index, taken in enumerate(rows):
            if all(high + clearance <= start or end + clearance <= low for start, end in taken):
                taken.append((low, high))
                chosen[net] = index
                break
        else:
            rows.append([(low, high)])
            chosen[net] = len(rows) - 1
    return chosen


def track_height(index: int) -> float:
    return snap(ROW_TOP + CHANNEL_GAP + index * PITCH)


# ------------------------------------------------------------------------------
# cell
# ------------------------------------------------------------------------------
@params.checked
@gf.cell
def clkgen(body: str = "auto") -> gf.Component:
    """Two-phase clock generator: P1, P1B, P1E, P1EB, P2 and P2B from CLK."""
    component = gf.Component()
    placed, rails = place_row(component, CLKGEN_GATES, 0.0, body)
    pins = [item for gate in placed for item in gate.pins]

    # tracks, phase outputs nearest the row
    extent = spans(pins)
    rest = sorted((net for net in extent if net not in PHASES), key=lambda net: (extent[net], net))
    chosen = pack(extent, [*PHASES, *rest])
    boxes = {net: track(component, LAYER.METAL3, *extent[net], track_height(index))
             for net, index in chosen.items()}
    for item in pins:
        y = track_height(chosen[item.net])
        riser(component, item.x, item.y, y, LAYER.METAL2, width=PAD)
        via2(component, item.x, y)

    # substrate ring, with the VSS rail joined to it at both ends
    inner = grow(content_box(component), MARGIN)
    outer = substrate_ring(component, inner)
    vss = rails.vss
    rect(component, LAYER.METAL1, (inner[0], vss[1], vss[0], vss[3]))
    rect(component, LAYER.METAL1, (vss[2], vss[1], inner[2], vss[3]))

    for net in CLKGEN_PORTS:
        if net in boxes:
            pin(component, net, label_box(boxes[net]), METAL3)
    pin(component, "VDD", label_box(rails.vdd))
    record(component, gates=len(placed), tracks=len(set(chosen.values())),
           width_um=snap(outer[2] - outer[0]), height_um=snap(outer[3] - outer[1]))
    return component
