# ==============================================================================
# tests/test_compensation.py       compensated C(V) predicted from one moscap
# ==============================================================================
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from sauce.design.compensation import (Curve, node_a, parallel_capacitance, parallel_parts,
                                       series_capacitance, series_parts)
from sauce.measure.cv import parts

ROOT = Path(__file__).resolve().parent.parent

_spec = importlib.util.spec_from_file_location("run_cv", ROOT / "benches" / "run_cv.py")
run_cv = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run_cv)

GRID = np.round(np.arange(0.0, 1.2001, 0.005), 6)


def linear(c0: float, slope: float, centre: float = 0.6) -> Curve:
    return Curve(GRID, c0 * (1 + slope * (GRID - centre)))


def closed_form_series(c0: float, slope: float, signal: float) -> float:
    """Series unit of C = c0 (1 + slope u), u the bias above VCM, node A reset to VSS.

    Charge: (s - a) + slope (s - a)^2 / 2 - a + slope a^2 / 2 = 0, so
    a = (2 + slope s - sqrt(4 - slope^2 s^2)) / (2 slope) and C1 + C2 = c0 sqrt(4 - slope^2 s^2).
    """
    root = math.sqrt(4 - slope ** 2 * signal ** 2)
    a = (2 + slope * signal - root) / (2 * slope)
    return c0 * (1 + slope * (signal - a)) * (1 - slope * a) / root


# ==============================================================================
# hand cases
# ==============================================================================
def test_constant_capacitors_halve_and_node_a_follows_halfway():
    curve = Curve(GRID, np.full(len(GRID), 104.0))
    assert node_a(curve, 0.6, 0.15) == pytest.approx(0.075, abs=1e-9)
    assert series_capacitance(curve, 0.6, 0.15) == pytest.approx(52.0)
    assert series_parts(curve, 0.6) == pytest.approx((0.0, 0.0), abs=1e-9)
    assert parallel_capacitance(curve, 0.6, 1.2, 0.1) == pytest.approx(208.0)


def test_node_a_capacitance_lowers_the_charge_into_y():
    # 104 x 104 / (104 + 104 + 8): node A's share never reaches the held plate
    curve = Curve(GRID, np.full(len(GRID), 104.0))
    assert series_capacitance(curve, 0.6, 0.0, node_a_ff=8.0) == pytest.approx(50.074, abs=1e-3)


@pytest.mark.parametrize("signal", [-0.15, 0.0, 0.15])
@pytest.mark.parametrize("slope", [1.0, -1.0])
def test_linear_capacitors_against_the_closed_form(signal, slope):
    curve = linear(100.0, slope)
    assert series_capacitance(curve, 0.6, signal) == pytest.approx(closed_form_series(100.0, slope, signal),
                                                                   rel=1e-9)


def test_linear_capacitors_cancel_the_odd_part_only():
    odd, even = series_parts(linear(100.0, 1.0), 0.6)
    assert odd == pytest.approx(0.0, abs=1e-9)
    assert even == pytest.approx(100 * (closed_form_series(100.0, 1.0, 0.15) / 50.0 - 1), rel=1e-9)
    assert even == pytest.approx(-0.8457, abs=1e-4)


def test_node_a_keeps_its_charge():
    curve = Curve(GRID, 100.0 + 40.0 * np.tanh((GRID - 0.45) / 0.1))
    for signal in (-0.15, 0.15):
        a = node_a(curve, 0.6, signal, node_a_ff=0.5, reset_v=-0.002)
        held = 2 * curve.charge(0.602) + 0.5 * 0.002
        assert curve.charge(0.6 + signal - a) + curve.charge(0.6 - a) - 0.5 * a == pytest.approx(held, abs=1e-9)


def test_charge_is_the_integral_of_the_capacitance():
    curve = linear(100.0, 1.0)
    # C = 100 (1 + (V - 0.6)) from 0.2 to 0.9 V
    assert curve.charge(0.9) - curve.charge(0.2) == pytest.approx(100 * (0.7 + (0.09 - 0.16) / 2), rel=1e-12)


def test_parallel_pair_at_half_the_supply_has_the_single_capacitor_even_part():
    curve = Curve(GRID, 100.0 * (1 - 2.0 * (GRID - 0.6) ** 2) + 5.0 * (GRID - 0.6))
    single = parts(*(curve.capacitance(0.6 + level) for level in (-0.15, 0.0, 0.15)))
    odd, even = parallel_parts(curve, 0.6, 1.2)
    assert odd == pytest.approx(0.0, abs=1e-9)
    assert even == pytest.approx(single[1], rel=1e-9)


@pytest.mark.parametrize("vdd, sense", [(1.08, -1), (1.32, 1)])
def test_parallel_pair_off_centre_follows_the_second_capacitor(vdd, sense):
    # C2 sits at vdd - VCM, on the rising part of the curve; its sense flips the odd part
    curve = Curve(GRID, 50.0 + 50.0 * GRID)
    odd, _ = parallel_parts(curve, 0.6, vdd)
    assert odd == pytest.approx(0.0, abs=1e-9)
    curve = Curve(GRID, 100.0 + 40.0 * np.tanh((GRID - 0.45) / 0.1))
    odd, _ = parallel_parts(curve, 0.6, vdd)
    assert math.copysign(1, odd) == sense


# ==============================================================================
# ranges and bad input
# ==============================================================================
def test_signal_just_past_the_sweep_fails():
    curve = Curve(GRID[GRID <= 0.8], np.full(int((GRID <= 0.8).sum()), 100.0))
    assert parallel_capacitance(curve, 0.6, 1.2, 0.2) == pytest.approx(200.0)
    with pytest.raises(ValueError, match="outside the swept C"):
        parallel_capacitance(curve, 0.6, 1.2, 0.201)
    with pytest.raises(ValueError, match="node A leaves the swept C"):
        series_capacitance(curve, 0.75, 0.15)


@pytest.mark.parametrize("node_a_ff", [-0.001, math.nan, math.inf])
def test_bad_node_a_capacitance_fails(node_a_ff):
    with pytest.raises(ValueError, match="node A capacitance"):
        series_capacitance(linear(100.0, 1.0), 0.6, 0.15, node_a_ff=node_a_ff)


def test_nan_bias_fails():
    with pytest.raises(ValueError):
        series_capacitance(linear(100.0, 1.0), math.nan, 0.15)


@pytest.mark.parametrize("volts, caps, reason", [
    ([0.1, 0.2, 0.3], [1.0, 2.0], "one capacitance per voltage"),
    ([0.1, 0.2], [1.0, 2.0], "at least 3 points"),
    ([0.1, 0.2, math.nan], [1.0, 2.0, 3.0], "not finite"),
    ([0.1, 0.2, 0.3], [1.0, math.nan, 3.0], "not finite"),
    ([0.1, 0.3, 0.2], [1.0, 2.0, 3.0], "must rise"),
    ([0.1, 0.2, 0.2], [1.0, 2.0, 3.0], "must rise"),
    ([0.1, 0.2, 0.3], [1.0, 0.0, 3.0], "not positive"),
    ([[0.1, 0.2, 0.3]], [[1.0, 2.0, 3.0]], "one capacitance per voltage"),
])
def test_garbled_curve_fails(volts, caps, reason):
    with pytest.raises(ValueError, match=reason):
        Curve(volts, caps)


# ==============================================================================
# second method against the benches
# ==============================================================================
@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    out = tmp_path_factory.mktemp("cv_prediction")
    return {"curve": run_cv.sweep("tt", out), "series": run_cv.run("cv_series", "tt", out=out).figures,
            "parallel": run_cv.run("cv_parallel", "tt", out=out).figures}


@pytest.mark.slow
def test_sweep_meets_the_moscap_bench(tt, tmp_path):
    moscap = run_cv.run("cv_moscap", "tt", out=tmp_path).figures
    for level, name in ((0.45, "c060_low_ff"), (0.6, "c060_ff"), (0.75, "c060_high_ff")):
        assert tt["curve"].capacitance(level) == pytest.approx(moscap[name], rel=1e-4)


@pytest.mark.slow
def test_series_even_part_against_the_bench(tt):
    # node A freezes where its switch left it, a little below VSS; the bench prints that level
    bench = tt["series"]["even060_pct"]
    _, predicted = series_parts(tt["curve"], 0.6, reset_v=tt["series"]["a060_mv"] / 1000)
    _, at_vss = series_parts(tt["curve"], 0.6)
    assert predicted == pytest.approx(bench, rel=0.02)
    assert abs(predicted - bench) < abs(at_vss - bench)


@pytest.mark.slow
def test_parallel_even_part_against_the_bench(tt):
    bench = tt["parallel"]["even060_pct"]
    odd, even = parallel_parts(tt["curve"], 0.6, 1.2)
    single = parts(*(tt["curve"].capacitance(level) for level in (0.45, 0.6, 0.75)))[1]
    assert even == pytest.approx(bench, rel=0.02)
    assert even == pytest.approx(single, rel=1e-6)
    assert odd == pytest.approx(tt["parallel"]["odd060_pct"], abs=0.02)
