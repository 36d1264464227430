# ==============================================================================
# sauce/measure/charge.py          harmonics of a capacitor's transferred charge
# ==============================================================================
"""Harmonic distortion of the charge a capacitor transfers, from five levels.

The charge-linearity bench prints, at each VCM of VCMS, the charge pushed into
the held plate with the driven plate at -2h, -h, +h and +2h from VCM (h = 75
mV), as qNNN_m2_fc, qNNN_m1_fc, qNNN_p1_fc and qNNN_p2_fc. With Q(0) = 0 the
five levels fix Q(v) = a1 v + a2 v^2 + a3 v^3 + a4 v^4 exactly. A sine of
amplitude A = 2h then gives

    fundamental  a1 A + 3/4 a3 A^3
    second       a2 A^2 / 2 + a4 A^4 / 2
    third        a3 A^3 / 4

printed as qNNN_ff (a1, the small-signal capacitance in fF), hd2NNN_db and
hd3NNN_db (dBc). A differential stage cancels the second harmonic, so hd3 is
its figure. The even part of C(V) at v gives the same third harmonic as
even / 12 at A = v, which is the cross-check against the C(V) bench.

    python3 -m sauce.measure.charge [LOG]     LOG defaults to $SIGNOFF_DIR/run.log
"""

from __future__ import annotations

import math
import sys

from sauce.measure.figures import bench_log, parse_figures, post

STEP_V = 0.075
VCMS = ("055", "060", "075")
LEVELS = ("m2", "m1", "p1", "p2")
FLOOR_DB = -200.0


def raw_names(vcm: str) -> tuple[str, ...]:
    return tuple(f"q{vcm}_{level}_fc" for level in LEVELS)


RAW = tuple(name for vcm in VCMS for name in raw_names(vcm))
FIGURES = tuple(f"{kind}{vcm}_{unit}" for vcm in VCMS for kind, unit in (("q", "ff"), ("hd2", "db"), ("hd3", "db")))


# ==============================================================================
# arithmetic
# ==============================================================================
def coefficients(m2: float, m1: float, p1: float, p2: float, step: float = STEP_V) -> tuple[float, ...]:
    """a1 to a4 of Q(v) through Q(0) = 0 and the four levels, in charge per V^k."""
    for level, value in zip(LEVELS, (m2, m1, p1, p2)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"charge at level {level} is not a number: {value!r}")
        if not math.isfinite(value):
            raise ValueError(f"charge at level {level} is not finite: {value!r}")
    if not (isinstance(step, (int, float)) and math.isfinite(step) and step > 0):
        raise ValueError(f"level step {step!r} must be a positive number")

    odd1, odd2 = (p1 - m1) / 2, (p2 - m2) / 2
    even1, even2 = (p1 + m1) / 2, (p2 + m2) / 2
    a3 = (odd2 - 2 * odd1) / (6 * step ** 3)
    a1 = (odd1 - a3 * step ** 3) / step
    a4 = (even2 - 4 * even1) / (12 * step ** 4)
    a2 = (even1 - a4 * step ** 4) / step ** 2
    if not (a1 > 0):
        raise ValueError(f"charge does not rise with the plate voltage (a1 = {a1:g})")
    return a1, a2, a3, a4


def _dbc(level: float, fundamental: float) -> float:
    ratio = abs(level) / abs(fundamental)
    return FLOOR_DB if ratio <= 10 ** (FLOOR_DB / 20) else 20 * math.log10(ratio)


def harmonics(m2: float, m1: float, p1: float, p2: float, step: float = STEP_V) -> tuple[float, float, float]:
    """a1, and the second and third harmonic in dBc for a sine of amplitude 2 step."""
    a1, a2, a3, a4 = coefficients(m2, m1, p1, p2, step)
    amplitude = 2 * step
    fundamental = a1 * amplitude + 0.75 * a3 * amplitude ** 3
    second = a2 * amplitude ** 2 / 2 + a4 * amplitude ** 4 / 2
    third = a3 * amplitude ** 3 / 4
    return a1, _dbc(second, fundamental), _dbc(third, fundamental)


def figures_of(raw: dict[str, float]) -> dict[str, float]:
    result = {}
    for vcm in VCMS:
        missing = [name for name in raw_names(vcm) if name not in raw]
        if missing:
            raise ValueError(f"figure {missing[0]} missing")
        gain, second, third = harmonics(*(raw[name] for name in raw_names(vcm)))
        result[f"q{vcm}_ff"] = gain
        result[f"hd2{vcm}_db"] = second
        result[f"hd3{vcm}_db"] = third
    return result


# ==============================================================================
# post script
# ==============================================================================
def main(argv: list[str] | None = None) -> int:
    return post("charge linearity", lambda named: figures_of(parse_figures(bench_log(named), RAW)), FIGURES, argv)


if __name__ == "__main__":
    sys.exit(main())
