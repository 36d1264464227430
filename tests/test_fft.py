# ==============================================================================
# tests/test_fft.py                coherent FFT and its post script
# ==============================================================================
import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sauce.measure import fft
from sauce.measure.fft import sthd

ROOT = Path(__file__).resolve().parent.parent

VCM = 0.6
AMPLITUDE = 0.3


def record(count, cycles, tones=(), phase=0.0, offset=0.0):
    """Sine of AMPLITUDE over cycles, plus (frequency in cycles, level in dBc) tones."""
    index = np.arange(count)
    wave = offset + AMPLITUDE * np.sin(2 * np.pi * cycles * index / count + phase)
    for frequency, dbc in tones:
        level = AMPLITUDE * 10 ** (dbc / 20)
        wave += level * np.sin(2 * np.pi * frequency * index / count + 0.7 * phase + 0.3)
    return wave


def log_text(values, prefix="v"):
    lines = ["Circuit: weight stage record", "Doing analysis at TEMP = 27.000000"]
    lines += [f"{prefix}{index:02d} = {value:.6e}" for index, value in enumerate(values)]
    lines.append("Note: Simulation executed from .control section")
    return "\n".join(lines) + "\n"


def direct_level(values, cycles):
    """Amplitude at a whole number of cycles by direct correlation."""
    count = len(values)
    real = sum(value * math.cos(2 * math.pi * cycles * index / count) for index, value in enumerate(values))
    imaginary = sum(value * math.sin(2 * math.pi * cycles * index / count) for index, value in enumerate(values))
    return 2 * math.hypot(real, imaginary) / count


# ==============================================================================
# bins
# ==============================================================================
def test_bins_of_the_stage_record():
    assert fft.harmonic_bins(20, 3) == {2: 6, 3: 9, 4: 8, 5: 5, 6: 2, 7: 1, 8: 4, 9: 7}


def test_bins_of_the_longer_record():
    assert list(fft.harmonic_bins(32, 3).values()) == [6, 9, 12, 15, 14, 11, 8, 5]


@pytest.mark.parametrize("count, cycles, common", [(20, 4, 4), (20, 5, 5), (21, 3, 3), (32, 6, 2)])
def test_common_factor_refused(count, cycles, common):
    with pytest.raises(ValueError, match=f"N = {count} samples and M = {cycles} cycles are not coprime "
                                         rf"\(common factor {common}\)"):
        fft.harmonic_bins(count, cycles)
    with pytest.raises(ValueError, match="not coprime"):
        sthd(record(count, cycles), cycles)


def test_harmonic_on_the_fundamental_refused():
    with pytest.raises(ValueError, match="N = 8, M = 3 put harmonics 7 and 9 on the fundamental's bin 3, "
                                         "harmonic 8 on the DC bin 0, harmonic 4 on the Nyquist bin 4, "
                                         "harmonics 2 and 6 on one bin 2, harmonics 3 and 5 on one bin 1"):
        sthd(record(8, 3), 3)


def test_harmonic_on_nyquist_refused():
    with pytest.raises(ValueError, match=r"N = 18, M = 5 put harmonic 9 on the Nyquist bin 9\. "):
        fft.harmonic_bins(18, 5)


def test_harmonic_on_dc_refused():
    # harmonic 10 of 10 samples takes DC, and harmonic 9 then always takes the fundamental's bin
    with pytest.raises(ValueError, match="harmonic 9 on the fundamental's bin 3, harmonic 10 on the DC bin 0"):
        fft.harmonic_bins(10, 3, highest=10)


def test_two_harmonics_on_one_bin_refused():
    with pytest.raises(ValueError, match=r"N = 17, M = 3 put harmonics 8 and 9 on one bin 7\. "):
        fft.harmonic_bins(17, 3)


@pytest.mark.parametrize("count, cycles", [(18, 5), (18, 7), (17, 3), (12, 5), (3, 1)])
def test_record_too_short_fails(count, cycles):
    with pytest.raises(ValueError, match="Harmonics 2 to 9 need N of at least 19"):
        sthd(record(count, cycles), cycles)


def test_shortest_record_for_harmonics_two_to_nine():
    result = sthd(record(19, 3, [(9, -60.0)]), 3)
    assert result.sthd_db == pytest.approx(60.0, abs=0.1)


@pytest.mark.parametrize("cycles", [0, -3, 10, 11])
def test_cycles_out_of_range_fail(cycles):
    with pytest.raises(ValueError, match=f"M = {cycles} cycles must be at least 1 and below N/2 = 10"):
        sthd(record(20, 3), cycles)


@pytest.mark.parametrize("cycles", [1, 9])
def test_cycles_at_the_ends_of_their_range(cycles):
    frequency = 3 * cycles
    assert sthd(record(20, cycles, [(frequency, -60.0)]), cycles).sthd_db == pytest.approx(60.0, abs=0.1)


def test_harmonic_ten_needs_21_samples():
    with pytest.raises(ValueError, match="harmonic 10 on the Nyquist bin 10. Harmonics 2 to 10 need N of at least 21"):
        sthd(record(20, 3), 3, highest=10)
    assert len(sthd(record(21, 4, [(12, -60.0)]), 4, highest=10).harmonics) == 9


@pytest.mark.parametrize("cycles", [3.0, "3", True, None])
def test_cycles_not_whole_fail(cycles):
    with pytest.raises(ValueError, match="M is not a whole number"):
        sthd(record(20, 3), cycles)


def test_highest_harmonic_out_of_range_fails():
    with pytest.raises(ValueError, match="highest harmonic 1 is below 2"):
        sthd(record(20, 3), 3, highest=1)
    assert [harmonic.order for harmonic in sthd(record(20, 3, [(6, -50.0)]), 3, highest=2).harmonics] == [2]


# ==============================================================================
# S/THD of known records
# ==============================================================================
@pytest.mark.parametrize("count, cycles", [(20, 3), (32, 3), (101, 7)])
@pytest.mark.parametrize("phase, offset", [(0.0, 0.0), (1.1, VCM)])
def test_third_harmonic_at_minus_60_dbc(count, cycles, phase, offset):
    result = sthd(record(count, cycles, [(3 * cycles, -60.0)], phase, offset), cycles)
    assert result.sthd_db == pytest.approx(60.0, abs=0.1)
    assert result.amplitude == pytest.approx(AMPLITUDE, rel=1e-9)
    assert result.fundamental_bin == cycles
    third = result.harmonics[1]
    assert (third.order, third.bin) == (3, fft.harmonic_bins(count, cycles)[3])
    assert third.dbc == pytest.approx(-60.0, abs=1e-6)
    assert all(harmonic.dbc < -200 for harmonic in result.harmonics if harmonic.order != 3)


def test_stage_record_as_a_list_of_floats():
    samples = [float(value) for value in record(20, 3, [(9, -60.0)], 0.4, VCM)]
    assert sthd(samples, 3).sthd_db == pytest.approx(60.0, abs=0.1)


@pytest.mark.parametrize("third, fifth", [(-60.0, -66.0), (-66.0, -60.0)])
def test_two_harmonics_add_in_power(third, fifth):
    result = sthd(record(20, 3, [(9, third), (15, fifth)], 0.5, VCM), 3)
    expected = -10 * math.log10(10 ** (third / 10) + 10 ** (fifth / 10))
    assert expected == pytest.approx(59.03, abs=0.01)
    assert result.sthd_db == pytest.approx(expected, abs=1e-6)
    levels = {harmonic.order: harmonic.dbc for harmonic in result.harmonics}
    assert levels[3] == pytest.approx(third, abs=1e-6)
    assert levels[5] == pytest.approx(fifth, abs=1e-6)


@pytest.mark.parametrize("order, frequency, place", [(4, 12, 8), (9, 27, 7), (6, 18, 2)])
def test_harmonic_at_its_own_frequency_folds_to_its_bin(order, frequency, place):
    result = sthd(record(20, 3, [(frequency, -54.0)], 0.2, VCM), 3)
    harmonic = result.harmonics[order - 2]
    assert (harmonic.order, harmonic.bin) == (order, place)
    assert harmonic.dbc == pytest.approx(-54.0, abs=1e-6)
    assert result.sthd_db == pytest.approx(54.0, abs=1e-6)


def test_tone_beside_a_harmonic_bin_not_counted():
    # in 40 samples over 3 cycles the third harmonic sits on bin 9 and bin 10 is free
    clean = sthd(record(40, 3, [(9, -60.0)]), 3)
    beside = sthd(record(40, 3, [(9, -60.0), (10, -40.0)]), 3)
    moved = sthd(record(40, 3, [(10, -60.0), (2 * 3, -80.0)]), 3)
    assert beside.sthd_db == pytest.approx(clean.sthd_db, abs=1e-6)
    assert moved.sthd_db == pytest.approx(80.0, abs=1e-6)


def test_nyquist_and_dc_not_counted():
    index = np.arange(20)
    samples = record(20, 3, [(9, -60.0)]) + VCM + 0.01 * np.cos(np.pi * index)
    assert sthd(samples, 3).sthd_db == pytest.approx(60.0, abs=1e-6)


def test_levels_against_direct_correlation():
    samples = record(20, 3, [(9, -60.0), (6, -72.0), (27, -66.0)], 0.9, VCM)
    result = sthd(samples, 3)
    fundamental = direct_level(samples, 3)
    assert result.amplitude == pytest.approx(fundamental, rel=1e-9)
    power = 0.0
    for harmonic in result.harmonics:
        level = direct_level(samples, harmonic.bin)
        power += level ** 2
        if harmonic.order in (2, 3, 9):
            assert harmonic.dbc == pytest.approx(20 * math.log10(level / fundamental), abs=1e-6)
        else:
            assert harmonic.dbc < -200 and level / fundamental < 1e-10
    assert result.sthd_db == pytest.approx(10 * math.log10(fundamental ** 2 / power), abs=1e-6)


# ==============================================================================
# garbled records
# ==============================================================================
@pytest.mark.parametrize("value, reason", [
    (math.nan, "sample 7 is not finite"),
    (math.inf, "sample 7 is not finite"),
    (-math.inf, "sample 7 is not finite"),
    ("0.6", "sample 7 is not a number"),
    (None, "sample 7 is not a number"),
    (True, "sample 7 is not a number"),
])
def test_garbled_sample_fails(value, reason):
    samples = list(record(20, 3, [(9, -60.0)]))
    samples[7] = value
    with pytest.raises(ValueError, match=reason):
        sthd(samples, 3)


@pytest.mark.parametrize("samples", ["0.6 0.7 0.8", None, 0.6, np.zeros((20, 2))])
def test_not_a_record_fails(samples):
    with pytest.raises(ValueError, match="not a"):
        sthd(samples, 3)


def test_empty_record_fails():
    with pytest.raises(ValueError, match="below N/2 = 0"):
        sthd([], 3)


@pytest.mark.parametrize("level", [0.0, VCM])
def test_record_without_signal_fails(level):
    with pytest.raises(ValueError, match="fundamental's bin 3 of N = 20, M = 3 holds no signal"):
        sthd([level] * 20, 3)


@pytest.mark.parametrize("scale, measured", [(1e-6, True), (4e-9, True), (1e-9, False), (1e-12, False)])
def test_small_signal_against_the_floor(scale, measured):
    # amplitude 0.3 V times scale against samples near VCM, floor 1e-9 of 0.6 V
    samples = VCM + record(20, 3, [(9, -60.0)]) * scale
    if measured:
        assert sthd(samples, 3).sthd_db == pytest.approx(60.0, abs=0.1)
    else:
        with pytest.raises(ValueError, match="holds no signal"):
            sthd(samples, 3)


def test_record_without_distortion_fails(monkeypatch):
    # a float record always leaves rounding in the harmonic bins, so the FFT is replaced
    spectrum = np.where(np.arange(11) == 3, 3.0, 0.0).astype(complex)
    monkeypatch.setattr(fft.np.fft, "rfft", lambda values: spectrum)
    with pytest.raises(ValueError, match="harmonics 2 to 9 are empty"):
        sthd(record(20, 3), 3)


# ==============================================================================
# post script
# ==============================================================================
STAGE = record(20, 3, [(9, -60.0), (15, -70.0)], 0.3, VCM)
STAGE_DB = -10 * math.log10(1e-6 + 1e-7)
ARGUMENTS = ["--prefix", "v", "--samples", "20", "--cycles", "3"]


def test_post_prints_sthd(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(log_text(STAGE))
    assert fft.main([str(log), *ARGUMENTS]) == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "v_sthd_db"
    assert float(value) == pytest.approx(STAGE_DB, abs=0.01)
    assert STAGE_DB == pytest.approx(59.586, abs=1e-3)


def test_post_reads_signoff_dir_and_names_the_figure(tmp_path, capsys, monkeypatch):
    (tmp_path / "run.log").write_text(log_text(STAGE, prefix="out"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert fft.main(["--prefix", "out", "--samples", "20", "--cycles", "3", "--figure", "sthd_db"]) == 0
    assert capsys.readouterr().out.startswith("sthd_db = 59.58")


def test_post_names_long_records_with_enough_digits():
    assert fft.sample_names("v", 20)[::19] == ["v00", "v19"]
    assert fft.sample_names("v", 101)[::100] == ["v000", "v100"]


def text_without(line_number):
    lines = log_text(STAGE).splitlines()
    return "\n".join(lines[:line_number] + lines[line_number + 1:]) + "\n"


def text_with(old, new):
    text = log_text(STAGE)
    assert old in text
    return text.replace(old, new, 1)


SAMPLE_07 = f"v07 = {STAGE[7]:.6e}"


@pytest.mark.parametrize("text, arguments, reason", [
    (None, ARGUMENTS, "no bench log"),
    ("", ARGUMENTS, "figure v00 missing"),
    (text_without(2 + 13), ARGUMENTS, "figure v13 missing"),
    (text_with(SAMPLE_07, "v07 = 6.0.1e-01"), ARGUMENTS, "figure v07 is not a number"),
    (text_with(SAMPLE_07, "v07 = nan"), ARGUMENTS, "figure v07 is not a number"),
    (text_with(SAMPLE_07, SAMPLE_07 + "\nv07 = 6.1e-01"), ARGUMENTS, "figure v07 printed with different values"),
    ("Error: no such vector v07\n" + log_text(STAGE), ARGUMENTS, "ngspice reported an error"),
    (log_text(STAGE), ["--prefix", "v", "--samples", "20", "--cycles", "4"], "not coprime"),
    (log_text(STAGE), ["--prefix", "v", "--samples", "18", "--cycles", "5"], "need N of at least 19"),
    (log_text(STAGE), ["--prefix", "v", "--samples", "0", "--cycles", "3"], "not a positive count"),
    (log_text(STAGE), ["--prefix", "v-", "--samples", "20", "--cycles", "3"], "'v-' is not a figure name"),
])
def test_post_fails_on_a_bad_log(tmp_path, capsys, text, arguments, reason):
    log = tmp_path / "run.log"
    if text is not None:
        log.write_text(text)
    assert fft.main([str(log), *arguments]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert reason in captured.err


def test_post_without_log_or_signoff_dir_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert fft.main(ARGUMENTS) == 1
    assert "SIGNOFF_DIR unset" in capsys.readouterr().err


def test_post_with_garbled_arguments_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        fft.main([str(tmp_path / "run.log"), "--prefix", "v", "--samples", "twenty", "--cycles", "3"])
    assert stop.value.code != 0
    assert "--samples" in capsys.readouterr().err


def test_post_runs_as_signoff_starts_it(tmp_path):
    # signoff starts the post with the machine's python3 in the project's root
    log = tmp_path / "run.log"
    log.write_text(log_text(STAGE))
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    command = ["python3", "-m", "sauce.measure.fft", str(log), *ARGUMENTS]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("v_sthd_db = 59.58")

    log.write_text(text_without(2 + 19))
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "figure v19 missing" in result.stderr
