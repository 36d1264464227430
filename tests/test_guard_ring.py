# ==============================================================================
# tests/test_guard_ring.py         guard-ring check on drawn GDS cases
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

from sauce.checks.guard_ring import check, report

# loaded by path so the import does not depend on how pytest sets sys.path
_spec = importlib.util.spec_from_file_location(
    "guard_ring_cases", Path(__file__).parent / "cases" / "guard_ring_cases.py"
)
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)


# ==============================================================================
# geometry
# ==============================================================================
@pytest.mark.parametrize("name", ["closed", "closed_split", "abutted"])
def test_closed_ring_passes(tmp_path, name):
    result = check(cases.write(name, tmp_path))
    assert result.passed, result.reason
    assert (result.gates, result.enclosed) == (2, 2)
    assert result.rings[0].box == (0.0, 0.0, 8.0, 6.0)


@pytest.mark.parametrize(
    "name, reason",
    [
        ("gap_tap_and_metal", "no closed substrate tap"),
        ("gap_activ", "no closed substrate tap"),
        ("gap_psd", "no closed substrate tap"),
        ("gap_metal", "Metal1 over it is not"),
    ],
)
def test_one_grid_gap_fails(tmp_path, name, reason):
    result = check(cases.write(name, tmp_path))
    assert not result.passed
    assert reason in result.reason


@pytest.mark.parametrize("name", ["no_ring", "ring_in_nwell", "nplus_ring_in_nwell", "nplus_ring"])
def test_no_substrate_tap_ring_fails(tmp_path, name):
    result = check(cases.write(name, tmp_path))
    assert not result.passed
    assert "no closed substrate tap" in result.reason
    assert result.enclosed == 0


@pytest.mark.parametrize("name", ["gate_outside", "gate_outside_first"])
def test_gate_outside_ring_fails(tmp_path, name):
    result = check(cases.write(name, tmp_path))
    assert not result.passed
    assert (result.gates, result.enclosed) == (2, 1)
    assert "1 of 2 gates outside" in result.reason
    assert "(15.685, 2)" in result.reason


def test_side_without_contact_fails(tmp_path):
    result = check(cases.write("no_right_contacts", tmp_path))
    assert not result.passed
    assert "no Cont on its right side" in result.reason


# ==============================================================================
# cells without gates
# ==============================================================================
def test_ring_alone_passes(tmp_path):
    result = check(cases.write("ring_alone", tmp_path))
    assert result.passed, result.reason
    assert result.gates == 0


@pytest.mark.parametrize("name", ["tap_pad_alone", "empty_top"])
def test_no_ring_without_gates_fails(tmp_path, name):
    assert not check(cases.write(name, tmp_path)).passed


def test_verdict_line(tmp_path):
    good = cases.write("closed", tmp_path)
    assert report(good, check(good)).splitlines()[-1] == f"guard-ring check: PASS {good}"
