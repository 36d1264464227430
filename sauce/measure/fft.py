# ==============================================================================
# sauce/measure/fft.py             S/THD of a coherent record
# ==============================================================================
"""S/THD of a coherently sampled record.

A record of N samples holds exactly M cycles of the input, so the fundamental
lies in bin M of the real FFT and needs no window. Harmonic k lies at k M
cycles, which the sampling folds to bin k M mod N, and a bin above N/2 folds
again to N minus that bin. S/THD is the power of the fundamental's bin over
the summed power of the bins of harmonics 2 to H (H = 9 by default). No other
bin counts, so noise and a tone beside a harmonic's bin stay out of the
figure (this is not SINAD), and the DC bin is ignored.

Every harmonic must have a bin of its own, so these are refused:

    N and M with a common factor (the record repeats a shorter one)
    a harmonic on the fundamental's bin
    a harmonic on the DC bin or, for even N, the Nyquist bin N/2
    two harmonics on one bin

With N and M coprime, harmonics up to H take separate bins off DC and Nyquist
exactly when N > 2 H, so a record too short for its harmonics is refused by
these rules. Harmonics 2 to 9 need at least 19 samples (20 samples over 3
cycles put them on bins 6, 9, 8, 5, 2, 1, 4 and 7).

    python3 -m sauce.measure.fft [LOG] --prefix NAME --samples N --cycles M

reads NAME00 to NAME{N-1} from an ngspice log (LOG defaults to
$SIGNOFF_DIR/run.log) and prints NAME_sthd_db.
"""

from __future__ import annotations

import argparse
import math
import numbers
import re
import sys
from dataclasses import dataclass

import numpy as np

from sauce.measure.figures import BenchError, bench_log, parse_figures

HIGHEST = 9


@dataclass(frozen=True)
class Harmonic:
    order: int
    bin: int
    dbc: float


@dataclass(frozen=True)
class Sthd:
    sthd_db: float
    amplitude: float
    fundamental_bin: int
    harmonics: tuple[Harmonic, ...]


# ==============================================================================
# arguments
# ==============================================================================
def _whole(value, name: str) -> int:
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} is not a whole number: {value!r}")
    return int(value)


def _record(samples) -> np.ndarray:
    if isinstance(samples, (str, bytes)) or not hasattr(samples, "__len__"):
        raise ValueError(f"samples are not a sequence of numbers: {samples!r}")
    values = []
    for index, value in enumerate(samples):
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ValueError(f"sample {index} is not a number: {value!r}")
        if not math.isfinite(value):
            raise ValueError(f"sample {index} is not finite: {value!r}")
        values.append(float(value))
    return np.array(values, dtype=float)


def harmonic_bins(count: int, cycles: int, highest: int = HIGHEST) -> dict[int, int]:
    """Folded bin of every harmonic 2..highest of M cycles in N samples."""
    count = _whole(count, "N")
    cycles = _whole(cycles, "M")
    highest = _whole(highest, "highest harmonic")
    if highest < 2:
        raise ValueError(f"highest harmonic {highest} is below 2")
    if not 1 <= cycles < count / 2:
        raise ValueError(f"M = {cycles} cycles must be at least 1 and below N/2 = {count / 2:g}")
    common = math.gcd(count, cycles)
    if common != 1:
        raise ValueError(f"N = {count} samples and M = {cycles} cycles are not coprime "
                         f"(common factor {common})")

    bins = {}
    for order in range(2, highest + 1):
        place = order * cycles % count
        bins[order] = count - place if place > count / 2 else place

    edges = {cycles: f"the fundamental's bin {cycles}", 0: "the DC bin 0"}
    if count % 2 == 0:
        edges[count // 2] = f"the Nyquist bin {count // 2}"
    shared: dict[int, list[int]] = {}
    for order, place in bins.items():
        shared.setdefault(place, []).append(order)
    problems = [f"{_orders(shared[place])} on {edge}" for place, edge in edges.items() if place in shared]
    problems += [f"{_orders(orders)} on one bin {place}" for place, orders in shared.items()
                 if len(orders) > 1 and place not in edges]
    if problems:
        raise ValueError(f"N = {count}, M = {cycles} put {', '.join(problems)}. "
                         f"Harmonics 2 to {highest} need N of at least {2 * highest + 1}.")
    return bins


def _orders(orders: list[int]) -> str:
    if len(orders) == 1:
        return f"harmonic {orders[0]}"
    return "harmonics " + ", ".join(str(order) for order in orders[:-1]) + f" and {orders[-1]}"


# ==============================================================================
# S/THD
# ==============================================================================
def sthd(samples, cycles: int, highest: int = HIGHEST) -> Sthd:
    """S/THD in dB of a record of N samples over M cycles, harmonics 2..highest."""
    record = _record(samples)
    bins = harmonic_bins(len(record), cycles, highest)
    count = len(record)
    cycles = int(cycles)

    magnitude = np.abs(np.fft.rfft(record))
    fundamental = float(magnitude[cycles])
    amplitude = 2.0 * fundamental / count
    largest = float(np.max(np.abs(record)))

    # A stuck output still leaves rounding in the fundamental's bin, so an amplitude
    # under 1e-9 of the largest sample is refused rather than measured.
    if amplitude <= 1e-9 * largest:
        raise ValueError(f"the fundamental's bin {cycles} of N = {count}, M = {cycles} holds no signal "
                         f"(amplitude {amplitude:.3g} against samples up to {largest:.3g})")
    distortion = sum(float(magnitude[place]) ** 2 for place in bins.values())
    if distortion == 0.0:
        raise ValueError(f"the bins of harmonics 2 to {highest} are empty, so S/THD is unbounded")

    harmonics = tuple(
        Harmonic(order, place, _dbc(float(magnitude[place]), fundamental))
        for order, place in bins.items())
    return Sthd(sthd_db         = 10.0 * math.log10(fundamental ** 2 / distortion),
                amplitude       = amplitude,
                fundamental_bin = cycles,
                harmonics       = harmonics)


def _dbc(level: float, fundamental: float) -> float:
    return 20.0 * math.log10(level / fundamental) if level > 0.0 else -math.inf


# ==============================================================================
# post script
# ==============================================================================
def sample_names(prefix: str, count: int) -> list[str]:
    width = max(2, len(str(count - 1)))
    return [f"{prefix}{index:0{width}d}" for index in range(count)]


def _arguments(argv: list[str]) -> argparse.Namespace:
    parser = argparse.ArgumentParser(prog="python3 -m sauce.measure.fft",
                                     description="S/THD of a coherent record in an ngspice log")
    parser.add_argument("log", nargs="?", help="ngspice log, default $SIGNOFF_DIR/run.log")
    parser.add_argument("--prefix", required=True, help="samples are PREFIX00, PREFIX01, ...")
    parser.add_argument("--samples", required=True, type=int, help="N")
    parser.add_argument("--cycles", required=True, type=int, help="M")
    parser.add_argument("--highest", type=int, default=HIGHEST, help="highest harmonic counted")
    parser.add_argument("--figure", help="name printed, default PREFIX_sthd_db")
    return parser.parse_args(argv)


def main(argv: list[str] | None = None) -> int:
    options = _arguments(sys.argv[1:] if argv is None else argv)
    figure = options.figure or f"{options.prefix}_sthd_db"
    try:
        for name in (options.prefix, figure):
            if not re.fullmatch(r"[A-Za-z_]\w*", name):
                raise BenchError(f"{name!r} is not a figure name")
        if options.samples < 1:
            raise BenchError(f"--samples {options.samples} is not a positive count")
        text = bench_log(options.log)
        names = sample_names(options.prefix, options.samples)
        figures = parse_figures(text, names)
        result = sthd([figures[name] for name in names], options.cycles, options.highest)
    except (BenchError, ValueError) as error:
        print(f"fft: {error}", file=sys.stderr)
        return 1
    print(f"{figure} = {result.sthd_db:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
