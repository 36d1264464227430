# ==============================================================================
# tests/test_cv_bench.py           C(V) bench runner, parser and cross-checks
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# loaded by path because benches/ is not a package
_spec = importlib.util.spec_from_file_location("run_cv", ROOT / "benches" / "run_cv.py")
run_cv = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run_cv)

GOOD = """\
Circuit: cv_moscap: incremental capacitance of moscap against VCM and signal
No. of Data Rows : 1
c055_ff = 1.013678e+02
c060_ff = 1.040310e+02
c075_ff = 1.081687e+02
dc055_pct = 2.654619e+01
dc060_pct = 1.650534e+01
dc075_pct = -5.311103e+00
Note: Simulation executed from .control section
"""


# ==============================================================================
# figure parser
# ==============================================================================
def test_parser_reads_every_figure():
    figures = run_cv.parse_figures(GOOD)
    assert figures["c060_ff"] == pytest.approx(104.0310)
    assert figures["dc075_pct"] == pytest.approx(-5.311103)
    assert list(figures) == list(run_cv.FIGURES)


def test_parser_ignores_other_names():
    text = GOOD + "leak = 4.2e-11\nc060_low = 90.9\n"
    assert run_cv.parse_figures(text)["c060_ff"] == pytest.approx(104.0310)


def test_parser_missing_figure_fails():
    text = GOOD.replace("c075_ff = 1.081687e+02\n", "")
    with pytest.raises(run_cv.BenchError, match="c075_ff missing"):
        run_cv.parse_figures(text)


def test_parser_empty_output_fails():
    with pytest.raises(run_cv.BenchError, match="missing"):
        run_cv.parse_figures("")


@pytest.mark.parametrize("value", ["1.04e+0x", "1.0.4", "nan", "-nan", "inf", "104fF", "="])
def test_parser_garbled_number_fails(value):
    text = GOOD.replace("c060_ff = 1.040310e+02", f"c060_ff = {value}")
    with pytest.raises(run_cv.BenchError, match="c060_ff"):
        run_cv.parse_figures(text)


def test_parser_value_without_name_fails():
    text = GOOD.replace("c060_ff = 1.040310e+02", "c060_ff =")
    with pytest.raises(run_cv.BenchError, match="c060_ff"):
        run_cv.parse_figures(text)


def test_parser_conflicting_values_fail():
    text = GOOD + "c060_ff = 5.2e+01\n"
    with pytest.raises(run_cv.BenchError, match="different values"):
        run_cv.parse_figures(text)


def test_parser_ngspice_error_fails():
    text = "Error: low.vbot055#branch: no such variable.\n" + GOOD
    with pytest.raises(run_cv.BenchError, match="ngspice reported an error"):
        run_cv.parse_figures(text)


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
    assert moscap["dc060_pct"] > 0
    assert parallel["dc055_pct"] > 0 > parallel["dc075_pct"]

