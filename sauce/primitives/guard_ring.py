# ==============================================================================
# sauce/primitives/guard_ring.py   substrate-tap guard ring and its helpers
# ==============================================================================
"""guard_ring, and the substrate ring that every other cell draws around itself.

The ring is a closed p+ substrate tap on Metal1, labelled VSS. An n-well tap
ring inside it is optional for the bare cell.
"""

from __future__ import annotations

import gdsfactory as gf

from sauce.devices import snap
from sauce.primitives import params
from sauce.primitives.draw import TAP_WIDTH, Box, grow, pin, rect, tap_ring
from sauce.tech import LAYER
from sauce.tech.rules import rule

# substrate ring clearance from any well: NW.f plus margin
WELL_TO_RING = 0.30


def label_box(box: Box, size: float = 0.16) -> Box:
    """A small square at the centre of a metal shape, for the pin."""
    x = snap((box[0] + box[2]) / 2)
    y = snap((box[1] + box[3]) / 2)
    half = min(size, box[2] - box[0], box[3] - box[1]) / 2
    return (x - half, y - half, x + half, y + half)


def ring_bottom(ring: Box) -> Box:
    return (ring[0], ring[1], ring[2], ring[1] + TAP_WIDTH)


def substrate_ring(component: gf.Component, inner: Box) -> Box:
    outer = tap_ring(component, inner, p_type=True)
    pin(component, "VSS", label_box(ring_bottom(outer)))
    return outer


def record(component: gf.Component, **values) -> None:
    for key, value in values.items():
        component.info[key] = value


# ------------------------------------------------------------------------------
# cell
# ------------------------------------------------------------------------------
@params.checked
@gf.cell
def guard_ring(width: float = 4.0, height: float = 4.0, well_ring: bool = False, body: str = "auto") -> gf.Component:
    """Closed p+ substrate-tap ring around a width x height box, n-well ring optional."""
    component = gf.Component()
    inner: Box = (0.0, 0.0, width, height)
    if well_ring:
        ring = tap_ring(component, inner, p_type=False)
        nwell = grow(ring, rule("NW.e"))
        rect(component, LAYER.NWELL, nwell)
        pin(component, "WELL", label_box(ring_bottom(ring)))
        inner = grow(nwell, WELL_TO_RING)
    substrate_ring(component, inner)
    record(component, well_ring=well_ring)
    return component
