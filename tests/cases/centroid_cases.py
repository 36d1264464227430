# ==============================================================================
# tests/cases/centroid_cases.py    synthetic arrays for the centroid check
# ==============================================================================
"""Draw the centroid check's test arrays with klayout.db.

An array is a map of slots, one string a row from the top, with one token a
slot: D for a dummy (both wells VCM), a dot for an empty slot, and any other
token for a unit of that capacitor (left well the token, right well SUM).
Every unit draws only what the check reads. It has two pmos channels, each in
its own NWell with a contacted n-tap and a well label, gates joined on Metal2
(node A), and an nmos switch whose drain is on node A. The unit's gate-area
centroid is at (6.0, 2.2) um from its slot's corner. All values are in um.

A transistor array is drawn by draw_transistors from a map of the same form,
each token a unit named in TRANSISTOR_UNITS or in the case's own units: its
left diffusion, gate and right diffusion nets, a net starting with ~ being
internal and unlabelled. Every unit is one finger with its own Activ, its
terminals strapped on Metal1 to Metal2 buses of its row, and every net's buses
joined by one Metal3 riser left of the array, where its label sits.
"""

from pathlib import Path

import klayout.db as kdb

from sauce.tech import LAYER

PITCH = (12.0, 5.0)
WELLS = (0.2, 8.2)          # left edge of each well in the slot
WELL_SIZE = (3.6, 4.6)


def _ringed(*interior: str) -> list[str]:
    """Interior rows inside one ring of dummies."""
    ring = " ".join(["D"] * (len(interior[0].split()) + 2))
    return [ring] + [f"D  {row}  D" for row in interior] + [ring]


# x -2..2 and y -1..1 around the centre
SMALL = _ringed(
    "B3 B3 B2 B3 B3",
    "B2 B1 B0 B1 B2",
    "B3 B3 B2 B3 B3",
)

# B1 exactly one step right of the common centroid
SMALL_LIMIT = _ringed(
    "B3 B3 B2 B1 B3",
    "B3 B2 B0 B2 B3",
    "B3 B3 B2 B1 B3",
)


def _wide(unit_at: int) -> list[str]:
    """Eight B0 units, one of them in the middle row at x = unit_at (-4..4)."""
    middle = ["CF"] * 9
    middle[3] = "B0"
    middle[unit_at + 4] = "B0"
    return _ringed(
        "CF CF CF CF B0 B0 B0 CF CF",
        " ".join(middle),
        "CF CF CF CF B0 B0 B0 CF CF",
    )


# a at 1.5 and b at 1.25 steps
TWO_OFF = _ringed(
    "CF CF CF CF CF a  a  CF CF",
    "CF CF CF b  CF b  b  b  CF",
    "CF CF CF CF CF a  a  CF CF",
)

# a at 1.0 and b at 0.5 steps
TWO_IN = _ringed(
    "CF CF CF b  CF a  b  CF CF",
    "CF CF CF CF a  CF a  CF CF",
    "CF CF CF b  CF a  b  CF CF",
)


# CF's lone unit two rows below the centre, its mirror slot a dummy; T2 one
# step above: the mean of the active units lies off the grid's centre
LONE = _ringed(
    "CF CF CF",
    "CF D  CF",
    "B1 T2 B1",
    "CF B0 CF",
    "CF T1 CF",
    "CF CF CF",
    "CF CF CF",
)


# the 1-2-4 array's 3 x 3 grid, and the same with B0 and a B2 unit swapped
BINARY = _ringed(
    "D  B2 B2",
    "B1 B0 B1",
    "B2 B2 D",
)
BINARY_SWAPPED = _ringed(
    "D  B2 B0",
    "B1 B2 B1",
    "B2 B2 D",
)


def _replace(rows: list[str], row: int, column: int, token: str) -> list[str]:
    tokens = [line.split() for line in rows]
    tokens[row][column] = token
    return ["  ".join(line) for line in tokens]


CASES: dict[str, dict] = {
    "correct":            {"rows": SMALL},
    "lone_unit":          {"rows": LONE},
    "binary":             {"rows": BINARY},
    "binary_swapped":     {"rows": BINARY_SWAPPED},
    "correct_reversed":   {"rows": SMALL, "reverse": True},
    "labels_on_metal4":   {"rows": SMALL, "label_metal": 4},
    "merged_wells":       {"rows": SMALL, "merge_wells": True},
    "swapped":            {"rows": _replace(_replace(SMALL, 1, 5, "B1"), 2, 2, "B3")},
    "edge_active":        {"rows": _replace(SMALL, 2, 0, "B3")},
    "edge_empty":         {"rows": _replace(SMALL, 0, 3, ".")},
    "interior_empty":     {"rows": _replace(SMALL, 2, 3, ".")},
    "wide_past":          {"rows": _wide(4)},
    "wide_limit":         {"rows": _wide(3)},
    "wide_inside":        {"rows": _wide(2)},
    "nudge_past":         {"rows": SMALL_LIMIT, "nudge": {(4, 1): (0.004, 0.0)}},
    "nudge_limit":        {"rows": SMALL_LIMIT},
    "nudge_inside":       {"rows": SMALL_LIMIT, "nudge": {(4, 1): (-0.004, 0.0)}},
    "two_off_a":          {"rows": TWO_OFF, "names": {"a": "B0", "b": "B1"}},
    "two_off_b":          {"rows": TWO_OFF, "names": {"a": "B1", "b": "B0"}, "reverse": True},
    "two_in_a":           {"rows": TWO_IN, "names": {"a": "B0", "b": "B1"}},
    "two_in_b":           {"rows": TWO_IN, "names": {"a": "B1", "b": "B0"}, "reverse": True},
    "uneven":             {"rows": SMALL, "nudge": {(3, row): (-0.3, 0.0) for row in range(5)}},
    "column_4nm":         {"rows": SMALL, "nudge": {(3, row): (0.004, 0.0) for row in range(5)}},
    "column_6nm":         {"rows": SMALL, "nudge": {(3, row): (0.006, 0.0) for row in range(5)}},
    "unit_6nm":           {"rows": SMALL, "nudge": {(3, 2): (0.0, 0.006)}},
    "one_column":         {"rows": ["D", "B0", "D"]},
    "all_dummies":        {"rows": ["D D D", "D D D", "D D D"]},
    "no_vcm":             {"rows": SMALL, "dummy_label": False},
    "no_labels":          {"rows": SMALL, "labels": False},
    "no_units":           {"rows": SMALL, "channels": False},
    "unlabelled_well":    {"rows": SMALL, "unlabelled": {(3, 2, 1)}},
    "two_labels":         {"rows": SMALL, "extra_labels": {(3, 2, 1): "VCM"}},
    "gate_labelled":      {"rows": SMALL, "gate_labels": {(3, 2): "VCM"}},
    "label_off_metal":    {"rows": SMALL, "stray_label": True},
    "two_tops":           {"rows": SMALL, "stray_top": True},
}


# ==============================================================================
# shapes
# ==============================================================================
class _Canvas:
    def __init__(self, layout: kdb.Layout, cell: kdb.Cell):
        self.layout = layout
        self.cell = cell
        self.origin = (0.0, 0.0)

    def box(self, layer, x1, y1, x2, y2):
        x, y = self.origin
        index = self.layout.layer(*tuple(layer))
        self.cell.shapes(index).insert(kdb.DBox(x + x1, y + y1, x + x2, y + y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*tuple(layer))
        self.cell.shapes(index).insert(kdb.DText(text, kdb.DTrans(self.origin[0] + x, self.origin[1] + y)))


def _capacitor(canvas, left, channels):
    canvas.box(LAYER.NWELL, left, 0.2, left + WELL_SIZE[0], 0.2 + WELL_SIZE[1])

    # channel 1.0 x 2.0 centred at (left + 1.8, 2.2)
    canvas.box(LAYER.ACTIV, left + 0.8, 1.2, left + 2.8, 3.2)
    canvas.box(LAYER.PSD, left + 0.6, 1.0, left + 3.0, 3.4)
    if channels:
        canvas.box(LAYER.GATPOLY, left + 1.3, 1.0, left + 2.3, 4.2)

    # gate head up to node A
    canvas.square(LAYER.CONT, left + 1.8, 3.8, 0.16)
    canvas.box(LAYER.METAL1, left + 1.6, 3.6, left + 2.0, 4.0)
    canvas.square(LAYER.VIA1, left + 1.8, 3.8, 0.14)

    # n-tap
    canvas.box(LAYER.ACTIV, left + 0.4, 0.4, left + 3.2, 0.8)
    canvas.square(LAYER.CONT, left + 1.8, 0.6, 0.16)
    canvas.box(LAYER.METAL1, left + 0.4, 0.4, left + 3.2, 0.8)


def _switch(canvas, channels):
    canvas.box(LAYER.ACTIV, 5.0, 1.2, 7.0, 1.8)
    if channels:
        canvas.box(LAYER.GATPOLY, 5.9, 1.0, 6.1, 2.0)
    canvas.square(LAYER.CONT, 6.55, 1.5, 0.16)
    canvas.box(LAYER.METAL1, 6.35, 1.3, 6.75, 4.0)
    canvas.square(LAYER.VIA1, 6.55, 3.8, 0.14)


def _well_label(canvas, left, text, metal, side):
    if metal == 1:
        layer = LAYER.METAL1_PIN if side == 0 else LAYER.METAL1_TEXT
        canvas.label(layer, text, left + 1.0, 0.6)
        return

    # a stack from the n-tap's Metal1 up to a Metal4 pad
    x = left + 2.7
    for layer in (LAYER.VIA1, LAYER.VIA2, LAYER.VIA3):
        canvas.square(layer, x, 0.6, 0.14)
    for layer in (LAYER.METAL2, LAYER.METAL3, LAYER.METAL4):
        canvas.square(layer, x, 0.6, 0.4)
    canvas.label(LAYER.METAL4_PIN, text, x, 0.6)


# ==============================================================================
# cases
# ==============================================================================
def _plates(token, dummy_label):
    if token == "D":
        return ("VCM", "VCM") if dummy_label else (None, None)
    return (token, "SUM")


def draw(
    path,
    rows,
    names=None,
    nudge=None,
    reverse=False,
    label_metal=1,
    merge_wells=False,
    dummy_label=True,
    labels=True,
    channels=True,
    unlabelled=(),
    extra_labels=None,
    gate_labels=None,
    stray_label=False,
    stray_top=False,
):
    """Write one array to path and return the path. Slots are (column, row from the top)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cap_array")
    canvas = _Canvas(layout, top)
    names = names or {}
    nudge = nudge or {}
    extra_labels = extra_labels or {}
    gate_labels = gate_labels or {}

    grid = [[names.get(token, token) for token in line.split()] for line in rows]
    slots = [(column, row) for row in range(len(grid)) for column in range(len(grid[row]))]
    if reverse:
        slots.reverse()

    for column, row in slots:
        token = grid[row][column]
        if token == ".":
            continue
        shift = nudge.get((column, row), (0.0, 0.0))
        canvas.origin = (column * PITCH[0] + shift[0], (len(grid) - 1 - row) * PITCH[1] + shift[1])

        plates = _plates(token, dummy_label)
        below = grid[row + 1][column] if row + 1 < len(grid) else "."
        below_plates = _plates(below, dummy_label) if below != "." else (None, None)
        for side, left in enumerate(WELLS):
            _capacitor(canvas, left, channels)

            # a well merged with the one below it takes its label from there
            merged = merge_wells and below_plates[side] == plates[side]
            if merged:
                canvas.box(LAYER.NWELL, left, -0.2, left + WELL_SIZE[0], 0.2)
            if labels and plates[side] and not merged and (column, row, side) not in unlabelled:
                _well_label(canvas, left, plates[side], label_metal, side)
            if (column, row, side) in extra_labels:
                canvas.label(LAYER.METAL1_TEXT, extra_labels[(column, row, side)], left + 2.4, 0.6)

        _switch(canvas, channels)
        canvas.box(LAYER.METAL2, 1.8, 3.6, 10.2, 4.0)
        if (column, row) in gate_labels:
            canvas.label(LAYER.METAL2_TEXT, gate_labels[(column, row)], 6.0, 3.8)

    canvas.origin = (0.0, 0.0)
    if stray_label:
        canvas.label(LAYER.METAL1_TEXT, "SUM", -5.0, -5.0)
    if stray_top:
        stray = layout.create_cell("stray")
        _Canvas(layout, stray).box(LAYER.METAL1, -20.0, 0.0, -19.0, 1.0)

    path = Path(path)
    layout.write(str(path))
    return path


def tile(unit_gds, path, rows, gap=1.0):
    """Tile a built moscap_series into an array, its X and Y labels renamed per slot."""
    source = kdb.Layout()
    source.read(str(unit_gds))
    unit = source.top_cells()[0]
    unit.flatten(-1, True)
    pitch = (unit.dbbox().width() + gap, unit.dbbox().height() + gap)

    layout = kdb.Layout()
    layout.dbu = source.dbu
    top = layout.create_cell("cap_array")
    for row, line in enumerate(rows):
        for column, token in enumerate(line.split()):
            left, right = _plates(token, True)
            rename = {"X": left, "Y": right}
            move = kdb.DTrans(column * pitch[0], (len(rows) - 1 - row) * pitch[1]).to_itype(source.dbu)
            for index in source.layer_indexes():
                shapes = top.shapes(layout.layer(source.get_info(index)))
                for shape in unit.shapes(index).each():
                    if shape.is_text():
                        text = shape.text.dup()
                        text.string = rename.get(text.string, text.string)
                        shapes.insert(text.transformed(move))
                    else:
                        shapes.insert(shape.polygon.transformed(move))
    path = Path(path)
    layout.write(str(path))
    return path


# ==============================================================================
# transistor arrays
# ==============================================================================
FINGER_PITCH = 2.0
BUS_PITCH = 0.6

# token: left diffusion, gate, right diffusion
TRANSISTOR_UNITS = {
    "A": ("S", "INP", "DP"),
    "a": ("DP", "INP", "S"),
    "B": ("S", "INN", "DN"),
    "b": ("DN", "INN", "S"),
    "R": ("VSS", "IN", "IN"),
    "1": ("VSS", "IN", "OUT1"),
    "2": ("OUT2", "IN", "VSS"),
    "O": ("VSS", "IN", "OUT"),
}

# cascode mirror: bottom devices under their cascodes, one internal node per output
CASCODE = {
    "m": ("VSS", "IN", "~1"),
    "c": ("~1", "CASC", "OUT"),
    "M": ("VSS", "IN", "~R"),
    "C": ("~R", "CASC", "IN"),
}


def _aside(columns: int, shift: float) -> dict:
    """Every slot of the top row moved right by shift, as a short cascode aligned to one edge."""
    return {(column, 0): (shift, 0.0) for column in range(columns)}


def _unswapped(fingers: int) -> list[str]:
    """A cross-quad whose second row repeats the first."""
    row = " ".join(("A", "B", "B", "A")[index % 4] for index in range(fingers))
    return [f"D {row} D"] * 2


TRANSISTOR_CASES: dict[str, dict] = {
    "pair_abba":                {"rows": ["D A b B a D"]},
    "pair_abba_pmos":           {"rows": ["D A b B a D"], "kind": "pmos", "rail": "WELL"},
    "pair_aabb":                {"rows": ["D A a B b D"]},
    "pair_cross_quad":          {"rows": ["D A B B A D", "D B A A B D"]},
    "pair_cross_quad_6":        {"rows": ["D A B B A A B D", "D B A A B B A D"]},
    "pair_unswapped":           {"rows": _unswapped(6)},
    "pair_no_end_dummy":        {"rows": ["D A B B A"]},
    "pair_no_end_dummy_row2":   {"rows": ["D A B B A D", "D B A A B ."]},
    "pair_reversed":            {"rows": ["D A B B A D", "D B A A B D"], "reverse": True},
    "mirror_row":               {"rows": ["D 2 2 1 R 1 2 2 D"]},
    "mirror_one_side":          {"rows": ["D D D R O O O O D"]},
    "mirror_limit":             {"rows": ["D D R O O D"]},
    "mirror_past":              {"rows": ["D D R O O D"], "nudge": {(4, 0): (0.004, 0.0)}},
    "mirror_inside":            {"rows": ["D D R O O D"], "nudge": {(4, 0): (-0.004, 0.0)}},
    "mirror_uneven":            {"rows": ["D D R O O D"], "nudge": {(4, 0): (0.3, 0.0)}},
    "outputs_off_a":            {"rows": ["D 2 2 2 2 R 1 1 D"]},
    "outputs_off_b":            {"rows": ["D 2 2 2 2 R 1 1 D"], "swap": ("OUT1", "OUT2"), "reverse": True},
    "outputs_in_a":             {"rows": ["D 2 2 1 R 2 1 2 D"]},
    "outputs_in_b":             {"rows": ["D 2 2 1 R 2 1 2 D"], "swap": ("OUT1", "OUT2"), "reverse": True},
    "cascode":                  {"rows": ["D c C c D", "D m M m D"], "units": CASCODE},
    "cascode_one_side":         {"rows": ["D D D C c c c c D", "D D D M m m m m D"], "units": CASCODE},
    "cascode_shifted":          {"rows": ["D c C c D", "D m M m D"], "units": CASCODE, "nudge": _aside(5, 0.25)},
    "cascode_shifted_one_side": {"rows": ["D D D C c c c c D", "D D D M m m m m D"], "units": CASCODE,
                                 "nudge": _aside(9, 0.25)},
    "cascode_half_step":        {"rows": ["D c C c D", "D m M m D"], "units": CASCODE, "nudge": _aside(5, 1.0)},
    "cascode_whole_step":       {"rows": ["D c C c D", "D m M m D"], "units": CASCODE, "nudge": _aside(5, 2.0)},
    "cascode_wider_row":        {"rows": ["D c C c D", "D m M m D"], "units": CASCODE,
                                 "nudge": {(column, 0): (0.01 * column, 0.0) for column in range(5)}},
    "cascode_two_drains":       {"rows": ["D c C d D", "D m M m D"],
                                 "units": {**CASCODE, "d": ("~1", "CASC", "OUT2")}},
    "cascode_no_top":           {"rows": ["D m M m D"], "units": CASCODE},
    "drains_both_sides":        {"rows": ["D A X B a D"], "units": {"X": ("DP", "INP", "DN")}},
    "both_sides_internal":      {"rows": ["D A X B a D"], "units": {"X": ("~1", "INP", "~2")}},
    "no_drain":                 {"rows": ["D A X B a D"], "units": {"X": ("S", "INP", "VSS")}},
    "net_two_labels":           {"rows": ["D A b B a D"], "extra_labels": {"DP": "DN"}},
    "pair_no_labels":           {"rows": ["D A b B a D"], "labels": False},
    "no_rail_label":            {"rows": ["D A b B a D"], "rail": "GND"},
    "row_all_dummies":          {"rows": ["D D D"]},
    "no_channels":              {"rows": ["D A b B a D"], "channels": False},
    "stray_channel":            {"rows": ["D A b B a D"], "kind": "pmos", "rail": "WELL", "well": False},
    "one_diffusion_edge":       {"rows": ["D A b B a D"], "stubs": {(2, 0)}},
    "pair_label_off_metal":     {"rows": ["D A b B a D"], "stray_label": True},
}


def _device(canvas, kind, channels, stub):
    # finger of W 1.0 and L 0.2, channel centred at (1.0, 0.5); a stub ends the Activ under the gate
    canvas.box(LAYER.ACTIV, 0.2, 0.0, 1.1 if stub else 1.8, 1.0)
    if channels:
        canvas.box(LAYER.GATPOLY, 0.9, -0.6, 1.1, 1.2)
    canvas.box(LAYER.GATPOLY, 0.8, -0.6, 1.2, -0.2)
    if kind == "pmos":
        canvas.box(LAYER.PSD, 0.1, -0.1, 1.9, 1.1)
    for x in (0.5, 1.5):
        canvas.square(LAYER.CONT, x, 0.5, 0.16)
    canvas.square(LAYER.CONT, 1.0, -0.4, 0.16)


def _strap(canvas, x, y_from, y_to):
    low, high = min(y_from, y_to), max(y_from, y_to)
    canvas.box(LAYER.METAL1, x - 0.1, low - 0.1, x + 0.1, high + 0.1)
    canvas.square(LAYER.VIA1, x, y_to, 0.14)


def draw_transistors(
    path,
    rows,
    units=None,
    kind="nmos",
    rail="VSS",
    nudge=None,
    reverse=False,
    swap=None,
    labels=True,
    channels=True,
    well=True,
    stubs=(),
    extra_labels=None,
    stray_label=False,
):
    """Write one transistor array to path and return the path. Slots are (column, row from the top)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("transistor_array")
    canvas = _Canvas(layout, top)
    known = {**TRANSISTOR_UNITS, **(units or {})}
    nudge = nudge or {}
    extra_labels = extra_labels or {}
    rename = {"VSS": rail}
    if swap:
        rename.update({swap[0]: swap[1], swap[1]: swap[0]})

    grid = [line.split() for line in rows]
    terminals = {}
    for row, line in enumerate(grid):
        for column, token in enumerate(line):
            if token == ".":
                continue
            nets = (rail, rail, rail) if token == "D" else known[token]
            terminals[(column, row)] = tuple(rename.get(net, net) for net in nets)

    # buses: diffusion nets above each row, gate nets below, one level per net
    levels = []
    for row in range(len(grid)):
        above = sorted({nets[side] for (_, where), nets in terminals.items() if where == row for side in (0, 2)})
        below = sorted({nets[1] for (_, where), nets in terminals.items() if where == row})
        levels.append(({net: index for index, net in enumerate(above)}, {net: index for index, net in enumerate(below)}))
    height = max(2.0 + BUS_PITCH * (len(above) + len(below)) for above, below in levels) + 1.0
    base = [(len(grid) - 1 - row) * height for row in range(len(grid))]
    width = max(len(line) for line in grid) * FINGER_PITCH

    def bus_y(row, net, gate):
        above, below = levels[row]
        return base[row] - 1.0 - BUS_PITCH * below[net] if gate else base[row] + 1.6 + BUS_PITCH * above[net]

    slots = sorted(terminals)
    if reverse:
        slots.reverse()
    for column, row in slots:
        shift = nudge.get((column, row), (0.0, 0.0))
        canvas.origin = (column * FINGER_PITCH + shift[0], base[row] + shift[1])
        left, gate, right = terminals[(column, row)]
        _device(canvas, kind, channels, (column, row) in stubs)
        _strap(canvas, 0.5, 0.5, bus_y(row, left, False) - base[row])
        _strap(canvas, 1.5, 0.5, bus_y(row, right, False) - base[row])
        _strap(canvas, 1.0, -0.4, bus_y(row, gate, True) - base[row])

    # buses, risers and labels
    canvas.origin = (0.0, 0.0)
    nets = sorted({net for nets in terminals.values() for net in nets})
    for index, net in enumerate(nets):
        x = -1.0 - BUS_PITCH * index
        heights = sorted(bus_y(row, net, gate) for row in range(len(grid)) for gate in (False, True)
                         if net in levels[row][1 if gate else 0])
        for y in heights:
            canvas.box(LAYER.METAL2, x - 0.2, y - 0.15, width + 3.0, y + 0.15)
            canvas.square(LAYER.VIA2, x, y, 0.14)
        canvas.box(LAYER.METAL3, x - 0.15, heights[0] - 0.15, x + 0.15, heights[-1] + 0.15)
        if labels and not net.startswith("~"):
            canvas.label(LAYER.METAL3_PIN, net, x, heights[0])
            if net in extra_labels:
                canvas.label(LAYER.METAL3_TEXT, extra_labels[net], x, heights[-1])

    if kind == "pmos" and well:
        canvas.box(LAYER.NWELL, -0.5, min(base) - 0.3, width + 0.5, max(base) + 1.3)
    if stray_label:
        canvas.label(LAYER.METAL1_TEXT, "DP", -20.0, -20.0)

    path = Path(path)
    layout.write(str(path))
    return path


def write_transistors(name, folder) -> Path:
    """Write the named transistor case into folder and return its path."""
    return draw_transistors(Path(folder) / f"{name}.gds", **TRANSISTOR_CASES[name])


def write(name, folder) -> Path:
    """Write the named case into folder and return its path."""
    return draw(Path(folder) / f"{name}.gds", **CASES[name])


if __name__ == "__main__":
    import sys

    # python tests/cases/centroid_cases.py FOLDER [CASE ...], every case by default
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name in sys.argv[2:] or [*CASES, *TRANSISTOR_CASES]:
        print(write(name, folder) if name in CASES else write_transistors(name, folder))
