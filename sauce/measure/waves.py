# ==============================================================================
# sauce/measure/waves.py           crossings and integrals of sampled waves
# ==============================================================================
"""Arithmetic on a bench's sampled waves, times in seconds."""

from __future__ import annotations

import numpy


def check_rising(values, what: str) -> None:
    for before, after in zip(values, values[1:]):
        if not after > before:
            raise ValueError(f"{what} does not rise at {after:g}")


def edges(times, values, level: float, falling: bool) -> list[float]:
    """Every crossing of level in one sense, in order, interpolated."""
    times, values = numpy.asarray(times, dtype=float), numpy.asarray(values, dtype=float)
    before, after = values[:-1], values[1:]
    if falling:
        found = numpy.flatnonzero((before > level) & (after <= level))
    else:
        found = numpy.flatnonzero((before < level) & (after >= level))
    return [float(times[index] + (level - values[index]) / (values[index + 1] - values[index])
                  * (times[index + 1] - times[index])) for index in found]


def crossing(times, values, level: float, after: float, falling: bool) -> float:
    """First time after `after` at which values cross level in the sense asked."""
    for time in edges(times, values, level, falling):
        if time > after:
            return time
    sense = "falling" if falling else "rising"
    raise ValueError(f"no {sense} crossing of {level:g} V after {after * 1e9:g} ns")


def value_at(times, values, time: float) -> float:
    times = numpy.asarray(times, dtype=float)
    if not times[0] <= time <= times[-1]:
        raise ValueError(f"{time * 1e9:g} ns lies outside the transient")
    return float(numpy.interp(time, times, numpy.asarray(values, dtype=float)))


def integral(times, values, start: float, stop: float) -> float:
    """Trapezoidal integral from start to stop, both ends interpolated."""
    times, values = numpy.asarray(times, dtype=float), numpy.asarray(values, dtype=float)
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError(f"{start * 1e9:g} to {stop * 1e9:g} ns is not inside the transient")
    inside = (times > start) & (times < stop)
    grid = numpy.concatenate(([start], times[inside], [stop]))
    samples = numpy.interp(grid, times, values)
    return float(numpy.sum((grid[1:] - grid[:-1]) * (samples[1:] + samples[:-1]) / 2))
