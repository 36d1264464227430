# ==============================================================================
# tests/test_pelgrom.py            pair offset spread, hand against ngspice
# ==============================================================================
import math
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from sauce.design import pelgrom
from sauce.measure import offset
from sauce.measure.ngspice import run_deck

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "offset.sp"

SEEDS = range(1, 41)
WORKERS = 2                 # one ngspice thread each, two cores in all
AGREEMENT = 0.35            # a factor of 2 either way falls outside
NMOS, PMOS = pelgrom.TRANSISTORS


# ==============================================================================
# kit files
# ==============================================================================
def test_kit_coefficients():
    assert pelgrom.kit_mismatch(NMOS) == pelgrom.Mismatch(0.0039, 0.005, 4e-9, 2e-9)
    assert pelgrom.kit_mismatch(PMOS) == pelgrom.Mismatch(0.0022, 0.0033, 4e-9, 2e-9)


def kit_copies(tmp_path, parameters=None, models=None):
    """Copies of the kit's two mismatch files, each edited by a function of its text."""
    paths = []
    for source, edit in ((pelgrom.PARAMETERS, parameters), (pelgrom.DEVICE_MODELS, models)):
        text = source.read_text()
        path = tmp_path / source.name
        path.write_text(edit(text) if edit else text)
        paths.append(path)
    return paths


def test_unedited_copies_read_alike(tmp_path):
    assert pelgrom.kit_mismatch(NMOS, *kit_copies(tmp_path)) == pelgrom.kit_mismatch(NMOS)


@pytest.mark.parametrize("edit, reason", [
    (lambda text: text.replace("sg13g2_lv_nmos_delvto_mm  = 0.0039", "sg13g2_lv_nmos_delvto_mm  = 0.00x9"),
     "not a number"),
    (lambda text: text.replace("sg13g2_lv_nmos_delvto_mm  = 0.0039", "sg13g2_lv_nmos_delvto_mm  = -0.0039"),
     "not a positive number"),
    (lambda text: text.replace("sg13g2_lv_nmos_delvto_mm  = 0.0039", "sg13g2_lv_nmos_delvto_mm  = nan"),
     "not a positive number"),
    (lambda text: text.replace(".param sg13g2_lv_nmos_factuo_mm", "* sg13g2_lv_nmos_factuo_mm"),
     "set 0 times"),
    (lambda text: text + ".param sg13g2_lv_nmos_dw_mm = 5e-9\n", "set 2 times"),
])
def test_garbled_parameter_file_fails(tmp_path, edit, reason):
    with pytest.raises(ValueError, match=reason):
        pelgrom.kit_mismatch(NMOS, *kit_copies(tmp_path, parameters=edit))


@pytest.mark.parametrize("edit, reason", [
    # the draw no longer scaled by the instance's multiplier
    (lambda text: text.replace("sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)", "sg13g2_lv_nmos_delvto_mm/sqrt(l*w*1e12)", 1),
     "delvto in an unexpected form"),
    (lambda text: text.replace("agauss(1, sg13g2_lv_nmos_factuo_mm", "agauss(1, 2*sg13g2_lv_nmos_factuo_mm", 1),
     "factuo in an unexpected form"),
    (lambda text: text.replace("sg13g2_lv_nmos_dw_mm, (mm_ok != 1 ? 0 : 1))", "sg13g2_lv_nmos_dw_mm, (mm_ok != 1 ? 0 : 3))", 1),
     "dw in an unexpected form"),
    (lambda text: text.replace("+ factuo=", "+ factuo_off="), "draws no factuo"),
    (lambda text: text.replace(".subckt sg13_lv_nmos", ".subckt sg13_lv_nmos_old"), "no .subckt sg13_lv_nmos"),
])
def test_changed_model_form_fails(tmp_path, edit, reason):
    with pytest.raises(ValueError, match=reason):
        pelgrom.kit_mismatch(NMOS, *kit_copies(tmp_path, models=edit))


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        pelgrom.kit_mismatch(NMOS, tmp_path / "sg13g2_moslv_mismatch.lib", pelgrom.DEVICE_MODELS)


def test_unknown_device_fails():
    with pytest.raises(ValueError, match="device="):
        pelgrom.kit_mismatch("nokit_nmos")


# ==============================================================================
# hand calculation
# ==============================================================================
THRESHOLD_ONLY = pelgrom.Mismatch(0.004, 0.0, 0.0, 0.0)
BETA_ONLY = pelgrom.Mismatch(0.0, 0.01, 0.0, 0.0)


def test_threshold_term():
    # 4 mV um over 2 fingers of 2 um2 a side: 4 mV sqrt(2 / 4)
    spread = pelgrom.pair_offset(THRESHOLD_ONLY, 2.0, 1.0, 2, 20.0)
    assert spread.threshold_v == pytest.approx(0.004 * math.sqrt(0.5))
    assert spread.offset_v == pytest.approx(spread.threshold_v)


def test_four_times_the_area_halves_the_spread():
    small = pelgrom.pair_offset(THRESHOLD_ONLY, 2.0, 1.0, 2, 20.0).offset_v
    assert pelgrom.pair_offset(THRESHOLD_ONLY, 4.0, 2.0, 2, 20.0).offset_v == pytest.approx(small / 2)
    assert pelgrom.pair_offset(THRESHOLD_ONLY, 2.0, 1.0, 8, 20.0).offset_v == pytest.approx(small / 2)


def test_current_factor_term_goes_through_gm_over_id():
    spread = pelgrom.pair_offset(BETA_ONLY, 4.0, 1.0, 1, 10.0)
    assert spread.beta == pytest.approx(0.01 * math.sqrt(2 / 4))
    assert spread.offset_v == pytest.approx(spread.beta / 10.0)
    assert pelgrom.pair_offset(BETA_ONLY, 4.0, 1.0, 1, 20.0).offset_v == pytest.approx(spread.offset_v / 2)


def test_geometry_terms_do_not_shrink_with_area():
    geometry = pelgrom.Mismatch(0.0, 0.0, 4e-9, 2e-9)
    spread = pelgrom.pair_offset(geometry, 2.0, 1.0, 1, 10.0)
    assert spread.beta == pytest.approx(math.sqrt(2) * math.hypot(4e-9 / 2e-6, 2e-9 / 1e-6))


def test_pair_of_the_op_amp():
    # 2 fingers of 3 um by 1 um a side at gm/Id 15.5, its tt bias
    spread = pelgrom.pair_offset(pelgrom.kit_mismatch(NMOS), 3.0, 1.0, 2, 15.5)
    assert spread.threshold_v == pytest.approx(2.2517e-3, rel=1e-4)
    assert spread.offset_v == pytest.approx(2.2647e-3, rel=1e-4)


@pytest.mark.parametrize("name, arguments", [
    ("w", (0.495, 1.0, 2, 19.0)),
    ("w", (10.005, 1.0, 2, 19.0)),
    ("l", (3.0, 0.125, 2, 19.0)),
    ("l", (3.0, 10.005, 2, 19.0)),
    ("fingers", (3.0, 1.0, 0, 19.0)),
    ("fingers", (3.0, 1.0, 9, 19.0)),
    ("fingers", (3.0, 1.0, 2.0, 19.0)),
    ("gm_id", (3.0, 1.0, 2, 0.99)),
    ("gm_id", (3.0, 1.0, 2, 50.01)),
    ("gm_id", (3.0, 1.0, 2, float("nan"))),
    ("w", ("3", 1.0, 2, 19.0)),
    ("gm_id", (3.0, 1.0, 2, True)),
])
def test_argument_just_past_its_range_fails(name, arguments):
    with pytest.raises(ValueError, match=f"{name}="):
        pelgrom.pair_offset(THRESHOLD_ONLY, *arguments)


@pytest.mark.parametrize("arguments", [(0.5, 0.13, 1, 1.0), (10.0, 10.0, 8, 50.0)])
def test_arguments_at_their_limits_pass(arguments):
    assert pelgrom.pair_offset(THRESHOLD_ONLY, *arguments).offset_v > 0


# ==============================================================================
# against 40 mismatch samples of the offset bench
# ==============================================================================
@pytest.fixture(scope="module")
def samples(tmp_path_factory):
    """Offset bench figures at tt, nominal and at seeds 1 to 40, as signoff draws them."""
    folder = tmp_path_factory.mktemp("offset")

    def run(seed):
        where = folder / (f"seed_{seed}" if seed is not None else "nominal")
        run_deck(DECK, "tt", seed, where, [])
        return offset.figures_of(where)

    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(run, [None, *SEEDS]))
    return runs[0], runs[1:]


@pytest.mark.slow
@pytest.mark.parametrize("device, figure, gm_id", [(NMOS, "vos_mv", "gm_id"), (PMOS, "vos_p_mv", "gm_id_p")])
def test_sample_spread_meets_the_hand_value(samples, device, figure, gm_id):
    nominal, runs = samples
    hand_mv = 1e3 * pelgrom.pair_offset(pelgrom.kit_mismatch(device), 3.0, 1.0, 2, nominal[gm_id]).offset_v
    measured_mv = statistics.stdev(run[figure] for run in runs)
    assert measured_mv == pytest.approx(hand_mv, rel=AGREEMENT)


@pytest.mark.slow
def test_samples_differ_and_nominal_balances(samples):
    nominal, runs = samples
    assert nominal["vos_mv"] == pytest.approx(0.0, abs=1e-6)
    assert len({round(run["vos_mv"], 6) for run in runs}) == len(runs)
