# ==============================================================================
# sauce/primitives/finger.py       transistor fingers and their bulk rings
# ==============================================================================
"""Fingers of the transistor arrays, each one kit device of ng = 1.

Every finger has its source strip on the left and its drain strip on the
right, so all fingers of an array carry current the same way. The gate is
contacted at one end of the channel, above it or below it.
"""

from __future__ import annotations

from dataclasses import dataclass

import gdsfactory as gf

from sauce.devices import SD_EXTENSION, mos_body, snap
from sauce.primitives.draw import VIA_PAD, Box, grow, pin, place_body, rect, tap_ring, via
from sauce.primitives.guard_ring import WELL_TO_RING, label_box, ring_bottom, substrate_ring
from sauce.primitives.moscap import gate_head
from sauce.tech import LAYER
from sauce.tech.rules import rule

NMOS = "sg13_lv_nmos"

# Activ gap between neighbouring columns
GAP = 0.30

# wiring: risers, track pitch and the first track's distance from a channel edge
RISER = rule("M1.a")
PAD = VIA_PAD
PITCH = 0.55
SD_TRACK = 0.50
GATE_TRACK = 0.85

# clearance from the drawn content to the bulk ring
MARGIN = 0.40

# pSD over a pmos array stops this far inside its n-tap ring
PSD_INSET = 0.10


# ------------------------------------------------------------------------------
# one finger
# ------------------------------------------------------------------------------
def finger_width(l: float) -> float:
    return snap(l + 2 * SD_EXTENSION)


@dataclass(frozen=True)
class Finger:
    x: float
    y: float
    w: float
    l: float
    up: bool
    bar: Box

    @property
    def width(self) -> float:
        return finger_width(self.l)

    @property
    def activ(self) -> Box:
        return (self.x, self.y, snap(self.x + self.width), snap(self.y + self.w))

    @property
    def gate_x(self) -> float:
        return snap(self.x + SD_EXTENSION + self.l / 2)

    def strip(self, side: str) -> Box:
        """Source ('left') or drain ('right') strip of Metal1 over the contacts."""
        if side == "left":
            x0 = snap(self.x + rule("Cnt.c"))
        else:
            x0 = snap(self.x + self.width - rule("Cnt.c") - rule("Cnt.a"))
        return (x0, self.y, snap(x0 + rule("Cnt.a")), snap(self.y + self.w))

    def strip_x(self, side: str) -> float:
        box = self.strip(side)
        return snap((box[0] + box[2]) / 2)

    @property
    def gate_edge(self) -> float:
        """The channel edge that faces the gate head."""
        return snap(self.y + self.w) if self.up else self.y

    @property
    def strip_edge(self) -> float:
        """The channel edge away from the gate head."""
        return self.y if self.up else snap(self.y + self.w)

    @property
    def outward(self) -> int:
        """+1 when the gate head points up."""
        return 1 if self.up else -1


def place_finger(component: gf.Component, device: str, x: float, y: float, w: float, l: float,
                 up: bool, body: str) -> Finger:
    """One kit device of ng = 1 with its channel's corner at (x, y)."""
    x, y = snap(x), snap(y)
    place_body(component, mos_body(device, w, l, body), x, y)
    edge = snap(y + w) if up else y
    bar = gate_head(component, x, edge, l, up)
    return Finger(x, y, w, l, up, bar)


# ------------------------------------------------------------------------------
# wiring
# ------------------------------------------------------------------------------
def riser(component: gf.Component, x: float, start: float, stop: float, layer=LAYER.METAL1,
          width: float = RISER) -> None:
    """A vertical wire centred on x between two heights, either order."""
    rect(component, layer, (x - width / 2, min(start, stop), x + width / 2, max(start, stop)))


def track(component: gf.Component, layer, x0: float, x1: float, y: float) -> Box:
    """A horizontal wire one via pad high; returns its box."""
    box = (snap(x0 - PAD / 2), snap(y - PAD / 2), snap(x1 + PAD / 2), snap(y + PAD / 2))
    rect(component, layer, box)
    return box


def via2(component: gf.Component, x: float, y: float) -> None:
    via(component, LAYER.VIA2, LAYER.METAL2, LAYER.METAL3, x, y)


def pad_reach(y: float, direction: int) -> float:
    """The far edge of a via pad centred at y, seen from a wire coming the other way."""
    return snap(y + direction * PAD / 2)


# ------------------------------------------------------------------------------
# bulk
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Bulk:
    rail: Box       # inner edge of the tap ring that holds the bulk
    outer: Box      # outer edge of the substrate ring


def enclose(component: gf.Component, device: str, content: Box, well_net: str) -> Bulk:
    """The substrate ring, and for pmos the n-well with its n-tap ring inside it.

    An nmos array's bulk is the substrate ring itself (VSS). A pmos array sits
    in one n-well whose n-tap ring is labelled `well_net`; one pSD rectangle
    covers the whole array inside it, so the fingers' own pSD shapes leave no
    narrow gaps between them.
    """
    inner = grow(content, MARGIN)
    if device == NMOS:
        outer = substrate_ring(component, inner)
        return Bulk(tuple(snap(value) for value in inner), outer)
    ring = tap_ring(component, inner, p_type=False)
    rect(component, LAYER.PSD, grow(inner, -PSD_INSET))
    nwell = grow(ring, rule("NW.e"))
    rect(component, LAYER.NWELL, nwell)
    pin(component, well_net, label_box(ring_bottom(ring)))
    outer = substrate_ring(component, grow(nwell, WELL_TO_RING))
    return Bulk(tuple(snap(value) for value in inner), outer)


def dummy_block(component: gf.Component, rail: Box, columns: list[list[Finger]], side: str) -> None:
    """Metal1 over the dummy columns at one end, joined to the bulk ring.

    The block covers every contact of those fingers, so their drains, gates
    and sources all sit on the bulk.
    """
    fingers = [finger for column in columns for finger in column]
    if side == "left":
        x0, x1 = rail[0], max(finger.strip("right")[2] for finger in fingers)
    else:
        x0, x1 = min(finger.strip("left")[0] for finger in fingers), rail[2]
    rect(component, LAYER.METAL1, (x0, rail[1], x1, rail[3]))


def content_box(component: gf.Component) -> Box:
    box = component.dbbox()
    return (snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
