# ==============================================================================
# tests/test_cap_array.py          array placement, ranges and geometry
# ==============================================================================
from fractions import Fraction

import pytest

from sauce import primitives
from sauce.primitives.cap_array import (BINARY_124, VCM, WEIGHT_STAGE, Frame, parse, plan, widths)

FRAME = Frame(3.0, 3.0, 0.5, 0.13)


def units_of(grid):
    """Capacitor -> list of (row, column) of its units, active grid only."""
    found = {}
    for row, line in enumerate(grid.slots):
        for column, net in enumerate(line):
            if net != VCM:
                found.setdefault(net, []).append((row, column))
    return found


def offset(grid, slots):
    """Centroid offset from the grid's centre in steps, per axis."""
    centre_row = Fraction(grid.total_rows - 1, 2)
    centre_column = Fraction(grid.total_columns - 1, 2)
    rows = sum(Fraction(row) for row, _ in slots) / len(slots) - centre_row
    columns = sum(Fraction(column) for _, column in slots) / len(slots) - centre_column
    return abs(rows), abs(columns)


# ------------------------------------------------------------------------------
# placement
# ------------------------------------------------------------------------------
def test_binary_array_is_common_centroid():
    grid = plan(BINARY_124, 1, FRAME.pitch)
    found = units_of(grid)
    assert {name: len(slots) for name, slots in found.items()} == {"B0": 1, "B1": 2, "B2": 4}
    for slots in found.values():
        assert offset(grid, slots) == (0, 0)
    assert grid.slots[grid.total_rows // 2][grid.total_columns // 2] == "B0"


def test_weight_stage_array_places_every_unit():
    grid = plan(WEIGHT_STAGE, 1, FRAME.pitch)
    found = units_of(grid)
    assert {name: len(slots) for name, slots in found.items()} == {
        "B0": 1, "B1": 2, "B2": 4, "B3": 8, "CF": 15, "CFH": 1, "T0": 1, "T1": 1, "T2": 1}
    for name in ("B0", "B1", "B2", "B3"):
        assert offset(grid, found[name]) == (0, 0), name

    # the feedback capacitor's lone unit leaves it well inside half a step
    assert max(offset(grid, found["CF"])) <= Fraction(1, 2)

    # fractional units sit next to the centre, the two halves mirrored
    for name in ("CFH", "T0", "T1", "T2"):
        assert max(offset(grid, found[name])) <= 1, name
    (row_a, column_a), = found["CFH"]
    (row_b, column_b), = found["T2"]
    assert (row_a + row_b, column_a + column_b) == (grid.total_rows - 1, grid.total_columns - 1)


def test_every_edge_slot_is_a_dummy():
    for rings in (1, 2):
        grid = plan(WEIGHT_STAGE, rings, FRAME.pitch)
        for ring in range(rings):
            lines = (grid.slots[ring], grid.slots[-1 - ring])
            columns = [line[ring] for line in grid.slots] + [line[-1 - ring] for line in grid.slots]
            assert all(net == VCM for line in lines for net in line)
            assert all(net == VCM for net in columns)


@pytest.mark.parametrize("capacitors, names", [
    ((("A", 1), ("B", 1)), "capacitor B has 1 unit"),
    ((("B", 1), ("A", 1)), "capacitor A has 1 unit"),
    ((("A", 1), ("B", 2), ("C", 1)), "capacitor C has 1 unit"),
])
def test_two_one_unit_capacitors_are_refused(capacitors, names):
    with pytest.raises(ValueError, match=names):
        plan(capacitors, 1, FRAME.pitch)


def test_an_odd_capacitor_off_the_centre_just_inside_half_a_step():
    # three units with one beside the centre: a third of a step off
    grid = plan((("A", 1), ("B", 3)), 1, FRAME.pitch)
    assert max(offset(grid, units_of(grid)["B"])) == Fraction(1, 3)


def test_too_many_fractional_units_are_refused():
    eight = tuple((f"F{index}", 1, 0.5) for index in range(8))
    plan(eight, 1, FRAME.pitch)
    nine = tuple((f"F{index}", 1, 0.5) for index in range(9))
    with pytest.raises(ValueError, match=r"fractional capacitor F8 \(1 unit of 0.5\)"):
        plan(nine, 1, FRAME.pitch)


# ------------------------------------------------------------------------------
# parameter ranges
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("capacitors, message", [
    ((), "one or more"),
    ("B0", "one or more"),
    ((("B0",),), "capacitor entry"),
    ((("b0", 1),), "name 'b0'"),
    ((("SUM", 1),), "name 'SUM'"),
    ((("B0", 0),), "units=0"),
    ((("B0", 65),), "units=65"),
    ((("B0", 1.0),), "units=1.0"),
    ((("B0", 1, 0),), "fraction=0"),
    ((("B0", 1, 1.5),), "fraction=1.5"),
    ((("B0", 2, 0.5),), "2 fractional units"),
    ((("B0", 1), ("B0", 2)), "repeat: B0"),
    (tuple((f"C{index}", 64) for index in range(4)), "256 units"),
])
def test_bad_capacitors_are_refused(capacitors, message):
    with pytest.raises(ValueError, match=message):
        parse(capacitors)
    with pytest.raises(ValueError, match=message):
        primitives.cap_array(capacitors=capacitors, body="gdstk")


def test_most_units_just_inside():
    parse(tuple((f"C{index}", 50) for index in range(4)))
    with pytest.raises(ValueError, match="201 units"):
        parse(tuple((f"C{index}", 50) for index in range(4)) + (("D", 1),))


@pytest.mark.parametrize("rings, allowed", [(0, False), (1, True), (4, True), (5, False), (True, False)])
def test_ring_count(rings, allowed):
    if allowed:
        plan(BINARY_124, rings, FRAME.pitch)
        return
    with pytest.raises(ValueError, match="rings"):
        plan(BINARY_124, rings, FRAME.pitch)
    with pytest.raises(ValueError, match="rings"):
        primitives.cap_array(rings=rings, body="gdstk")


def test_fractional_width_must_stay_on_grid_and_above_the_minimum():
    assert widths(parse(WEIGHT_STAGE), 3.0)["T0"] == 0.375
    with pytest.raises(ValueError, match="T0: fraction 0.125 of w=2 um gives 0.25 um"):
        widths(parse(WEIGHT_STAGE), 2.0)
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        widths(parse((("H", 1, 0.301),)), 3.0)


def test_too_many_tracks_for_a_narrow_core():
    # nine two-unit capacitors fit beside 1 um cores, ten need a fifth track
    # beside column 2
    primitives.cap_array(capacitors=tuple((f"C{index}", 2) for index in range(9)), l=1.0, body="gdstk")
    wide = tuple((f"C{index}", 2) for index in range(10))
    with pytest.raises(ValueError, match="5 tracks do not fit beside the cores of column 2"):
        primitives.cap_array(capacitors=wide, l=1.0, body="gdstk")


# ------------------------------------------------------------------------------
# geometry
# ------------------------------------------------------------------------------
def test_slot_frame_keeps_the_well_rules():
    assert FRAME.lane >= 1.8
    assert FRAME.pitch[0] - FRAME.width == pytest.approx(1.8)
    assert FRAME.pitch[1] - FRAME.well_height == pytest.approx(1.8)


def test_array_records_its_grid():
    cell = primitives.cap_array(body="gdstk")
    assert (cell.info["rows"], cell.info["columns"]) == (5, 5)
    assert cell.info["units"] == 7 and cell.info["dummies"] == 18
    assert cell.info["fills"] > 0
    assert "B1|B0|B1" in "".join(cell.info["slots"])


# ------------------------------------------------------------------------------
# summing node's wells in the project extraction
# ------------------------------------------------------------------------------
def junction_by_hand(area: float, perimeter: float, volts: float) -> float:
    """fF of one ddnwpsub well (xd = 0): area, sidewall and the pj = 14.4 corner."""
    area_term = 70.13e-3 * area * (1 + volts / 0.3357) ** -0.3874
    side_term = 471.3008e-3 * perimeter * (1 + volts / 0.6372219) ** -0.2842892
    corner_term = 389.8354e-3 * 14.4 * (1 + volts / 0.51) ** -0.3029153
    return area_term + side_term + corner_term


@pytest.mark.slow
def test_summing_wells_against_a_hand_count(tmp_path):
    from sauce import extract

    gds = extract.ROOT / "build" / "gds" / "gdstk" / "cap_array_124.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing; run make first")
    extract.extract(["cap_array_124"], "gdstk", 1, tmp_path)
    cards = [line.split() for line in (tmp_path / "gdstk" / "cap_array_124.spice").read_text().splitlines()
             if line.startswith("Cwell")]
    summing = sum(float(card[3]) for card in cards if "SUM" in card[1:3]) * 1e15

    # column 1 holds two SUM wells one above the other; columns 2 and 3 hold
    # three and two, joined into an L across their gap (cell.info["slots"])
    width, height, gap = FRAME.well_width, FRAME.well_height, 1.8
    pitch = height + gap
    tall = (width, 2 * height + gap)
    first = (tall[0] * tall[1], 2 * (tall[0] + tall[1]))
    column = 2 * pitch + height
    l_area = width * column + (width + gap) * (pitch + height)
    l_perimeter = 2 * ((2 * width + gap) + column)
    hand = junction_by_hand(*first, 0.6) + junction_by_hand(l_area, l_perimeter, 0.6)
    assert summing == pytest.approx(hand, rel=0.01)
    assert hand == pytest.approx(59.86, abs=0.01)


def test_wells_of_one_net_merge_across_the_gaps(tmp_path):
    from sauce import extract
    from sauce.build import component, write_gds
    from sauce.catalogue import entry

    item = entry("cap_array_stage")
    wells = extract.wells(write_gds(component(item, "gdstk"), item.name, tmp_path / "stage.gds"))
    count = {}
    for well in wells:
        count[well.net] = count.get(well.net, 0) + 1

    # one SUM well per pair of columns whose S cores face each other
    assert count["SUM"] == 3

    # two B3 units side by side in the top active row face P to P and share a
    # well; the others stand alone
    b3 = sorted(round(well.area_um2, 4) for well in wells if well.net == "B3")
    assert b3[-1] == pytest.approx((2 * FRAME.well_width + 1.8) * FRAME.well_height)
    assert b3[:-1] == [pytest.approx(FRAME.well_width * FRAME.well_height)] * 6
