# ==============================================================================
# sauce/primitives/moscap.py       MOS capacitor cells
# ==============================================================================
"""moscap, moscap_series and moscap_parallel.

Every cell sits in a closed p+ substrate-tap ring on Metal1. A capacitor core
is one sg13_lv_pmos with its gate contacted above the channel and its source
and drain tied to an n-well tap ring around it; the core's well is the bottom
plate.
"""

from __future__ import annotations

from dataclasses import dataclass

import gdsfactory as gf

from sauce.devices import SD_EXTENSION, contact_row, mos_body, snap
from sauce.primitives import params
from sauce.primitives.draw import (TAP_WIDTH, VIA_PAD, Box, grow, pin, place_body,
                                   rect, shift, tap_ring, via1)
from sauce.primitives.guard_ring import WELL_TO_RING, label_box, record, ring_bottom, substrate_ring
from sauce.tech import LAYER
from sauce.tech.rules import rule

# gate head above the channel, measured from the top of Activ
HEAD_CONTACT = 0.26
HEAD_POLY = 0.49
HEAD_METAL = (0.195, 0.485)
GATE_VIA = 0.34

# half width that gives a short gate bar the M1.d area
BAR_MIN_HALF = 0.18

# tap ring clearances around a core
RING_GAP = 0.36
RING_GAP_TOP = 0.75

SWITCH_LAYOUT = {"jog": 0.45, "lift": 0.40}


@dataclass(frozen=True)
class Core:
    activ: Box
    ring: Box       # outer edge of the n-well tap ring
    nwell: Box
    gate_bar: Box
    gate_via: tuple[float, float]
    ring_via_y: float


def span(edge: float, near: float, far: float, up: bool) -> tuple[float, float]:
    """A y range from `near` to `far` past a channel edge, going up or down."""
    return (edge + near, edge + far) if up else (edge - far, edge - near)


def gate_head(component: gf.Component, x: float, edge: float, l: float, up: bool = True) -> Box:
    """Poly head, contacts and Metal1 bar past one end of a channel; returns the bar.

    x is the left edge of the channel's Activ and edge the channel end the head
    grows from, upwards or, for a transistor array's second row, downwards.
    """
    size = rule("Cnt.a")
    centre = x + SD_EXTENSION + l / 2
    half = max(l, size + 2 * rule("Cnt.d")) / 2
    neck = HEAD_CONTACT - rule("Cnt.d")
    low, high = span(edge, 0, neck, up)
    rect(component, LAYER.GATPOLY, (x + SD_EXTENSION, low, x + SD_EXTENSION + l, high))
    low, high = span(edge, neck, HEAD_POLY, up)
    rect(component, LAYER.GATPOLY, (centre - half, low, centre + half, high))
    inner = half - rule("Cnt.d")
    low, high = span(edge, HEAD_CONTACT, HEAD_CONTACT + size, up)
    for a, b in contact_row(centre - inner, centre + inner):
        rect(component, LAYER.CONT, (a, low, b, high))
    reach = max(inner + rule("M1.c1"), BAR_MIN_HALF)
    low, high = span(edge, *HEAD_METAL, up)
    bar = (snap(centre - reach), snap(low), snap(centre + reach), snap(high))
    rect(component, LAYER.METAL1, bar)
    return bar


def core_inner(w: float, l: float) -> Box:
    """Inner edge of a core's n-well tap ring, from the core's Activ origin."""
    width = snap(l + 2 * SD_EXTENSION)
    return (-RING_GAP, -RING_GAP, width + RING_GAP, w + RING_GAP_TOP)


def capacitor_core(component: gf.Component, dx: float, dy: float, w: float, l: float, body: str) -> Core:
    """One pmos capacitor with its gate head and n-well tap ring."""
    place_body(component, mos_body("sg13_lv_pmos", w, l, body), dx, dy)
    width = snap(l + 2 * SD_EXTENSION)
    bar = gate_head(component, dx, dy + w, l)

    inner = shift(core_inner(w, l), dx, dy)
    ring = tap_ring(component, inner, p_type=False)
    nwell = grow(ring, rule("NW.e"))
    rect(component, LAYER.NWELL, nwell)

    # source and drain strips down to the ring
    strip = rule("Cnt.a")
    for x0 in (rule("Cnt.c"), width - rule("Cnt.c") - strip):
        rect(component, LAYER.METAL1, (dx + x0, inner[1], dx + x0 + strip, dy))

    gate_via = (snap(dx + SD_EXTENSION + l / 2), snap(dy + w + GATE_VIA))
    return Core((dx, dy, dx + width, dy + w), ring, nwell, bar, gate_via, gate_via[1])


def switch(component: gf.Component, dx: float, dy: float, w: float, l: float, body: str) -> dict:
    """nmos reset switch: gate head up, source strip down, drain jog right."""
    place_body(component, mos_body("sg13_lv_nmos", w, l, body), dx, dy)
    width = snap(l + 2 * SD_EXTENSION)
    bar = gate_head(component, dx, dy + w, l)
    strip = rule("Cnt.a")
    drain_x = width - rule("Cnt.c") - strip
    pad = VIA_PAD
    via_x = dx + width + SWITCH_LAYOUT["jog"] - pad / 2
    via_y = dy + min(w, pad) / 2
    rect(component, LAYER.METAL1, (dx + drain_x, via_y - pad / 2, via_x + pad / 2, via_y + pad / 2))
    via1(component, via_x, via_y)
    return {"gate_bar": bar, "source_x": (dx + rule("Cnt.c"), dx + rule("Cnt.c") + strip),
            "drain_via": (snap(via_x), snap(via_y)), "activ": (dx, dy, dx + width, dy + w)}


def capacitor_pair(component: gf.Component, w: float, l: float, body: str) -> tuple[Core, Core, Box]:
    """Two cores with wells NW.b1 apart; returns them and the substrate ring's inner box."""
    first = capacitor_core(component, 0.0, 0.0, w, l, body)
    offset = snap(first.nwell[2] - first.nwell[0] + rule("NW.b1"))
    second = capacitor_core(component, offset, 0.0, w, l, body)
    inner = grow((first.nwell[0], first.nwell[1], second.nwell[2], second.nwell[3]), WELL_TO_RING)
    return first, second, inner


def metal2_wire(component: gf.Component, start: tuple[float, float], end: tuple[float, float]) -> None:
    """A straight Metal2 wire between two via pads."""
    half = VIA_PAD / 2
    rect(component, LAYER.METAL2, (min(start[0], end[0]) - half, min(start[1], end[1]) - half,
                                   max(start[0], end[0]) + half, max(start[1], end[1]) + half))


# ------------------------------------------------------------------------------
# cells
# ------------------------------------------------------------------------------
@params.checked
@gf.cell
def moscap(w: float = 3.0, l: float = 3.0, bias: float = 0.6, device: str = "sg13_lv_pmos",
           body: str = "auto") -> gf.Component:
    """One pmos capacitor: gate TOP, well with source and drain BOT."""
    component = gf.Component()
    core = capacitor_core(component, 0.0, 0.0, w, l, body)
    substrate_ring(component, grow(core.nwell, WELL_TO_RING))
    pin(component, "TOP", label_box(core.gate_bar))
    pin(component, "BOT", label_box(ring_bottom(core.ring)))
    record(component, w=w, l=l, bias=bias, device=device)
    return component


@params.checked
@gf.cell
def moscap_series(w: float = 3.0, l: float = 3.0, bias: float = 0.6, device: str = "sg13_lv_pmos",
                  switch_w: float = 0.5, switch_l: float = 0.13, body: str = "auto") -> gf.Component:
    """Series unit: two capacitors with gates at node A, nmos reset of A to VSS."""
    component = gf.Component()
    first, second, inner = capacitor_pair(component, w, l, body)

    # reset switch in the gap between the wells
    x = snap(first.nwell[2] + SWITCH_LAYOUT["lift"])
    y = snap(first.nwell[1] + SWITCH_LAYOUT["lift"])
    reset = switch(component, x, y, switch_w, switch_l, body)
    source = reset["source_x"]
    rect(component, LAYER.METAL1, (source[0], inner[1], source[1], y))
    outer = substrate_ring(component, inner)

    # node A on Metal2
    via1(component, *first.gate_via)
    via1(component, *second.gate_via)
    metal2_wire(component, first.gate_via, second.gate_via)
    drain = reset["drain_via"]
    metal2_wire(component, drain, (drain[0], first.gate_via[1]))

    pin(component, "X", label_box(ring_bottom(first.ring)))
    pin(component, "Y", label_box(ring_bottom(second.ring)))
    pin(component, "RST", label_box(reset["gate_bar"]))
    record(component, w=w, l=l, bias=bias, device=device, switch_w=switch_w, switch_l=switch_l,
           width_um=outer[2] - outer[0], height_um=outer[3] - outer[1])
    return component


@params.checked
@gf.cell
def moscap_parallel(w: float = 3.0, l: float = 3.0, bias: float = 0.6, device: str = "sg13_lv_pmos",
                    body: str = "auto") -> gf.Component:
    """Parallel pair: C1 well and C2 gate on SIG, C1 gate on BN, C2 well on BP."""
    component = gf.Component()
    first, second, inner = capacitor_pair(component, w, l, body)
    outer = substrate_ring(component, inner)

    # SIG: ring of C1 to gate of C2 on Metal2
    ring_via = (snap(first.ring[2] - TAP_WIDTH / 2), first.ring_via_y)
    via1(component, *ring_via)
    via1(component, *second.gate_via)
    metal2_wire(component, ring_via, second.gate_via)

    pin(component, "SIG", label_box(ring_bottom(first.ring)))
    pin(component, "BN", label_box(first.gate_bar))
    pin(component, "BP", label_box(ring_bottom(second.ring)))
    record(component, w=w, l=l, bias=bias, device=device,
           width_um=outer[2] - outer[0], height_um=outer[3] - outer[1])
    return component
