# ==============================================================================
# tests/test_switch_measure.py     switch post script: resistance, leakage, charge
# ==============================================================================
import math

import numpy
import pytest

from sauce.measure import switch
from sauce.measure.figures import BenchError, bench_log

VDD = 1.2
STEP = 0.01
BASE_OHM = 1000.0
END_NS = 70.0
NODE_V = 0.6


# ==============================================================================
# synthetic sweeps and transients
# ==============================================================================
def ron_sweep(peaks=None, base=BASE_OHM, low=0.0, high=VDD, step=STEP):
    """Volts and ohms of a flat on-resistance with single-point peaks."""
    peaks = {round(volt, 9): ohm for volt, ohm in (peaks or {}).items()}
    count = round((high - low) / step) + 1
    volts = [round(low + index * step, 9) for index in range(count)]
    return volts, [peaks.get(volt, base) for volt in volts]


def sampled(knots, grid_ns):
    times, values = zip(*knots)
    return numpy.interp(grid_ns, times, values)


def grid_of(*wave_knots):
    """Every knot plus a 0.1 ns grid, so each wave is sampled exactly."""
    points = [time for knots in wave_knots for time, _ in knots]
    points += list(numpy.arange(round(END_NS / 0.1) + 1) * 0.1)
    return numpy.unique(numpy.round(points, 6))


def en_knots():
    return [(0.0, VDD), (20.0, VDD), (20.2, 0.0), (40.0, 0.0), (40.2, VDD), (END_NS, VDD)]


def enb_knots(delay_ns):
    return [(0.0, 0.0), (20.0 + delay_ns, 0.0), (20.2 + delay_ns, VDD),
            (40.0 + delay_ns, VDD), (40.2 + delay_ns, 0.0), (END_NS, 0.0)]


def node_knots(step_mv):
    """B steps by step_mv as the switch opens and comes back once it closes."""
    held = NODE_V + step_mv / 1000
    return [(0.0, NODE_V), (20.0, NODE_V), (20.5, held), (40.0, held), (41.0, NODE_V), (END_NS, NODE_V)]


def current_knots(current_ua):
    """A pulse at the opening, left out of qon, and one of 1 ns area at the closing."""
    amps = current_ua * 1e-6
    return [(0.0, 0.0), (20.0, 0.0), (20.1, amps), (20.4, amps), (20.5, 0.0),
            (40.0, 0.0), (40.1, amps), (41.0, amps), (41.1, 0.0), (END_NS, 0.0)]


def gate_knots(peak_ua):
    """Gate current: a negative triangle as EN falls, left out, and one of known area as it rises."""
    amps = peak_ua * 1e-6
    return [(0.0, 0.0), (20.0, 0.0), (20.1, -amps), (20.2, 0.0),
            (40.0, 0.0), (40.1, amps), (40.2, 0.0), (END_NS, 0.0)]


# ==============================================================================
# synthetic run folder
# ==============================================================================
RON_PEAKS = {
    "default": {0.6: 5000.0, 0.0: 1500.0, VDD: 3000.0},
    "unit":    {0.4: 9000.0, 0.0: 6000.0, VDD: 12000.0},
    "x8":      {0.8: 400.0, 0.3: 600.0, 0.9: 700.0, 0.0: 200.0, VDD: 350.0},
}
RON_BASE = {"default": 2000.0, "unit": 8000.0, "x8": 250.0}
EXPECTED_RON = {
    "default": (5.0, 1.5, 3.0),
    "unit":    (9.0, 6.0, 12.0),
    "x8":      (0.4, 0.2, 0.35),
}

DELAYS_NS = {"default": 0.1, "unit": 0.25, "x8": 0.4}
STEPS_MV = {"default": -5.0, "unit": -3.0, "unit4": -2.0, "x8": 4.0, "x84": 1.5,
            "unitl": -6.0, "unith": 2.0, "x8l": -1.0, "x8h": 3.0}
# each triangle carries peak_ua * 0.1 fC, over vdd
GATES_UA = {"ien_x8": 60.0, "irst": 12.0}
EXPECTED_GATE_FF = {"cen_x8_ff": 5.0, "crst_ff": 1.0}

CURRENTS_UA = {"default": 10.0, "unit": 6.0, "unit4": 8.0, "x8": 30.0, "x84": 40.0,
               "unitl": 5.0, "unith": 7.0, "x8l": 25.0, "x8h": 35.0}

LOG = """\
leak_default_a = 1.500000e-12
leak_unit_a = -4.000000e-13
leak_x8_a = 2.000000e-12
leak_back_default_a = -2.500000e-12
leak_back_unit_a = 3.000000e-13
leak_back_x8_a = -6.000000e-12
"""
EXPECTED_LEAK = {"default": 2.5, "unit": 0.4, "x8": 6.0}


def write_table(path, columns, rows):
    lines = [" ".join(f"{name:<15}" for name in columns)]
    lines += [" ".join(f"{value: .12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def ron_rows():
    volts, _ = ron_sweep()
    columns = [volts, volts]
    for size in switch.SIZES:
        columns.append(ron_sweep(RON_PEAKS[size], base=RON_BASE[size])[1])
    return numpy.column_stack(columns)


def charge_rows():
    knots = {"v(en)": en_knots()}
    for name, peak in GATES_UA.items():
        knots[name] = gate_knots(peak)
    for size in switch.SIZES:
        knots[f"v({switch.INVERTERS[size]}.enb)"] = enb_knots(DELAYS_NS[size])
    for name in switch.CHARGES:
        knots[f"v({switch.CHARGES[name][0]})"] = node_knots(STEPS_MV[name])
    for name in switch.CHARGES:
        knots[f"ia_{name}"] = current_knots(CURRENTS_UA[name])
    grid = grid_of(*knots.values())
    columns = [grid * 1e-9] + [sampled(knots[name], grid) for name in switch.CHARGE_COLUMNS[1:]]
    return numpy.column_stack(columns)


def run_folder(folder, log=LOG):
    write_table(folder / "switch_ron.dat", switch.RON_COLUMNS, ron_rows())
    write_table(folder / "switch_charge.dat", switch.CHARGE_COLUMNS, charge_rows())
    (folder / "run.log").write_text(log)
    return folder


def figures(folder):
    return switch.figures_of(folder, bench_log(str(folder / "run.log")))


def expected_qoff(name):
    return switch.CHARGES[name][1] * STEPS_MV[name] / 1000


def expected_qon(name):
    # the pulse carries current_ua * 1 ns, and B comes back by -step_mv
    return CURRENTS_UA[name] * 1.0 + switch.CHARGES[name][1] * STEPS_MV[name] / 1000


# ==============================================================================
# worst resistance
# ==============================================================================
def test_flat_resistance_is_read_back():
    volts, ohms = ron_sweep()
    assert switch.worst_resistance(volts, ohms) == pytest.approx(BASE_OHM)


@pytest.mark.parametrize("volt, counted", [
    (0.39, False), (0.40, True), (0.41, True), (0.6, True),
    (0.79, True), (0.80, True), (0.81, False),
])
def test_peak_just_inside_and_just_outside_the_window(volt, counted):
    volts, ohms = ron_sweep({volt: 5000.0})
    expected = 5000.0 if counted else BASE_OHM
    assert switch.worst_resistance(volts, ohms) == pytest.approx(expected)


def test_low_edge_is_interpolated():
    volts = [0.0, 0.3, 0.5, 0.6, 0.7, 0.9, VDD]
    ohms = [1000.0, 4000.0, 1000.0, 1000.0, 1000.0, 1000.0, 1000.0]
    assert switch.worst_resistance(volts, ohms) == pytest.approx(2500.0)


def test_high_edge_is_interpolated():
    volts = [0.0, 0.3, 0.5, 0.6, 0.7, 0.9, VDD]
    ohms = [1000.0, 1000.0, 1000.0, 1000.0, 1000.0, 7000.0, 1000.0]
    assert switch.worst_resistance(volts, ohms) == pytest.approx(4000.0)


@pytest.mark.parametrize("first, second", [(3000.0, 4000.0), (4000.0, 3000.0)])
def test_greatest_of_two_peaks_in_both_orders(first, second):
    volts, ohms = ron_sweep({0.45: first, 0.75: second})
    assert switch.worst_resistance(volts, ohms) == pytest.approx(4000.0)


@pytest.mark.parametrize("volt", [0.6, 0.4, 0.0, VDD])
@pytest.mark.parametrize("ohm", [0.0, -1.0])
def test_non_positive_resistance_fails(volt, ohm):
    volts, ohms = ron_sweep({volt: ohm})
    with pytest.raises(ValueError, match="not positive"):
        switch.worst_resistance(volts, ohms)


@pytest.mark.parametrize("low, high", [(0.41, VDD), (0.0, 0.79), (0.5, 0.7)])
def test_window_outside_the_sweep_fails(low, high):
    volts, ohms = ron_sweep(low=low, high=high)
    with pytest.raises(ValueError, match="not inside the sweep"):
        switch.worst_resistance(volts, ohms)


def test_sweep_exactly_the_window_passes():
    volts, ohms = ron_sweep({0.8: 3000.0}, low=0.4, high=0.8)
    assert switch.worst_resistance(volts, ohms) == pytest.approx(3000.0)


def test_reversed_window_fails():
    volts, ohms = ron_sweep()
    with pytest.raises(ValueError, match="not inside the sweep"):
        switch.worst_resistance(volts, ohms, window=(0.8, 0.4))


@pytest.mark.parametrize("index", [10, 60])
def test_sweep_that_does_not_rise_fails(index):
    volts, ohms = ron_sweep()
    volts[index + 1] = volts[index]
    with pytest.raises(ValueError, match="does not rise"):
        switch.worst_resistance(volts, ohms)


def test_end_resistance():
    volts, ohms = ron_sweep(RON_PEAKS["unit"])
    assert switch.end_resistance(ohms, 0) == pytest.approx(6000.0)
    assert switch.end_resistance(ohms, -1) == pytest.approx(12000.0)


@pytest.mark.parametrize("ohm", [0.0, -5.0])
def test_non_positive_end_resistance_fails(ohm):
    with pytest.raises(ValueError, match="not positive"):
        switch.end_resistance([ohm, 1000.0], 0)


# ==============================================================================
# leakage
# ==============================================================================
@pytest.mark.parametrize("forward, back, expected", [
    (1e-12, 2e-12, 2.0),
    (2e-12, 1e-12, 2.0),
    (1e-12, -3e-12, 3.0),
    (-3e-12, 1e-12, 3.0),
    (-1e-12, -2e-12, 2.0),
    (4e-12, -1e-12, 4.0),
    (0.0, 0.0, 0.0),
])
def test_greater_leak_in_both_orders_and_signs(forward, back, expected):
    assert switch.worst_leak(forward, back) == pytest.approx(expected)


@pytest.mark.parametrize("forward, back", [(math.nan, 1e-12), (1e-12, math.inf), (-math.inf, 0.0)])
def test_leak_that_is_not_finite_fails(forward, back):
    with pytest.raises(ValueError, match="not finite"):
        switch.worst_leak(forward, back)


# ==============================================================================
# crossings, values and integrals
# ==============================================================================
TRIANGLE_S = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
TRIANGLE_V = [0.0, 1.0, 0.0, 1.0, 0.0]


@pytest.mark.parametrize("after, falling, expected", [
    (-1e-9, False, 0.5e-9),
    (-1e-9, True, 1.5e-9),
    (1e-9, False, 2.5e-9),
    (2e-9, True, 3.5e-9),
])
def test_first_crossing_after_a_time_in_each_sense(after, falling, expected):
    found = switch.crossing(TRIANGLE_S, TRIANGLE_V, 0.5, after, falling)
    assert found == pytest.approx(expected)


@pytest.mark.parametrize("level, after, falling", [(1.5, 0.0, False), (-0.5, 0.0, True), (0.5, 4e-9, False),
                                                   (0.5, 4e-9, True)])
def test_no_crossing_fails(level, after, falling):
    with pytest.raises(ValueError, match="no (rising|falling) crossing"):
        switch.crossing(TRIANGLE_S, TRIANGLE_V, level, after, falling)


def test_crossing_before_the_time_asked_is_not_returned():
    with pytest.raises(ValueError, match="no rising crossing"):
        switch.crossing([0.0, 1e-9, 2e-9], [0.0, 1.0, 0.0], 0.5, 0.6e-9, falling=False)


def test_value_at_interpolates():
    assert switch.value_at(TRIANGLE_S, TRIANGLE_V, 0.25e-9) == pytest.approx(0.25)


@pytest.mark.parametrize("time", [-1e-12, 4.001e-9])
def test_value_outside_the_transient_fails(time):
    with pytest.raises(ValueError, match="outside the transient"):
        switch.value_at(TRIANGLE_S, TRIANGLE_V, time)


@pytest.mark.parametrize("start, stop, expected", [
    (0.0, 2e-9, 1e-9),
    (0.5e-9, 1.5e-9, 0.75e-9),
    (0.0, 4e-9, 2e-9),
    (0.25e-9, 0.75e-9, 0.25e-9),
])
def test_integral_of_a_triangle(start, stop, expected):
    assert switch.integral(TRIANGLE_S, TRIANGLE_V, start, stop) == pytest.approx(expected)


@pytest.mark.parametrize("start, stop", [(-1e-12, 2e-9), (0.0, 4.001e-9), (2e-9, 2e-9), (3e-9, 1e-9)])
def test_integral_outside_the_transient_fails(start, stop):
    with pytest.raises(ValueError, match="not inside the transient"):
        switch.integral(TRIANGLE_S, TRIANGLE_V, start, stop)


# ==============================================================================
# injected charge
# ==============================================================================
@pytest.mark.parametrize("step_mv, capacitance, expected", [(-5.0, 52.0, -0.26), (4.0, 416.0, 1.664)])
def test_held_charge_of_a_capacitor_step(step_mv, capacitance, expected):
    knots = node_knots(step_mv)
    grid = grid_of(knots)
    assert switch.held_charge(grid * 1e-9, sampled(knots, grid), capacitance) == pytest.approx(expected)


@pytest.mark.parametrize("step_mv, current_ua, capacitance, expected", [
    (-5.0, 10.0, 52.0, 9.74),
    (4.0, 30.0, 416.0, 31.664),
    (0.0, 0.0, 92.0, 0.0),
])
def test_drawn_charge_of_a_current_pulse(step_mv, current_ua, capacitance, expected):
    node, current = node_knots(step_mv), current_knots(current_ua)
    grid = grid_of(node, current)
    times = grid * 1e-9
    drawn = switch.drawn_charge(times, sampled(node, grid), sampled(current, grid), capacitance)
    assert drawn == pytest.approx(expected, abs=1e-9)


def test_transient_too_short_for_the_charge_fails():
    knots = node_knots(-5.0)
    grid = grid_of(knots)
    short = grid <= 60.0
    with pytest.raises(ValueError, match="not inside the transient"):
        switch.drawn_charge(grid[short] * 1e-9, sampled(knots, grid)[short], numpy.zeros(short.sum()), 52.0)


# ==============================================================================
# bench figures
# ==============================================================================
def test_figures_of_a_complete_folder(tmp_path):
    found = figures(run_folder(tmp_path))
    assert set(found) == set(switch.FIGURES)
    for size in switch.SIZES:
        ron, ron0, ronvdd = EXPECTED_RON[size]
        assert found[f"ron_{size}_kohm"] == pytest.approx(ron)
        assert found[f"ron0_{size}_kohm"] == pytest.approx(ron0)
        assert found[f"ronvdd_{size}_kohm"] == pytest.approx(ronvdd)
        assert found[f"leak_{size}_pa"] == pytest.approx(EXPECTED_LEAK[size])
        assert found[f"toff_{size}_ps"] == pytest.approx(DELAYS_NS[size] * 1e3, abs=1e-6)
    for name in switch.CHARGES:
        assert found[f"qoff_{name}_fc"] == pytest.approx(expected_qoff(name), abs=1e-9)
        assert found[f"qon_{name}_fc"] == pytest.approx(expected_qon(name), abs=1e-9)
    for name, value in EXPECTED_GATE_FF.items():
        assert found[name] == pytest.approx(value, abs=1e-9)
    assert found["qoff_default_fc"] == pytest.approx(-0.26)
    assert found["qon_x84_fc"] == pytest.approx(40.0 + 736.0 * 1.5e-3)


def test_post_script_prints_every_figure(tmp_path, capsys):
    assert switch.main([str(run_folder(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines)
    assert len(lines) == len(switch.FIGURES)
    assert list(printed) == list(switch.FIGURES)
    assert float(printed["leak_x8_pa"]) == pytest.approx(6.0)
    assert float(printed["toff_unit_ps"]) == pytest.approx(250.0, abs=1e-6)


def test_post_script_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path)))
    assert switch.main([]) == 0
    assert "ron_unit_kohm = 9" in capsys.readouterr().out


# ==============================================================================
# bad folders
# ==============================================================================
def remove(name):
    return lambda folder: (folder / name).unlink()


def edit_line(name, number, edit):
    def change(folder):
        path = folder / name
        lines = path.read_text().splitlines()
        lines[number] = edit(lines[number])
        path.write_text("\n".join(lines) + "\n")
    return change


def replace_word(index, word):
    def edit(line):
        words = line.split()
        words[index] = word
        return " ".join(words)
    return edit


def drop_last_word(line):
    return " ".join(line.split()[:-1])


def edit_log(old, new):
    def change(folder):
        path = folder / "run.log"
        path.write_text(path.read_text().replace(old, new))
    return change


def hold_en_high(folder):
    path = folder / "switch_charge.dat"
    lines = path.read_text().splitlines()
    rows = [replace_word(1, f"{VDD: .12e}")(line) for line in lines[1:]]
    path.write_text("\n".join([lines[0]] + rows) + "\n")


BAD_FOLDERS = {
    "sweep table missing":        (remove("switch_ron.dat"), "sweep file missing"),
    "transient table missing":    (remove("switch_charge.dat"), "transient file missing"),
    "sweep header differs":       (edit_line("switch_ron.dat", 0, replace_word(1, "v(a)")), "has the header"),
    "transient header differs":   (edit_line("switch_charge.dat", 0, drop_last_word), "has the header"),
    "sweep value not numeric":    (edit_line("switch_ron.dat", 5, replace_word(2, "2.0e+03x")), "not numeric"),
    "transient value not numeric": (edit_line("switch_charge.dat", 9, replace_word(4, "0.6V")), "not numeric"),
    "sweep row short":            (edit_line("switch_ron.dat", 7, drop_last_word), "has 4 values"),
    "transient row short":        (edit_line("switch_charge.dat", 3, drop_last_word), f"has {len(switch.CHARGE_COLUMNS) - 1} values"),
    "sweep value not finite":     (edit_line("switch_ron.dat", 5, replace_word(3, "nan")), "not finite"),
    "log missing":                (remove("run.log"), "no bench log"),
    "leak missing":               (edit_log("leak_back_unit_a = 3.000000e-13\n", ""),
                                   "figure leak_back_unit_a missing"),
    "leak not a number":          (edit_log("leak_x8_a = 2.000000e-12", "leak_x8_a = 2p"), "not a number"),
    "ngspice error":              (edit_log("leak_x8_a", "Error: no such vector\nleak_x8_a"),
                                   "ngspice reported an error"),
    "zero resistance":            (edit_line("switch_ron.dat", 61, replace_word(3, "0")), "unit: on-resistance"),
    "en never falls":             (hold_en_high, "no falling crossing"),
    "time does not rise":         (edit_line("switch_charge.dat", 2, replace_word(0, "0")), "does not rise"),
}


@pytest.mark.parametrize("corrupt, message", BAD_FOLDERS.values(), ids=BAD_FOLDERS.keys())
def test_bad_folder_fails(tmp_path, capsys, corrupt, message):
    corrupt(run_folder(tmp_path))
    with pytest.raises((BenchError, ValueError), match=message):
        figures(tmp_path)
    assert switch.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_post_script_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert switch.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR unset" in captured.err


@pytest.mark.parametrize("name, columns", [("switch_ron.dat", switch.RON_COLUMNS),
                                           ("switch_charge.dat", switch.CHARGE_COLUMNS)])
def test_table_with_only_its_header_fails(tmp_path, capsys, name, columns):
    run_folder(tmp_path)
    write_table(tmp_path / name, columns, [])
    assert switch.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
