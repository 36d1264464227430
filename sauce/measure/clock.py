# ==============================================================================
# sauce/measure/clock.py           clkgen gaps, lead, high times and current
# ==============================================================================
"""Timing and supply current of the clock generator at one clock rate.

The timing bench writes clock_timing.dat: CLK, the six outputs and the
supply current over three periods. The period starts at the second rising
edge of CLK, and every time is a crossing of half the clock's high level.
Within that period CLK's rise ends phase 2 and starts phase 1, and its fall
ends phase 1 and starts phase 2:

    gap21_ns     P2 falling to the earlier of P1 and P1E rising
    gap12_ns     the later of P1 and P1E falling to P2 rising
    lead_ns      P1E falling to P1 falling
    high1_ns     P1 rising to P1 falling, likewise high1e_ns for P1E
    high2_ns     P2 rising to P2 falling, its fall after the period's end
    fall1_ps     10 to 90 % fall time of P1, likewise fall1e_ps for P1E
    skew_ps      greatest |crossing of a complement - crossing of its phase|
                 over the period's edges of P1B, P1EB and P2B
    idd_ua       mean supply current over the whole period
    period_ns    the period of CLK

    python3 -m sauce.measure.clock [FOLDER]     FOLDER defaults to $SIGNOFF_DIR
"""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from sauce.measure.figures import BenchError, post, read_columns, run_folder
from sauce.measure.waves import check_rising, crossing, edges, integral

COLUMNS = ("time", "v(clk)", "v(p1)", "v(p1b)", "v(p1e)", "v(p1eb)", "v(p2)", "v(p2b)", "idd")
FIGURES = ("gap21_ns", "gap12_ns", "lead_ns", "high1_ns", "high1e_ns", "high2_ns",
           "fall1_ps", "fall1e_ps", "skew_ps", "idd_ua", "period_ns")

# complements and the phase each one mirrors
COMPLEMENTS = {"p1b": "p1", "p1eb": "p1e", "p2b": "p2"}


@dataclass(frozen=True)
class Waves:
    time: numpy.ndarray
    volts: dict[str, numpy.ndarray]
    current: numpy.ndarray


def read_waves(path: Path) -> Waves:
    table = numpy.array(read_columns(path, COLUMNS, "transient file"))
    if len(table) < 10:
        raise BenchError(f"transient file {Path(path).name} has {len(table)} rows, too few for three periods")
    time = table[:, 0]
    check_rising(list(time), "the transient's time")
    volts = {name[2:-1]: table[:, index] for index, name in enumerate(COLUMNS) if name.startswith("v(")}
    return Waves(time, volts, table[:, -1])


# ==============================================================================
# arithmetic
# ==============================================================================
def next_edge(waves: Waves, name: str, level: float, after: float, falling: bool) -> float:
    try:
        return crossing(waves.time, waves.volts[name], level, after, falling)
    except ValueError as error:
        raise ValueError(f"{name.upper()}: {error}") from None


def transition_time(waves: Waves, name: str, high: float, after: float, falling: bool) -> float:
    """10 to 90 % time of the first edge of that sense after `after`."""
    first, second = (0.9, 0.1) if falling else (0.1, 0.9)
    start = next_edge(waves, name, first * high, after, falling)
    return next_edge(waves, name, second * high, start, falling) - start


def timing(waves: Waves) -> dict[str, float]:
    clock = waves.volts["clk"]
    high = float(clock.max())
    if not high > 0:
        raise ValueError("CLK never rises above 0 V")
    half = high / 2
    rises = edges(waves.time, clock, half, falling=False)
    if len(rises) < 3:
        raise ValueError(f"CLK rises {len(rises)} times, three periods need three rising edges")
    start, stop = rises[1], rises[2]
    period = stop - start
    fall = next_edge(waves, "clk", half, start, falling=True)
    if not start < fall < stop:
        raise ValueError("CLK does not fall within the period")

    # phase 2 ends and phase 1 starts on CLK's rise
    p2_fall = next_edge(waves, "p2", half, start, falling=True)
    p1_rise = next_edge(waves, "p1", half, start, falling=False)
    p1e_rise = next_edge(waves, "p1e", half, start, falling=False)
    # phase 1 ends and phase 2 starts on CLK's fall
    p1_fall = next_edge(waves, "p1", half, fall, falling=True)
    p1e_fall = next_edge(waves, "p1e", half, fall, falling=True)
    p2_rise = next_edge(waves, "p2", half, fall, falling=False)
    p2_next = next_edge(waves, "p2", half, stop, falling=True)
    for name, time in (("P1 rising", p1_rise), ("P1E rising", p1e_rise)):
        if not time < fall:
            raise ValueError(f"{name} comes after CLK falls: phase 1 never starts")

    skews = []
    for complement, phase in COMPLEMENTS.items():
        for falling in (True, False):
            edge = next_edge(waves, phase, half, start, falling)
            mirror = next_edge(waves, complement, half, edge - period / 4, not falling)
            skews.append(abs(mirror - edge))

    mean = integral(waves.time, waves.current, start, stop) / period
    return {
        "gap21_ns": (min(p1_rise, p1e_rise) - p2_fall) * 1e9,
        "gap12_ns": (p2_rise - max(p1_fall, p1e_fall)) * 1e9,
        "lead_ns": (p1_fall - p1e_fall) * 1e9,
        "high1_ns": (p1_fall - p1_rise) * 1e9,
        "high1e_ns": (p1e_fall - p1e_rise) * 1e9,
        "high2_ns": (p2_next - p2_rise) * 1e9,
        "fall1_ps": transition_time(waves, "p1", high, fall, falling=True) * 1e12,
        "fall1e_ps": transition_time(waves, "p1e", high, fall, falling=True) * 1e12,
        "skew_ps": max(skews) * 1e12,
        "idd_ua": mean * 1e6,
        "period_ns": period * 1e9,
    }


# ==============================================================================
# post script
# ==============================================================================
def main(argv: list[str] | None = None) -> int:
    return post("clock", lambda named: timing(read_waves(run_folder(named) / "clock_timing.dat")), FIGURES, argv)


if __name__ == "__main__":
    sys.exit(main())
