# ==============================================================================
# tests/test_stage_model.py        stage output from charge balance on C(V)
# ==============================================================================
import math

import numpy as np
import pytest

from sauce.design.compensation import (Curve, differential_output, predicted_record, stage_output,
                                       summing_charge)

GRID = np.round(np.arange(-0.4, 1.4001, 0.005), 6)


def constant(value: float = 104.0) -> Curve:
    return Curve(GRID, np.full(len(GRID), value))


def linear(slope: float, c0: float = 100.0) -> Curve:
    return Curve(GRID, c0 * (1 + slope * (GRID - 0.6)))


# ==============================================================================
# hand cases
# ==============================================================================
@pytest.mark.parametrize("form", ["series", "single", "parallel"])
@pytest.mark.parametrize("code", [1, 15])
def test_constant_capacitors_give_minus_code_over_16(form, code):
    assert stage_output(constant(), form, code, 0.6, 0.15) == pytest.approx(-0.15 * code / 16, abs=1e-12)


@pytest.mark.parametrize("slope", [0.5, -0.5])
def test_single_form_against_the_closed_form(slope):
    # code q(v) + 16 q(out) = 0 with q(v) = c0 (v + k v^2 / 2)
    signal, ratio = 0.15, 15 / 16
    expected = (-1 + math.sqrt(1 - 2 * slope * ratio * (signal + slope * signal ** 2 / 2))) / slope
    assert stage_output(linear(slope), "single", 15, 0.6, signal) == pytest.approx(expected, abs=1e-12)


def test_summing_charge_falls_as_the_plate_rises():
    curve = linear(0.5)
    for form in ("series", "single", "parallel"):
        charges = [summing_charge(curve, form, 0.6, level) for level in (-0.1, 0.0, 0.1)]
        assert charges[1] == pytest.approx(0.0, abs=1e-12)
        assert charges[0] > charges[1] > charges[2]


def test_halved_outer_device_raises_the_p_gain_by_half():
    # input unit C/2, feedback unit C/3 with the outer device halved
    output = stage_output(constant(), "series", 15, 0.6, 0.1, feedback_scale=0.5)
    assert output == pytest.approx(-0.1 * 15 / 16 * 1.5, rel=1e-9)


def test_record_of_constant_capacitors_is_the_scaled_input():
    record = predicted_record(constant(), "parallel", 8, 0.6, 0.6)
    phases = 2 * math.pi * 3 * np.arange(20) / 20
    assert record == pytest.approx(-0.5 * 0.3 * np.sin(phases), abs=1e-12)


def test_reset_to_vcm_leaves_a_constant_stage_alone():
    output = stage_output(constant(), "series", 15, 0.6, 0.1, reset_v=0.6)
    assert output == pytest.approx(-0.1 * 15 / 16, rel=1e-9)


def test_common_mode_leaves_a_curve_even_about_vcm_alone():
    # C even in the signal: each half is odd, so the summing nodes stay at VCM
    curve = Curve(GRID, 100.0 * (1 - 0.5 * (GRID - 0.6) ** 2))
    held = differential_output(curve, "single", 15, 0.6, 0.15)
    apart = differential_output(curve, "single", 15, 0.6, 0.15, common_mode=False)
    assert held == pytest.approx(apart, abs=1e-12)


def test_held_common_mode_makes_a_sloped_curve_linear():
    # q(x) = x + k x^2 / 2 gives q(a) - q(b) = (a - b)(1 + k (a + b) / 2), so with
    # OUTN = -OUTP the halves' difference reads code 2v + 16 (2 o) = 0 exactly
    curve = linear(0.5)
    held = differential_output(curve, "single", 15, 0.6, 0.15)
    apart = differential_output(curve, "single", 15, 0.6, 0.15, common_mode=False)
    assert held == pytest.approx(-0.28125, abs=1e-12)
    assert abs(apart - held) > 1e-3


# ==============================================================================
# bad input
# ==============================================================================
def test_unknown_form_fails():
    with pytest.raises(ValueError, match="form"):
        summing_charge(constant(), "nokit", 0.6, 0.1)


@pytest.mark.parametrize("scale", [0.0, -0.5, math.nan, math.inf])
def test_bad_outer_scale_fails(scale):
    with pytest.raises(ValueError, match="outer scale"):
        summing_charge(constant(), "series", 0.6, 0.1, outer_scale=scale)


def test_signal_past_the_sweep_fails():
    short = Curve(GRID[GRID <= 0.8], np.full(int((GRID <= 0.8).sum()), 100.0))
    assert summing_charge(short, "single", 0.6, 0.2) == pytest.approx(-20.0)
    with pytest.raises(ValueError):
        summing_charge(short, "single", 0.6, 0.201)
    with pytest.raises(ValueError):
        stage_output(short, "series", 15, 0.75, 0.3)
