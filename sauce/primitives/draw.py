# ==============================================================================
# sauce/primitives/draw.py         rectangles, contacts, rings and pins
# ==============================================================================
"""Drawing helpers shared by the primitives. Coordinates are in um."""

from __future__ import annotations

from dataclasses import dataclass

import gdsfactory as gf

from sauce.devices import Body, contact_row, snap
from sauce.tech import LAYER
from sauce.tech.rules import rule

Box = tuple[float, float, float, float]

TAP_WIDTH = snap(rule("Cnt.a") + 2 * rule("Cnt.c"))
VIA_PAD = snap(rule("V1.a") + 2 * rule("V1.c1"))
INNER_PAD = snap(rule("M2.d") / VIA_PAD + 0.03)


def rect(component: gf.Component, layer, box: Box) -> None:
    x0, y0, x1, y1 = (snap(value) for value in box)
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty rectangle {box} on {layer}")
    component.add_polygon([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], layer=layer)


def grow(box: Box, margin: float) -> Box:
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def shift(box: Box, dx: float, dy: float) -> Box:
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def place_body(component: gf.Component, body: Body, dx: float, dy: float) -> None:
    for layer, boxes in sorted(body.items()):
        for box in boxes:
            rect(component, layer, shift(box, dx, dy))


# ------------------------------------------------------------------------------
# contacts and vias
# ------------------------------------------------------------------------------
def contacts_along(component: gf.Component, box: Box, inset: float = 0.0) -> None:
    """One row or column of contacts centred in a strip one contact wide."""
    x0, y0, x1, y1 = box
    size = rule("Cnt.a")
    if x1 - x0 >= y1 - y0:
        low = snap((y0 + y1 - size) / 2)
        for a, b in contact_row(x0 + inset, x1 - inset):
            rect(component, LAYER.CONT, (a, low, b, low + size))
    else:
        low = snap((x0 + x1 - size) / 2)
        for a, b in contact_row(y0 + inset, y1 - inset):
            rect(component, LAYER.CONT, (low, a, low + size, b))


def via1(component: gf.Component, x: float, y: float) -> None:
    """Via1 centred at (x, y) with Metal1 and Metal2 pads around it."""
    via(component, LAYER.VIA1, LAYER.METAL1, LAYER.METAL2, x, y)


def via(component: gf.Component, cut, below, above, x: float, y: float) -> None:
    """One via centred at (x, y) with square pads on the metals either side."""
    half = rule("V1.a") / 2
    pad = VIA_PAD / 2
    rect(component, cut, (x - half, y - half, x + half, y + half))
    rect(component, below, (x - pad, y - pad, x + pad, y + pad))
    rect(component, above, (x - pad, y - pad, x + pad, y + pad))


def via_stack(component: gf.Component, x: float, y: float, top: int) -> None:
    """Vias from Metal1 up to Metal `top` at one point.

    An inner pad of one via alone is under the M2.d area, so the inner metals
    get a pad stretched along x.
    """
    metals = (LAYER.METAL1, LAYER.METAL2, LAYER.METAL3, LAYER.METAL4)
    cuts = (LAYER.VIA1, LAYER.VIA2, LAYER.VIA3)
    for level in range(top - 1):
        via(component, cuts[level], metals[level], metals[level + 1], x, y)
    for metal in metals[1:top - 1]:
        rect(component, metal, (x - INNER_PAD / 2, y - VIA_PAD / 2, x + INNER_PAD / 2, y + VIA_PAD / 2))


# ------------------------------------------------------------------------------
# tap rings
# ------------------------------------------------------------------------------
def ring_sides(inner: Box, width: float) -> list[Box]:
    x0, y0, x1, y1 = inner
    return [(x0 - width, y0 - width, x1 + width, y0),
            (x0 - width, y1, x1 + width, y1 + width),
            (x0 - width, y0, x0, y1),
            (x1, y0, x1 + width, y1)]


def tap_ring(component: gf.Component, inner: Box, p_type: bool) -> Box:
    """A contacted tap ring on Activ and Metal1; returns its outer box."""
    width = TAP_WIDTH
    sides = ring_sides(inner, width)
    for side in sides:
        rect(component, LAYER.ACTIV, side)
        rect(component, LAYER.METAL1, side)
    if p_type:
        margin = rule("pSD.c1")
        for side in ring_sides(grow(inner, -margin), width + 2 * margin):
            rect(component, LAYER.PSD, side)

    # corner contacts sit in the horizontal rows
    gap = rule("Cnt.b") - rule("Cnt.c")
    bottom, top, left, right = sides
    contacts_along(component, bottom, inset=rule("Cnt.c"))
    contacts_along(component, top, inset=rule("Cnt.c"))
    contacts_along(component, (left[0], left[1] + gap, left[2], left[3] - gap))
    contacts_along(component, (right[0], right[1] + gap, right[2], right[3] - gap))
    return grow(inner, width)


# ------------------------------------------------------------------------------
# ports
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Metal:
    drawing: tuple[int, int]
    pin: tuple[int, int]
    text: tuple[int, int]


METAL1 = Metal(LAYER.METAL1, LAYER.METAL1_PIN, LAYER.METAL1_TEXT)
METAL2 = Metal(LAYER.METAL2, LAYER.METAL2_PIN, LAYER.METAL2_TEXT)
METAL3 = Metal(LAYER.METAL3, LAYER.METAL3_PIN, LAYER.METAL3_TEXT)
METAL4 = Metal(LAYER.METAL4, LAYER.METAL4_PIN, LAYER.METAL4_TEXT)


def pin(component: gf.Component, name: str, box: Box, metal: Metal = METAL1, orientation: float = 90) -> None:
    """Label a port on metal: pin shape, Magic's port text and KLayout's text."""
    rect(component, metal.pin, box)
    x = snap((box[0] + box[2]) / 2)
    y = snap((box[1] + box[3]) / 2)
    component.add_label(name, position=(x, y), layer=metal.pin)
    component.add_label(name, position=(x, y), layer=metal.text)
    width = snap(min(box[2] - box[0], box[3] - box[1]))
    component.add_port(name, center=(x, y), width=width, orientation=orientation, layer=metal.drawing,
                       port_type="electrical")
