# ==============================================================================
# tests/test_stage_ideal.py        ideal-stage deck writer, record and runner
# ==============================================================================
import importlib.util
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from sauce.measure.figures import BenchError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))


def _load(name: str):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


stage_ideal = _load("stage_ideal")
runner = _load("run_stage_ideal")
Stage = stage_ideal.Stage

ROW_ESTIMATE_DB = 77.5


def _figures(output, drive, common):
    figures = {}
    for index in range(stage_ideal.SAMPLES):
        figures[f"out{index:02d}"] = output[index]
        figures[f"in{index:02d}"] = drive[index]
        figures[f"cm{index:02d}"] = common[index]
    return figures


def _tone(third: float = 0.0, gain: float = -0.9375):
    phase = 2 * math.pi * stage_ideal.CYCLES * np.arange(stage_ideal.SAMPLES) / stage_ideal.SAMPLES
    drive = 0.3 * np.sin(phase)
    output = gain * drive + third * np.sin(3 * phase)
    return _figures(list(output), list(drive), [0.6] * stage_ideal.SAMPLES)


# ==============================================================================
# arguments
# ==============================================================================
@pytest.mark.parametrize("arguments", [
    dict(form="nokit"),
    dict(code=0),
    dict(code=16),
    dict(code=True),
    dict(code=15.0),
    dict(vcm=0.5499),
    dict(vcm=0.7501),
    dict(vcm=float("nan")),
    dict(vpp=0.0),
    dict(vpp=0.8001),
    dict(vpp=float("nan")),
    dict(fault="open_top_plate"),
    dict(form="single", fault="bias_lost"),
    dict(reltol=1e-1),
    dict(max_step_ns=0.09),
    dict(unit_um=0.999),
    dict(unit_um=10.001),
    dict(unit_um=True),
    dict(unit_um="4"),
])
def test_arguments_past_their_range_fail(arguments):
    with pytest.raises(ValueError):
        Stage(**arguments)


@pytest.mark.parametrize("arguments", [
    dict(code=1), dict(code=15), dict(vcm=0.55), dict(vcm=0.75), dict(vpp=0.8), dict(form="parallel"),
    dict(fault="series_cancellation"), dict(fault="bias_lost"), dict(unit_um=1.0), dict(unit_um=10.0),
])
def test_arguments_at_their_ends_pass(arguments):
    assert "sg13_lv_pmos" in stage_ideal.deck(Stage(**arguments))


# ==============================================================================
# deck
# ==============================================================================
def _devices(text: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line.startswith("X")]


@pytest.mark.parametrize("code", [1, 2, 4, 8, 15])
def test_series_deck_draws_the_selected_units_and_16_feedback_units(code):
    text = stage_ideal.deck(Stage("series", code, 0.6))
    devices = _devices(text)
    assert len(devices) == 2 * 2 * (code + 16)
    assert all(words[5:] == ["sg13_lv_pmos", "w=3u", "l=3u", "ng=1"] for words in devices)
    assert all(words[1] == words[3] == words[4] for words in devices)
    resets = [line for line in text.splitlines() if line.startswith(("Bi", "Bf"))]
    assert len(resets) == 2 * (code + 16)
    assert all(line.split()[2] == "0" and line.endswith("v(p1e))))") for line in resets)
    assert " m=" not in text
    assert text.splitlines()[0].startswith("stage_ideal:")


def test_single_and_parallel_units_carry_vcm_floating_sources():
    single = stage_ideal.deck(Stage("single", 2, 0.65))
    parallel = stage_ideal.deck(Stage("parallel", 2, 0.65))
    assert len(_devices(single)) == 2 * (2 + 16)
    assert len(_devices(parallel)) == 2 * 2 * (2 + 16)
    for text, count in ((single, 2 * (2 + 16)), (parallel, 4 * (2 + 16))):
        bias = [line.split() for line in text.splitlines() if re.match(r"V[if][pn]\d\d", line)]
        assert len(bias) == count
        assert all(words[-2:] == ["dc", "0.650000"] for words in bias)


def test_series_cancellation_halves_the_output_side_of_p_feedback_only():
    devices = _devices(stage_ideal.deck(Stage(fault="series_cancellation")))
    halved = [words for words in devices if "w=1.5u" in words]
    assert len(halved) == 16
    assert all(words[0].startswith("Xfp") and words[0].endswith("x") and words[1] == "outp" for words in halved)


def test_bias_lost_moves_every_reset_source_to_vcm():
    text = stage_ideal.deck(Stage(fault="bias_lost"))
    resets = [line.split() for line in text.splitlines() if line.startswith(("Bi", "Bf"))]
    assert len(resets) == 2 * (15 + 16)
    assert all(words[2] == "vcm" for words in resets)


def test_chosen_unit_sizes_every_device_and_the_halved_fault():
    devices = _devices(stage_ideal.deck(Stage(fault="series_cancellation", unit_um=4.0)))
    assert len(devices) == 2 * 2 * (15 + 16)
    halved = [words for words in devices if "w=2u" in words]
    assert len(halved) == 16 and all(words[0].startswith("Xfp") for words in halved)
    assert all(words[7] == "l=4u" for words in devices)
    assert sum("w=4u" in words for words in devices) == len(devices) - 16
    linear = stage_ideal.deck(Stage("series", 1, 0.6, linear=True, unit_um=4.0))
    assert sum(line.startswith("C") and line.endswith(" 184.889f") for line in linear.splitlines()) == 2 * 2 * 17


def test_linear_deck_keeps_the_topology_without_devices():
    text = stage_ideal.deck(Stage("series", 4, 0.6, linear=True))
    assert not _devices(text)
    assert sum(line.startswith("C") and line.endswith(" 104f") for line in text.splitlines()) == 2 * 2 * (4 + 16)


def test_samples_end_phase_2_of_the_20_record_periods():
    times = stage_ideal.sample_times_ns()
    assert len(times) == 20
    assert times[0] == 3 * 1000 + stage_ideal.P2_FALL
    assert stage_ideal.P1E_FALL < stage_ideal.P1_FALL < stage_ideal.P2_RISE < stage_ideal.P2_FALL < 1000
    assert stage_ideal.input_hz() == pytest.approx(150e3)


# ==============================================================================
# record
# ==============================================================================
def test_record_reads_a_known_third_harmonic():
    # HD3 of 1e-4 of the 0.28125 V fundamental: 20 log10(0.28125 / 2.8125e-5) = 80 dB
    record = stage_ideal.read_record(_tone(third=2.8125e-5), Stage(), "tt")
    assert record.sthd_db == pytest.approx(80.0, abs=0.01)
    assert record.gain == pytest.approx(-0.9375, rel=1e-6)
    assert record.cm_error_v == pytest.approx(0.0)


@pytest.mark.parametrize("name, value", [("out07", float("nan")), ("in03", float("inf")), ("cm11", float("nan"))])
def test_record_with_a_sample_not_finite_fails(name, value):
    figures = _tone(third=1e-5)
    figures[name] = value
    with pytest.raises(BenchError):
        stage_ideal.read_record(figures, Stage(), "tt")


def test_record_with_a_sample_missing_fails():
    figures = _tone(third=1e-5)
    del figures["out19"]
    with pytest.raises(BenchError):
        stage_ideal.read_record(figures, Stage(), "tt")


def test_record_without_input_fails():
    figures = _figures([0.1] * 20, [0.0] * 20, [0.6] * 20)
    with pytest.raises(BenchError):
        stage_ideal.read_record(figures, Stage(), "tt")


def test_record_with_a_stuck_output_fails():
    figures = _figures([0.1] * 20, list(_tone()[f"in{index:02d}"] for index in range(20)), [0.6] * 20)
    with pytest.raises(BenchError):
        stage_ideal.read_record(figures, Stage(), "tt")


def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError):
        stage_ideal.read_log(tmp_path / "run.log", Stage(), "tt")


@pytest.mark.parametrize("garble", ["out05 = abc", "out05 = nan", "", "Error: no such vector as v(outp)"])
def test_garbled_log_fails(tmp_path, garble):
    lines = [f"{name} = {value!r}" for name, value in _tone(third=1e-5).items() if name != "out05"]
    log = tmp_path / "run.log"
    log.write_text("\n".join(lines + [garble]) + "\n")
    with pytest.raises(BenchError):
        stage_ideal.read_log(log, Stage(), "tt")


# ==============================================================================
# runner
# ==============================================================================
def _record(stage, gain):
    return stage_ideal.Record(stage, "tt", 80.0, gain, 0.6, 0.0, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_gain_error_is_the_largest_by_size_in_both_orders(order):
    small, large = Stage(code=8), Stage(code=4)
    records = {(small, "tt"): _record(small, -0.5 * 1.001), (large, "tt"): _record(large, -0.25 * 0.99)}
    records = dict(list(records.items())[::order])
    worst, job = runner.worst_gain_error(records)
    assert job == (large, "tt")
    assert worst == pytest.approx(-0.01)


def test_worst_gain_error_without_runs_fails():
    with pytest.raises(BenchError):
        runner.worst_gain_error({})


def test_records_round_trip(tmp_path):
    stage = Stage("parallel", 8, 0.7, 0.64)
    path = tmp_path / "records.json"
    runner.save_records({(stage, "ss_hot"): _record(stage, -0.5)}, path)
    loaded = runner.load_records(path)
    assert loaded[stage, "ss_hot"].gain == -0.5


@pytest.mark.parametrize("text", [
    "", "[]", "{not json", '[{"form": "series"}]',
    '[{"form": "series", "code": 15, "vcm": 0.6, "vpp": 0.6, "fault": null, "linear": false, "reltol": 1e-06,'
    ' "max_step_ns": 5, "corner": "tt", "sthd_db": NaN, "gain": -0.9, "out_vpp": 0.6, "cm_error_v": 0,'
    ' "cpu_s": 1}]',
    '[{"form": "series", "code": 15, "vcm": 0.6, "vpp": 0.6, "fault": null, "linear": false, "reltol": 1e-06,'
    ' "max_step_ns": 5, "corner": "nokit", "sthd_db": 70, "gain": -0.9, "out_vpp": 0.6, "cm_error_v": 0,'
    ' "cpu_s": 1}]',
])
def test_garbled_records_fail(tmp_path, text):
    path = tmp_path / "records.json"
    path.write_text(text)
    with pytest.raises(BenchError):
        runner.load_records(path)


def test_missing_records_fail(tmp_path):
    with pytest.raises(BenchError):
        runner.load_records(tmp_path / "records.json")


@pytest.mark.parametrize("jobs", ["0", "5"])
def test_runner_refuses_jobs_past_the_pool(jobs, capsys):
    assert runner.main(["-j", jobs, "--report", "/nonexistent/report.txt"]) == 1
    assert "jobs" in capsys.readouterr().err


def test_plan_covers_every_form_code_and_vcm_at_tt():
    sweep = runner.plan()["sweep"]
    assert len(sweep) == 3 * 5 * 5
    assert {stage.form for stage, _ in sweep} == set(stage_ideal.FORMS)


# ==============================================================================
# simulation
# ==============================================================================
@pytest.mark.slow
def test_ideal_opamp_inverts_and_holds_vcm(tmp_path):
    figures = stage_ideal.run_sign("tt", tmp_path)
    assert figures["sign_diff"] == pytest.approx(-1.0, rel=1e-6)
    assert figures["sign_cm"] == pytest.approx(0.6, abs=1e-9)
    assert "set num_threads=1" in (tmp_path / "sign_tt" / ".spiceinit").read_text()


@pytest.mark.slow
def test_linear_capacitors_read_far_above_every_mos_figure(tmp_path):
    record = stage_ideal.run(Stage("series", 1, 0.6, linear=True), "tt", tmp_path)
    assert record.sthd_db > 150
    assert record.gain == pytest.approx(-1 / 16, rel=1e-5)


@pytest.mark.slow
def test_series_code_15_against_the_architecture_estimate(tmp_path):
    # 77.5 dB at 0.64 Vpp, VCM 0.6 V; 3 dB catches a factor of 2 in distortion amplitude
    record = stage_ideal.run(Stage("series", 15, 0.6, 0.64), "tt", tmp_path)
    assert record.sthd_db == pytest.approx(ROW_ESTIMATE_DB, abs=3.0)
    assert record.gain == pytest.approx(-15 / 16, rel=1e-3)
    assert record.out_vpp == pytest.approx(0.6, rel=2e-3)
