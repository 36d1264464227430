# ==============================================================================
# sauce/primitives/tgate.py        transmission gate with its own inverter
# ==============================================================================
"""tgate: nmos and pmos switch fingers from A to B, and the EN inverter.

The nmos fingers sit below the pmos fingers with their gate heads outwards,
so the nmos bars make the EN line below and the pmos bars the ENB line
above. Between the rows every source and drain strip runs straight up on
Metal1 to the pmos strip above it, A and B alternating from finger to finger,
and meets the A or B track on Metal2. The inverter is the leftmost column,
its two gates joined by poly between the rows; its sources turn left, away
from its gate heads, to the substrate ring and the n-tap strip.
"""

from __future__ import annotations

import gdsfactory as gf

from sauce.devices import PSD_MARGIN_Y, snap
from sauce.netlist.circuits import LOGIC_L, NMOS, PMOS
from sauce.primitives import params
from sauce.primitives.draw import METAL2, TAP_WIDTH, contacts_along, grow, pin, rect, via1
from sauce.primitives.finger import GAP, MARGIN, PAD, RISER, content_box, finger_width, place_finger, track
from sauce.primitives.guard_ring import label_box, record, substrate_ring
from sauce.primitives.logic import column_pitch
from sauce.primitives.moscap import metal2_wire
from sauce.tech import LAYER
from sauce.tech.rules import rule

# nmos channel top to pmos channel bottom, holding the A and B tracks
MIDDLE = 1.00
TRACK_OFFSET = 0.25

# the inverter's sources turn this far left of its Activ, clear of its bars
SOURCE_TURN = 0.36

# n-tap strip above the pmos channels: past the ENB bars by M1.b
TAP_GAP = 0.70


@params.checked(devices=params.TRANSISTORS, lengths=params.SWITCH_LENGTHS)
@gf.cell
def tgate(wn: float = 0.5, wp: float = 1.0, l: float = 0.13, fingers: int = 1, body: str = "auto") -> gf.Component:
    """Transmission gate A to B: nmos gates on EN, pmos gates on ENB from the own inverter."""
    component = gf.Component()
    pmos_y = snap(wn + MIDDLE)
    pmos_top = snap(pmos_y + wp)

    # inverter: gates joined through the middle, drains straight up
    low = place_finger(component, NMOS, 0.0, 0.0, wn, LOGIC_L, False, body)
    high = place_finger(component, PMOS, 0.0, pmos_y, wp, LOGIC_L, True, body)
    rect(component, LAYER.GATPOLY, (low.gate_x - LOGIC_L / 2, wn, low.gate_x + LOGIC_L / 2, pmos_y))
    drain = low.strip("right")
    rect(component, LAYER.METAL1, (drain[0], wn, drain[2], pmos_y))
    source = low.strip("left")
    rect(component, LAYER.METAL1, (-SOURCE_TURN, 0.0, source[2], RISER))
    rect(component, LAYER.METAL1, (-SOURCE_TURN, pmos_top - RISER, source[2], pmos_top))

    # switch fingers, A and B strips alternating
    start = column_pitch(LOGIC_L)
    pitch = snap(finger_width(l) + GAP)
    middle = snap(wn + MIDDLE / 2)
    heights = {"A": snap(middle - TRACK_OFFSET), "B": snap(middle + TRACK_OFFSET)}
    lows, highs = [], []
    for index in range(fingers):
        x = snap(start + index * pitch)
        lows.append(place_finger(component, NMOS, x, 0.0, wn, l, False, body))
        highs.append(place_finger(component, PMOS, x, pmos_y, wp, l, True, body))
        nets = ("A", "B") if index % 2 == 0 else ("B", "A")
        for side, net in zip(("left", "right"), nets):
            strip = lows[-1].strip(side)
            rect(component, LAYER.METAL1, (strip[0], wn, strip[2], pmos_y))
            via1(component, lows[-1].strip_x(side), heights[net])
    first, last = lows[0].strip_x("left"), lows[-1].strip_x("right")
    tracks = {net: track(component, LAYER.METAL2, first, last, y) for net, y in heights.items()}

    # EN line over every nmos bar, on Metal1 and Metal2
    bar = low.bar
    en_line = (bar[0], bar[1], lows[-1].bar[2], bar[3])
    rect(component, LAYER.METAL1, en_line)
    rect(component, LAYER.METAL2, en_line)
    for finger in (low, *lows):
        via1(component, finger.gate_x, snap((bar[1] + bar[3]) / 2))

    # ENB line over the switch pmos bars, fed from the inverter's drain on Metal2
    bar = highs[0].bar
    enb_y = snap((bar[1] + bar[3]) / 2)
    rect(component, LAYER.METAL1, (bar[0], bar[1], highs[-1].bar[2], bar[3]))
    foot = (high.strip_x("right"), snap(pmos_top - PAD / 2))
    corner = (foot[0], enb_y)
    via1(component, *foot)
    via1(component, highs[0].gate_x, enb_y)
    metal2_wire(component, foot, corner)
    metal2_wire(component, corner, (highs[0].gate_x, enb_y))

    # n-tap strip, n-well and one pSD over every pmos
    x_end = snap(lows[-1].x + finger_width(l))
    tap_y = snap(pmos_top + TAP_GAP)
    tap = (-SOURCE_TURN, tap_y, x_end, snap(tap_y + TAP_WIDTH))
    rect(component, LAYER.ACTIV, tap)
    rect(component, LAYER.METAL1, tap)
    contacts_along(component, tap, inset=rule("Cnt.c"))
    rect(component, LAYER.METAL1, (-SOURCE_TURN, pmos_top - RISER, -SOURCE_TURN + RISER, tap[3]))
    rect(component, LAYER.PSD, (-rule("pSD.c"), pmos_y - PSD_MARGIN_Y, x_end + rule("pSD.c"), pmos_top + PSD_MARGIN_Y))
    rect(component, LAYER.NWELL, (tap[0] - rule("NW.e"), pmos_y - rule("NW.c"),
                                  x_end + rule("NW.c"), tap[3] + rule("NW.e")))

    # substrate ring; the inverter's nmos source drops onto it
    inner = grow(content_box(component), MARGIN)
    outer = substrate_ring(component, inner)
    rect(component, LAYER.METAL1, (-SOURCE_TURN, inner[1], -SOURCE_TURN + RISER, RISER))

    pin(component, "A", label_box(tracks["A"]), METAL2)
    pin(component, "B", label_box(tracks["B"]), METAL2)
    pin(component, "EN", label_box(en_line), METAL2)
    pin(component, "VDD", label_box(tap))
    record(component, wn=wn, wp=wp, l=l, fingers=fingers,
           width_um=snap(outer[2] - outer[0]), height_um=snap(outer[3] - outer[1]))
    return component
