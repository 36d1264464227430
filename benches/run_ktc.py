#!/usr/bin/env python3
# ==============================================================================
# benches/run_ktc.py                kT/C rule against transient noise and .noise
# ==============================================================================
import argparse
import math
import statistics
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sauce.design import ktc  # noqa: E402
from sauce.measure.figures import BenchError  # noqa: E402
from sauce.measure.ngspice import load_corners, run_deck  # noqa: E402

OUT = ROOT / "build" / "ktc"
CORNER = "tt"

# ==============================================================================
# operating point
# ==============================================================================
VCM = 0.6
INPUT_V = VCM + 0.15
NODE_A_FF = 2.0          # node A's switch junction and wiring
WELL_FF = 14.1           # X's well junction at 0.6 V in the project extraction
METER_FF = 1.0           # v(q) in V is the charge in fC

# ==============================================================================
# clock, in seconds from the start of a cycle
# ==============================================================================
# The output is interpolated onto multiples of HALF. Every cycle is sampled
# at its start (end of the previous phase 2) and at HALF (just after P1).
# Every clock edge starts on the noise grid, so each switch opens half an EDGE
# after a new noise value was drawn.
NOISE_STEP = 8e-12       # trrandom TS and trnoise NT
HALF = 21e-9             # 2625 steps
PERIOD = 2 * HALF
EDGE = 1e-12
GUARD = 1e-9             # 125 steps
EARLY = 3e-9             # P1E ahead of P1
LATE = 7e-9              # node A's opening after P1 in series_late

SETTLE = 8.0             # time constants per connected interval, at least
STEPS_PER_TAU = 35.0     # noise steps per shortest time constant, at least
CYCLES_RANGE = (10, 100_000)
LONG_CYCLES = 2300       # spread sqrt(2 / 2299) = 2.95 %

# trrandom holds a Gaussian value for each step and follows .option seed.
# ngspice 45 draws trnoise from a generator that no seed reaches and whose
# variance wanders by several percent over a long run, so trnoise is kept
# only to show that.
SOURCES = ("trrandom", "trnoise")


@dataclass(frozen=True)
class Bench:
    name: str
    form: str
    node_a_first: bool
    plate_ohm: float
    node_a_ohm: float
    seed: int
    junction_ff: float = 0.0


BENCHES = {
    "series":      Bench("series",      "series",   True,  10e3,  5e3, 1),
    "series_late": Bench("series_late", "series",   False, 10e3,  5e3, 2),
    "series_cj":   Bench("series_cj",   "series",   True,  10e3,  5e3, 5, WELL_FF),
    "single":      Bench("single",      "single",   True,  5e3,   0.0, 3),
    "parallel":    Bench("parallel",    "parallel", True,  2.5e3, 0.0, 4),
}


# ==============================================================================
# time constants and noise sources
# ==============================================================================
def time_constants(cap_f, conductance_s) -> list[float]:
    """Time constants of an RC network, a node with no conductance floating."""
    cap = np.array(cap_f, dtype=float)
    conductance = np.array(conductance_s, dtype=float)
    if cap.ndim != 2 or cap.shape[0] != cap.shape[1] or conductance.shape != (cap.shape[0],):
        raise BenchError("capacitance matrix and conductances do not match")
    if not (np.all(np.isfinite(cap)) and np.all(np.isfinite(conductance))):
        raise BenchError("capacitance or conductance is not finite")
    if np.any(conductance < 0):
        raise BenchError("negative conductance")
    held = conductance > 0
    if not held.any():
        raise BenchError("no node has a conductance")

    # floating nodes keep their charge, so they are folded into the others
    free = ~held
    reduced = cap[np.ix_(held, held)]
    if free.any():
        reduced = reduced - cap[np.ix_(held, free)] @ np.linalg.solve(
            cap[np.ix_(free, free)], cap[np.ix_(free, held)])
    rates = np.linalg.eigvals(np.linalg.solve(reduced, np.diag(conductance[held])))
    if np.any(np.abs(rates.imag) > 1e-9 * np.abs(rates.real)) or np.any(rates.real <= 0):
        raise BenchError("capacitance matrix is not positive definite")
    return sorted(1.0 / rates.real)


def intervals(bench: Bench, c_ff: float) -> list[tuple[str, float, list[float]]]:
    """Every interval that must forget the cycle before, with its time constants."""
    c, ca = 1e-15 * c_ff, 1e-15 * NODE_A_FF
    plate_s = 1.0 / bench.plate_ohm
    if bench.form == "single":
        return [("phase 1", HALF - NOISE_STEP - GUARD, time_constants([[c]], [plate_s])),
                ("phase 2", HALF - 2 * GUARD, time_constants([[c]], [plate_s]))]
    if bench.form == "parallel":
        return [("phase 1", HALF - NOISE_STEP - GUARD, time_constants([[2 * c]], [plate_s])),
                ("phase 2", HALF - 2 * GUARD, time_constants([[2 * c]], [plate_s]))]
    if bench.form != "series":
        raise BenchError(f"unknown form {bench.form!r}")

    # nodes X and A, Y held
    cap = [[c + 1e-15 * bench.junction_ff, -c], [-c, 2 * c + ca]]
    node_a_s = 1.0 / bench.node_a_ohm
    both = time_constants(cap, [plate_s, node_a_s])
    plate = time_constants(cap, [plate_s, 0.0])
    if bench.node_a_first:
        # X's level does not depend on A's charge once A opens, so P1E to P1 is free
        return [("phase 1", HALF - EARLY - GUARD, both),
                ("phase 2", HALF - 2 * GUARD, plate)]
    return [("phase 1", HALF - NOISE_STEP - GUARD, both),
            ("node A after P1", LATE + NOISE_STEP, time_constants(cap, [0.0, node_a_s])),
            ("phase 2", HALF - LATE - 2 * GUARD, plate)]


def check_timing(spans: list[tuple[str, float, list[float]]], step: float = NOISE_STEP) -> None:
    taus = [tau for _, _, found in spans for tau in found]
    if not taus:
        raise BenchError("no time constant to check")
    if step * STEPS_PER_TAU > min(taus):
        raise BenchError(f"noise step {step:g} s is not {STEPS_PER_TAU:g} times below "
                         f"the shortest time constant {min(taus):g} s")
    for name, length, found in spans:
        if length < SETTLE * max(found):
            raise BenchError(f"{name} lasts {length:g} s, under {SETTLE:g} time constants "
                             f"of {max(found):g} s")


def source_factor(source: str, step: float, tau: float) -> float:
    """Variance behind an RC of tau, over that of ideal white noise of the same density.

    Both sources draw a value of variance s2 every step, which gives the
    one-sided density 2 s2 step at low frequency. trrandom holds the value
    and loses about (step / tau)^2 / 12 of the variance, read on the grid.
    trnoise interpolates linearly between the values and loses about
    step / (2 tau).
    """
    if source not in SOURCES:
        raise BenchError(f"unknown noise source {source!r}, expected one of {', '.join(SOURCES)}")
    for name, value in (("step", step), ("time constant", tau)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BenchError(f"{name} {value!r} is not a positive number")
    ratio = step / tau
    if ratio > 1.0:
        raise BenchError(f"noise step {step:g} s exceeds the time constant {tau:g} s")
    if source == "trrandom":
        return 2.0 * math.tanh(ratio / 2.0) / ratio
    decay = math.exp(-ratio)
    late = 1.0 - (1.0 - decay) / ratio
    early = (1.0 - decay) - late
    variance = late ** 2 + (decay * late + early) ** 2 / (1.0 - decay ** 2)
    return variance / (ratio / 2.0)


def check_cycles(cycles) -> int:
    if isinstance(cycles, bool) or not isinstance(cycles, int):
        raise BenchError(f"cycles {cycles!r} is not a whole number")
    low, high = CYCLES_RANGE
    if not low <= cycles <= high:
        raise BenchError(f"cycles {cycles} lies outside {low} to {high}")
    return cycles


def noise_amplitude(ohm: float, temp_c: float, step: float = NOISE_STEP) -> float:
    """rms value per step for the one-sided density 4kTR of a resistor."""
    return math.sqrt(4.0 * ktc.kt(temp_c) * ohm / (2.0 * step))


# ==============================================================================
# decks
# ==============================================================================
def _pulse(name: str, start: float, stop: float) -> str:
    """High from EDGE after start to stop, falling over the EDGE after stop."""
    width = stop - start - EDGE
    return f"V{name} {name} 0 pulse(0 1 {start:.6e} {EDGE:g} {EDGE:g} {width:.6e} {PERIOD:.6e})"


def noise_source(source: str, amplitude: float, step: float = NOISE_STEP) -> str:
    if source == "trrandom":
        return f"trrandom(2 {step:g} 0 {amplitude:.6e} 0)"
    if source == "trnoise":
        return f"trnoise({amplitude:.6e} {step:g} 0 0)"
    raise BenchError(f"unknown noise source {source!r}, expected one of {', '.join(SOURCES)}")


def _switch(name: str, node: str, level: float, ohm: float, clock: str, temp_c: float, source: str) -> list[str]:
    wave = noise_source(source, noise_amplitude(ohm, temp_c))
    return [f"Vn{name} n{name} 0 dc {level:g} {wave}",
            f"R{name} n{name} s{name} {ohm:g}",
            f"S{name} s{name} {node} {clock} 0 switch"]


def transient_deck(bench: Bench, c_ff: float, cycles: int, temp_c: float, source: str = "trrandom") -> str:
    cycles = check_cycles(cycles)
    ktc._cap("C", c_ff)
    noise_source(source, 1.0)

    lines = [f"ktc_{bench.name}: sampled kT/C noise of the {bench.form} form, switches as {source} resistors",
             "* generated by benches/run_ktc.py",
             ".option interp", "",
             "* capacitors, Y held at VCM by the virtual ground"]
    if bench.form == "series":
        lines += [f"C1 x a {c_ff:.6g}f", f"C2 a y {c_ff:.6g}f", f"Ca a 0 {NODE_A_FF:g}f"]
        if bench.junction_ff:
            lines += [f"Cj x 0 {bench.junction_ff:g}f"]
    elif bench.form == "single":
        lines += [f"C1 x y {c_ff:.6g}f"]
    else:
        lines += [f"C1 x y {c_ff:.6g}f", f"C2 x yp {c_ff:.6g}f", "Vyp yp 0 dc {vdd}"]
    lines += [f"Vy y 0 dc {VCM:g}", "",
              "* charge meter on the held plates",
              "Fq 0 q vy 1"]
    if bench.form == "parallel":
        lines += ["Fqp 0 q vyp 1"]
    lines += [f"Cq q 0 {METER_FF:g}f", ".ic v(q)=0", "",
              "* X on VCM in phase 1 and on the input in phase 2"]
    lines += _switch("cm", "x", VCM, bench.plate_ohm, "p1", temp_c, source)
    lines += _switch("in", "x", INPUT_V, bench.plate_ohm, "p2", temp_c, source)
    lines += [".model switch sw vt=0.5 vh=0 ron=0.01 roff=1e13", "",
              "* P1 opens one step before the sample at HALF",
              _pulse("p1", GUARD, HALF - NOISE_STEP)]
    if bench.form == "series":
        node_a_stop = HALF - EARLY if bench.node_a_first else HALF + LATE
        phase_2 = HALF + GUARD if bench.node_a_first else HALF + LATE + GUARD
        lines += ["", "* node A reset to VSS"]
        lines += _switch("na", "a", 0.0, bench.node_a_ohm, "p1e", temp_c, source)
        lines += [_pulse("p1e", GUARD, node_a_stop)]
    else:
        phase_2 = HALF + GUARD
    lines += [_pulse("p2", phase_2, PERIOD - GUARD), ""]

    probes = "v(q) v(a) v(x)" if bench.form == "series" else "v(q) v(x)"
    lines += [".control",
              f"setseed {bench.seed}",
              f"tran {HALF:.6e} {PERIOD * (cycles + 1):.6e} 0 {NOISE_STEP:g}",
              f"wrdata samples {probes}",
              "let rows = length(v(q))",
              "print rows",
              ".endc", ".end", ""]
    return "\n".join(lines)


def reset_switch(cell: Path = ROOT / "cells" / "moscap_series.spice") -> tuple[str, str]:
    """Model and parameters of moscap_series' reset switch XS, from the cell's netlist."""
    if not cell.is_file():
        raise BenchError(f"cell netlist missing: {cell}")
    for line in cell.read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == "XS":
            if len(words) < 7 or not all("=" in word for word in words[6:]):
                raise BenchError(f"reset switch line garbled in {cell}: {line!r}")
            return words[5], " ".join(words[6:])
    raise BenchError(f"no reset switch XS in {cell}")


def noise_deck(c_ff: float, cell: Path = ROOT / "cells" / "moscap_series.spice") -> str:
    """.noise of node A on a resistor and on the cell's reset switch."""
    ktc._cap("C", c_ff)
    total_ff = 2 * c_ff + NODE_A_FF
    model, parameters = reset_switch(cell)
    return "\n".join([
        "ktc_noise: noise of node A held by a resistor and by the reset switch",
        "* generated by benches/run_ktc.py",
        "",
        "* resistor into C1 + C2 + CA",
        "Vr r 0 dc 0 ac 1",
        "Rr r ar 5k",
        f"Cr ar 0 {total_ff:.6g}f",
        "",
        "* moscap_series' reset switch, on, into C1 + C2 + CA",
        "Vs s 0 dc 0 ac 1",
        "Vg g 0 dc {vdd}",
        f"XS a g s 0 {model} {parameters}",
        f"Ca a 0 {total_ff:.6g}f",
        "Ia 0 a dc 0 ac 0",
        "",
        ".control",
        "noise v(ar) vr dec 50 1 1e13",
        "let rc_v2 = onoise_total ^ 2",
        "print rc_v2",
        "noise v(a) vs dec 50 1 1e13",
        "let switch_v2 = onoise_total ^ 2",
        "print switch_v2",
        "",
        "* density at 1 MHz, point 300 of the spectrum, against 4kT Re(Z) there",
        "let switch_density = noise3.onoise_spectrum[300] ^ 2",
        "let density_hz = noise3.frequency[300]",
        "print switch_density density_hz",
        "alter @vs[acmag] = 0",
        "alter @ia[acmag] = 1",
        "ac lin 1 1meg 1meg",
        "let switch_re_ohm = real(v(a))",
        "print switch_re_ohm",
        "ac lin 1 100g 100g",
        "let node_ff = -1e15 / (2 * pi * 100e9 * imag(v(a)))",
        "print node_ff",
        ".endc", ".end", ""])


NOISE_FIGURES = ("rc_v2", "switch_v2", "switch_density", "density_hz", "switch_re_ohm", "node_ff")


# ==============================================================================
# samples and statistics
# ==============================================================================
def read_samples(path: Path, cycles: int, probes: int) -> np.ndarray:
    """wrdata columns of one run as an array of rows by probe, checked for shape and time."""
    if not path.is_file():
        raise BenchError(f"samples missing: {path}")
    if not path.read_text(errors="replace").strip():
        raise BenchError(f"samples empty: {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"samples garbled in {path}: {error}") from None
    rows = 2 * (cycles + 1) + 1
    if table.shape != (rows, 2 * probes):
        raise BenchError(f"samples in {path} are {table.shape[0]} by {table.shape[1]}, "
                         f"expected {rows} by {2 * probes}")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"samples in {path} are not finite")
    times = table[:, 0::2]
    expected = HALF * np.arange(rows)[:, None]
    if np.max(np.abs(times - expected)) > 1e-3 * HALF:
        raise BenchError(f"samples in {path} are not at multiples of {HALF:g} s")
    return table[:, 1::2]


def variance(values) -> tuple[float, float]:
    """Sample variance and its relative spread sqrt(2 / (n - 1))."""
    values = [float(value) for value in values]
    if len(values) < 3:
        raise BenchError("a variance needs at least three samples")
    if not all(math.isfinite(value) for value in values):
        raise BenchError("a sample is not finite")
    return statistics.variance(values), math.sqrt(2.0 / (len(values) - 1))


@dataclass
class Result:
    bench: str
    cycles: int
    charge_c2: float
    predicted_c2: float
    spread: float
    level_v2: float | None = None
    level_predicted_v2: float | None = None
    cpu_s: float = 0.0

    @property
    def ratio(self) -> float:
        return self.charge_c2 / self.predicted_c2

    @property
    def level_ratio(self) -> float | None:
        if self.level_v2 is None:
            return None
        return self.level_v2 / self.level_predicted_v2


def predicted_c2(bench: Bench, c_ff: float, temp_c: float) -> float:
    """Two events per cycle, one at P1 and one at the end of phase 2."""
    if bench.form == "series":
        event = ktc.series(c_ff, c_ff, NODE_A_FF, bench.junction_ff, node_a_first=bench.node_a_first,
                           temp_c=temp_c)
    elif bench.form == "single":
        event = ktc.single(c_ff, temp_c=temp_c)
    elif bench.form == "parallel":
        event = ktc.parallel(c_ff, c_ff, temp_c=temp_c)
    else:
        raise BenchError(f"unknown form {bench.form!r}")
    return 2.0 * event.charge_c2


def evaluate(bench: Bench, samples: np.ndarray, c_ff: float, cycles: int, temp_c: float) -> Result:
    # the first cycle starts from the operating point and is dropped
    charge = 1e-15 * METER_FF * samples[:, 0]
    transferred = charge[4::2] - charge[3:-1:2]
    if len(transferred) != cycles:
        raise BenchError(f"{len(transferred)} cycles in the samples, expected {cycles}")
    measured, spread = variance(transferred)
    result = Result(bench.name, cycles, measured, predicted_c2(bench, c_ff, temp_c), spread)

    if bench.form == "series" and bench.node_a_first:
        # the level A settles to with X and Y at VCM, from A's frozen charge
        share = c_ff / (2 * c_ff + NODE_A_FF)
        level = samples[3::2, 1] - share * (samples[3::2, 2] - VCM)
        result.level_v2, _ = variance(level)
        result.level_predicted_v2 = ktc.kt(temp_c) / (1e-15 * (2 * c_ff + NODE_A_FF))
    return result


# ==============================================================================
# running
# ==============================================================================
def moscap_ff(corner: str = CORNER, out: Path = OUT) -> float:
    """c060_ff of cv_moscap: C1 and C2 of every form."""
    from sauce.measure import cv

    figures, _ = run_deck(ROOT / "benches" / "cv_moscap.sp", corner, None, out / f"cv_moscap_{corner}", cv.RAW)
    return figures["c060_ff"]


def run_transient(name: str, c_ff: float, cycles: int, out: Path = OUT, corner: str = CORNER,
                  source: str = "trrandom") -> Result:
    if name not in BENCHES:
        raise BenchError(f"unknown bench {name!r}, expected one of {', '.join(BENCHES)}")
    bench = BENCHES[name]
    temp_c = load_corners()[corner]["temp"]
    check_timing(intervals(bench, c_ff))

    out.mkdir(parents=True, exist_ok=True)
    deck = out / f"ktc_{name}_{source}.sp"
    deck.write_text(transient_deck(bench, c_ff, cycles, temp_c, source))
    folder = out / f"ktc_{name}_{source}_{corner}"
    figures, cpu_s = run_deck(deck, corner, None, folder, ("rows",), cells_required=False)
    probes = 3 if bench.form == "series" else 2
    if figures["rows"] != 2 * (cycles + 1) + 1:
        raise BenchError(f"ngspice wrote {figures['rows']:g} rows, expected {2 * (cycles + 1) + 1}")
    result = evaluate(bench, read_samples(folder / "samples", cycles, probes), c_ff, cycles, temp_c)
    result.cpu_s = cpu_s
    return result


# ==============================================================================
# noise sources alone
# ==============================================================================
CHECK_SOURCES = 3
BLOCK_RANGE = (1000, 1_000_000)


def source_deck(source: str, blocks: int, points: int, seed: int = 1) -> str:
    """Three sources of unit rms value, mean square of each block of points."""
    if isinstance(blocks, bool) or not isinstance(blocks, int) or not 1 <= blocks <= 100:
        raise BenchError(f"blocks {blocks!r} is not a whole number from 1 to 100")
    low, high = BLOCK_RANGE
    if isinstance(points, bool) or not isinstance(points, int) or not low <= points <= high:
        raise BenchError(f"points {points!r} is not a whole number from {low} to {high}")
    lines = [f"ktc_source: mean square of {source} values on their grid",
             "* generated by benches/run_ktc.py",
             ".option interp"]
    for index in range(1, CHECK_SOURCES + 1):
        lines += [f"V{index} n{index} 0 dc 0 {noise_source(source, 1.0)}", f"R{index} n{index} 0 1"]
    lines += [".control",
              f"setseed {seed}",
              f"tran {NOISE_STEP:g} {NOISE_STEP * blocks * points:.6e} 0 {NOISE_STEP:g}",
              "let points = length(v(n1))",
              "print points"]
    for block in range(blocks):
        first, last = block * points + 1, (block + 1) * points
        for index in range(1, CHECK_SOURCES + 1):
            lines += [f"let ms{block}_{index} = mean(v(n{index})[{first},{last}] ^ 2)",
                      f"print ms{block}_{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_source_check(source: str, blocks: int, points: int, out: Path = OUT, corner: str = CORNER,
                     seed: int = 1) -> tuple[list[list[float]], float]:
    """Mean square over rms^2 of each block and source, and the CPU seconds."""
    out.mkdir(parents=True, exist_ok=True)
    deck = out / f"ktc_source_{source}.sp"
    deck.write_text(source_deck(source, blocks, points, seed))
    names = ["points"] + [f"ms{block}_{index}" for block in range(blocks)
                          for index in range(1, CHECK_SOURCES + 1)]
    figures, cpu_s = run_deck(deck, corner, None, out / f"ktc_source_{source}_{corner}", names,
                              cells_required=False)
    if figures["points"] != blocks * points + 1:
        raise BenchError(f"ngspice gave {figures['points']:g} points, expected {blocks * points + 1}")
    table = [[figures[f"ms{block}_{index}"] for index in range(1, CHECK_SOURCES + 1)] for block in range(blocks)]
    if any(value <= 0 for row in table for value in row):
        raise BenchError("a mean square is not positive")
    return table, cpu_s


def run_noise(c_ff: float, out: Path = OUT, corner: str = CORNER) -> dict[str, float]:
    temp_c = load_corners()[corner]["temp"]
    out.mkdir(parents=True, exist_ok=True)
    deck = out / "ktc_noise.sp"
    deck.write_text(noise_deck(c_ff))
    figures, _ = run_deck(deck, corner, None, out / f"ktc_noise_{corner}", NOISE_FIGURES, cells_required=False)
    if abs(figures["density_hz"] / 1e6 - 1.0) > 1e-6:
        raise BenchError(f"spectrum point 300 lies at {figures['density_hz']:g} Hz, not 1 MHz")
    if figures["switch_re_ohm"] <= 0 or figures["node_ff"] <= 0:
        raise BenchError("switch resistance or node capacitance is not positive")

    plain_v2 = ktc.kt(temp_c) / (1e-15 * (2 * c_ff + NODE_A_FF))
    excess = figures["switch_density"] / (4 * ktc.kt(temp_c) * figures["switch_re_ohm"])
    figures.update(
        rule_v2=plain_v2,
        rc_ratio=figures["rc_v2"] / plain_v2,
        switch_ratio=figures["switch_v2"] / plain_v2,
        switch_excess=excess,
        switch_second_ratio=figures["switch_v2"] / (excess * ktc.kt(temp_c) / (1e-15 * figures["node_ff"])),
    )
    return figures


def _worker(job):
    name, c_ff, cycles, out, source = job
    return run_transient(name, c_ff, cycles, out, source=source)


def closed_form_line(c_ff: float, temp_c: float) -> str:
    forms = {
        "series": ktc.series(c_ff, c_ff, NODE_A_FF, temp_c=temp_c),
        "series node A late": ktc.series(c_ff, c_ff, NODE_A_FF, node_a_first=False, temp_c=temp_c),
        "single": ktc.single(c_ff, temp_c=temp_c),
        "parallel": ktc.parallel(c_ff, c_ff, temp_c=temp_c),
    }
    per_event = ", ".join(
        f"{name} {1e15 * noise.transferred_f:.2f} fF {1e18 * math.sqrt(noise.charge_c2):.2f} aC "
        f"{noise.input_uv:.2f} uV" for name, noise in forms.items())
    return (f"closed form per event (transferred, charge rms, input rms): {per_event}; "
            f"series to parallel area {ktc.series_to_parallel_area():.1f}, "
            f"{ktc.series_to_parallel_area(node_a_first=False):.1f} with node A late")


def result_line(result: Result, c_ff: float, source: str) -> str:
    bench = BENCHES[result.bench]
    taus = [tau for _, _, found in intervals(bench, c_ff) for tau in found]
    plate_tau = min(found[0] for label, _, found in intervals(bench, c_ff) if label == "phase 2")
    line = (f"{result.bench} ({source}): {result.cycles} cycles, transferred charge "
            f"{1e18 * math.sqrt(result.charge_c2):.2f} aC rms against {1e18 * math.sqrt(result.predicted_c2):.2f} aC "
            f"(variance ratio {result.ratio:.4f}, spread {100 * result.spread:.2f} %)")
    if result.level_v2 is not None:
        line += (f", node A level {1e6 * math.sqrt(result.level_v2):.2f} uV rms against "
                 f"{1e6 * math.sqrt(result.level_predicted_v2):.2f} uV (variance ratio {result.level_ratio:.4f})")
    line += (f", time constants {1e9 * min(taus):.3f} to {1e9 * max(taus):.3f} ns, "
             f"source factor {source_factor(source, NOISE_STEP, plate_tau):.4f} at {1e9 * plate_tau:.3f} ns, "
             f"cpu_s {result.cpu_s:.1f}")
    return line


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Check the kT/C closed forms with transient noise and .noise.")
    parser.add_argument("benches", nargs="*", default=list(BENCHES))
    parser.add_argument("--cycles", type=int, default=LONG_CYCLES)
    parser.add_argument("--source", default="trrandom", help=f"one of {', '.join(SOURCES)}")
    parser.add_argument("--blocks", type=int, default=8, help="blocks of 250000 values in the source check, 0 skips it")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--no-noise", action="store_true", help="skip the .noise check")
    args = parser.parse_args(argv)

    try:
        if args.jobs < 1:
            raise BenchError(f"jobs {args.jobs} is below 1")
        for name in args.benches:
            if name not in BENCHES:
                raise BenchError(f"unknown bench {name!r}, expected one of {', '.join(BENCHES)}")
        check_cycles(args.cycles)
        noise_source(args.source, 1.0)
        if args.blocks < 0:
            raise BenchError(f"blocks {args.blocks} is below 0")
        c_ff = moscap_ff()
        temp_c = load_corners()[CORNER]["temp"]
        print(f"moscap c060_ff {c_ff:.4f} fF at {CORNER}, CA {NODE_A_FF:g} fF, {temp_c:g} C")
        print(closed_form_line(c_ff, temp_c))

        if not args.no_noise:
            figures = run_noise(c_ff)
            rule_uv = 1e6 * math.sqrt(figures["rule_v2"])
            print(f"noise rc: {1e6 * math.sqrt(figures['rc_v2']):.3f} uV rms against {rule_uv:.3f} uV "
                  f"(variance ratio {figures['rc_ratio']:.5f})")
            print(f"noise switch: {1e6 * math.sqrt(figures['switch_v2']):.3f} uV rms against {rule_uv:.3f} uV "
                  f"(variance ratio {figures['switch_ratio']:.5f}); density at 1 MHz "
                  f"{figures['switch_excess']:.4f} times 4kT Re(Z), Re(Z) {figures['switch_re_ohm']:.1f} ohm, "
                  f"node {figures['node_ff']:.3f} fF at 100 GHz, "
                  f"ratio to excess x kT/C(node) {figures['switch_second_ratio']:.5f}")

        if args.blocks:
            table, cpu_s = run_source_check(args.source, args.blocks, 250_000)
            for block, row in enumerate(table):
                print(f"source {args.source} block {block}: mean square over rms^2 "
                      + ", ".join(f"{value:.4f}" for value in row))
            print(f"source {args.source}: {args.blocks} blocks of 250000 values, cpu_s {cpu_s:.1f}")

        jobs = [(name, c_ff, args.cycles, OUT, args.source) for name in args.benches]
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            for result in pool.map(_worker, jobs):
                print(result_line(result, c_ff, args.source))
    except (BenchError, ValueError) as error:
        print(f"run_ktc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
