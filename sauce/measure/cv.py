# ==============================================================================
# sauce/measure/cv.py              odd and even parts of C(V)
# ==============================================================================
"""Odd and even parts of a capacitor's C(V) over a signal of +-v.

A C(V) bench prints, at each VCM of VCMS, the capacitance at signal -v, 0 and
+v as cNNN_low_ff, cNNN_ff and cNNN_high_ff. From them

    oddNNN_pct  = 100 (C(+v) - C(-v)) / (2 C(0))
    evenNNN_pct = 100 ((C(+v) + C(-v)) / 2 - C(0)) / C(0)

A fully differential stage cancels the second harmonic that the odd part
makes, but not the third harmonic of the even part.

    python3 -m sauce.measure.cv [LOG]        LOG defaults to $SIGNOFF_DIR/run.log
"""

from __future__ import annotations

import math
import sys

from sauce.measure.figures import bench_log, parse_figures, post

SIGNAL_V = 0.15
VCMS = ("055", "060", "075")
POINTS = ("low", "middle", "high")


def raw_names(vcm: str) -> tuple[str, str, str]:
    return f"c{vcm}_low_ff", f"c{vcm}_ff", f"c{vcm}_high_ff"


RAW = tuple(name for vcm in VCMS for name in raw_names(vcm))
PARTS = tuple(f"{kind}{vcm}_pct" for vcm in VCMS for kind in ("odd", "even"))


# ==============================================================================
# arithmetic
# ==============================================================================
def parts(low: float, middle: float, high: float) -> tuple[float, float]:
    """Odd and even part in percent of C(0), from C(-v), C(0) and C(+v)."""
    for point, value in zip(POINTS, (low, middle, high)):
        if value is None:
            raise ValueError(f"C(V) point {point} is missing")
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"C(V) point {point} is not a number: {value!r}")
        if not math.isfinite(value):
            raise ValueError(f"C(V) point {point} is not finite: {value!r}")
        if value <= 0:
            raise ValueError(f"C(V) point {point} is not a positive capacitance: {value!r}")
    odd = 100.0 * (high - low) / (2.0 * middle)
    even = 100.0 * ((high + low) / 2.0 - middle) / middle
    return odd, even


def parts_of(figures: dict[str, float]) -> dict[str, float]:
    """oddNNN_pct and evenNNN_pct for every VCM, from a bench's raw figures."""
    result = {}
    for vcm in VCMS:
        missing = [name for name in raw_names(vcm) if name not in figures]
        if missing:
            raise ValueError(f"figure {missing[0]} missing")
        odd, even = parts(*(figures[name] for name in raw_names(vcm)))
        result[f"odd{vcm}_pct"] = odd
        result[f"even{vcm}_pct"] = even
    return result


# ==============================================================================
# post script
# ==============================================================================
def main(argv: list[str] | None = None) -> int:
    return post("cv parts", lambda named: parts_of(parse_figures(bench_log(named), RAW)), PARTS, argv)


if __name__ == "__main__":
    sys.exit(main())
