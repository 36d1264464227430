# ==============================================================================
# tests/test_mirror_bench.py       mirror bench against the operating point
# ==============================================================================
from pathlib import Path

import pytest

from sauce.measure import mirror
from sauce.measure.figures import BenchError
from sauce.measure.ngspice import run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "mirror_ratio.sp"

# The sweep's dh/dI and the hand values agree within 1 % at tt. The cascode is
# compared with ro1 + ro2 + (gm2 + gmb2) ro1 ro2, because gm2 ro2 ro1 alone
# reads 17 to 21 % low with the body effect of a cascode whose bulk is on the
# rail. A doubled or halved output resistance falls outside either band.
PLAIN_BAND = (0.9, 1.1)
CASCODE_BAND = (0.85, 1.18)
SATURATION_MARGIN_V = 0.05

# operating point of each output device at its window's middle, and the
# bottom devices' drain-source voltage above vdss in the cascode forms
PROBE = """\
let gds_n       = @n.xn.xm1_1.nsg13_lv_nmos[gds]
let gds_p       = @n.xp.xm1_1.nsg13_lv_pmos[gds]
let gds1_ncasc  = @n.xncasc.xm1_1.nsg13_lv_nmos[gds]
let gm2_ncasc   = @n.xncasc.xc1_1.nsg13_lv_nmos[gm]
let gmb2_ncasc  = @n.xncasc.xc1_1.nsg13_lv_nmos[gmb]
let gds2_ncasc  = @n.xncasc.xc1_1.nsg13_lv_nmos[gds]
let gds1_pcasc  = @n.xpcasc.xm1_1.nsg13_lv_pmos[gds]
let gm2_pcasc   = @n.xpcasc.xc1_1.nsg13_lv_pmos[gm]
let gmb2_pcasc  = @n.xpcasc.xc1_1.nsg13_lv_pmos[gmb]
let gds2_pcasc  = @n.xpcasc.xc1_1.nsg13_lv_pmos[gds]
let gds_tail    = @n.xtail.xm1_1.nsg13_lv_nmos[gds] + @n.xtail.xm1_2.nsg13_lv_nmos[gds]
let gds1_load   = @n.xload.xm1_1.nsg13_lv_pmos[gds]
let gm2_load    = @n.xload.xc1_1.nsg13_lv_pmos[gm]
let gmb2_load   = @n.xload.xc1_1.nsg13_lv_pmos[gmb]
let gds2_load   = @n.xload.xc1_1.nsg13_lv_pmos[gds]
let out_ncasc_v = v(xncasc.n1) - @n.xncasc.xm1_1.nsg13_lv_nmos[vdss]
let ref_ncasc_v = v(xncasc.nr) - @n.xncasc.xmr_1.nsg13_lv_nmos[vdss]
let out_pcasc_v = v(vdd) - v(xpcasc.n1) - @n.xpcasc.xm1_1.nsg13_lv_pmos[vdss]
let ref_pcasc_v = v(vdd) - v(xpcasc.nr) - @n.xpcasc.xmr_1.nsg13_lv_pmos[vdss]
print gds_n gds_p gds1_ncasc gm2_ncasc gmb2_ncasc gds2_ncasc
print gds1_pcasc gm2_pcasc gmb2_pcasc gds2_pcasc
print gds_tail gds1_load gm2_load gmb2_load gds2_load
print out_ncasc_v ref_ncasc_v out_pcasc_v ref_pcasc_v
"""
OPERATING = ("gds_n", "gds_p", "gds1_ncasc", "gm2_ncasc", "gmb2_ncasc", "gds2_ncasc",
             "gds1_pcasc", "gm2_pcasc", "gmb2_pcasc", "gds2_pcasc",
             "gds_tail", "gds1_load", "gm2_load", "gmb2_load", "gds2_load")
MARGINS = ("out_ncasc_v", "ref_ncasc_v", "out_pcasc_v", "ref_pcasc_v")


def probed_bench(folder: Path, bench: Path = BENCH) -> Path:
    """The bench deck with the probe after its operating point."""
    text = bench.read_text()
    if "\nop\n" not in text:
        raise BenchError("the mirror bench has no operating point to probe")
    deck = folder / "mirror_probe.sp"
    deck.write_text(text.replace("\nop\n", "\nop\n" + PROBE, 1))
    return deck


def run_probed(corner: str, folder: Path) -> tuple[dict[str, float], Path]:
    folder.mkdir(parents=True, exist_ok=True)
    run = folder / "run"
    figures, _ = run_deck(probed_bench(folder), corner, None, run, OPERATING + MARGINS)
    return figures, run


def cascode_hand(gds1: float, gm2: float, gmb2: float, gds2: float) -> float:
    ro1, ro2 = 1 / gds1, 1 / gds2
    return ro1 + ro2 + (gm2 + gmb2) * ro1 * ro2


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return run_probed("tt", tmp_path_factory.mktemp("mirror_tt"))


def resistance_of(run: Path, form: str) -> float:
    name, window, _ = mirror.FORMS[form]
    return mirror.resistance_at(*mirror.read_sweep(run / name), window.middle)


# ==============================================================================
# hand checks at tt
# ==============================================================================
@pytest.mark.parametrize("form", ["n", "p", "tail"])
def test_plain_rout_against_one_over_gds(typical, form):
    figures, run = typical
    ratio = resistance_of(run, form) * figures[f"gds_{form}"]
    assert PLAIN_BAND[0] < ratio < PLAIN_BAND[1], f"rout x gds = {ratio:.3f}"


@pytest.mark.parametrize("form", ["ncasc", "pcasc", "load"])
def test_cascode_rout_against_gm_ro_ro(typical, form):
    figures, run = typical
    hand = cascode_hand(*(figures[f"{name}_{form}"] for name in ("gds1", "gm2", "gmb2", "gds2")))
    ratio = resistance_of(run, form) / hand
    assert CASCODE_BAND[0] < ratio < CASCODE_BAND[1], f"rout / hand = {ratio:.3f}"


def test_bands_catch_a_factor_of_two():
    for band in (PLAIN_BAND, CASCODE_BAND):
        assert not band[0] < 0.5 < band[1]
        assert not band[0] < 2.0 < band[1]


def test_figures_of_the_bench_run(typical):
    _, run = typical
    figures = mirror.figures_of(run, (run / "run.log").read_text())
    assert set(figures) == set(mirror.FIGURES)
    # the cascode must out-resist the plain mirror at its window's middle
    assert resistance_of(run, "ncasc") > 5 * resistance_of(run, "n")
    assert resistance_of(run, "pcasc") > 5 * resistance_of(run, "p")


# ==============================================================================
# cascode bias at every corner
# ==============================================================================
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_bottom_devices_stay_saturated(tmp_path, corner):
    figures, _ = run_probed(corner, tmp_path)
    short = {name: figures[name] for name in MARGINS if not figures[name] > SATURATION_MARGIN_V}
    assert not short, f"bottom devices within {SATURATION_MARGIN_V} V of vdss at {corner}: {short}"


def test_bench_without_operating_point_fails(tmp_path):
    deck = tmp_path / "no_op.sp"
    deck.write_text(BENCH.read_text().replace("\nop\n", "\n"))
    with pytest.raises(BenchError, match="no operating point"):
        probed_bench(tmp_path, deck)
