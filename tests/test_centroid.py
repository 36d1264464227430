# ==============================================================================
# tests/test_centroid.py           centroid check on synthetic arrays
# ==============================================================================
import importlib.util
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from sauce.build import component, write_gds
from sauce.catalogue import entry
from sauce.checks.centroid import check, main, report
from sauce.primitives.patterns import mirror_row, pair_rows

# loaded by path so the import does not depend on how pytest sets sys.path
_spec = importlib.util.spec_from_file_location(
    "centroid_cases", Path(__file__).parent / "cases" / "centroid_cases.py"
)
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)


def offsets(result) -> dict[str, tuple[float, float]]:
    return {capacitor.name: capacitor.offset for capacitor in result.groups}


# ==============================================================================
# common centroid
# ==============================================================================
@pytest.mark.parametrize("name", ["correct", "correct_reversed", "labels_on_metal4", "merged_wells"])
def test_common_centroid_array_passes(tmp_path, name):
    result = check(cases.write(name, tmp_path))
    assert result.passed, result.reason
    assert (result.slots, result.step) == ((7, 5), (12.0, 5.0))
    assert (result.units, result.dummies) == (35, 20)
    assert [(capacitor.name, capacitor.units) for capacitor in result.groups] == [
        ("B0/SUM", 1), ("B1/SUM", 2), ("B2/SUM", 4), ("B3/SUM", 8)]
    assert all(capacitor.centroid == (42.0, 12.2) for capacitor in result.groups)
    assert result.worst.worst == 0.0


def test_interior_slot_may_be_empty(tmp_path):
    result = check(cases.write("interior_empty", tmp_path))
    assert result.passed, result.reason
    assert "B0/SUM" not in offsets(result)


def test_swapped_units_fail(tmp_path):
    result = check(cases.write("swapped", tmp_path))
    assert not result.passed
    assert offsets(result)["B1/SUM"] == (1.5, 0.5)
    assert result.reason == "B1/SUM lies 1.5000 steps off the common centroid in x, more than one grid step"


@pytest.mark.parametrize("name, passed, offset", [
    ("wide_past", False, 1.125),
    ("wide_limit", True, 1.0),
    ("wide_inside", True, 0.875),
])
def test_one_grid_step_on_the_grid(tmp_path, name, passed, offset):
    result = check(cases.write(name, tmp_path))
    assert result.passed == passed, result.reason
    assert result.worst.name == "B0/SUM"
    assert result.worst.offset == (offset, 0.0)


def test_a_lone_unit_leaves_the_centre_in_place(tmp_path):
    # the active units' mean lies a tenth of a step below the centre, which puts
    # T2 past one step; the grid's centre keeps it at exactly one
    result = check(cases.write("lone_unit", tmp_path))
    assert result.passed, result.reason
    offsets = {capacitor.name: capacitor.offset for capacitor in result.groups}
    assert offsets["SUM/T2"] == (0.0, 1.0)
    assert offsets["CF/SUM"][1] < 0


@pytest.mark.parametrize("name, passed", [
    ("nudge_past", False),
    ("nudge_limit", True),
    ("nudge_inside", True),
])
def test_one_grid_step_by_four_nanometres(tmp_path, name, passed):
    # one B1 unit moved 4 nm, inside the grid's 5 nm grouping
    result = check(cases.write(name, tmp_path))
    assert result.passed == passed, result.reason
    assert result.worst.name == "B1/SUM"
    # the B1 centroid moves half of 4 nm against a 12 um step
    expected = {"nudge_past": 1 + 0.002 / 12, "nudge_limit": 1.0, "nudge_inside": 1 - 0.002 / 12}[name]
    assert result.worst.offset[0] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("name, worst, other, passed", [
    ("two_off_a", "B0/SUM", "B1/SUM", False),
    ("two_off_b", "B1/SUM", "B0/SUM", False),
    ("two_in_a", "B0/SUM", "B1/SUM", True),
    ("two_in_b", "B1/SUM", "B0/SUM", True),
])
def test_worst_capacitor_is_named(tmp_path, name, worst, other, passed):
    result = check(cases.write(name, tmp_path))
    assert result.passed == passed, result.reason
    assert result.worst.name == worst
    assert result.worst.worst > offsets(result)[other][0] > 0
    if not passed:
        assert result.reason.startswith(f"{worst} lies 1.5000 steps")
        assert result.reason.endswith("(1 more)")


@pytest.mark.parametrize("name, passed, reason", [
    ("column_4nm", True, ""),
    ("column_6nm", False, "unit x positions are not evenly spaced (gaps 12, 12, 12.01, 11.99, 12, 12 um)"),
    ("unit_6nm", False, "unit y positions are not evenly spaced (gaps 5, 5, 0.006, 4.994, 5 um)"),
])
def test_grid_takes_one_manufacturing_grid_step(tmp_path, name, passed, reason):
    result = check(cases.write(name, tmp_path))
    assert result.passed == passed, result.reason
    assert result.reason == reason


# ==============================================================================
# dummy edge
# ==============================================================================
def test_active_unit_on_edge_fails(tmp_path):
    result = check(cases.write("edge_active", tmp_path))
    assert not result.passed
    assert result.reason == "the edge unit at (6, 12.2) um, column 0 row 2, is B3/SUM, not a dummy"
    assert result.worst.worst < 1.0


def test_empty_edge_slot_fails(tmp_path):
    result = check(cases.write("edge_empty", tmp_path))
    assert not result.passed
    assert result.reason == "the edge slot at column 3 row 4 holds no unit"


# ==============================================================================
# grid and nets
# ==============================================================================
@pytest.mark.parametrize("name, reason", [
    ("uneven", "unit x positions are not evenly spaced (gaps 12, 12, 11.7, 12.3, 12, 12 um)"),
    ("one_column", "every unit lies at one x position"),
    ("all_dummies", "all 9 units are dummies"),
    ("no_vcm", "no net is labelled VCM"),
    ("no_labels", "no net labels"),
    ("no_units", "no pmos channel"),
    ("unlabelled_well", "the well of the pmos channel at (46, 12.2) um carries no label"),
    ("two_labels", "carries 2 labels (SUM, VCM)"),
    ("gate_labelled", "the pmos gate at (46, 12.2) um is on labelled net VCM"),
    ("label_off_metal", "label SUM at (-5, -5) um sits on no metal1"),
])
def test_array_that_cannot_be_judged_fails(tmp_path, name, reason):
    result = check(cases.write(name, tmp_path))
    assert not result.passed
    assert reason in result.reason
    assert result.groups == ()


@pytest.fixture(scope="module")
def series_unit(tmp_path_factory):
    item = entry("moscap_series")
    return write_gds(component(item, "gdstk"), item.name, tmp_path_factory.mktemp("centroid") / "unit.gds")


def test_library_series_unit_passes(series_unit, tmp_path):
    result = check(cases.tile(series_unit, tmp_path / "tiled.gds", ["D D D", "D B0 D", "D D D"]))
    assert result.passed, result.reason
    assert (result.units, result.dummies) == (9, 8)
    assert offsets(result) == {"B0/SUM": (0.0, 0.0)}


def test_library_series_unit_on_edge_fails(series_unit, tmp_path):
    result = check(cases.tile(series_unit, tmp_path / "tiled.gds", ["D D D", "D B0 D", "D D B1"]))
    assert not result.passed
    assert "column 2 row 0, is B1/SUM, not a dummy" in result.reason


# ==============================================================================
# report
# ==============================================================================
def test_report_lines(tmp_path):
    good = cases.write("correct", tmp_path)
    lines = report(good, check(good)).splitlines()
    assert lines[0] == f"{good}: top cell cap_array, 7 x 5 slots, step 12 x 5 um, 35 units, 20 dummies"
    assert lines[1] == "  B0/SUM: 1 unit, centroid (42, 12.2) um, offset (+0.0000, +0.0000) steps"
    assert lines[-2:] == ["  worst offset 0.0000 steps, B0/SUM",
                          f"centroid check: PASS {good}: 4 capacitors, worst offset 0.0000 steps"]

    bad = cases.write("swapped", tmp_path)
    lines = report(bad, check(bad)).splitlines()
    assert "  B1/SUM: 2 units, centroid (60, 14.7) um, offset (+1.5000, +0.5000) steps" in lines
    assert lines[-2:] == ["  worst offset 1.5000 steps, B1/SUM",
                          f"centroid check: FAIL {bad}: B1/SUM lies 1.5000 steps off the common centroid "
                          "in x, more than one grid step"]


# ------------------------------------------------------------------------------
# the catalogue's arrays
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["cap_array_124", "cap_array_stage"])
def test_catalogue_array_passes(tmp_path, name):
    item = entry(name)
    result = check(write_gds(component(item, "gdstk"), item.name, tmp_path / f"{name}.gds"))
    assert result.passed, result.reason
    assert result.dummies > 0


def test_binary_pattern_passes(tmp_path):
    assert check(cases.write("binary", tmp_path)).passed


@pytest.mark.xfail(strict=True, reason="listed miss: in a 3 x 3 grid no swap moves a centroid more than "
                                       "one step, so the one-step limit lets the 1-2-4 array's swaps through")
def test_swap_in_a_three_by_three_grid_fails(tmp_path):
    result = check(cases.write("binary_swapped", tmp_path))
    assert not result.passed


# ==============================================================================
# transistor arrays
# ==============================================================================
def judge(name, folder):
    return check(cases.write_transistors(name, folder), transistors=True)


def drains(result) -> dict[str, tuple[int, tuple[float, float]]]:
    return {group.name: (group.units, group.offset) for group in result.groups}


@pytest.mark.parametrize("name, slots, units, dummies, expected", [
    ("pair_abba", (6, 1), 6, 2, {"DN": 2, "DP": 2}),
    ("pair_abba_pmos", (6, 1), 6, 2, {"DN": 2, "DP": 2}),
    ("pair_cross_quad", (6, 2), 12, 4, {"DN": 4, "DP": 4}),
    ("pair_cross_quad_6", (8, 2), 16, 4, {"DN": 6, "DP": 6}),
    ("pair_reversed", (6, 2), 12, 4, {"DN": 4, "DP": 4}),
    ("mirror_row", (9, 1), 9, 2, {"IN": 1, "OUT1": 2, "OUT2": 4}),
    ("cascode", (5, 2), 10, 4, {"IN": 2, "OUT": 4}),
])
def test_common_centroid_transistor_array_passes(tmp_path, name, slots, units, dummies, expected):
    result = judge(name, tmp_path)
    assert result.passed, result.reason
    assert (result.slots, result.units, result.dummies) == (slots, units, dummies)
    assert {name: count for name, (count, _) in drains(result).items()} == expected
    assert result.worst.worst == 0.0


def test_single_row_has_no_step_in_y(tmp_path):
    result = judge("pair_abba", tmp_path)
    assert result.step == (2.0, 0.0)
    assert all(group.offset[1] == 0.0 for group in result.groups)


@pytest.mark.xfail(strict=True, reason="listed miss: AABB puts each side exactly one step off the centre, "
                                       "and the one-step limit passes exactly one step")
def test_pair_aabb_fails(tmp_path):
    assert not judge("pair_aabb", tmp_path).passed


def test_pair_aabb_is_one_step_off(tmp_path):
    result = judge("pair_aabb", tmp_path)
    assert drains(result) == {"DN": (2, (1.0, 0.0)), "DP": (2, (-1.0, 0.0))}


@pytest.mark.xfail(strict=True, reason="listed miss: a cross-quad whose second row repeats the first "
                                       "leaves each side 1/6 step off at six fingers a side (none at four "
                                       "or eight), far inside the one-step limit")
def test_cross_quad_with_unswapped_row_fails(tmp_path):
    assert not judge("pair_unswapped", tmp_path).passed


def test_cross_quad_with_unswapped_row_is_seen_off_centre(tmp_path):
    result = judge("pair_unswapped", tmp_path)
    assert drains(result)["DP"][1][0] == pytest.approx(-1 / 6, abs=1e-9)
    assert drains(result)["DN"][1][0] == pytest.approx(1 / 6, abs=1e-9)


def test_mirror_outputs_on_one_side_fail(tmp_path):
    result = judge("mirror_one_side", tmp_path)
    assert not result.passed
    assert result.reason == "OUT lies 1.5000 steps off the common centroid in x, more than one grid step"


def test_cascode_bottom_devices_take_the_stacked_drain(tmp_path):
    result = judge("cascode_one_side", tmp_path)
    assert not result.passed
    assert drains(result) == {"IN": (2, (-1.0, 0.0)), "OUT": (8, (1.5, 0.0))}


@pytest.mark.parametrize("name, reason", [
    ("pair_no_end_dummy", "the edge unit at (9, 0.5) um, column 4 row 0, is DP, not a dummy"),
    ("pair_no_end_dummy_row2", "the edge slot at column 5 row 0 holds no unit"),
])
def test_missing_end_dummy_fails(tmp_path, name, reason):
    result = judge(name, tmp_path)
    assert not result.passed
    assert result.reason == reason


@pytest.mark.parametrize("name, passed, offset", [
    ("mirror_past", False, 1 + 0.002 / 2),
    ("mirror_limit", True, 1.0),
    ("mirror_inside", True, 1 - 0.002 / 2),
])
def test_transistor_limit_is_one_grid_step(tmp_path, name, passed, offset):
    # one OUT unit moved 4 nm, inside the grid's 5 nm grouping
    result = judge(name, tmp_path)
    assert result.passed == passed, result.reason
    assert result.worst.name == "OUT"
    assert result.worst.offset[0] == pytest.approx(offset, abs=1e-6)


@pytest.mark.parametrize("name, worst, other, passed", [
    ("outputs_off_a", "OUT1", "OUT2", False),
    ("outputs_off_b", "OUT2", "OUT1", False),
    ("outputs_in_a", "OUT1", "OUT2", True),
    ("outputs_in_b", "OUT2", "OUT1", True),
])
def test_worst_drain_net_is_named(tmp_path, name, worst, other, passed):
    result = judge(name, tmp_path)
    assert result.passed == passed, result.reason
    assert result.worst.name == worst
    assert result.worst.worst > abs(drains(result)[other][1][0]) > 0
    if not passed:
        assert result.reason.startswith(f"{worst} lies 2.5000 steps")
        assert result.reason.endswith("(1 more)")


@pytest.mark.parametrize("name, reason", [
    ("mirror_uneven", "unit x positions are not evenly spaced (gaps 2, 2, 2, 2.3, 1.7 um)"),
    ("cascode_two_drains", "the nmos channel at (7, 0.5) um has an unlabelled drain that reaches 2 drains "
                           "(OUT, OUT2), so its key is ambiguous"),
    ("cascode_no_top", "has an unlabelled drain that reaches no labelled drain through a stacked device"),
    ("drains_both_sides", "the nmos channel at (5, 0.5) um has labelled drains on both sides (DN, DP)"),
    ("both_sides_internal", "has no labelled diffusion on either side, so its key is ambiguous"),
    ("no_drain", "has no drain net (its diffusions are on S and VSS) and its gate is on INP, so it is no dummy"),
    ("net_two_labels", "is on a net with 2 labels (DN, DP)"),
    ("pair_no_labels", "no net labels"),
    ("no_rail_label", "no net is labelled VSS, VDD or WELL"),
    ("row_all_dummies", "all 3 units are dummies"),
    ("no_channels", "no channel (GatPoly AND Activ)"),
    ("stray_channel", "the channel at (9, 0.5) um is neither an nmos outside NWell and pSD nor a pmos"),
    ("one_diffusion_edge", "the nmos channel at (5, 0.5) um borders diffusion on 1 edge, not 2"),
    ("pair_label_off_metal", "label DP at (-20, -20) um sits on no metal1"),
])
def test_transistor_array_that_cannot_be_judged_fails(tmp_path, name, reason):
    result = judge(name, tmp_path)
    assert not result.passed
    assert reason in result.reason
    assert result.groups == ()


@pytest.mark.parametrize("shift, passed", [(0.004, True), (0.006, False)])
def test_a_row_groups_within_five_nanometres(tmp_path, shift, passed):
    path = cases.draw_transistors(tmp_path / "row.gds", ["D D R O O D"], nudge={(3, 0): (0.0, shift)})
    result = check(path, transistors=True)
    assert result.passed == passed, result.reason
    if not passed:
        assert result.reason == "the row at y 0.506 um holds one unit, so it has no x step"


def test_a_row_set_aside_is_taken_back(tmp_path):
    good = cases.write_transistors("cascode_shifted", tmp_path)
    result = check(good, transistors=True)
    assert result.passed, result.reason
    assert result.shifts == ((7.7, 0.25),)
    assert drains(result) == {"IN": (2, (0.0, 0.0)), "OUT": (4, (0.0, 0.0))}
    assert report(good, result).splitlines()[1] == "  row at y 7.7 um sits +0.25 um aside in x, taken back"


@pytest.mark.parametrize("name, reason", [
    ("cascode_shifted_one_side", "OUT lies 1.5000 steps off the common centroid in x"),
    ("cascode_half_step", "the row at y 7.7 um sits half a step aside"),
    ("cascode_whole_step", "the edge slot at column 5 row 0 holds no unit (1 more)"),
    ("cascode_wider_row", "the rows have different x steps (2, 2.01 um)"),
])
def test_a_row_set_aside_hides_nothing(tmp_path, name, reason):
    result = judge(name, tmp_path)
    assert not result.passed
    assert result.reason.startswith(reason)


@pytest.mark.parametrize("kind", ["missing", "noise", "truncated", "empty_top"])
def test_transistor_bad_file_fails(tmp_path, kind):
    good = cases.write_transistors("pair_abba", tmp_path)
    path = tmp_path / f"bad_{kind}.gds"
    if kind == "noise":
        path.write_bytes(bytes(range(256)) * 16)
    elif kind == "truncated":
        data = good.read_bytes()
        path.write_bytes(data[: len(data) // 2])
    elif kind == "empty_top":
        layout = kdb.Layout()
        layout.create_cell("empty")
        layout.write(str(path))
    result = check(path, transistors=True)
    assert not result.passed
    assert {"missing": "no such file", "noise": "not a GDS stream", "truncated": "unreadable GDS",
            "empty_top": "top cell empty has no shapes"}[kind] in result.reason


# ------------------------------------------------------------------------------
# mode
# ------------------------------------------------------------------------------
def test_capacitor_mode_refuses_a_transistor_array(tmp_path):
    result = check(cases.write_transistors("pair_abba", tmp_path))
    assert not result.passed
    assert "no net is labelled VCM" in result.reason


def test_transistor_mode_refuses_a_capacitor_array(tmp_path):
    result = check(cases.write("correct", tmp_path), transistors=True)
    assert not result.passed
    assert "no net is labelled VSS, VDD or WELL" in result.reason


def test_transistor_report_lines(tmp_path):
    good = cases.write_transistors("cascode", tmp_path)
    lines = report(good, check(good, transistors=True)).splitlines()
    assert lines == [
        f"{good}: top cell transistor_array, 5 x 2 slots, step 2 x 7.2 um, 10 units, 4 dummies",
        "  IN: 2 units, centroid (5, 4.1) um, offset (+0.0000, +0.0000) steps",
        "  OUT: 4 units, centroid (5, 4.1) um, offset (+0.0000, +0.0000) steps",
        "  worst offset 0.0000 steps, IN",
        f"centroid check: PASS {good}: 2 drain nets, worst offset 0.0000 steps",
    ]

    row = cases.write_transistors("pair_abba", tmp_path)
    assert report(row, check(row, transistors=True)).splitlines()[0] == (
        f"{row}: top cell transistor_array, 6 x 1 slots, step 2 um, 6 units, 2 dummies")


def test_transistor_command_line(tmp_path, capsys):
    good = cases.write_transistors("pair_cross_quad", tmp_path)
    bad = cases.write_transistors("mirror_one_side", tmp_path)
    statuses = [main(["--transistors", str(good)]), main(["--transistors", str(bad)]),
                main(["--transistors", str(good), str(bad)]), main([str(good)])]
    assert statuses == [0, 1, 1, 1]

    verdicts = [line for line in capsys.readouterr().out.splitlines() if line.startswith("centroid check")]
    assert verdicts[0] == f"centroid check: PASS {good}: 2 drain nets, worst offset 0.0000 steps"
    assert verdicts[1].startswith(f"centroid check: FAIL {bad}: OUT lies 1.5000 steps")
    assert verdicts[-1].startswith(f"centroid check: FAIL {good}: no net is labelled VCM")


# ------------------------------------------------------------------------------
# the project's row patterns
# ------------------------------------------------------------------------------
def draw_pattern(rows, path):
    """Draw rows of pattern names, outputs 1 to 4 on OUT1 to OUT4."""
    units = {str(index): ("VSS", "IN", f"OUT{index}") for index in range(1, 5)}
    return cases.draw_transistors(path, [" ".join(row) for row in rows], units=units)


@pytest.mark.parametrize("fingers", [2, 4, 6, 8])
@pytest.mark.parametrize("dummies", [1, 4])
def test_pair_rows_pass(tmp_path, fingers, dummies):
    result = check(draw_pattern(pair_rows(fingers, dummies), tmp_path / "pair.gds"), transistors=True)
    assert result.passed, result.reason
    assert result.worst.worst == 0.0


@pytest.mark.parametrize("outputs", [
    (1,),
    (2, 4),
    pytest.param((2, 1), marks=pytest.mark.xfail(
        strict=True, reason="listed miss: mirror_row deals the lone unit of the second output to the far "
                            "left, 1.5 steps off; the centroid check fails it")),
    pytest.param((1, 1, 1), marks=pytest.mark.xfail(
        strict=True, reason="listed miss: three one-unit outputs cannot all sit within one step of a "
                            "centred reference in one row; mirror_row builds it, the centroid check fails it")),
])
def test_mirror_rows_pass(tmp_path, outputs):
    result = check(draw_pattern([mirror_row(outputs, 1)], tmp_path / "mirror.gds"), transistors=True)
    assert result.passed, result.reason


def test_pair_fault_is_caught(tmp_path):
    # the planted fault applied to a copy of patterns.py, judged on its rows
    source = Path(__file__).parents[1] / "sauce" / "primitives" / "patterns.py"
    copy = tmp_path / "sauce" / "primitives" / "patterns.py"
    copy.parent.mkdir(parents=True)
    copy.write_text(source.read_text())
    patch = Path(__file__).parent / "faults" / "pair_sides_together.patch"
    subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True, capture_output=True)

    spec = importlib.util.spec_from_file_location("patched_patterns", copy)
    patched = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(patched)
    result = check(draw_pattern(patched.pair_rows(4, 1), tmp_path / "pair.gds"), transistors=True)
    assert not result.passed
    assert result.reason.startswith("DN lies 2.0000 steps off the common centroid")
