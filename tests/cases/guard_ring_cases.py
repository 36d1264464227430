# ==============================================================================
# tests/cases/guard_ring_cases.py  GDS cases for the guard-ring check
# ==============================================================================
"""Draw the guard-ring check's test layouts with gdstk.

Every case is a tap ring of 0.3 um width around an 8 um by 6 um outline, with
one pmos-like and one nmos-like gate inside, changed as its entry in CASES
says. All coordinates are in um on the 5 nm grid.
"""

from pathlib import Path

import gdstk

from sauce.tech import LAYER

GRID = 0.005
WIDTH = 0.3
OUTER = (0.0, 0.0, 8.0, 6.0)
PSD_GROW = 0.03
CONT = 0.16
CONT_PITCH = 0.5
SIDE_ORDER = ("bottom", "top", "left", "right")

# the gap sits between two contacts of the right side
GAP_Y = 2.9

# (kind, place) in drawing order
BOTH_INSIDE = (("pmos", "inside"), ("nmos", "inside"))

CASES: dict[str, dict] = {
    "closed":               {},
    "closed_split":         {"split": True},
    "abutted":              {"gaps": ("activ", "psd", "metal1"), "gap_width": 0.0},
    "gap_tap_and_metal":    {"gaps": ("activ", "metal1")},
    "gap_metal":            {"gaps": ("metal1",)},
    "gap_activ":            {"gaps": ("activ",)},
    "gap_psd":              {"gaps": ("psd",)},
    "no_ring":              {"ring": None},
    "gate_outside":         {"devices": (("pmos", "inside"), ("nmos", "outside"))},
    "gate_outside_first":   {"devices": (("nmos", "outside"), ("pmos", "inside"))},
    "ring_in_nwell":        {"ring_nwell": True},
    "nplus_ring_in_nwell":  {"ring": "n+", "ring_nwell": True},
    "nplus_ring":           {"ring": "n+"},
    "no_right_contacts":    {"contact_sides": ("left", "bottom", "top")},
    "ring_alone":           {"devices": ()},
    "tap_pad_alone":        {"ring": "pad", "devices": ()},
    "empty_top":            {"ring": None, "devices": ()},
    "two_tops":             {"stray_top": True},
}


# ==============================================================================
# shapes
# ==============================================================================
def _box(cell, layer, x1, y1, x2, y2):
    number, datatype = tuple(layer)
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=number, datatype=datatype))


def _ring_sides(grow=0.0):
    left, bottom, right, top = OUTER
    inner = WIDTH + grow
    return {
        "bottom": (left - grow, bottom - grow, right + grow, bottom + WIDTH + grow),
        "top":    (left - grow, top - WIDTH - grow, right + grow, top + grow),
        "left":   (left - grow, bottom - grow, left + inner, top + grow),
        "right":  (right - inner, bottom - grow, right + grow, top + grow),
    }


def _draw_band(cell, layer, rect, cut, gap_width):
    x1, y1, x2, y2 = rect
    if cut:
        _box(cell, layer, x1, y1, x2, GAP_Y)
        _box(cell, layer, x1, GAP_Y + gap_width, x2, y2)
    else:
        _box(cell, layer, x1, y1, x2, y2)


def _contact_centres(sides):
    left, bottom, right, top = OUTER
    half = WIDTH / 2
    steps = round((right - left - WIDTH) / CONT_PITCH) + 1
    along_x = [left + half + step * CONT_PITCH for step in range(steps)]
    steps = round((top - bottom - WIDTH) / CONT_PITCH) + 1
    along_y = [bottom + half + step * CONT_PITCH for step in range(steps)]
    centres = set()
    if "bottom" in sides:
        centres.update((x, bottom + half) for x in along_x)
    if "top" in sides:
        centres.update((x, top - half) for x in along_x)
    if "left" in sides:
        centres.update((left + half, y) for y in along_y)
    if "right" in sides:
        centres.update((right - half, y) for y in along_y)

    # corner contacts stay in every case; they belong to no side
    for x in (left + half, right - half):
        for y in (bottom + half, top - half):
            centres.add((x, y))
    return sorted(centres)


def _ring_cells(library, ring, gaps, gap_width, contact_sides, split):
    implant = LAYER.PSD if ring in ("p+", "pad") else LAYER.NSD
    if ring == "pad":
        cell = library.new_cell("tap_pad")
        _box(cell, LAYER.ACTIV, 0.0, 0.0, 1.0, 1.0)
        _box(cell, LAYER.PSD, -PSD_GROW, -PSD_GROW, 1.0 + PSD_GROW, 1.0 + PSD_GROW)
        _box(cell, LAYER.METAL1, 0.0, 0.0, 1.0, 1.0)
        _box(cell, LAYER.CONT, 0.42, 0.42, 0.58, 0.58)
        return [cell]

    # a split ring puts two sides in each of two cells
    groups = [("bottom", "left"), ("top", "right")] if split else [SIDE_ORDER]
    cells = []
    bands = _ring_sides()
    implant_bands = _ring_sides(PSD_GROW)
    for number, group in enumerate(groups):
        cell = library.new_cell(f"ring_{number}")
        for side in group:
            cut = side == "right"
            _draw_band(cell, LAYER.ACTIV, bands[side], cut and "activ" in gaps, gap_width)
            _draw_band(cell, implant, implant_bands[side], cut and "psd" in gaps, gap_width)
            _draw_band(cell, LAYER.METAL1, bands[side], cut and "metal1" in gaps, gap_width)
        cells.append(cell)

    half = CONT / 2
    for x, y in _contact_centres(contact_sides):
        _box(cells[0], LAYER.CONT, x - half, y - half, x + half, y + half)
    return cells



def _pmos(library):
    cell = library.new_cell("pmos")
    _box(cell, LAYER.NWELL, 1.0, 1.5, 3.5, 4.5)
    _box(cell, LAYER.ACTIV, 1.5, 2.0, 3.0, 4.0)
    _box(cell, LAYER.PSD, 1.32, 1.82, 3.18, 4.18)
    _box(cell, LAYER.GATPOLY, 2.185, 1.75, 2.315, 4.25)
    return cell


def _nmos(library):
    cell = library.new_cell("nmos")
    _box(cell, LAYER.ACTIV, 5.0, 2.0, 6.5, 4.0)
    _box(cell, LAYER.NSD, 4.82, 1.82, 6.68, 4.18)
    _box(cell, LAYER.GATPOLY, 5.685, 1.75, 5.815, 4.25)
    return cell


# ==============================================================================
# cases
# ==============================================================================
def draw(
    path,
    ring="p+",
    gaps=(),
    gap_width=GRID,
    ring_nwell=False,
    contact_sides=SIDE_ORDER,
    devices=BOTH_INSIDE,
    split=False,
    stray_top=False,
):
    """Write one layout to path and return the path."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("top")

    if ring is not None:
        for cell in _ring_cells(library, ring, gaps, gap_width, contact_sides, split):
            top.add(gdstk.Reference(cell))
    if ring_nwell:
        _box(top, LAYER.NWELL, -0.5, -0.5, 8.5, 6.5)

    # a gate placed outside is the same cell shifted past the ring
    makers = {"pmos": _pmos, "nmos": _nmos}
    made = {}
    for kind, place in devices:
        if kind not in made:
            made[kind] = makers[kind](library)
        offset = (0.0, 0.0) if place == "inside" else (OUTER[2] + 2.0, 0.0)
        top.add(gdstk.Reference(made[kind], origin=offset))

    if stray_top:
        stray = library.new_cell("stray")
        _box(stray, LAYER.METAL1, 20.0, 0.0, 21.0, 1.0)

    path = Path(path)
    library.write_gds(path)
    return path


def write(name, folder) -> Path:
    """Write the named case into folder and return its path."""
    return draw(Path(folder) / f"{name}.gds", **CASES[name])


if __name__ == "__main__":
    import sys

    folder = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    folder.mkdir(parents=True, exist_ok=True)
    for name in CASES:
        print(write(name, folder))
