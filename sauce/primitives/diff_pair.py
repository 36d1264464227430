# ==============================================================================
# sauce/primitives/diff_pair.py    common-centroid differential pair
# ==============================================================================
"""diff_pair: ABBA in one row, or a cross-quad of two rows.

The first row has its gate heads above it and its source and drain tracks
below it. A second row is the first's mirror image across the gate channel,
with tracks of its own, and Metal3 verticals join each net's tracks of the two
rows. Every gate riser runs to the farther gate track and every drain riser to
the farther drain track, so both sides carry the same wire and cross the same
tracks.
"""

from __future__ import annotations

import gdsfactory as gf

from sauce.devices import snap
from sauce.primitives import params
from sauce.primitives.draw import METAL2, pin, via1
from sauce.primitives.finger import (GAP, GATE_TRACK, PAD, PITCH, SD_TRACK, Finger, content_box, dummy_block,
                                     enclose, finger_width, pad_reach, place_finger, riser, track, via2)
from sauce.primitives.guard_ring import label_box, record
from sauce.primitives.patterns import DUMMY, pair_rows
from sauce.tech import LAYER

GATES = {"A": "INP", "B": "INN"}
DRAINS = {"A": "DP", "B": "DN"}

# track order outwards from a row
GATE_ORDER = ("INP", "INN")
SD_ORDER = ("S", "DP", "DN")

# Metal3 verticals of a cross-quad, in track pitches from the array's centre
VERTICALS = {"INP": -2, "DP": -1, "S": 0, "DN": 1, "INN": 2}


def row_tracks(first: Finger) -> dict[str, float]:
    """Height of each track of one row, from any finger of that row."""
    heights = {}
    for index, net in enumerate(GATE_ORDER):
        heights[net] = snap(first.gate_edge + first.outward * (GATE_TRACK + index * PITCH))
    for index, net in enumerate(SD_ORDER):
        heights[net] = snap(first.strip_edge - first.outward * (SD_TRACK + index * PITCH))
    return heights


def wire_finger(component: gf.Component, finger: Finger, unit: str, heights: dict[str, float]) -> None:
    """Gate up to its track, source and drain down to theirs."""
    gate_net, drain_net = GATES[unit], DRAINS[unit]
    bar_y = snap((finger.bar[1] + finger.bar[3]) / 2)
    riser(component, finger.gate_x, bar_y, pad_reach(heights["INN"], finger.outward))
    via1(component, finger.gate_x, heights[gate_net])

    source_x = finger.strip_x("left")
    riser(component, source_x, finger.strip_edge, pad_reach(heights["S"], -finger.outward))
    via1(component, source_x, heights["S"])

    drain_x = finger.strip_x("right")
    riser(component, drain_x, finger.strip_edge, pad_reach(heights["DN"], -finger.outward))
    via1(component, drain_x, heights[drain_net])


# ------------------------------------------------------------------------------
# cell
# ------------------------------------------------------------------------------
@params.checked(devices=params.TRANSISTORS, lengths=params.TRANSISTOR_LENGTHS)
@gf.cell
def diff_pair(device: str = "sg13_lv_nmos", w: float = 3.0, l: float = 1.0, fingers: int = 2, dummies: int = 1,
              body: str = "auto") -> gf.Component:
    """Differential pair: A fingers on INP and DP, B fingers on INN and DN, one source S."""
    rows = pair_rows(fingers, dummies)
    component = gf.Component()
    pitch = snap(finger_width(l) + GAP)
    second_row = snap(w + 2 * GATE_TRACK + 3 * PITCH)

    # fingers, in the netlist's order
    grid: list[list[Finger]] = []
    for index, line in enumerate(rows):
        up = index == 0
        grid.append([place_finger(component, device, column * pitch, 0.0 if up else second_row, w, l, up, body)
                     for column in range(len(line))])

    # risers and tracks
    active = [column for column, unit in enumerate(rows[0]) if unit != DUMMY]
    x0 = grid[0][active[0]].strip_x("left")
    x1 = grid[0][active[-1]].strip_x("right")
    heights = [row_tracks(line[0]) for line in grid]
    tracks = {}
    for line, fingers_of_row, row_heights in zip(rows, grid, heights):
        for unit, finger in zip(line, fingers_of_row):
            if unit != DUMMY:
                wire_finger(component, finger, unit, row_heights)
        for net, y in row_heights.items():
            tracks.setdefault(net, track(component, LAYER.METAL2, x0, x1, y))

    # cross-quad: each net's two tracks joined on Metal3
    if len(rows) == 2:
        centre = snap((x0 + x1) / 2)
        for net, step in VERTICALS.items():
            x = snap(centre + step * PITCH)
            low, high = sorted(row_heights[net] for row_heights in heights)
            via2(component, x, low)
            via2(component, x, high)
            riser(component, x, low, high, LAYER.METAL3, width=PAD)

    # bulk rings; dummies tied to the bulk
    bulk = enclose(component, device, content_box(component), "WELL")
    left = [[line[column] for line in grid] for column in range(dummies)]
    right = [[line[column] for line in grid] for column in range(len(rows[0]) - dummies, len(rows[0]))]
    dummy_block(component, bulk.rail, left, "left")
    dummy_block(component, bulk.rail, right, "right")

    for net in (*GATE_ORDER, *SD_ORDER):
        pin(component, net, label_box(tracks[net]), METAL2)
    outer = bulk.outer
    record(component, device=device, w=w, l=l, fingers=fingers, dummies=dummies,
           rows=["".join(line) for line in rows],
           width_um=snap(outer[2] - outer[0]), height_um=snap(outer[3] - outer[1]))
    return component
