# ==============================================================================
# tests/test_ktc_bench.py          kT/C runner, transient noise and .noise
# ==============================================================================
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from sauce.design import ktc

ROOT = Path(__file__).resolve().parent.parent

# loaded by path because benches/ is not a package
_spec = importlib.util.spec_from_file_location("run_ktc", ROOT / "benches" / "run_ktc.py")
run_ktc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run_ktc)
BenchError = run_ktc.BenchError

C_FF = 104.031
KT_27 = 1.380649e-23 * 300.15


# ==============================================================================
# time constants and timing
# ==============================================================================
def test_single_node_is_r_times_c():
    assert run_ktc.time_constants([[100e-15]], [1e-4]) == pytest.approx([1e-9])


def test_floating_node_is_folded_in():
    # X through 10 kohm, A floating: X sees C1 in series with C2 + CA
    cap = [[100e-15, -100e-15], [-100e-15, 202e-15]]
    found = run_ktc.time_constants(cap, [1e-4, 0.0])
    assert found == pytest.approx([1e4 * 100e-15 * 102e-15 / 202e-15])


def test_series_phase_1_by_hand():
    # tau1 + tau2 = RX C1 + RA (C1 + C2 + CA), tau1 tau2 = RX RA C1 (C2 + CA)
    c, ca = 104.03e-15, 2e-15
    found = run_ktc.time_constants([[c, -c], [-c, 2 * c + ca]], [1e-4, 2e-4])
    assert sum(found) == pytest.approx(1e4 * c + 5e3 * (2 * c + ca), rel=1e-9)
    assert found[0] * found[1] == pytest.approx(1e4 * 5e3 * c * (c + ca), rel=1e-9)
    assert found == pytest.approx([0.310e-9, 1.781e-9], abs=1e-12)


def test_two_nodes_in_both_orders():
    cap = [[100e-15, -100e-15], [-100e-15, 210e-15]]
    forward = run_ktc.time_constants(cap, [1e-4, 2e-4])
    backward = run_ktc.time_constants([[210e-15, -100e-15], [-100e-15, 100e-15]], [2e-4, 1e-4])
    assert forward == pytest.approx(backward)
    assert forward[0] < forward[1]


@pytest.mark.parametrize("cap, conductance", [
    ([[100e-15]], [0.0]),
    ([[100e-15]], [-1e-4]),
    ([[math.nan]], [1e-4]),
    ([[100e-15]], [math.inf]),
    ([[100e-15, 0.0], [0.0, 100e-15]], [1e-4]),
    ([[-100e-15]], [1e-4]),
])
def test_bad_network_fails(cap, conductance):
    with pytest.raises(BenchError):
        run_ktc.time_constants(cap, conductance)


@pytest.mark.parametrize("name", list(run_ktc.BENCHES))
def test_every_bench_meets_its_timing(name):
    run_ktc.check_timing(run_ktc.intervals(run_ktc.BENCHES[name], C_FF))


@pytest.mark.parametrize("order", [1, -1])
def test_timing_takes_the_longest_time_constant(order):
    spans = [("phase 1", 10e-9, [0.5e-9, 1.3e-9][::order]), ("phase 2", 20e-9, [0.5e-9])]
    with pytest.raises(BenchError, match="phase 1 lasts"):
        run_ktc.check_timing(spans)
    spans[0] = ("phase 1", 10e-9, [0.5e-9, 1.2e-9][::order])
    run_ktc.check_timing(spans)


@pytest.mark.parametrize("order", [1, -1])
def test_timing_takes_the_shortest_time_constant(order):
    spans = [("phase 1", 20e-9, [0.27e-9, 1e-9][::order]), ("phase 2", 20e-9, [0.5e-9])]
    with pytest.raises(BenchError, match="shortest time constant"):
        run_ktc.check_timing(spans, step=8e-12)
    spans[0] = ("phase 1", 20e-9, [0.29e-9, 1e-9][::order])
    run_ktc.check_timing(spans, step=8e-12)


def test_timing_without_time_constants_fails():
    with pytest.raises(BenchError, match="no time constant"):
        run_ktc.check_timing([("phase 1", 20e-9, [])])


def test_larger_capacitor_breaks_the_timing():
    with pytest.raises(BenchError, match="lasts"):
        run_ktc.check_timing(run_ktc.intervals(run_ktc.BENCHES["parallel"], 8 * C_FF))


# ==============================================================================
# trnoise amplitude and interpolation
# ==============================================================================
def test_noise_amplitude_gives_4ktr():
    # 2 NA^2 NT = 4kTR; 10 kohm at 27 C and 8 ps: 3.2187 mV
    amplitude = run_ktc.noise_amplitude(10e3, 27.0, 8e-12)
    assert amplitude == pytest.approx(3.2187e-3, rel=1e-4)
    assert 2 * amplitude ** 2 * 8e-12 == pytest.approx(4 * KT_27 * 10e3, rel=1e-12)


def test_noise_amplitude_temperature_out_of_range_fails():
    with pytest.raises(ValueError, match="lies outside"):
        run_ktc.noise_amplitude(10e3, 125.001)


def test_held_source_factor_hand_values():
    # 2 tanh(h / 2) / h, about 1 - h^2 / 12
    assert run_ktc.source_factor("trrandom", 1e-15, 1e-9) == pytest.approx(1.0, abs=1e-9)
    assert run_ktc.source_factor("trrandom", 0.1, 1.0) == pytest.approx(0.999167, abs=1e-6)
    assert run_ktc.source_factor("trrandom", 1.0, 1.0) == pytest.approx(0.924234, abs=1e-6)


def test_interpolated_source_factor_hand_values():
    # about 1 - h / 2
    assert run_ktc.source_factor("trnoise", 1e-15, 1e-9) == pytest.approx(1.0, abs=1e-5)
    assert run_ktc.source_factor("trnoise", 0.02, 1.0) == pytest.approx(0.99007, abs=1e-5)
    assert run_ktc.source_factor("trnoise", 0.1, 1.0) == pytest.approx(0.95164, abs=1e-5)
    assert run_ktc.source_factor("trnoise", 8e-12, 0.525e-9) == pytest.approx(1 - 8 / 1050, abs=2e-4)


@pytest.mark.parametrize("source", run_ktc.SOURCES)
@pytest.mark.parametrize("step, tau", [
    (1.0001, 1.0), (0.0, 1.0), (-1e-12, 1e-9), (1e-12, 0.0), (math.nan, 1.0), (1e-12, math.inf),
    ("1e-12", 1e-9), (True, 1e-9), (1e-12, None),
])
def test_source_factor_bad_arguments_fail(source, step, tau):
    with pytest.raises(BenchError):
        run_ktc.source_factor(source, step, tau)


@pytest.mark.parametrize("source", run_ktc.SOURCES)
def test_source_factor_at_the_end_passes(source):
    assert 0 < run_ktc.source_factor(source, 1.0, 1.0) < 1


@pytest.mark.parametrize("source", ["nokit", "TRNOISE", "", None])
def test_unknown_source_fails(source):
    with pytest.raises(BenchError, match="unknown noise source"):
        run_ktc.source_factor(source, 1e-12, 1e-9)
    with pytest.raises(BenchError, match="unknown noise source"):
        run_ktc.noise_source(source, 1e-3)
    with pytest.raises(BenchError, match="unknown noise source"):
        run_ktc.transient_deck(run_ktc.BENCHES["single"], C_FF, 20, 27.0, source)


def test_source_lines():
    assert run_ktc.noise_source("trrandom", 2e-3) == "trrandom(2 8e-12 0 2.000000e-03 0)"
    assert run_ktc.noise_source("trnoise", 2e-3) == "trnoise(2.000000e-03 8e-12 0 0)"


# ==============================================================================
# decks
# ==============================================================================
@pytest.mark.parametrize("cycles", [9, 100_001, 0, -5])
def test_cycles_out_of_range_fail(cycles):
    with pytest.raises(BenchError, match="lies outside"):
        run_ktc.check_cycles(cycles)


@pytest.mark.parametrize("cycles", [250.0, "250", True, math.nan, None])
def test_garbled_cycles_fail(cycles):
    with pytest.raises(BenchError, match="whole number"):
        run_ktc.check_cycles(cycles)


@pytest.mark.parametrize("cycles", [10, 100_000])
def test_cycles_at_the_ends_pass(cycles):
    assert run_ktc.check_cycles(cycles) == cycles


@pytest.mark.parametrize("name", list(run_ktc.BENCHES))
def test_deck_of_every_bench(name):
    bench = run_ktc.BENCHES[name]
    deck = run_ktc.transient_deck(bench, C_FF, 250, 27.0)
    lines = deck.splitlines()
    assert lines[0].startswith(f"ktc_{name}:")
    switches = 3 if bench.form == "series" else 2
    assert deck.count("trrandom(2 8e-12 0 ") == switches
    assert "trnoise(" not in deck
    assert f"setseed {bench.seed}" in lines
    assert f"tran 2.100000e-08 {251 * 42e-9:.6e} 0 8e-12" in lines
    meters = 2 if bench.form == "parallel" else 1
    assert sum(line.startswith("Fq") for line in lines) == meters
    assert ("Cj x 0 14.1f" in lines) == (name == "series_cj")


def test_seeds_differ_between_benches():
    seeds = [bench.seed for bench in run_ktc.BENCHES.values()]
    assert len(set(seeds)) == len(seeds)


def fall(deck, name):
    """Start of a clock's fall in its first cycle."""
    line = next(line for line in deck.splitlines() if line.startswith(f"V{name} "))
    words = line.split("(")[1].split()
    return float(words[2]) + float(words[3]) + float(words[5])


def test_node_a_opens_before_or_after_p1():
    first = run_ktc.transient_deck(run_ktc.BENCHES["series"], C_FF, 20, 27.0)
    late = run_ktc.transient_deck(run_ktc.BENCHES["series_late"], C_FF, 20, 27.0)
    assert fall(first, "p1e") < fall(first, "p1") < run_ktc.HALF
    assert fall(late, "p1") < run_ktc.HALF < fall(late, "p1e")


@pytest.mark.parametrize("name", list(run_ktc.BENCHES))
def test_every_edge_lies_on_the_noise_grid(name):
    deck = run_ktc.transient_deck(run_ktc.BENCHES[name], C_FF, 20, 27.0)
    for clock in ("p1", "p1e", "p2"):
        if f"V{clock} " not in deck:
            continue
        steps = fall(deck, clock) / run_ktc.NOISE_STEP
        assert steps == pytest.approx(round(steps), abs=1e-6)
        line = next(line for line in deck.splitlines() if line.startswith(f"V{clock} "))
        steps = float(line.split("(")[1].split()[2]) / run_ktc.NOISE_STEP
        assert steps == pytest.approx(round(steps), abs=1e-6)


@pytest.mark.parametrize("c_ff", [0.00999, 1.00001e6, math.nan, "104"])
def test_deck_capacitance_out_of_range_fails(c_ff):
    with pytest.raises(ValueError):
        run_ktc.transient_deck(run_ktc.BENCHES["series"], c_ff, 250, 27.0)
    with pytest.raises(ValueError):
        run_ktc.noise_deck(c_ff)


def test_reset_switch_comes_from_the_cell():
    assert run_ktc.reset_switch() == ("sg13_lv_nmos", "w=0.5u l=0.13u ng=1")
    assert "XS a g s 0 sg13_lv_nmos w=0.5u l=0.13u ng=1" in run_ktc.noise_deck(C_FF)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("* moscap_series\n.subckt moscap_series X Y RST VSS\n.ends\n", "no reset switch"),
    ("XS A RST VSS VSS sg13_lv_nmos 0.5u 0.13u\n", "garbled"),
    ("XS A RST VSS\n", "garbled"),
])
def test_bad_cell_netlist_fails(tmp_path, text, message):
    cell = tmp_path / "moscap_series.spice"
    if text is not None:
        cell.write_text(text)
    with pytest.raises(BenchError, match=message):
        run_ktc.noise_deck(C_FF, cell)


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(BenchError, match="unknown bench"):
        run_ktc.run_transient("series_twice", C_FF, 20, tmp_path)


@pytest.mark.parametrize("argv", [["--cycles", "9"], ["nokit"], ["-j", "0"], ["--source", "nokit"],
                                  ["--blocks", "-1"]])
def test_command_line_error_exits_non_zero(argv, capsys):
    assert run_ktc.main(argv) == 1
    assert "run_ktc:" in capsys.readouterr().err


@pytest.mark.parametrize("blocks, points", [(0, 1000), (101, 1000), (1, 999), (1, 1_000_001),
                                            (1.0, 1000), (1, "1000"), (True, 1000)])
def test_source_check_out_of_range_fails(blocks, points):
    with pytest.raises(BenchError):
        run_ktc.source_deck("trrandom", blocks, points)


def test_source_deck_blocks():
    deck = run_ktc.source_deck("trrandom", 2, 1000)
    assert "let ms1_3 = mean(v(n3)[1001,2000] ^ 2)" in deck
    assert deck.count("trrandom(2 8e-12 0 1.000000e+00 0)") == 3


# ==============================================================================
# samples and statistics
# ==============================================================================
def write_samples(path, columns, rows=None, half=run_ktc.HALF):
    rows = rows if rows is not None else len(columns[0])
    table = []
    for index in range(rows):
        row = []
        for column in columns:
            row += [index * half, column[index]]
        table.append(row)
    np.savetxt(path, np.array(table))


def test_variance_hand_values():
    value, spread = run_ktc.variance([1.0, 2.0, 3.0, 4.0])
    assert value == pytest.approx(5.0 / 3.0)
    assert spread == pytest.approx(math.sqrt(2.0 / 3.0))


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, math.nan, 2.0], [1.0, math.inf, 3.0]])
def test_variance_bad_samples_fail(values):
    with pytest.raises(BenchError):
        run_ktc.variance(values)


def test_samples_are_read(tmp_path):
    cycles = 10
    rows = 2 * (cycles + 1) + 1
    write_samples(tmp_path / "samples", [np.arange(rows), np.ones(rows)])
    samples = run_ktc.read_samples(tmp_path / "samples", cycles, 2)
    assert samples.shape == (rows, 2)
    assert samples[5, 0] == 5.0


def test_missing_samples_fail(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        run_ktc.read_samples(tmp_path / "samples", 10, 2)


def test_garbled_samples_fail(tmp_path):
    (tmp_path / "samples").write_text("0 0.1 0 0.2\nError: timestep too small\n")
    with pytest.raises(BenchError, match="garbled"):
        run_ktc.read_samples(tmp_path / "samples", 10, 2)


def test_empty_samples_fail(tmp_path):
    (tmp_path / "samples").write_text("\n")
    with pytest.raises(BenchError, match="empty"):
        run_ktc.read_samples(tmp_path / "samples", 10, 2)


@pytest.mark.parametrize("rows", [22, 24])
def test_short_or_long_samples_fail(tmp_path, rows):
    write_samples(tmp_path / "samples", [np.zeros(rows), np.zeros(rows)])
    with pytest.raises(BenchError, match="expected 23 by 4"):
        run_ktc.read_samples(tmp_path / "samples", 10, 2)


def test_nan_sample_fails(tmp_path):
    column = np.zeros(23)
    column[7] = math.nan
    write_samples(tmp_path / "samples", [column, np.zeros(23)])
    with pytest.raises(BenchError, match="not finite"):
        run_ktc.read_samples(tmp_path / "samples", 10, 2)


def test_samples_off_the_grid_fail(tmp_path):
    write_samples(tmp_path / "samples", [np.zeros(23), np.zeros(23)], half=run_ktc.HALF * 1.01)
    with pytest.raises(BenchError, match="multiples"):
        run_ktc.read_samples(tmp_path / "samples", 10, 2)


def test_evaluate_takes_end_of_phase_2_minus_p1():
    cycles = 10
    rows = 2 * (cycles + 1) + 1
    transferred = np.array([3.0, -1.0, 4.0, 1.0, -5.0, 9.0, 2.0, -6.0, 5.0, 3.0])
    meter = np.zeros(rows)
    # row 2k + 1 just after P1, row 2k + 2 at the end of phase 2, cycle 0 dropped
    meter[2] = 7.0
    meter[3::2] = np.linspace(-2.0, 2.0, cycles)
    meter[4::2] = meter[3::2] + transferred
    samples = np.column_stack([meter, np.zeros(rows)])
    result = run_ktc.evaluate(run_ktc.BENCHES["single"], samples, C_FF, cycles, 27.0)
    assert result.charge_c2 == pytest.approx(np.var(transferred * 1e-15, ddof=1))
    assert result.spread == pytest.approx(math.sqrt(2 / 9))
    assert result.level_v2 is None


def test_evaluate_node_a_level_removes_x():
    cycles = 10
    rows = 2 * (cycles + 1) + 1
    rng = np.random.default_rng(5)
    level = rng.normal(0, 1e-4, rows)
    plate = rng.normal(0, 3e-4, rows)
    share = C_FF / (2 * C_FF + run_ktc.NODE_A_FF)
    samples = np.column_stack([np.zeros(rows) + np.arange(rows) % 3, level + share * plate, run_ktc.VCM + plate])
    result = run_ktc.evaluate(run_ktc.BENCHES["series"], samples, C_FF, cycles, 27.0)
    assert result.level_v2 == pytest.approx(np.var(level[3::2], ddof=1))


def test_evaluate_wrong_cycle_count_fails():
    samples = np.zeros((23, 2))
    with pytest.raises(BenchError, match="cycles in the samples"):
        run_ktc.evaluate(run_ktc.BENCHES["single"], samples, C_FF, 12, 27.0)


def test_predictions_are_two_events():
    plate = ktc.series_plate(C_FF, C_FF, run_ktc.NODE_A_FF).charge_c2
    node_a = ktc.series_node_a(C_FF, C_FF, run_ktc.NODE_A_FF).charge_c2
    benches = run_ktc.BENCHES
    assert run_ktc.predicted_c2(benches["series"], C_FF, 27.0) == pytest.approx(2 * plate)
    assert run_ktc.predicted_c2(benches["series_late"], C_FF, 27.0) == pytest.approx(2 * (plate + node_a))
    # X's well junction lowers the plate's noise by CX / (CX + CJ)
    cx = C_FF * (C_FF + run_ktc.NODE_A_FF) / (2 * C_FF + run_ktc.NODE_A_FF)
    assert run_ktc.predicted_c2(benches["series_cj"], C_FF, 27.0) == pytest.approx(2 * plate * cx / (cx + 14.1))
    assert run_ktc.predicted_c2(benches["single"], C_FF, 27.0) == pytest.approx(2 * KT_27 * C_FF * 1e-15)
    assert run_ktc.predicted_c2(benches["parallel"], C_FF, 27.0) == pytest.approx(4 * KT_27 * C_FF * 1e-15)


def test_noise_check_off_its_point_fails(tmp_path, monkeypatch):
    figures = dict(rc_v2=1e-8, switch_v2=1e-8, switch_density=1e-17, density_hz=1.2e6,
                   switch_re_ohm=1500.0, node_ff=210.0)
    monkeypatch.setattr(run_ktc, "run_deck", lambda *args, **kwargs: (dict(figures), 0.1))
    with pytest.raises(BenchError, match="not 1 MHz"):
        run_ktc.run_noise(C_FF, tmp_path)
    figures.update(density_hz=1e6, switch_re_ohm=-1500.0)
    with pytest.raises(BenchError, match="not positive"):
        run_ktc.run_noise(C_FF, tmp_path)


# ==============================================================================
# ngspice
# ==============================================================================
@pytest.fixture(scope="module")
def moscap_ff(tmp_path_factory):
    return run_ktc.moscap_ff(out=tmp_path_factory.mktemp("ktc"))


@pytest.mark.slow
def test_moscap_is_the_cv_bench_value(moscap_ff):
    assert moscap_ff == pytest.approx(104.03, abs=0.01)


@pytest.mark.slow
def test_noise_against_closed_form(moscap_ff, tmp_path):
    figures = run_ktc.run_noise(moscap_ff, tmp_path)
    # a resistor is exactly kT/C
    assert figures["rc_ratio"] == pytest.approx(1.0, abs=0.01)
    # the switch's channel noise reads 2.5 % above 4kT Re(Z), the rule allows 5 %
    assert figures["switch_ratio"] == pytest.approx(1.0, abs=0.05)
    assert figures["switch_excess"] == pytest.approx(1.025, abs=0.005)
    assert figures["switch_second_ratio"] == pytest.approx(1.0, abs=0.005)


@pytest.mark.slow
def test_transient_series_against_closed_form(moscap_ff, tmp_path):
    # 250 cycles: spread sqrt(2 / 249) = 9.0 %, accepted within 30 %
    result = run_ktc.run_transient("series", moscap_ff, 250, tmp_path)
    assert result.spread == pytest.approx(0.0896, abs=1e-4)
    assert result.ratio == pytest.approx(1.0, abs=0.30)
    assert result.level_ratio == pytest.approx(1.0, abs=0.30)


@pytest.mark.slow
def test_meter_reads_the_signal_charge_and_the_seed_repeats(moscap_ff, tmp_path):
    # mean transferred charge is CS x 0.15 V
    runs = []
    for folder in ("first", "second"):
        run_ktc.run_transient("series", moscap_ff, 10, tmp_path / folder)
        runs.append(run_ktc.read_samples(tmp_path / folder / "ktc_series_trrandom_tt" / "samples", 10, 3))
    assert np.array_equal(runs[0], runs[1])
    charge = 1e-15 * runs[0][:, 0]
    transferred = np.mean(charge[4::2] - charge[3:-1:2])
    cs = ktc.series_plate(moscap_ff, moscap_ff, run_ktc.NODE_A_FF).transferred_f
    assert transferred == pytest.approx(cs * 0.15, rel=1e-3)


@pytest.mark.slow
def test_trrandom_values_have_their_rms(tmp_path):
    # 125000 values per source: spread 0.4 %
    table, _ = run_ktc.run_source_check("trrandom", 1, 125_000, tmp_path)
    assert table[0] == pytest.approx([1.0] * 3, abs=0.015)


@pytest.mark.xfail(strict=True, reason="listed miss: ngspice 45 draws trnoise from a generator that neither "
                   "setseed nor .option seed reaches, so two runs of one deck differ")
@pytest.mark.slow
def test_trnoise_repeats_with_its_seed(tmp_path):
    first, _ = run_ktc.run_source_check("trnoise", 1, 1000, tmp_path / "first")
    second, _ = run_ktc.run_source_check("trnoise", 1, 1000, tmp_path / "second")
    assert first == second
