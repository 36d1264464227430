# ==============================================================================
# tests/test_centroid.py           centroid check on synthetic arrays
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

from sauce.build import component, write_gds
from sauce.catalogue import entry
from sauce.checks.centroid import check, report

# loaded by path so the import does not depend on how pytest sets sys.path
_spec = importlib.util.spec_from_file_location(
    "centroid_cases", Path(__file__).parent / "cases" / "centroid_cases.py"
)
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)


def offsets(result) -> dict[str, tuple[float, float]]:
    return {capacitor.name: capacitor.offset for capacitor in result.capacitors}


# ==============================================================================
# common centroid
# ==============================================================================
@pytest.mark.parametrize("name", ["correct", "correct_reversed", "labels_on_metal4", "merged_wells"])
def test_common_centroid_array_passes(tmp_path, name):
    result = check(cases.write(name, tmp_path))
    assert result.passed, result.reason
    assert (result.slots, result.step) == ((7, 5), (12.0, 5.0))
    assert (result.units, result.dummies) == (35, 20)
    assert [(capacitor.name, capacitor.units) for capacitor in result.capacitors] == [
        ("B0/SUM", 1), ("B1/SUM", 2), ("B2/SUM", 4), ("B3/SUM", 8)]
    assert all(capacitor.centroid == (42.0, 12.2) for capacitor in result.capacitors)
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
    offsets = {capacitor.name: capacitor.offset for capacitor in result.capacitors}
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
    assert result.capacitors == ()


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
