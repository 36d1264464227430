# ==============================================================================
# sauce/primitives/current_mirror.py   simple and cascode current mirrors
# ==============================================================================
"""current_mirror: one row of unit columns around the reference R.

A column holds the mirror finger, and in the cascode form its cascode finger
above it, with their drain strips on one line so that node N<unit> is a short
Metal2 jumper. The mirror gates share one Metal1 line (IN) and the cascode
gates another (CASC). Sources drop straight onto the rail's tap ring. Output
drains rise on Metal2 to Metal3 tracks above the row, each riser to the top
track, so every output carries the same wire.
"""

from __future__ import annotations

import gdsfactory as gf

from sauce.devices import snap
from sauce.netlist.circuits import output_names
from sauce.primitives import params
from sauce.primitives.draw import METAL1, METAL3, Box, pin, rect, via1
from sauce.primitives.finger import (GAP, GATE_TRACK, NMOS, PAD, PITCH, Finger, content_box, dummy_block,
                                     enclose, finger_width, place_finger, riser, track, via2)
from sauce.primitives.guard_ring import label_box, record
from sauce.primitives.patterns import DUMMY, mirror_row
from sauce.tech import LAYER

# cascode finger's channel above the mirror finger's: clears the IN line and the poly heads
CASCODE_RISE = 0.90


def gate_line(component: gf.Component, fingers: list[Finger], reach: float | None = None) -> Box:
    """Metal1 along the gate bars of a row of fingers."""
    x0 = min(finger.bar[0] for finger in fingers)
    x1 = max(finger.bar[2] for finger in fingers)
    if reach is not None:
        x1 = max(x1, reach)
    bar = fingers[0].bar
    line = (x0, bar[1], x1, bar[3])
    rect(component, LAYER.METAL1, line)
    return line


# ------------------------------------------------------------------------------
# cell
# ------------------------------------------------------------------------------
@params.checked(devices=params.TRANSISTORS, lengths=params.TRANSISTOR_LENGTHS)
@gf.cell
def current_mirror(device: str = "sg13_lv_nmos", w: float = 4.0, l: float = 1.0, outputs: tuple = (1,),
                   cascode: bool = False, cascode_l: float = 0.5, dummies: int = 1,
                   body: str = "auto") -> gf.Component:
    """Mirror of IN into each output, simple or low-voltage cascode."""
    row = mirror_row(outputs, dummies)
    names = dict(zip((str(index) for index in range(1, len(outputs) + 1)), output_names(outputs)))
    component = gf.Component()
    widths = [finger_width(l)] + ([finger_width(cascode_l)] if cascode else [])
    column = max(widths)
    pitch = snap(column + GAP)
    top_y = snap(w + CASCODE_RISE)

    # columns: the mirror finger, and the cascode finger above it, right strips aligned
    columns: list[list[Finger]] = []
    for index, unit in enumerate(row):
        right = index * pitch + column
        stack = [place_finger(component, device, right - widths[0], 0.0, w, l, True, body)]
        if cascode:
            stack.append(place_finger(component, device, right - widths[1], top_y, w, cascode_l, True, body))
        columns.append(stack)
    active = [index for index, unit in enumerate(row) if unit != DUMMY]
    reference = columns[row.index("R")]

    # IN: mirror gates, and the reference's drain
    if cascode:
        in_line = gate_line(component, [columns[index][0] for index in active])
        drain = reference[1]
        x = drain.strip_x("left")
        low = snap((in_line[1] + in_line[3]) / 2)
        high = snap(drain.y + PAD / 2)
        via1(component, x, low)
        via1(component, x, high)
        riser(component, x, low, high, LAYER.METAL2, width=PAD)
    else:
        strip = reference[0].strip("right")
        in_line = gate_line(component, [columns[index][0] for index in active], reach=strip[2])
        rect(component, LAYER.METAL1, (strip[0], strip[3], strip[2], in_line[3]))

    # N<unit>: mirror drain to cascode source
    if cascode:
        casc_line = gate_line(component, [columns[index][1] for index in active])
        for index in active:
            bottom, top = columns[index]
            x = bottom.strip_x("right")
            low = snap(bottom.y + w - PAD / 2)
            high = snap(top.y + PAD / 2)
            via1(component, x, low)
            via1(component, x, high)
            riser(component, x, low, high, LAYER.METAL2, width=PAD)

    # outputs: drains up to the Metal3 tracks
    side = "left" if cascode else "right"
    first = columns[active[0]][-1]
    heights = {net: snap(first.gate_edge + GATE_TRACK + index * PITCH) for index, net in enumerate(names.values())}
    top_reach = snap(max(heights.values()) + PAD / 2)
    tracks = {net: track(component, LAYER.METAL3, first.strip_x(side), columns[active[-1]][-1].strip_x(side), y)
              for net, y in heights.items()}
    for index in active:
        unit = row[index]
        if unit == "R":
            continue
        finger = columns[index][-1]
        x = finger.strip_x(side)
        y = snap(finger.y + w - PAD / 2)
        via1(component, x, y)
        riser(component, x, y, top_reach, LAYER.METAL2, width=PAD)
        via2(component, x, heights[names[unit]])

    # rail: the tap ring; sources and dummies onto it
    rail_net = "VSS" if device == NMOS else "VDD"
    bulk = enclose(component, device, content_box(component), rail_net)
    for index in active:
        strip = columns[index][0].strip("left")
        rect(component, LAYER.METAL1, (strip[0], bulk.rail[1], strip[2], strip[1]))
    dummy_block(component, bulk.rail, columns[:dummies], "left")
    dummy_block(component, bulk.rail, columns[len(row) - dummies:], "right")

    pin(component, "IN", label_box(in_line), METAL1)
    if cascode:
        pin(component, "CASC", label_box(casc_line), METAL1)
    for net, box in tracks.items():
        pin(component, net, label_box(box), METAL3)
    outer = bulk.outer
    record(component, device=device, w=w, l=l, outputs=list(outputs), cascode=cascode, cascode_l=cascode_l,
           dummies=dummies, row="".join(row),
           width_um=snap(outer[2] - outer[0]), height_um=snap(outer[3] - outer[1]))
    return component
