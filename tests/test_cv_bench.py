# ==============================================================================
# tests/test_cv_bench.py           C(V) bench runner, parser and cross-checks
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

from sauce.measure import cv
from sauce.measure.figures import parse_figures

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# loaded by path because benches/ is not a package
_spec = importlib.util.spec_from_file_location("run_cv", ROOT / "benches" / "run_cv.py")
run_cv = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run_cv)
BenchError = run_cv.BenchError

GOOD = """\
Circuit: cv_moscap: incremental capacitance of moscap against vcm and signal
No. of Data Rows : 1
c055_low_ff = 8.029464e+01
c055_ff = 1.013678e+02
c055_high_ff = 1.072039e+02
c060_low_ff = 9.099805e+01
c060_ff = 1.040310e+02
c060_high_ff = 1.081687e+02
c075_low_ff = 1.040310e+02
c075_ff = 1.081687e+02
c075_high_ff = 1.097760e+02
Note: Simulation executed from .control section
"""


# ==============================================================================
# figure parser
# ==============================================================================
def test_parser_reads_every_figure():
    figures = parse_figures(GOOD, cv.RAW)
    assert figures["c060_ff"] == pytest.approx(104.0310)
    assert figures["c075_high_ff"] == pytest.approx(109.7760)
    assert list(figures) == list(cv.RAW)


def test_parser_ignores_other_names():
    text = GOOD + "leak = 4.2e-11\nc060_at250 = 90.9\n"
    assert parse_figures(text, cv.RAW)["c060_ff"] == pytest.approx(104.0310)


def test_parser_missing_figure_fails():
    text = GOOD.replace("c075_ff = 1.081687e+02\n", "")
    with pytest.raises(BenchError, match="c075_ff missing"):
        parse_figures(text, cv.RAW)


def test_parser_empty_output_fails():
    with pytest.raises(BenchError, match="missing"):
        parse_figures("", cv.RAW)


@pytest.mark.parametrize("value", ["1.04e+0x", "1.0.4", "nan", "-nan", "inf", "104fF", "="])
def test_parser_garbled_number_fails(value):
    text = GOOD.replace("c060_ff = 1.040310e+02", f"c060_ff = {value}")
    with pytest.raises(BenchError, match="c060_ff"):
        parse_figures(text, cv.RAW)


def test_parser_value_without_name_fails():
    text = GOOD.replace("c060_ff = 1.040310e+02", "c060_ff =")
    with pytest.raises(BenchError, match="c060_ff"):
        parse_figures(text, cv.RAW)


def test_parser_conflicting_values_fail():
    text = GOOD + "c060_ff = 5.2e+01\n"
    with pytest.raises(BenchError, match="different values"):
        parse_figures(text, cv.RAW)


def test_parser_ngspice_error_fails():
    text = "Error: low.vbot055#branch: no such variable.\n" + GOOD
    with pytest.raises(BenchError, match="ngspice reported an error"):
        parse_figures(text, cv.RAW)


# ==============================================================================
# mismatch summary
# ==============================================================================
@pytest.mark.parametrize("values", [[101.0, 103.0, 102.0], [103.0, 101.0, 102.0]])
def test_summary_least_and_greatest_in_both_orders(values):
    spread = run_cv.summary(values)
    assert (spread["min"], spread["max"]) == (101.0, 103.0)
    assert spread["mean"] == pytest.approx(102.0)
    assert spread["sigma"] == pytest.approx(1.0)


def test_summary_of_one_sample_fails():
    with pytest.raises(run_cv.BenchError):
        run_cv.summary([104.0])


# ==============================================================================
# deck assembly
# ==============================================================================
def test_corners_come_from_the_limits_file():
    corners = run_cv.load_corners()
    assert {name: (c["process"], c["vdd"], c["temp"]) for name, c in corners.items()} == {
        "tt": ("tt", 1.2, 27),
        "ss_hot": ("ss", 1.08, 85),
        "ff_cold": ("ff", 1.32, -40),
    }


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(run_cv.BenchError, match="missing"):
        run_cv.load_corners(tmp_path / "primitives.limits.toml")


def test_limits_file_without_corners_fails(tmp_path):
    limits = tmp_path / "primitives.limits.toml"
    limits.write_text('kind = "analog"\nkit = "ihp-sg13g2"\n')
    with pytest.raises(run_cv.BenchError, match="corner"):
        run_cv.load_corners(limits)


def test_corner_header():
    corner = run_cv.load_corners()["ss_hot"]
    deck, cells = run_cv.assemble(ROOT / "benches" / "cv_parallel.sp", corner, None)
    lines = deck.splitlines()
    assert lines[0].startswith("cv_parallel:")
    assert any(line.endswith("cornerMOSlv.lib mos_ss") for line in lines)
    assert ".temp 85" in lines and ".param vdd=1.08" in lines and ".option seed=1" in lines
    assert not any("mismatch" in line for line in lines)
    assert ".subckt moscap_parallel" in cells


def test_mismatch_header_carries_the_seed():
    corner = run_cv.load_corners()["tt"]
    deck, _ = run_cv.assemble(ROOT / "benches" / "cv_moscap.sp", corner, 17)
    lines = deck.splitlines()
    assert any(line.endswith("cornerMOSlv.lib mos_tt_mismatch") for line in lines)
    assert ".option seed=17" in lines


def test_unknown_cell_fails():
    with pytest.raises(run_cv.BenchError, match="no netlist"):
        run_cv.cells_of("Xdut060 0 bot060 0 moscap_triple\n")


def test_deck_without_cell_fails():
    with pytest.raises(run_cv.BenchError, match="no cell"):
        run_cv.cells_of("Vbot060 bot060 0 dc 0.6\n")


def test_missing_deck_fails(tmp_path):
    corner = run_cv.load_corners()["tt"]
    with pytest.raises(run_cv.BenchError, match="missing"):
        run_cv.assemble(tmp_path / "cv_none.sp", corner, None)


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(run_cv.BenchError, match="unknown bench"):
        run_cv.run("cv_triple", "tt", out=tmp_path)


def test_command_line_error_exits_non_zero(capsys):
    assert run_cv.main(["cv_triple", "--corner", "tt"]) == 1
    assert "unknown bench" in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(run_cv.BenchError, match="unknown corner"):
        run_cv.run("cv_moscap", "ss_cold", out=tmp_path)


# ==============================================================================
# simulation
# ==============================================================================
@pytest.mark.slow
def test_ngspice_error_voids_the_run(tmp_path):
    deck = tmp_path / "cv_broken.sp"
    deck.write_text(
        "cv_broken\nXdut060 0 bot060 0 moscap\nVbot060 bot060 0 dc 0.6 ac 1\n"
        ".control\nac lin 1 1meg 1meg\nlet c060_ff = -imag(vnone#branch)\nprint c060_ff\n.endc\n.end\n"
    )
    with pytest.raises(run_cv.BenchError, match="error|missing"):
        run_cv.run_deck(deck, "tt", None, tmp_path / "run", names=("c060_ff",))


@pytest.fixture(scope="module")
def tt_runs(tmp_path_factory):
    out = tmp_path_factory.mktemp("cv")
    return {bench: run_cv.run(bench, "tt", out=out) for bench in run_cv.BENCHES}


@pytest.mark.slow
def test_moscap_ac_agrees_with_charge(tt_runs, tmp_path):
    charge, _ = run_cv.run_deck(
        CASES / "cv_moscap_charge.sp", "tt", None, tmp_path / "run", names=("c060_ff",)
    )
    assert tt_runs["cv_moscap"].figures["c060_ff"] == pytest.approx(charge["c060_ff"], rel=0.005)


@pytest.mark.slow
def test_series_charge_agrees_with_ac(tt_runs, tmp_path):
    admittance, _ = run_cv.run_deck(
        CASES / "cv_series_ac.sp", "tt", None, tmp_path / "run", names=("c060_ff",)
    )
    assert tt_runs["cv_series"].figures["c060_ff"] == pytest.approx(admittance["c060_ff"], rel=0.01)


@pytest.mark.slow
def test_series_is_half_and_parallel_twice_the_moscap(tt_runs):
    # at tt, vdd - 0.6 V = 0.6 V, so both parallel devices sit at the moscap's bias
    single = tt_runs["cv_moscap"].figures["c060_ff"]
    assert tt_runs["cv_series"].figures["c060_ff"] == pytest.approx(single / 2, rel=0.01)
    assert tt_runs["cv_parallel"].figures["c060_ff"] == pytest.approx(2 * single, rel=0.005)


@pytest.mark.slow
def test_bias_sense(tt_runs):
    # gate below well: C rises with the well voltage, and the parallel pair's C2 falls
    moscap = tt_runs["cv_moscap"].figures
    parallel = tt_runs["cv_parallel"].figures
    assert moscap["c055_ff"] < moscap["c060_ff"] < moscap["c075_ff"]
    assert moscap["odd060_pct"] > 0
    assert parallel["odd055_pct"] > 0 > parallel["odd075_pct"]


@pytest.mark.slow
def test_curvature_is_read(tt_runs):
    # the knee lies below the operating point, so C falls at both ends of the signal
    for bench in run_cv.BENCHES:
        figures = tt_runs[bench].figures
        assert figures["even060_pct"] < -0.5, bench
        assert figures["even060_pct"] == pytest.approx(
            100 * ((figures["c060_low_ff"] + figures["c060_high_ff"]) / 2 - figures["c060_ff"]) / figures["c060_ff"])


@pytest.mark.slow
def test_series_reset_leaves_node_a_just_below_vss(tt_runs):
    # the switch's turn-off charge over about 104 fF of node A: a few mV at most, never above VSS
    series = tt_runs["cv_series"].figures
    for name in run_cv.NODE_A:
        assert -5.0 < series[name] < 0.0, name



# ==============================================================================
# fine sweep for the prediction
# ==============================================================================
def test_sweep_deck_holds_one_moscap_per_level():
    volts = run_cv.sweep_volts()
    assert (volts[0], volts[1], volts[-1], len(volts)) == (0.0, 0.005, 1.2, 241)
    deck = run_cv.sweep_deck([0.4, 0.6]).splitlines()
    assert deck[0].startswith("cv_sweep:")
    assert "Xdut001 0 bot001 0 moscap" in deck and "Vbot001 bot001 0 dc 0.600000 ac 1" in deck
    assert run_cv.cells_of("\n".join(deck[1:])) == ["moscap"]


def test_prediction_at_an_unknown_corner_fails(tmp_path):
    with pytest.raises(run_cv.BenchError, match="unknown corner"):
        run_cv.predict("ss_cold", out=tmp_path)
