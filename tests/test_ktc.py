# ==============================================================================
# tests/test_ktc.py                kT/C closed forms against hand values
# ==============================================================================
import math

import pytest

from sauce.design import ktc

KT_27 = 1.380649e-23 * 300.15


# ==============================================================================
# hand values
# ==============================================================================
def test_one_picofarad_at_27_c():
    # sqrt(1.380649e-23 x 300.15 / 1e-12) = 64.374 uV
    noise = ktc.single(1000.0)
    assert noise.input_uv == pytest.approx(64.374, abs=0.001)
    assert noise.charge_c2 == pytest.approx(KT_27 * 1e-12, rel=1e-12)


def test_temperature_sets_kt():
    assert ktc.kt(27.0) == pytest.approx(KT_27, rel=1e-12)
    assert ktc.kt(-40.0) == pytest.approx(1.380649e-23 * 233.15, rel=1e-12)
    assert ktc.single(100.0, temp_c=125.0).input_v2 == pytest.approx(
        1.380649e-23 * 398.15 / 100e-15, rel=1e-12)


def test_junction_lowers_the_plate_noise_only():
    noise = ktc.single(100.0, cj_ff=25.0)
    assert noise.transferred_f == pytest.approx(100e-15)
    assert noise.input_v2 == pytest.approx(KT_27 / 125e-15, rel=1e-12)


# ==============================================================================
# series unit
# ==============================================================================
def test_series_without_node_a_capacitance_is_half_a_capacitor():
    series = ktc.series_plate(200.0, 200.0)
    half = ktc.single(100.0)
    assert series.transferred_f == pytest.approx(half.transferred_f, rel=1e-12)
    assert series.charge_c2 == pytest.approx(half.charge_c2, rel=1e-12)
    assert series.input_v2 == pytest.approx(half.input_v2, rel=1e-12)


def test_series_plate_with_unequal_halves_in_both_orders():
    # X sees C1 in series with C2 + CA; CS = C1 C2 / (C1 + C2 + CA)
    for c1, c2 in ((100.0, 50.0), (50.0, 100.0)):
        total = c1 + c2 + 3.0
        cs = 1e-15 * c1 * c2 / total
        cx = 1e-15 * c1 * (c2 + 3.0) / total
        noise = ktc.series_plate(c1, c2, 3.0)
        assert noise.transferred_f == pytest.approx(cs, rel=1e-12)
        assert noise.charge_c2 == pytest.approx(KT_27 * cs ** 2 / cx, rel=1e-12)
    forward = ktc.series_plate(100.0, 50.0, 3.0).charge_c2
    backward = ktc.series_plate(50.0, 100.0, 3.0).charge_c2
    assert abs(forward / backward - 1.0) > 0.01


def test_node_a_term_equals_the_plate_term_for_equal_halves():
    plate = ktc.series_plate(104.0, 104.0)
    node_a = ktc.series_node_a(104.0, 104.0)
    assert node_a.charge_c2 == pytest.approx(plate.charge_c2, rel=1e-12)
    assert node_a.charge_c2 == pytest.approx(KT_27 * 52e-15, rel=1e-12)


def test_node_a_level_is_kt_over_its_total_capacitance():
    node_a = ktc.series_node_a(104.0, 104.0, 2.0)
    level_v2 = node_a.charge_c2 / (104e-15) ** 2
    assert level_v2 == pytest.approx(KT_27 / 210e-15, rel=1e-12)


def test_node_a_counts_only_when_it_opens_late():
    plate = ktc.series_plate(104.0, 104.0, 2.0)
    node_a = ktc.series_node_a(104.0, 104.0, 2.0)
    assert ktc.series(104.0, 104.0, 2.0).charge_c2 == pytest.approx(plate.charge_c2, rel=1e-12)
    late = ktc.series(104.0, 104.0, 2.0, node_a_first=False)
    assert late.charge_c2 == pytest.approx(plate.charge_c2 + node_a.charge_c2, rel=1e-12)
    assert late.transferred_f == pytest.approx(plate.transferred_f, rel=1e-12)


def test_parallel_pair_is_one_capacitor_of_both():
    pair = ktc.parallel(104.0, 52.0)
    whole = ktc.single(156.0)
    assert pair.charge_c2 == pytest.approx(whole.charge_c2, rel=1e-12)
    assert pair.input_v2 == pytest.approx(KT_27 / 156e-15, rel=1e-12)


# ==============================================================================
# the rule
# ==============================================================================
def test_series_unit_needs_four_times_the_area():
    assert ktc.series_to_parallel_area() == pytest.approx(4.0, rel=1e-12)


def test_series_unit_needs_eight_times_when_node_a_counts():
    assert ktc.series_to_parallel_area(node_a_first=False) == pytest.approx(8.0, rel=1e-12)


def test_rule_from_the_forms():
    # two devices of C: C/2 in series, 2C in parallel
    series = ktc.series(100.0, 100.0).input_v2
    parallel = ktc.parallel(100.0, 100.0).input_v2
    assert series / parallel == pytest.approx(4.0, rel=1e-12)
    assert series == pytest.approx(KT_27 / 50e-15, rel=1e-12)
    assert parallel == pytest.approx(KT_27 / 200e-15, rel=1e-12)


# ==============================================================================
# argument ranges
# ==============================================================================
CALLS = {
    "single": lambda c: ktc.single(c),
    "series_plate C1": lambda c: ktc.series_plate(c, 100.0),
    "series_plate C2": lambda c: ktc.series_plate(100.0, c),
    "series_node_a C1": lambda c: ktc.series_node_a(c, 100.0),
    "series_node_a C2": lambda c: ktc.series_node_a(100.0, c),
    "series C1": lambda c: ktc.series(c, 100.0),
    "series C2": lambda c: ktc.series(100.0, c),
    "parallel C1": lambda c: ktc.parallel(c, 100.0),
    "parallel C2": lambda c: ktc.parallel(100.0, c),
}


@pytest.mark.parametrize("call", CALLS.values(), ids=CALLS.keys())
@pytest.mark.parametrize("c_ff", [0.00999, 1.00001e6, 0.0, -1.0])
def test_capacitance_out_of_range_fails(call, c_ff):
    with pytest.raises(ValueError, match="lies outside"):
        call(c_ff)


@pytest.mark.parametrize("call", CALLS.values(), ids=CALLS.keys())
@pytest.mark.parametrize("c_ff", [0.01, 1.0e6])
def test_capacitance_at_the_ends_passes(call, c_ff):
    assert call(c_ff).charge_c2 > 0


EXTRAS = {
    "single CJ": lambda value: ktc.single(100.0, cj_ff=value),
    "series_plate CA": lambda value: ktc.series_plate(100.0, 100.0, ca_ff=value),
    "series_plate CJ": lambda value: ktc.series_plate(100.0, 100.0, cj_ff=value),
    "series_node_a CA": lambda value: ktc.series_node_a(100.0, 100.0, ca_ff=value),
    "series CA": lambda value: ktc.series(100.0, 100.0, ca_ff=value, node_a_first=False),
    "series CJ": lambda value: ktc.series(100.0, 100.0, cj_ff=value),
    "parallel CJ": lambda value: ktc.parallel(100.0, 100.0, cj_ff=value),
}


@pytest.mark.parametrize("call", EXTRAS.values(), ids=EXTRAS.keys())
@pytest.mark.parametrize("value", [-0.01, -1e-9, 0.005, 1.00001e6])
def test_negative_or_tiny_ca_and_cj_fail(call, value):
    with pytest.raises(ValueError, match="lies outside"):
        call(value)


@pytest.mark.parametrize("call", EXTRAS.values(), ids=EXTRAS.keys())
@pytest.mark.parametrize("value", [0.0, 0.01, 1.0e6])
def test_zero_ca_and_cj_pass(call, value):
    assert call(value).charge_c2 > 0


TEMPERATURES = {
    "kt": lambda temp: ktc.kt(temp),
    "single": lambda temp: ktc.single(100.0, temp_c=temp),
    "series_plate": lambda temp: ktc.series_plate(100.0, 100.0, temp_c=temp),
    "series_node_a": lambda temp: ktc.series_node_a(100.0, 100.0, temp_c=temp),
    "series": lambda temp: ktc.series(100.0, 100.0, temp_c=temp),
    "parallel": lambda temp: ktc.parallel(100.0, 100.0, temp_c=temp),
}


@pytest.mark.parametrize("call", TEMPERATURES.values(), ids=TEMPERATURES.keys())
@pytest.mark.parametrize("temp", [-40.001, 125.001, -273.15])
def test_temperature_out_of_range_fails(call, temp):
    with pytest.raises(ValueError, match="lies outside"):
        call(temp)


@pytest.mark.parametrize("call", TEMPERATURES.values(), ids=TEMPERATURES.keys())
@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_temperature_at_the_ends_passes(call, temp):
    assert call(temp)


# ==============================================================================
# garbled input
# ==============================================================================
GARBLED = [math.nan, math.inf, -math.inf, "100", True, False, None, [100.0]]


@pytest.mark.parametrize("call", CALLS.values(), ids=CALLS.keys())
@pytest.mark.parametrize("value", GARBLED, ids=repr)
def test_garbled_capacitance_fails(call, value):
    with pytest.raises(ValueError, match="not a number|not finite"):
        call(value)


@pytest.mark.parametrize("call", EXTRAS.values(), ids=EXTRAS.keys())
@pytest.mark.parametrize("value", GARBLED, ids=repr)
def test_garbled_ca_and_cj_fail(call, value):
    with pytest.raises(ValueError, match="not a number|not finite"):
        call(value)


@pytest.mark.parametrize("call", TEMPERATURES.values(), ids=TEMPERATURES.keys())
@pytest.mark.parametrize("value", GARBLED, ids=repr)
def test_garbled_temperature_fails(call, value):
    with pytest.raises(ValueError, match="not a number|not finite"):
        call(value)


@pytest.mark.parametrize("value", ["False", 0, 1, None, math.nan])
def test_garbled_node_a_flag_fails(value):
    with pytest.raises(ValueError, match="not True or False"):
        ktc.series(100.0, 100.0, node_a_first=value)
    with pytest.raises(ValueError, match="not True or False"):
        ktc.series_to_parallel_area(node_a_first=value)
