# ==============================================================================
# tests/test_switch_bench.py       switch bench against a hand calculation
# ==============================================================================
from pathlib import Path

import numpy
import pytest

from sauce.measure import switch
from sauce.measure.figures import read_columns
from sauce.measure.ngspice import run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "switch.sp"

# The on-resistance of tgate_unit at A = VCM = 0.6 V, tt, against 1 / (gm_n +
# gm_p), each gm read from a copy of the device in saturation at the gate-source
# voltage the switch sees. In strong inversion a channel's conductance at Vds
# = 0 equals its saturation gm at the same overdrive. At 0.6 V both devices are
# near threshold (overdrives of about 0.1 V), where drain-induced barrier
# lowering raises the saturated copies' current, and the bench reads 1.29 times
# the hand value. A doubled or halved resistance falls outside the band.
BAND = (0.8, 1.6)
SIGNAL_V = 0.6

PROBE = """\
gm_probe: gm of the tgate_unit devices at A = 0.6 V, in saturation
Vdd vdd 0 {vdd}
Vs  s   0 0.6
Xn  vdd vdd s 0   sg13_lv_nmos w=1u l=0.13u ng=1
Xp  0   0   s vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xt  s   s   vdd vdd 0 tgate_unit
.control
op
let gm_n = @n.xn.nsg13_lv_nmos[gm]
let gm_p = @n.xp.nsg13_lv_pmos[gm]
print gm_n gm_p
.endc
.end
"""


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switch_tt")
    bench = folder / "bench"
    _, _ = run_deck(BENCH, "tt", None, bench, switch.LEAKS)
    figures = switch.figures_of(bench, (bench / "run.log").read_text())
    deck = folder / "gm_probe.sp"
    deck.write_text(PROBE)
    probe, _ = run_deck(deck, "tt", None, folder / "probe", ("gm_n", "gm_p"))
    return figures, probe, bench


def resistance_at(bench: Path, volts: float, size: str = "unit") -> float:
    table = numpy.array(read_columns(bench / "switch_ron.dat", switch.RON_COLUMNS))
    column = switch.RON_COLUMNS.index(f"r_{size}")
    return float(numpy.interp(volts, table[:, 1], table[:, column]))


# ==============================================================================
# hand check at tt
# ==============================================================================
def test_on_resistance_against_the_devices_gm(typical):
    _, probe, bench = typical
    hand = 1 / (probe["gm_n"] + probe["gm_p"])
    ratio = resistance_at(bench, SIGNAL_V) / hand
    assert BAND[0] < ratio < BAND[1], f"ron / hand = {ratio:.3f}"


def test_band_catches_a_factor_of_two():
    assert not BAND[0] < 0.5 < BAND[1]
    assert not BAND[0] < 2.0 < BAND[1]


# ==============================================================================
# the bench's own sense
# ==============================================================================
def test_every_figure_of_the_bench(typical):
    figures, _, _ = typical
    assert set(figures) == set(switch.FIGURES)


def test_worst_resistance_is_the_peak_of_the_window(typical):
    figures, _, bench = typical
    assert figures["ron_unit_kohm"] * 1e3 >= resistance_at(bench, SIGNAL_V)
    assert figures["ron_unit_kohm"] > figures["ron0_unit_kohm"]
    assert figures["ron_unit_kohm"] > figures["ronvdd_unit_kohm"]


def test_bit_switches_keep_one_time_constant(typical):
    # tgate_x8 is eight unit switches, so it has an eighth of the resistance
    # and about eight times the charge
    figures, _, _ = typical
    assert figures["ron_x8_kohm"] * 8 == pytest.approx(figures["ron_unit_kohm"], rel=0.1)
    assert figures["qoff_x8_fc"] / 8 == pytest.approx(figures["qoff_unit_fc"], rel=0.1)


def test_injected_charge_grows_with_the_signal(typical):
    # the pmos, twice the nmos, dominates, so B rises at opening and more so
    # at a higher level, where the nmos carries less of the channel
    figures, _, _ = typical
    assert 0 < figures["qoff_unitl_fc"] < figures["qoff_unit_fc"] < figures["qoff_unith_fc"]


def test_turn_off_follows_the_inverter_load(typical):
    figures, _, _ = typical
    assert 10 < figures["toff_unit_ps"] < figures["toff_x8_ps"] < 500
