# ==============================================================================
# tests/test_clock_measure.py      clock post script: gaps, skew, current
# ==============================================================================
import numpy
import pytest

from sauce.measure import clock
from sauce.measure.figures import BenchError

VDD = 1.2
RAMP_NS = 0.1
BASE_UA = 50.0

# offsets from CLK's rise (rise) or fall (fall) in ns, and fall ramps
PLACEMENT = {
    "p2_fall": 0.2, "p1e_rise": 0.4, "p1_rise": 0.5,
    "p1e_fall": 0.2, "p1_fall": 0.4, "p2_rise": 0.7,
    "p1_ramp": 0.25, "p1e_ramp": 0.3,
}

# complement offsets in ps at the phase's rising and falling edge
SKEWS = {"p1b": (20.0, -30.0), "p1eb": (-10.0, 40.0), "p2b": (60.0, -15.0)}


# ==============================================================================
# synthetic waves
# ==============================================================================
def toggle(first_high, edges, end_ns):
    """Knots of a trapezoid wave that toggles at each (centre, ramp) in ns."""
    level = VDD if first_high else 0.0
    knots = [(0.0, level)]
    for centre, ramp in sorted(edges):
        knots += [(centre - ramp / 2, level), (centre + ramp / 2, VDD - level)]
        level = VDD - level
    return knots + [(end_ns, level)]


def triangles(base_ua, pulses, end_ns):
    """Knots of a current at base_ua with (centre, width, peak_ua) triangles."""
    knots = [(0.0, base_ua)]
    for centre, width, peak in sorted(pulses):
        knots += [(centre - width / 2, base_ua), (centre, base_ua + peak), (centre + width / 2, base_ua)]
    return [(time, value * 1e-6) for time, value in knots + [(end_ns, base_ua)]]


def clock_rows(period_ns=10.0, skews=None, **changes):
    """Rows of clock_timing.dat over 3.25 periods, CLK rising at a quarter period."""
    placed = {**PLACEMENT, **changes}
    skews = SKEWS if skews is None else skews
    end = 3.25 * period_ns
    rises = [(index + 0.25) * period_ns for index in range(3)]
    falls = [rise + period_ns / 2 for rise in rises]

    phases = {
        "clk":  (False, [(time, RAMP_NS) for time in rises + falls]),
        "p1":   (False, [(rise + placed["p1_rise"], RAMP_NS) for rise in rises]
                        + [(fall + placed["p1_fall"], placed["p1_ramp"]) for fall in falls]),
        "p1e":  (False, [(rise + placed["p1e_rise"], RAMP_NS) for rise in rises]
                        + [(fall + placed["p1e_fall"], placed["p1e_ramp"]) for fall in falls]),
        "p2":   (True, [(rise + placed["p2_fall"], RAMP_NS) for rise in rises]
                       + [(fall + placed["p2_rise"], RAMP_NS) for fall in falls]),
    }
    knots = {name: toggle(first, edges, end) for name, (first, edges) in phases.items()}

    # complements invert their phase with their own edge offsets
    for complement, phase in clock.COMPLEMENTS.items():
        first, edges = phases[phase]
        at_rise, at_fall = skews[complement]
        shifted = []
        for index, (centre, _) in enumerate(sorted(edges)):
            phase_rises = (index % 2 == 0) != first
            shifted.append((centre + (at_rise if phase_rises else at_fall) * 1e-3, RAMP_NS))
        knots[complement] = toggle(not first, shifted, end)

    # two edge pulses a period, and one larger in the settling period
    pulses = [(rise + 1.0, 0.2, 1000.0) for rise in rises] + [(fall + 1.0, 0.2, 1000.0) for fall in falls]
    pulses.append((rises[0] + 2.0, 0.2, 5000.0))
    knots["idd"] = triangles(BASE_UA, pulses, end)

    points = [time for wave in knots.values() for time, _ in wave]
    points += list(numpy.linspace(0.0, end, 326))
    grid = numpy.unique(numpy.round(points, 6))
    columns = [grid * 1e-9]
    for name in clock.COLUMNS[1:]:
        times, values = zip(*knots[name[2:-1] if name.startswith("v(") else name])
        columns.append(numpy.interp(grid, times, values))
    return numpy.column_stack(columns)


def write_waves(path, rows, columns=clock.COLUMNS):
    lines = [" ".join(f"{name:<15}" for name in columns)]
    lines += [" ".join(f"{value: .12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def timing_of(tmp_path, rows):
    return clock.timing(clock.read_waves(write_waves(tmp_path / "clock_timing.dat", rows)))


def hold(rows, name, after_ns, level):
    """The named column held at level from after_ns on."""
    rows = rows.copy()
    column = clock.COLUMNS.index(name)
    rows[rows[:, 0] >= after_ns * 1e-9, column] = level
    return rows


# ==============================================================================
# figures
# ==============================================================================
def test_every_figure_at_the_placed_edges(tmp_path):
    found = timing_of(tmp_path, clock_rows())
    assert set(found) == set(clock.FIGURES)
    expected = {
        "gap21_ns": 0.2, "gap12_ns": 0.3, "lead_ns": 0.2,
        "high1_ns": 4.9, "high1e_ns": 4.8, "high2_ns": 4.5,
        "fall1_ps": 200.0, "fall1e_ps": 240.0, "skew_ps": 60.0,
        "idd_ua": 70.0, "period_ns": 10.0,
    }
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=1e-6), name


@pytest.mark.parametrize("period_ns", [4.0, 500.0])
def test_figures_follow_the_period(tmp_path, period_ns):
    found = timing_of(tmp_path, clock_rows(period_ns))
    assert found["period_ns"] == pytest.approx(period_ns, abs=1e-6)
    assert found["high1_ns"] == pytest.approx(period_ns / 2 - 0.1, abs=1e-6)
    assert found["high2_ns"] == pytest.approx(period_ns / 2 - 0.5, abs=1e-6)
    # two triangles of 0.1 pC a period over the base current
    assert found["idd_ua"] == pytest.approx(BASE_UA + 200.0 / period_ns, rel=1e-9)


@pytest.mark.parametrize("p1e_rise, expected", [(0.4, 0.2), (0.6, 0.3)])
def test_gap21_takes_the_earlier_phase_1_rise(tmp_path, p1e_rise, expected):
    found = timing_of(tmp_path, clock_rows(p1e_rise=p1e_rise))
    assert found["gap21_ns"] == pytest.approx(expected, abs=1e-6)
    assert found["high1e_ns"] == pytest.approx(5.0 + 0.2 - p1e_rise, abs=1e-6)


@pytest.mark.parametrize("p1e_fall, gap12, lead", [(0.2, 0.3, 0.2), (0.55, 0.15, -0.15)])
def test_gap12_takes_the_later_phase_1_fall(tmp_path, p1e_fall, gap12, lead):
    found = timing_of(tmp_path, clock_rows(p1e_fall=p1e_fall))
    assert found["gap12_ns"] == pytest.approx(gap12, abs=1e-6)
    assert found["lead_ns"] == pytest.approx(lead, abs=1e-6)


@pytest.mark.parametrize("skews, expected", [
    (SKEWS, 60.0),
    ({"p1b": (-70.0, 10.0), "p1eb": (25.0, -5.0), "p2b": (15.0, 35.0)}, 70.0),
    ({"p1b": (5.0, 10.0), "p1eb": (-45.0, 30.0), "p2b": (15.0, 35.0)}, 45.0),
    ({"p1b": (5.0, 10.0), "p1eb": (25.0, 30.0), "p2b": (15.0, -80.0)}, 80.0),
])
def test_skew_takes_the_greatest_offset(tmp_path, skews, expected):
    assert timing_of(tmp_path, clock_rows(skews=skews))["skew_ps"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("p1_ramp, p1e_ramp", [(0.25, 0.3), (0.3, 0.125)])
def test_fall_times_of_a_linear_ramp(tmp_path, p1_ramp, p1e_ramp):
    found = timing_of(tmp_path, clock_rows(p1_ramp=p1_ramp, p1e_ramp=p1e_ramp))
    assert found["fall1_ps"] == pytest.approx(0.8 * p1_ramp * 1e3, abs=1e-3)
    assert found["fall1e_ps"] == pytest.approx(0.8 * p1e_ramp * 1e3, abs=1e-3)


def test_waves_read_back(tmp_path):
    rows = clock_rows()
    waves = clock.read_waves(write_waves(tmp_path / "clock_timing.dat", rows))
    assert waves.time == pytest.approx(rows[:, 0])
    assert waves.volts["p1eb"] == pytest.approx(rows[:, 5])
    assert waves.current == pytest.approx(rows[:, -1])


def test_ten_rows_are_read(tmp_path):
    waves = clock.read_waves(write_waves(tmp_path / "clock_timing.dat", clock_rows()[:10]))
    assert len(waves.time) == 10


def test_edges_in_each_sense():
    time, values = [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.0, 0.0, 1.0, 0.0]
    assert clock.edges(time, values, 0.5, falling=False) == pytest.approx([0.5, 2.5])
    assert clock.edges(time, values, 0.5, falling=True) == pytest.approx([1.5, 3.5])
    assert clock.edges(time, values, 1.5, falling=False) == []


# ==============================================================================
# bad waves
# ==============================================================================
def test_two_clock_rises_fail(tmp_path):
    with pytest.raises(ValueError, match="CLK rises 2 times"):
        timing_of(tmp_path, hold(clock_rows(), "v(clk)", 20.0, 0.0))


def test_clock_that_never_rises_fails(tmp_path):
    with pytest.raises(ValueError, match="never rises above 0 V"):
        timing_of(tmp_path, hold(clock_rows(), "v(clk)", 0.0, 0.0))


@pytest.mark.parametrize("column, after_ns, message", [
    ("v(p1)", 14.0, "P1: no falling crossing"),
    ("v(p1e)", 14.0, "P1E: no falling crossing"),
    ("v(p2)", 19.0, "P2: no falling crossing"),
])
def test_phase_that_never_falls_fails(tmp_path, column, after_ns, message):
    with pytest.raises(ValueError, match=message):
        timing_of(tmp_path, hold(clock_rows(), column, after_ns, VDD))


@pytest.mark.parametrize("name", ["p1_rise", "p1e_rise"])
def test_phase_1_just_before_clk_falls_passes(tmp_path, name):
    found = timing_of(tmp_path, clock_rows(**{name: 4.9, "p1e_fall": 0.55}))
    high = "high1_ns" if name == "p1_rise" else "high1e_ns"
    assert found[high] == pytest.approx(0.5 if name == "p1_rise" else 0.65, abs=1e-6)


@pytest.mark.parametrize("name, message", [("p1_rise", "P1 rising comes after CLK falls"),
                                           ("p1e_rise", "P1E rising comes after CLK falls")])
def test_phase_1_starting_after_clk_falls_fails(tmp_path, name, message):
    with pytest.raises(ValueError, match=message):
        timing_of(tmp_path, clock_rows(**{name: 5.1, "p1e_fall": 0.55}))


def garble(rows, line, edit):
    def text(path):
        write_waves(path, rows)
        lines = path.read_text().splitlines()
        lines[line] = edit(lines[line].split())
        path.write_text("\n".join(lines) + "\n")
    return text


def replace_at(index, word):
    return lambda words: " ".join(words[:index] + [word] + words[index + 1:])


ROWS = clock_rows()
GARBLED = {
    "header differs":   (garble(ROWS, 0, replace_at(8, "i(vdd)")), BenchError, "has the header"),
    "not numeric":      (garble(ROWS, 40, replace_at(3, "1.2V")), BenchError, "not numeric"),
    "row short":        (garble(ROWS, 41, lambda words: " ".join(words[:-1])), BenchError, "has 8 values"),
    "not finite":       (garble(ROWS, 42, replace_at(2, "inf")), BenchError, "not finite"),
    "empty":            (lambda path: path.write_text(""), BenchError, "empty"),
    "nine rows":        (lambda path: write_waves(path, ROWS[:9]), BenchError, "9 rows"),
    "time not rising":  (garble(ROWS, 30, replace_at(0, "0")), ValueError, "does not rise"),
}


@pytest.mark.parametrize("write, error, message", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_file_fails(tmp_path, capsys, write, error, message):
    write(tmp_path / "clock_timing.dat")
    with pytest.raises(error, match=message):
        clock.timing(clock.read_waves(tmp_path / "clock_timing.dat"))
    assert clock.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(BenchError, match="transient file missing"):
        clock.read_waves(tmp_path / "clock_timing.dat")
    assert clock.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "transient file missing" in captured.err


def test_bad_waves_fail_in_the_post_script(tmp_path, capsys):
    write_waves(tmp_path / "clock_timing.dat", hold(clock_rows(), "v(clk)", 20.0, 0.0))
    assert clock.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "CLK rises 2 times" in captured.err


# ==============================================================================
# post script
# ==============================================================================
def test_post_script_prints_every_figure_once(tmp_path, capsys):
    write_waves(tmp_path / "clock_timing.dat", clock_rows())
    assert clock.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(clock.FIGURES)
    printed = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert printed["idd_ua"] == pytest.approx(70.0, rel=1e-9)
    assert printed["skew_ps"] == pytest.approx(60.0, abs=1e-3)


def test_post_script_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    write_waves(tmp_path / "clock_timing.dat", clock_rows())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert clock.main([]) == 0
    assert "period_ns = 10" in capsys.readouterr().out


def test_post_script_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert clock.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR unset" in captured.err
