# ==============================================================================
# tests/test_charge_linearity.py   harmonics of the transferred charge
# ==============================================================================
import math
import os
import subprocess
from pathlib import Path

import pytest

from sauce.measure import charge, cv
from sauce.measure.ngspice import run_deck

ROOT = Path(__file__).resolve().parent.parent
STEP = charge.STEP_V

# charge_linearity at tt, schematic, as ngspice prints it
LOG = """\
Circuit: charge_linearity: charge that moscap_series transfers against plate voltage
q055_m2_fc = -7.54169e+00
q055_m1_fc = -3.78935e+00
q055_p1_fc = 3.788984e+00
q055_p2_fc = 7.543372e+00
q060_m2_fc = -7.75985e+00
q060_m1_fc = -3.89090e+00
q060_p1_fc = 3.889821e+00
q060_p2_fc = 7.760973e+00
q075_m2_fc = -8.08778e+00
q075_m1_fc = -4.04851e+00
q075_p1_fc = 4.044717e+00
q075_p2_fc = 8.087670e+00
Note: Simulation executed from .control section
"""


def levels(a1, a2=0.0, a3=0.0, a4=0.0):
    def charge_at(volts):
        return a1 * volts + a2 * volts ** 2 + a3 * volts ** 3 + a4 * volts ** 4
    return tuple(charge_at(k * STEP) for k in (-2, -1, 1, 2))


# ==============================================================================
# arithmetic
# ==============================================================================
def test_coefficients_come_back_exactly():
    assert charge.coefficients(*levels(52.0, -3.0, 40.0, 7.0)) == pytest.approx((52.0, -3.0, 40.0, 7.0))


def test_cubic_gives_its_third_harmonic():
    # a3 A^3 / 4 against a1 A + 3/4 a3 A^3 at A = 0.15 V
    a1, a3 = 52.0, -60.0
    amplitude = 2 * STEP
    expected = 20 * math.log10(abs(a3) * amplitude ** 2 / 4 / (a1 + 0.75 * a3 * amplitude ** 2))
    gain, second, third = charge.harmonics(*levels(a1, a3=a3))
    assert gain == pytest.approx(a1)
    assert third == pytest.approx(expected, abs=1e-9)
    assert second == charge.FLOOR_DB


def test_linear_charge_reads_the_floor():
    _, second, third = charge.harmonics(*levels(52.0))
    assert second == third == charge.FLOOR_DB


@pytest.mark.parametrize("a2", [4.0, -4.0])
def test_second_harmonic_either_sign(a2):
    _, second, _ = charge.harmonics(*levels(52.0, a2=a2))
    assert second == pytest.approx(20 * math.log10(abs(a2) * 2 * STEP / 2 / 52.0))


def test_four_times_the_cubic_reads_12_db_higher():
    # the fundamental's own 3/4 a3 A^3 term moves it by under 0.1 dB
    small = charge.harmonics(*levels(52.0, a3=-10.0))[2]
    large = charge.harmonics(*levels(52.0, a3=-40.0))[2]
    assert large > small
    assert large - small == pytest.approx(20 * math.log10(4.0), abs=0.15)


def test_falling_charge_fails():
    with pytest.raises(ValueError, match="does not rise"):
        charge.harmonics(*levels(-52.0))


@pytest.mark.parametrize("bad", [math.nan, math.inf, "7.5", None, True])
def test_garbled_level_fails(bad):
    values = list(levels(52.0))
    values[2] = bad
    with pytest.raises(ValueError):
        charge.harmonics(*values)


@pytest.mark.parametrize("step", [0.0, -0.075, math.nan])
def test_step_out_of_range_fails(step):
    with pytest.raises(ValueError, match="step"):
        charge.coefficients(*levels(52.0), step=step)


def test_agrees_with_the_even_part_of_c():
    # C(v) = dQ/dv; its even part at v is 3 a3 v^2 / a1, and the third
    # harmonic at A = v is a3 v^2 / (4 a1), one twelfth of it
    a1, a3 = 52.0, -25.0
    volts = 2 * STEP
    caps = [a1 + 3 * a3 * v * v for v in (-volts, 0.0, volts)]
    _, even = cv.parts(*caps)
    _, _, third = charge.harmonics(*levels(a1, a3=a3))
    assert third == pytest.approx(20 * math.log10(abs(even) / 100 / 12), abs=0.15)


# ==============================================================================
# post script
# ==============================================================================
def post(log: Path | None, **env) -> subprocess.CompletedProcess:
    args = ["python3", "-m", "sauce.measure.charge"] + ([str(log)] if log else [])
    environment = dict(os.environ, PYTHONPATH=str(ROOT), **env)
    environment.pop("SIGNOFF_DIR", None) if "SIGNOFF_DIR" not in env else None
    return subprocess.run(args, cwd=ROOT, env=environment, capture_output=True, text=True)


def test_post_script_prints_every_figure(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    result = post(None, SIGNOFF_DIR=str(tmp_path))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == set(charge.FIGURES)
    assert float(printed["hd3060_db"]) == pytest.approx(-61.19, abs=0.01)
    assert float(printed["q060_ff"]) == pytest.approx(51.917, abs=0.001)


def test_post_script_without_log_fails(tmp_path):
    result = post(tmp_path / "run.log")
    assert result.returncode != 0
    assert "no bench log" in result.stderr


def test_post_script_with_a_level_missing_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG.replace("q060_p1_fc = 3.889821e+00\n", ""))
    result = post(log)
    assert result.returncode != 0
    assert "q060_p1_fc" in result.stderr


def test_post_script_with_a_garbled_level_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG.replace("q075_m1_fc = -4.04851e+00", "q075_m1_fc = -4.04851e+0x"))
    assert post(log).returncode != 0


# ==============================================================================
# against the C(V) bench
# ==============================================================================
@pytest.mark.slow
def test_third_harmonic_against_the_cv_bench(tmp_path):
    # the two benches meter the same unit two ways: a factor of 2 is 6 dB
    figures, _ = run_deck(ROOT / "benches" / "charge_linearity.sp", "tt", None, tmp_path / "charge", charge.RAW)
    parts = cv.parts_of(run_deck(ROOT / "benches" / "cv_series.sp", "tt", None, tmp_path / "cv", cv.RAW)[0])
    measured = charge.figures_of(figures)
    for vcm in charge.VCMS:
        expected = 20 * math.log10(abs(parts[f"even{vcm}_pct"]) / 100 / 12)
        assert measured[f"hd3{vcm}_db"] == pytest.approx(expected, abs=1.0)
