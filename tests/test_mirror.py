# ==============================================================================
# tests/test_mirror.py             mirror post script: windows, limits, input
# ==============================================================================
import math

import pytest

from sauce.measure import mirror
from sauce.measure.figures import BenchError
from sauce.measure.mirror import Window

STEP = 0.005
R_SAT = 5e6
UNIT_A = 4.75e-6
WINDOW = Window(0.20, 0.30)


# ==============================================================================
# synthetic sweeps
# ==============================================================================
def sweep(resistance, top=0.35, step=STEP, middle_a=4.75e-6, middle=0.25):
    """h and I of an output whose dh/dI between two points is resistance(h)."""
    count = round(top / step) + 1
    heads = [round(index * step, 9) for index in range(count)]
    currents = [0.0]
    for left, right in zip(heads, heads[1:]):
        currents.append(currents[-1] + step / resistance((left + right) / 2))
    offset = middle_a - mirror.interpolate(heads, currents, middle)
    return heads, [current + offset for current in currents]


def saturated(h):
    """R_SAT down to 20 mV from the rail."""
    return R_SAT if h > 0.02 else R_SAT / 100


def knee(at, below=R_SAT / 50):
    return lambda h: R_SAT if h > at else below


def plateau(start, end, value, floor=0.02):
    """R_SAT, then value between end and start, then saturation lost below floor."""
    def resistance(h):
        if h < floor:
            return R_SAT / 100
        return value if end < h < start else R_SAT
    return resistance


def write_sweep(path, heads, currents):
    rows = [" v-sweep             iout               "]
    rows += [f" {head:.12e} {current:.12e} " for head, current in zip(heads, currents)]
    path.write_text("\n".join(rows) + "\n")


LOG = """\
unit_a = 4.75e-06
x24n_out1_a = 9.5e-06
x24n_out2_a = 1.9e-05
x24p_out1_a = 9.405e-06
x24p_out2_a = 1.9095e-05
"""


def run_folder(tmp_path, log=LOG):
    for form, (name, window, _) in mirror.FORMS.items():
        heads, currents = sweep(knee(0.1), top=window.high + 0.05, middle=window.middle)
        write_sweep(tmp_path / name, heads, currents)
    (tmp_path / "run.log").write_text(log)
    return tmp_path


# ==============================================================================
# ratio and output resistance
# ==============================================================================
def test_constant_resistance_is_read_back():
    heads, currents = sweep(saturated)
    figures = mirror.mirror_figures(heads, currents, WINDOW, UNIT_A)
    assert figures["rout_mohm"] == pytest.approx(5.0, rel=1e-9)
    assert figures["ratio_pct"] == pytest.approx(0.0, abs=1e-9)


def test_ratio_error_at_the_middle():
    heads, currents = sweep(saturated, middle_a=4.75e-6 * 1.01)
    assert mirror.mirror_figures(heads, currents, WINDOW, UNIT_A)["ratio_pct"] == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("units, expected", [(2, -1.0), (1, 98.0)])
def test_ratio_error_of_a_swept_output_counts_its_units(units, expected):
    heads, currents = sweep(saturated, middle_a=2 * 4.75e-6 * 0.99)
    figures = mirror.mirror_figures(heads, currents, WINDOW, UNIT_A, units)
    assert figures["ratio_pct"] == pytest.approx(expected, rel=1e-9)


def test_ratio_error_of_a_ratioed_output():
    assert mirror.ratio_error(4 * 4.75e-6 * 0.98, 4, UNIT_A) == pytest.approx(-2.0)


@pytest.mark.parametrize("current", [0.0, -1e-6, math.nan, math.inf, "9.5e-6", None])
def test_ratio_error_of_a_bad_current_fails(current):
    with pytest.raises(ValueError, match="not a positive number"):
        mirror.ratio_error(current, 2, UNIT_A)


@pytest.mark.parametrize("unit_a", [0.0, -4.75e-6, math.nan, "4.75u", None])
def test_bad_unit_current_fails(unit_a):
    heads, currents = sweep(saturated)
    with pytest.raises(ValueError, match="unit current"):
        mirror.mirror_figures(heads, currents, WINDOW, unit_a)
    with pytest.raises(ValueError, match="unit current"):
        mirror.ratio_error(9.5e-6, 2, unit_a)


def test_ratio_follows_the_printed_unit(tmp_path, capsys):
    assert mirror.main([str(run_folder(tmp_path, LOG.replace("unit_a = 4.75e-06", "unit_a = 9.5e-06")))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ratio_x24n_out1_pct"]) == pytest.approx(-50.0)
    assert float(printed["ratio_n_pct"]) == pytest.approx(-50.0)


def test_post_script_without_unit_current_fails(tmp_path, capsys):
    assert mirror.main([str(run_folder(tmp_path, LOG.replace("unit_a = 4.75e-06\n", "")))]) == 1
    assert "unit_a missing" in capsys.readouterr().err


def test_ratio_between_two_outputs():
    assert mirror.ratio_between(9.5e-6, 2, 19.19e-6, 4) == pytest.approx(1.0)
    assert mirror.ratio_between(19.19e-6, 4, 9.5e-6, 2) == pytest.approx(100 / 1.01 - 100)


@pytest.mark.parametrize("first, second", [(0.0, 1.9e-5), (9.5e-6, math.nan), (None, 1.9e-5)])
def test_ratio_between_bad_currents_fails(first, second):
    with pytest.raises(ValueError, match="not a positive number"):
        mirror.ratio_between(first, 2, second, 4)


def dip(low, high, value):
    return lambda h: value if low < h < high else saturated(h)


def test_dip_one_step_outside_the_window_is_not_counted():
    # the segment 0.190 to 0.195 touches the points 0.190 and 0.195 only
    heads, currents = sweep(dip(0.190, 0.195, R_SAT / 4))
    assert mirror.mirror_figures(heads, currents, WINDOW, UNIT_A)["rout_mohm"] == pytest.approx(5.0, rel=1e-9)


def test_dip_at_the_window_edge_is_counted():
    heads, currents = sweep(dip(0.195, 0.200, R_SAT / 4))
    # the point 0.200 sees half the segment: harmonic mean of R and R/4
    assert mirror.mirror_figures(heads, currents, WINDOW, UNIT_A)["rout_mohm"] == pytest.approx(2.0, rel=1e-9)


def test_dip_one_step_past_the_upper_edge_is_not_counted():
    heads, currents = sweep(dip(0.305, 0.310, R_SAT / 4))
    assert mirror.mirror_figures(heads, currents, WINDOW, UNIT_A)["rout_mohm"] == pytest.approx(5.0, rel=1e-9)


@pytest.mark.parametrize("first, second", [(R_SAT / 2, R_SAT / 3), (R_SAT / 3, R_SAT / 2)])
def test_least_resistance_in_both_orders(first, second):
    def resistance(h):
        if 0.21 < h < 0.22:
            return first
        if 0.28 < h < 0.29:
            return second
        return saturated(h)
    heads, currents = sweep(resistance)
    assert mirror.mirror_figures(heads, currents, WINDOW, UNIT_A)["rout_mohm"] == pytest.approx(5.0 / 3, rel=1e-9)


# ==============================================================================
# headroom
# ==============================================================================
def test_headroom_at_a_sharp_knee():
    heads, currents = sweep(knee(0.1))
    head = mirror.mirror_figures(heads, currents, WINDOW, UNIT_A)["head_v"]
    # the point 0.100 is the harmonic mean of R and R/50, R/25.5
    expected = 0.105 - STEP * math.log(10) / math.log(25.5)
    assert head == pytest.approx(expected, rel=1e-9)


def test_plateau_just_above_a_tenth_is_still_saturated():
    heads, currents = sweep(plateau(0.15, 0.08, R_SAT / 10 * 1.001))
    assert mirror.mirror_figures(heads, currents, WINDOW, UNIT_A)["head_v"] < 0.03


def test_plateau_just_below_a_tenth_has_left_saturation():
    heads, currents = sweep(plateau(0.15, 0.08, R_SAT / 10 * 0.999))
    head = mirror.mirror_figures(heads, currents, WINDOW, UNIT_A)["head_v"]
    assert 0.145 < head < 0.15


@pytest.mark.parametrize("upper, lower", [(R_SAT / 20, R_SAT / 40), (R_SAT / 40, R_SAT / 20)])
def test_headroom_takes_the_higher_crossing_in_both_orders(upper, lower):
    def resistance(h):
        if 0.14 < h < 0.16:
            return upper
        if 0.05 < h < 0.07:
            return lower
        return R_SAT
    heads, currents = sweep(resistance)
    assert 0.155 < mirror.mirror_figures(heads, currents, WINDOW, UNIT_A)["head_v"] < 0.165


def test_headroom_inside_the_window_is_reported():
    heads, currents = sweep(knee(0.22))
    head = mirror.mirror_figures(heads, currents, WINDOW, UNIT_A)["head_v"]
    assert 0.215 < head < 0.225


def test_sweep_that_never_leaves_saturation_fails():
    heads, currents = sweep(lambda h: R_SAT)
    with pytest.raises(ValueError, match="stays above a tenth"):
        mirror.mirror_figures(heads, currents, WINDOW, UNIT_A)


# ==============================================================================
# sweep coverage and bad sweeps
# ==============================================================================
def test_window_one_step_inside_the_last_inner_point_passes():
    heads, currents = sweep(knee(0.1), top=0.305)
    assert mirror.mirror_figures(heads, currents, WINDOW, UNIT_A)["rout_mohm"] == pytest.approx(5.0, rel=1e-9)


def test_window_reaching_the_last_point_fails():
    heads, currents = sweep(knee(0.1), top=0.300)
    with pytest.raises(ValueError, match="not inside the sweep"):
        mirror.mirror_figures(heads, currents, WINDOW, UNIT_A)


def test_window_below_the_rail_fails():
    heads, currents = sweep(knee(0.1))
    with pytest.raises(ValueError, match="below the rail"):
        mirror.mirror_figures(heads, currents, Window(-0.01, 0.30), UNIT_A)


def test_falling_current_fails():
    heads, currents = sweep(knee(0.1))
    currents[50] = currents[49] - 1e-9
    with pytest.raises(ValueError, match="does not rise with headroom"):
        mirror.mirror_figures(heads, currents, WINDOW, UNIT_A)


def test_sweep_out_of_order_fails():
    heads, currents = sweep(knee(0.1))
    heads[10], heads[11] = heads[11], heads[10]
    with pytest.raises(ValueError, match="does not rise at"):
        mirror.mirror_figures(heads, currents, WINDOW, UNIT_A)


def test_unequal_columns_fail():
    heads, currents = sweep(knee(0.1))
    with pytest.raises(ValueError, match="against"):
        mirror.mirror_figures(heads, currents[:-1], WINDOW, UNIT_A)


def test_two_point_sweep_fails():
    with pytest.raises(ValueError, match="no inner point"):
        mirror.slopes([0.0, 0.1], [0.0, 1e-6])


# ==============================================================================
# sweep files
# ==============================================================================
def test_sweep_file_is_read(tmp_path):
    heads, currents = sweep(knee(0.1))
    write_sweep(tmp_path / "mirror_n.dat", heads, currents)
    read_heads, read_currents = mirror.read_sweep(tmp_path / "mirror_n.dat")
    assert read_heads == pytest.approx(heads)
    assert read_currents == pytest.approx(currents)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(BenchError, match="sweep file missing"):
        mirror.read_sweep(tmp_path / "mirror_n.dat")


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    (" v-sweep iout\n", None),
    (" v-sweep i(voutn)\n 0 1e-6\n", "header"),
    (" v-sweep iout\n 0 1e-6 2\n", "expected 2 columns"),
    (" v-sweep iout\n 0\n", "expected 2 columns"),
    (" v-sweep iout\n 0 1e-6x\n", "not a number"),
    (" v-sweep iout\n 0 nan\n", "not finite"),
    (" v-sweep iout\n inf 1e-6\n", "not finite"),
])
def test_garbled_sweep_file_fails(tmp_path, text, message):
    path = tmp_path / "mirror_n.dat"
    path.write_text(text)
    if message is None:
        # a header alone reads as an empty sweep, which has no inner point
        heads, currents = mirror.read_sweep(path)
        with pytest.raises(ValueError, match="no inner point"):
            mirror.mirror_figures(heads, currents, WINDOW, UNIT_A)
    else:
        with pytest.raises(BenchError, match=message):
            mirror.read_sweep(path)


# ==============================================================================
# post script
# ==============================================================================
def test_post_script_prints_every_figure(tmp_path, capsys):
    assert mirror.main([str(run_folder(tmp_path))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == list(mirror.FIGURES)
    assert float(printed["ratio_x24n_out1_pct"]) == pytest.approx(0.0)
    assert float(printed["ratio_x24p_out1_pct"]) == pytest.approx(-1.0)
    assert float(printed["ratio_x24p_out2_pct"]) == pytest.approx(0.5)
    assert float(printed["ratio_x24n_pct"]) == pytest.approx(0.0)
    assert float(printed["ratio_x24p_pct"]) == pytest.approx(100 * 1.005 / 0.99 - 100)
    assert float(printed["rout_pcasc_mohm"]) == pytest.approx(5.0, rel=1e-9)


def test_post_script_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path)))
    assert mirror.main([]) == 0
    assert "head_ncasc_v = " in capsys.readouterr().out


def test_post_script_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert mirror.main([]) == 1
    assert "SIGNOFF_DIR unset" in capsys.readouterr().err


def test_post_script_without_log_fails(tmp_path, capsys):
    run_folder(tmp_path)
    (tmp_path / "run.log").unlink()
    assert mirror.main([str(tmp_path)]) == 1
    assert "no bench log" in capsys.readouterr().err


def test_post_script_with_a_sweep_missing_fails(tmp_path, capsys):
    run_folder(tmp_path)
    (tmp_path / "mirror_pcasc.dat").unlink()
    assert mirror.main([str(tmp_path)]) == 1
    assert "mirror_pcasc.dat" in capsys.readouterr().err


def test_post_script_with_a_ratioed_current_missing_fails(tmp_path, capsys):
    assert mirror.main([str(run_folder(tmp_path, LOG.replace("x24p_out2_a = 1.9095e-05\n", "")))]) == 1
    assert "x24p_out2_a missing" in capsys.readouterr().err


def test_post_script_with_an_ngspice_error_fails(tmp_path, capsys):
    assert mirror.main([str(run_folder(tmp_path, LOG + "Error: no such vector voutn\n"))]) == 1
    assert "ngspice reported an error" in capsys.readouterr().err


def test_post_script_names_the_file_of_a_bad_sweep(tmp_path, capsys):
    run_folder(tmp_path)
    heads, currents = sweep(lambda h: R_SAT, top=0.95, middle=0.6)
    write_sweep(tmp_path / "mirror_ncasc.dat", heads, currents)
    assert mirror.main([str(tmp_path)]) == 1
    assert "mirror_ncasc.dat: dh/dI stays above a tenth" in capsys.readouterr().err
