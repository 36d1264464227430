# ==============================================================================
# sauce/measure/mirror.py          current mirror ratio, rout and headroom
# ==============================================================================
"""Ratio error, output resistance and headroom of a current mirror.

The mirror bench holds each output at its headroom h from its own rail,
sweeps h and writes -I(OUT) against h. With n units per output and the unit
current I_u on IN, which the bench prints as unit_a:

    ratio_F_pct   100 (I(h_mid) / (n I_u) - 1), h_mid the window's middle;
                  for a ratioed mirror also OUT2 against OUT1, 100 (I2 n1 / (I1 n2) - 1)
    rout_F_mohm   least dh/dI over the window, central differences
    head_F_v      largest h below h_mid at which dh/dI has fallen to a tenth
                  of its value at h_mid, interpolated in log(dh/dI)

    python3 -m sauce.measure.mirror [FOLDER]   FOLDER defaults to $SIGNOFF_DIR
"""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from sauce.measure.figures import bench_log, parse_figures, post, read_columns, run_folder

SATURATION_FRACTION = 0.1
EDGE_V = 1e-9


@dataclass(frozen=True)
class Window:
    low: float
    high: float

    @property
    def middle(self) -> float:
        return (self.low + self.high) / 2


# sweep file, window in h and units of every swept form
FORMS = {
    "n":     ("mirror_n.dat",     Window(0.30, 0.90), 1),
    "ncasc": ("mirror_ncasc.dat", Window(0.50, 0.90), 1),
    "p":     ("mirror_p.dat",     Window(0.30, 0.90), 1),
    "pcasc": ("mirror_pcasc.dat", Window(0.50, 0.90), 1),
    "tail":  ("mirror_tail.dat",  Window(0.20, 0.30), 2),
    "load":  ("mirror_load.dat",  Window(0.35, 0.50), 1),
}

# printed output currents of the ratioed forms, with their units
RATIOED = {
    "x24n_out1": ("x24n_out1_a", 2),
    "x24n_out2": ("x24n_out2_a", 4),
    "x24p_out1": ("x24p_out1_a", 2),
    "x24p_out2": ("x24p_out2_a", 4),
}

# outputs of one mirror compared with each other, the second over the first
BETWEEN = {
    "x24n": ("x24n_out1", "x24n_out2"),
    "x24p": ("x24p_out1", "x24p_out2"),
}

FIGURES = tuple(f"{kind}_{form}_{unit}" for form in FORMS
                for kind, unit in (("ratio", "pct"), ("rout", "mohm"), ("head", "v"))) + \
          tuple(f"ratio_{output}_pct" for output in RATIOED) + \
          tuple(f"ratio_{mirror}_pct" for mirror in BETWEEN)


# ==============================================================================
# sweep files
# ==============================================================================
def read_sweep(path: Path) -> tuple[list[float], list[float]]:
    """h and -I(OUT) of one wrdata file, header line first."""
    rows = read_columns(path, ("v-sweep", "iout"), "sweep file")
    return [row[0] for row in rows], [row[1] for row in rows]


# ==============================================================================
# arithmetic
# ==============================================================================
def slopes(heads: list[float], currents: list[float]) -> list[float]:
    """dI/dh at every inner point, central differences on unequal steps."""
    if len(heads) != len(currents):
        raise ValueError(f"{len(heads)} headroom points against {len(currents)} currents")
    if len(heads) < 3:
        raise ValueError(f"a sweep of {len(heads)} points has no inner point")
    for before, after in zip(heads, heads[1:]):
        if not after > before:
            raise ValueError(f"sweep does not rise at h = {after:g} V")
    result = [math.nan]
    for index in range(1, len(heads) - 1):
        left = heads[index] - heads[index - 1]
        right = heads[index + 1] - heads[index]
        rise_left = (currents[index] - currents[index - 1]) / left
        rise_right = (currents[index + 1] - currents[index]) / right
        result.append((rise_left * right + rise_right * left) / (left + right))
    result.append(math.nan)
    return result


def resistance(slope: float, head: float) -> float:
    if not slope > 0:
        raise ValueError(f"output current does not rise with headroom at h = {head:g} V (dI/dh = {slope:g})")
    return 1.0 / slope


def interpolate(heads: list[float], values: list[float], head: float) -> float:
    for index in range(len(heads) - 1):
        if heads[index] - EDGE_V <= head <= heads[index + 1] + EDGE_V:
            span = heads[index + 1] - heads[index]
            weight = min(max((head - heads[index]) / span, 0.0), 1.0)
            return values[index] + weight * (values[index + 1] - values[index])
    raise ValueError(f"h = {head:g} V lies outside the sweep")


def resistance_at(heads: list[float], currents: list[float], head: float) -> float:
    """dh/dI at h, interpolated between the slopes of the inner points."""
    rises = slopes(heads, currents)
    return resistance(interpolate(heads[1:-1], rises[1:-1], head), head)


def mirror_figures(heads: list[float], currents: list[float], window: Window, unit_a: float,
                   units: int = 1) -> dict[str, float]:
    """ratio_pct, rout_mohm and head_v of one swept output."""
    check_unit(unit_a)
    if not 0 <= window.low < window.high:
        raise ValueError(f"window {window.low:g} to {window.high:g} V is empty or below the rail")
    rises = slopes(heads, currents)
    inner = heads[1:-1]
    if not (inner[0] - EDGE_V <= window.low and window.high <= inner[-1] + EDGE_V):
        raise ValueError(f"window {window.low:g} to {window.high:g} V is not inside the sweep's inner points "
                         f"{inner[0]:g} to {inner[-1]:g} V")

    ratio = 100.0 * (interpolate(heads, currents, window.middle) / (units * unit_a) - 1.0)

    in_window = [index for index, head in enumerate(heads)
                 if window.low - EDGE_V <= head <= window.high + EDGE_V]
    rout = min(resistance(rises[index], heads[index]) for index in in_window)

    middle = resistance_at(heads, currents, window.middle)
    threshold = SATURATION_FRACTION * middle
    upper_head, upper_r = window.middle, middle
    head = None
    for index in range(len(heads) - 2, 0, -1):
        if heads[index] >= window.middle - EDGE_V:
            continue
        value = resistance(rises[index], heads[index])
        if value < threshold:
            weight = math.log(upper_r / threshold) / math.log(upper_r / value)
            head = upper_head - weight * (upper_head - heads[index])
            break
        upper_head, upper_r = heads[index], value
    if head is None:
        raise ValueError(f"dh/dI stays above a tenth of {middle / 1e6:.4g} Mohm down to h = {heads[1]:g} V")

    return {"ratio_pct": ratio, "rout_mohm": rout / 1e6, "head_v": head}


def check_unit(unit_a: float) -> None:
    if not (isinstance(unit_a, (int, float)) and math.isfinite(unit_a) and unit_a > 0):
        raise ValueError(f"unit current {unit_a!r} is not a positive number")


def ratio_error(current: float, units: int, unit_a: float) -> float:
    check_unit(unit_a)
    if not (isinstance(current, (int, float)) and math.isfinite(current) and current > 0):
        raise ValueError(f"output current {current!r} is not a positive number")
    return 100.0 * (current / (units * unit_a) - 1.0)


def ratio_between(first: float, first_units: int, second: float, second_units: int) -> float:
    """Error of the second output against the first, scaled by their units."""
    for current in (first, second):
        if not (isinstance(current, (int, float)) and math.isfinite(current) and current > 0):
            raise ValueError(f"output current {current!r} is not a positive number")
    return 100.0 * (second * first_units / (first * second_units) - 1.0)


def figures_of(folder: Path, log: str) -> dict[str, float]:
    raw = parse_figures(log, ["unit_a"] + [name for name, _ in RATIOED.values()])
    unit_a = raw["unit_a"]
    result = {}
    for form, (name, window, units) in FORMS.items():
        heads, currents = read_sweep(folder / name)
        try:
            single = mirror_figures(heads, currents, window, unit_a, units)
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from None
        for key, value in single.items():
            kind, unit = key.split("_")
            result[f"{kind}_{form}_{unit}"] = value

    for output, (name, units) in RATIOED.items():
        result[f"ratio_{output}_pct"] = ratio_error(raw[name], units, unit_a)
    for mirror, (first, second) in BETWEEN.items():
        (first_name, first_units), (second_name, second_units) = RATIOED[first], RATIOED[second]
        result[f"ratio_{mirror}_pct"] = ratio_between(raw[first_name], first_units, raw[second_name], second_units)
    return result


# ==============================================================================
# post script
# ==============================================================================
def main(argv: list[str] | None = None) -> int:
    def compute(named: str | None) -> dict[str, float]:
        folder = run_folder(named)
        return figures_of(folder, bench_log(str(folder / "run.log")))

    return post("mirror", compute, FIGURES, argv)


if __name__ == "__main__":
    sys.exit(main())
