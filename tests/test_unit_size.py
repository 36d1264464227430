# ==============================================================================
# tests/test_unit_size.py          density and unit-size study
# ==============================================================================
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from sauce.design import ktc
from sauce.design import unit_size as study
from sauce.measure.figures import BenchError
from sauce.primitives.cap_array import WEIGHT_STAGE, cap_array
from sauce.extract import wells

NETS = ("B0", "B1", "B2", "B3", "CF", "CFH", "T0", "T1", "T2", "SUM")


# ==============================================================================
# slot against a hand count
# ==============================================================================
def test_series_slot_at_3um_by_hand():
    # Activ of a core: L plus two source-drain ends of Cnt.c + Cnt.a + Cnt.f
    sd = 0.07 + 0.16 + 0.11
    activ_x = 3.0 + 2 * sd

    # tap ring 0.36 from Activ (0.75 above the gate head), Cnt.a + 2 Cnt.c wide, NW.e past it
    tap = 0.16 + 2 * 0.07
    well_x = activ_x + 2 * 0.36 + 2 * tap + 2 * 0.24
    well_y = 3.0 + 0.36 + 0.75 + 2 * tap + 2 * 0.24
    assert well_x == pytest.approx(5.48)
    assert well_y == pytest.approx(5.19)

    # lane: NW.f, tap strip, Act.b, switch Activ, then M1 jog clearance (0.45 + M1.b - NW.e)
    lane = 0.24 + tap + 0.21 + (0.13 + 2 * sd) + max(0.31, 0.45 + 0.18 - 0.24)
    assert lane == pytest.approx(1.95)

    width = 2 * well_x + lane + 1.80
    height = well_y + 1.80
    assert (width, height) == pytest.approx((14.71, 6.99))
    slot = study.series_slot(3.0, 3.0)
    assert (slot.width, slot.height) == pytest.approx((width, height), abs=1e-9)
    assert slot.area == pytest.approx(102.8229, abs=1e-4)


def test_drawn_unit_and_ring_match_the_hand_count(tmp_path):
    cell = cap_array(WEIGHT_STAGE, w=3.0, l=3.0, body="gdstk")
    gds = tmp_path / "stage.gds"
    cell.write_gds(gds)
    lone = [well for well in wells(gds) if well.net == "B0"]
    assert len(lone) == 1
    assert lone[0].area_um2 == pytest.approx(5.48 * 5.19, abs=1e-6)
    assert lone[0].perimeter_um == pytest.approx(2 * (5.48 + 5.19), abs=1e-6)

    # 7 columns and 9 rows of slots, less the last NW.b1, plus 0.30 to the ring and its 0.30 taps
    assert cell.info["ring_width_um"] == pytest.approx(7 * 14.71 - 1.80 + 2 * (0.30 + 0.30), abs=1e-6)
    assert cell.info["ring_height_um"] == pytest.approx(9 * 6.99 - 1.80 + 2 * (0.30 + 0.30), abs=1e-6)


def test_pair_slot_at_3um_by_hand():
    # two wells of 5.48 um, NW.b1 between them holds the 0.78 um strip, NW.b1 to the next slot
    assert 0.24 + 0.30 + 0.24 < 1.80
    slot = study.pair_slot(3.0, 3.0)
    assert (slot.width, slot.height) == pytest.approx((2 * 5.48 + 1.80 + 1.80, 6.99))


@pytest.mark.parametrize("size", [0.99, 10.01, math.nan, "3", True])
def test_slot_refuses_a_size_out_of_range(size):
    with pytest.raises(ValueError):
        study.series_slot(size, 3.0)
    with pytest.raises(ValueError):
        study.pair_slot(3.0, size)


def test_slot_takes_both_ends():
    assert study.series_slot(1.0, 1.0).area < study.series_slot(10.0, 10.0).area


# ==============================================================================
# capacitance
# ==============================================================================
def test_series_and_pair_by_hand():
    assert study.series_ff(104.0, 104.0, 0.0) == pytest.approx(52.0)
    assert study.series_ff(104.0, 104.0, 8.0) == pytest.approx(104.0 * 104.0 / 216.0)
    assert study.pair_ff(104.0, 90.0) == pytest.approx(194.0)


@pytest.mark.parametrize("args", [(0.0, 104.0, 1.0), (104.0, 104.0, -0.01), (104.0, math.inf, 1.0),
                                  (104.0, "104", 1.0)])
def test_series_refuses_bad_capacitance(args):
    with pytest.raises(ValueError):
        study.series_ff(*args)


def test_node_a_scales_with_its_run():
    assert study.node_a_ff(3.0, 3.0, 0.52) == pytest.approx(0.52 + 0.92)
    assert study.node_a_ff(6.0, 6.0, 0.0) > study.node_a_ff(3.0, 3.0, 0.0)
    with pytest.raises(ValueError):
        study.node_a_ff(3.0, 3.0, -0.01)


def test_cmim_side_by_hand():
    # 1.5 fF/um2 over 5.835 um square plus 0.04 fF/um over its edge: 52.004 fF, the kit's AC value
    assert study.cmim_side(52.004) == pytest.approx(5.835, abs=1e-3)
    assert study.cmim_slot(52.004) == pytest.approx((5.835 + 0.60) ** 2, abs=1e-2)


@pytest.mark.slow
def test_cmim_formula_against_the_kit_model(tmp_path):
    from sauce.measure.ngspice import run_deck

    deck = tmp_path / "cmim.sp"
    deck.write_text("cmim: cap_cmim AC capacitance\n"
                    "XM top 0 cap_cmim w=5.835u l=5.835u\n"
                    "Vm top 0 dc 0.6 ac 1\n"
                    ".control\nac lin 1 1meg 1meg\n"
                    "let cmim_ff = -imag(vm#branch) * 1e15 / (2 * pi * 1e6)\nprint cmim_ff\n.endc\n.end\n")
    figures, _ = run_deck(deck, "tt", None, tmp_path / "run", ("cmim_ff",), cells_required=False)
    assert study.cmim_side(figures["cmim_ff"]) == pytest.approx(5.835, abs=2e-3)


def test_cmim_refuses_sizes_past_the_rules():
    # MIM.a: 1.14 um holds 1.5 x 1.2996 + 0.04 x 4.56 = 2.132 fF
    study.cmim_side(2.2)
    with pytest.raises(ValueError, match="MIM"):
        study.cmim_side(2.0)

    # MIM.g: 75 um square holds 8449.5 fF
    study.cmim_side(8400.0)
    with pytest.raises(ValueError, match="MIM"):
        study.cmim_side(8500.0)


# ==============================================================================
# device capacitance
# ==============================================================================
def test_deck_refuses_a_size_out_of_range():
    with pytest.raises(ValueError):
        study.capacitance_deck((3.0, 10.5))
    with pytest.raises(ValueError):
        study.capacitance_deck(("3u",))


def test_device_caps_refuses_repeated_sizes(tmp_path):
    with pytest.raises(ValueError, match="distinct"):
        study.device_caps((3.0, 3.0), out=tmp_path)


def test_device_caps_fails_on_an_unknown_corner(tmp_path):
    with pytest.raises(BenchError, match="corner"):
        study.device_caps((3.0,), corner="nokit", out=tmp_path)


@pytest.mark.parametrize("value", [0.0, -104.0])
def test_device_caps_fails_on_a_non_positive_figure(tmp_path, monkeypatch, value):
    from sauce.measure import ngspice

    def fake(deck, corner, seed, folder, names, cells_required=True):
        return {name: value if name == "c0_ff" else 0.52 for name in names}, 0.1

    monkeypatch.setattr(ngspice, "run_deck", fake)
    with pytest.raises(BenchError, match="not positive"):
        study.device_caps((3.0,), out=tmp_path)


def test_device_caps_fails_on_a_garbled_log(tmp_path, monkeypatch):
    from sauce.measure import ngspice
    from sauce.measure.figures import parse_figures

    def fake(deck, corner, seed, folder, names, cells_required=True):
        return parse_figures("c0_ff = 1.04e+02\nswitch_ff = nan\n", names), 0.1

    monkeypatch.setattr(ngspice, "run_deck", fake)
    with pytest.raises(BenchError):
        study.device_caps((3.0,), out=tmp_path)


@pytest.mark.slow
def test_device_caps_against_the_moscap_bench(tmp_path):
    caps, switch_ff = study.device_caps((3.0, 6.0), out=tmp_path)

    # cv_moscap c060_ff at tt (C(V) bench datasheet, section 5), and W L x 11.52 fF/um2
    assert caps[3.0] == pytest.approx(104.03, rel=1e-3)
    assert caps[6.0] == pytest.approx(36 * 11.52, rel=0.05)
    assert 0.3 < switch_ff < 1.0


# ==============================================================================
# the stage
# ==============================================================================
def flat(value: float = 0.0) -> dict[str, float]:
    return {net: value for net in NETS}


def test_stage_by_hand_without_parasitics():
    device = 104.0
    unit = device / 2
    result = study.stage(device, 0.0, flat(), excess=2.5)

    # every active unit on SUM: 15 input, 16 feedback and 3/8 of the idle trims
    beta = 16 / 31.375
    assert result.beta == pytest.approx(beta)
    load = 16 * unit * (1 - beta) + 15 * unit
    assert result.load_ff == pytest.approx(load)

    # 30 plate events of kT Cs and one feedback reset of kT 16 Cs, over (16 Cs)^2
    kt = ktc.kt(27.0)
    sampled = (30 + 16) * kt * unit * 1e-15 / (16 * unit * 1e-15) ** 2
    assert result.sampled_uv2 == pytest.approx(sampled * 1e12)
    assert result.opamp_uv2 == pytest.approx(2.5 * kt / (beta * load * 1e-15) * 1e12)
    assert result.noise_uv == pytest.approx(1e6 * math.sqrt(2 * (sampled + 2.5 * kt / (beta * load * 1e-15))))


def test_junctions_lower_beta_and_raise_the_load():
    bare = study.stage(104.0, 1.4, flat())
    wells_on = study.stage(104.0, 1.4, flat(10.0))
    assert wells_on.beta < bare.beta
    assert wells_on.load_ff > bare.load_ff


@pytest.mark.parametrize("junctions", [
    {net: 0.0 for net in NETS if net != "SUM"},
    {**flat(), "B2": math.nan},
    {**flat(), "CF": "12"},
    {**flat(), "T2": -1.0},
])
def test_stage_refuses_missing_or_garbled_junctions(junctions):
    with pytest.raises(ValueError):
        study.stage(104.0, 1.4, junctions)


@pytest.mark.parametrize("excess", [0.49, 10.01])
def test_stage_refuses_an_excess_factor_out_of_range(excess):
    study.stage(104.0, 1.4, flat(), excess=0.5)
    with pytest.raises(ValueError):
        study.stage(104.0, 1.4, flat(), excess=excess)


def test_stage_capacitors_widen_t0_only_below_the_floor():
    assert study.stage_capacitors(3.0) == WEIGHT_STAGE
    narrow = dict((entry[0], entry) for entry in study.stage_capacitors(2.0))
    assert narrow["T0"] == ("T0", 1, 0.175)
    assert narrow["T1"] == ("T1", 1, 0.25)


@pytest.mark.xfail(strict=True, reason="the tiler refuses T0 at W = 2 um: 1/8 of the unit is 0.25 um, "
                                       "below its 0.3 um floor, so the 2 um row draws T0 at 0.35 um")
def test_weight_stage_array_builds_at_2um():
    cap_array(WEIGHT_STAGE, w=2.0, l=2.0, body="gdstk")


# ==============================================================================
# op-amp model
# ==============================================================================
def test_linear_settling_takes_ln_1000_time_constants():
    taus, slewing = study.settle_taus(0.5)
    assert not slewing
    assert taus == pytest.approx(math.log(1000))


def test_slewing_adds_its_time_by_hand():
    # SR tau = 0.1 V of a 0.3 V step: 2 tau of slewing, then ln(0.1 / 0.3e-3) tau
    taus, slewing = study.settle_taus(0.1)
    assert slewing
    assert taus == pytest.approx(2 + math.log(0.1 / 0.3e-3))


@pytest.mark.parametrize("kwargs", [{"step_v": 1.21}, {"error": 0.51}, {"slew_tau_v": 0.0},
                                    {"slew_tau_v": math.nan}])
def test_settle_refuses_arguments_out_of_range(kwargs):
    arguments = {"slew_tau_v": 0.1, **kwargs}
    with pytest.raises(ValueError):
        study.settle_taus(**arguments)


@pytest.mark.parametrize("beta", [0.009, 1.01])
def test_opamp_refuses_beta_out_of_range(beta):
    with pytest.raises(ValueError):
        study.opamp(1650.0, beta)


@pytest.mark.parametrize("settle_ns", [0.99, 10001.0])
def test_opamp_refuses_a_settling_time_out_of_range(settle_ns):
    with pytest.raises(ValueError):
        study.opamp(1650.0, 0.4, settle_ns)


def test_opamp_settles_exactly_in_its_time():
    design = study.opamp(1650.0, 0.4, 190.0)
    assert design.settle_ns == pytest.approx(190.0, rel=1e-6)
    assert design.miller_ff == pytest.approx(0.55 * 1650.0)


def test_opamp_current_grows_with_the_load():
    assert study.opamp(3300.0, 0.4).stages_ua > 1.9 * study.opamp(1650.0, 0.4).stages_ua


def test_model_against_the_probe():
    # architecture section 3: 9.5 MHz, 89 ns, 109 uA in the two stages, 136 uA in all
    probe = study.probe_check()
    assert probe["loop_mhz"] == pytest.approx(9.5, rel=0.1)
    assert probe["settle_ns"] == pytest.approx(89.0, rel=0.3)
    assert 0.6 < probe["stages_ua"] / probe["probe_stages_ua"] < 1.0
    assert 0.6 < probe["total_ua"] / 136.0 < 1.0


# ==============================================================================
# choice
# ==============================================================================
def row(size, noise, current, area):
    return SimpleNamespace(size=size, stage=SimpleNamespace(noise_uv=noise), opamp=SimpleNamespace(stage_ua=current),
                           both_arrays_um2=area)


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_smallest_quiet_area(order):
    rows = [row(4.0, 170.0, 90.0, 18000.0), row(5.0, 140.0, 120.0, 23000.0)][::order]
    assert study.choose(rows).size == 4.0


@pytest.mark.parametrize("order", [1, -1])
def test_choice_never_breaks_the_budget(order):
    rows = [row(4.0, 170.0, 201.0, 18000.0), row(5.0, 140.0, 199.0, 23000.0)][::order]
    assert study.choose(rows).size == 5.0


@pytest.mark.parametrize("order", [1, -1])
def test_choice_keeps_a_spare_on_the_noise_limit(order):
    # 190 uV meets the limit but not 0.9 of it
    rows = [row(3.6, 190.0, 80.0, 17000.0), row(4.0, 176.0, 90.0, 18800.0)][::order]
    assert study.choose(rows).size == 4.0


@pytest.mark.parametrize("order", [1, -1])
def test_choice_falls_back_to_the_quietest(order):
    rows = [row(3.0, 230.0, 70.0, 14000.0), row(2.0, 320.0, 50.0, 10000.0)][::order]
    assert study.choose(rows).size == 3.0


@pytest.mark.parametrize("rows", [[], [row(8.0, 90.0, 240.0, 40000.0)], [row(3.0, math.nan, 70.0, 14000.0)],
                                  [row(3.0, 230.0, "70", 14000.0)]])
def test_choice_fails_without_a_valid_size(rows):
    with pytest.raises(ValueError):
        study.choose(rows)


# ==============================================================================
# whole study
# ==============================================================================
@pytest.mark.slow
def test_study_at_3um_against_the_array_datasheet(tmp_path):
    rows, caps, _ = study.study((3.0, 4.0), tmp_path)
    three = rows[0]

    # cap_array datasheet: 7149.6 um2, 210.3 um2 per unit, 219.22 fF of summing wells
    assert three.array.area == pytest.approx(7149.6, abs=0.1)
    assert three.array.per_unit == pytest.approx(210.3, abs=0.05)
    assert three.array.junctions["SUM"] == pytest.approx(219.22, abs=0.01)
    assert not three.array.stand_in

    # C(V) bench datasheet: series 51.91 fF with 0.5 fF on node A, pair 208.06 fF
    assert three.stage.unit_ff == pytest.approx(51.91, rel=0.01)
    assert 2 * caps[3.0] == pytest.approx(208.06, rel=1e-3)

    # architecture section 5: about 1.65 pF per output, beta near 0.4
    assert three.stage.load_ff == pytest.approx(1650.0, rel=0.05)
    assert 0.38 < three.stage.beta < 0.48
    assert study.choose(rows).size == 4.0
    assert Path(tmp_path / "cap_array_stage_3u.gds").is_file()
