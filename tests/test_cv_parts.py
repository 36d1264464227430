# ==============================================================================
# tests/test_cv_parts.py           odd and even parts of C(V), post script
# ==============================================================================
import math
import os
import subprocess
from pathlib import Path

import pytest

from sauce.measure import cv
from sauce.measure.figures import BenchError, parse_figures

ROOT = Path(__file__).resolve().parent.parent

# cv_series at tt, schematic, as run_cv.py prints it
LOG = """\
Circuit: cv_series: incremental capacitance of moscap_series with node a floating
c055_low_ff = 4.984960e+01
c055_ff = 5.085329e+01
c055_high_ff = 4.988472e+01
c060_low_ff = 5.160352e+01
c060_ff = 5.217108e+01
c060_high_ff = 5.162288e+01
c075_low_ff = 5.406502e+01
c075_ff = 5.422209e+01
c075_high_ff = 5.406663e+01
a060_mv = -1.34790e+00
Note: Simulation executed from .control section
"""


# ==============================================================================
# arithmetic
# ==============================================================================
def test_even_curve_has_no_odd_part():
    odd, even = cv.parts(99.0, 100.0, 99.0)
    assert odd == pytest.approx(0.0, abs=1e-12)
    assert even == pytest.approx(-1.0)


def test_odd_curve_has_no_even_part():
    odd, even = cv.parts(99.0, 100.0, 101.0)
    assert odd == pytest.approx(1.0)
    assert even == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("low, high, odd", [(98.0, 101.0, 1.5), (101.0, 98.0, -1.5)])
def test_odd_part_follows_the_sense_in_both_orders(low, high, odd):
    result = cv.parts(low, 100.0, high)
    assert result[0] == pytest.approx(odd)
    assert result[1] == pytest.approx(-0.5)


def test_series_unit_at_tt():
    # C at -0.15, 0 and +0.15 V of the review's failing case: 51.604, 52.171, 51.623 fF
    odd, even = cv.parts(51.604, 52.171, 51.623)
    assert odd == pytest.approx(0.0182, abs=1e-4)
    assert even == pytest.approx(-1.0686, abs=1e-4)


@pytest.mark.parametrize("point", range(3))
@pytest.mark.parametrize("value", [None, math.nan, math.inf, -math.inf, "99", True, 0.0, -1.0])
def test_missing_or_garbled_point_fails(point, value):
    values = [99.0, 100.0, 101.0]
    values[point] = value
    with pytest.raises(ValueError, match=cv.POINTS[point]):
        cv.parts(*values)


def test_parts_of_every_vcm():
    figures = {name: 100.0 for name in cv.RAW}
    figures["c075_high_ff"] = 102.0
    result = cv.parts_of(figures)
    assert list(result) == list(cv.PARTS)
    assert result["odd075_pct"] == pytest.approx(1.0)
    assert result["even075_pct"] == pytest.approx(1.0)
    assert result["odd060_pct"] == result["even055_pct"] == 0.0


def test_parts_of_missing_figure_fails():
    figures = {name: 100.0 for name in cv.RAW if name != "c060_low_ff"}
    with pytest.raises(ValueError, match="c060_low_ff missing"):
        cv.parts_of(figures)


# ==============================================================================
# post script
# ==============================================================================
def test_post_prints_every_part(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    assert cv.main([str(log)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(cv.PARTS)
    printed = dict(line.split(" = ") for line in lines)
    assert float(printed["even060_pct"]) == pytest.approx(-1.0686, abs=1e-3)


def test_post_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    (tmp_path / "run.log").write_text(LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cv.main([]) == 0
    assert "odd055_pct = " in capsys.readouterr().out


@pytest.mark.parametrize("text, reason", [
    (None, "no bench log"),
    ("", "missing"),
    (LOG.replace("c060_high_ff = 5.162288e+01", "c060_high_ff = nan"), "c060_high_ff is not a number"),
    (LOG.replace("c060_high_ff = 5.162288e+01", "c060_high_ff = 5.16.2"), "c060_high_ff is not a number"),
    (LOG.replace("c055_ff = 5.085329e+01", "c055_ff = -5.085329e+01"), "not a positive"),
    ("Error: no such vector c060_ff\n" + LOG, "ngspice reported an error"),
])
def test_post_fails_on_a_bad_log(tmp_path, capsys, text, reason):
    log = tmp_path / "run.log"
    if text is not None:
        log.write_text(text)
    assert cv.main([str(log)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert reason in captured.err


def test_post_without_log_or_signoff_dir_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cv.main([]) == 1
    assert "SIGNOFF_DIR unset" in capsys.readouterr().err


def test_post_runs_as_signoff_starts_it(tmp_path):
    # signoff starts the post with the machine's python3 in the project's root
    log = tmp_path / "run.log"
    log.write_text(LOG)
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    result = subprocess.run(["python3", "-m", "sauce.measure.cv", str(log)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[3].startswith("even060_pct = -1.06")


def test_parse_error_is_a_bench_error():
    with pytest.raises(BenchError):
        cv.parts_of(parse_figures("", cv.RAW))
