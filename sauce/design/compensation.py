# ==============================================================================
# sauce/design/compensation.py     compensated C(V) from one device's C(V)
# ==============================================================================
"""Charge-conservation prediction of the series unit and the parallel pair.

Both forms are predicted from the C(V) of one moscap, swept finely with its
gate below its well: V is the well's voltage above the gate, C(V) the small-
signal capacitance and Q(V) its integral, the charge on the well plate.

Series unit (moscap_series). Node A, the joined gates, is reset to VSS with X
and Y at VCM and then floats. With Y held at VCM and X at VCM + v, node A
settles where its charge is unchanged,

    Q(VX - VA) + Q(VY - VA) - CA VA = Q(VCM - A0) + Q(VCM - A0) - CA A0

where A0 is the level node A froze at when its switch opened and CA is node
A's capacitance to VSS. The bench meters the charge that a step of X pushes
into the held plate Y, which is

    C1 C2 / (C1 + C2 + CA),    C1 = C(VX - VA), C2 = C(VY - VA)

Parallel pair (moscap_parallel). C1 has its well on SIG and its gate on BN
(VSS), C2 its gate on SIG and its well on BP (vdd), so C = C(VSIG) + C(vdd - VSIG).
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from functools import cached_property

import numpy as np

from sauce.measure.cv import SIGNAL_V, parts

BISECTIONS = 80


@dataclass(frozen=True)
class Curve:
    """C(V) of one device on a rising grid of voltages, in V and fF."""

    volts: tuple[float, ...]
    caps: tuple[float, ...]

    def __post_init__(self):
        volts = np.asarray(self.volts, dtype=float)
        caps = np.asarray(self.caps, dtype=float)
        if volts.ndim != 1 or volts.shape != caps.shape:
            raise ValueError(f"C(V) needs one capacitance per voltage, got {volts.shape} and {caps.shape}")
        if len(volts) < 3:
            raise ValueError(f"C(V) needs at least 3 points, got {len(volts)}")
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(caps))):
            raise ValueError("C(V) holds a value that is not finite")
        if np.any(np.diff(volts) <= 0):
            raise ValueError("C(V) voltages must rise from point to point")
        if np.any(caps <= 0):
            raise ValueError("C(V) holds a capacitance that is not positive")
        object.__setattr__(self, "volts", tuple(float(value) for value in volts))
        object.__setattr__(self, "caps", tuple(float(value) for value in caps))

    @cached_property
    def _charges(self) -> np.ndarray:
        grid, caps = np.asarray(self.volts), np.asarray(self.caps)
        return np.concatenate(([0.0], np.cumsum((caps[1:] + caps[:-1]) / 2 * np.diff(grid))))

    @property
    def span(self) -> tuple[float, float]:
        return self.volts[0], self.volts[-1]

    def _inside(self, volts: float) -> float:
        low, high = self.span
        if not (math.isfinite(volts) and low <= volts <= high):
            raise ValueError(f"bias {volts:.4f} V lies outside the swept C(V), {low:g} to {high:g} V")
        return volts

    def capacitance(self, volts: float) -> float:
        return float(np.interp(self._inside(volts), self.volts, self.caps))

    def charge(self, volts: float) -> float:
        """Charge in fC from the first point to volts, C taken linear between points."""
        volts = self._inside(volts)
        grid, caps = self.volts, self.caps
        index = min(int(np.searchsorted(grid, volts, side="right")) - 1, len(grid) - 2)
        step = volts - grid[index]
        slope = (caps[index + 1] - caps[index]) / (grid[index + 1] - grid[index])
        return float(self._charges[index] + caps[index] * step + slope * step * step / 2)


# ==============================================================================
# series unit
# ==============================================================================
def node_a(curve: Curve, vcm: float, signal: float, node_a_ff: float = 0.0, reset_v: float = 0.0) -> float:
    """Voltage of the floating node A with X at VCM + signal and Y at VCM."""
    if not (math.isfinite(node_a_ff) and node_a_ff >= 0):
        raise ValueError(f"node A capacitance {node_a_ff!r} fF must be finite and at least 0")
    x, y = vcm + signal, vcm
    held = 2 * curve.charge(vcm - reset_v) - node_a_ff * reset_v

    def excess(a: float) -> float:
        return curve.charge(x - a) + curve.charge(y - a) - node_a_ff * a - held

    # the excess falls as A rises; A may go only where both biases stay swept
    low_v, high_v = curve.span
    low, high = max(x, y) - high_v, min(x, y) - low_v
    if low > high or excess(low) < 0 or excess(high) > 0:
        raise ValueError(f"node A leaves the swept C(V) at VCM {vcm:g} V and signal {signal:+g} V")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def series_capacitance(curve: Curve, vcm: float, signal: float, node_a_ff: float = 0.0,
                       reset_v: float = 0.0) -> float:
    a = node_a(curve, vcm, signal, node_a_ff, reset_v)
    first = curve.capacitance(vcm + signal - a)
    second = curve.capacitance(vcm - a)
    return first * second / (first + second + node_a_ff)


def series_parts(curve: Curve, vcm: float, signal: float = SIGNAL_V, node_a_ff: float = 0.0,
                 reset_v: float = 0.0) -> tuple[float, float]:
    """Odd and even part of the series unit, in percent."""
    return parts(*(series_capacitance(curve, vcm, level, node_a_ff, reset_v)
                   for level in (-signal, 0.0, signal)))


# ==============================================================================
# parallel pair
# ==============================================================================
def parallel_capacitance(curve: Curve, vcm: float, vdd: float, signal: float) -> float:
    return curve.capacitance(vcm + signal) + curve.capacitance(vdd - vcm - signal)


def parallel_parts(curve: Curve, vcm: float, vdd: float, signal: float = SIGNAL_V) -> tuple[float, float]:
    """Odd and even part of the parallel pair, in percent."""
    return parts(*(parallel_capacitance(curve, vcm, vdd, level) for level in (-signal, 0.0, signal)))


# ==============================================================================
# stage
# ==============================================================================
STAGE_FORMS = ("series", "single", "parallel")
SECANT_STEPS = 30


def _solve_falling(function, low: float, high: float, what: str) -> float:
    """Root of a function that falls from low to high, by bisection."""
    if function(low) < 0 or function(high) > 0:
        raise ValueError(f"{what} leaves the swept C(V)")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def summing_charge(curve: Curve, form: str, vcm: float, signal: float, outer_scale: float = 1.0,
                   reset_v: float = 0.0) -> float:
    """Charge in fC that one unit gives the summing node, held at VCM, when its outer plate moves by signal.

    series: node A frozen at reset_v, charge of the summing-side well; outer_scale
    scales the outer device (W halved is 0.5). single: well on the outer plate,
    gate held VCM below the summing node. parallel: that device plus one with its
    gate on the outer plate and its well held VCM above the summing node.
    """
    if form not in STAGE_FORMS:
        raise ValueError(f"form {form!r} is not one of {', '.join(STAGE_FORMS)}")
    if not (math.isfinite(outer_scale) and outer_scale > 0):
        raise ValueError(f"outer scale {outer_scale!r} must be finite and above 0")
    if form == "single":
        return -(curve.charge(vcm + signal) - curve.charge(vcm))
    if form == "parallel":
        return -(curve.charge(vcm + signal) - curve.charge(vcm)) + (curve.charge(vcm - signal) - curve.charge(vcm))

    x, y = vcm + signal, vcm
    held = (outer_scale + 1) * curve.charge(vcm - reset_v)
    low_v, high_v = curve.span
    a = _solve_falling(lambda a: outer_scale * curve.charge(x - a) + curve.charge(y - a) - held,
                       max(x, y) - high_v + 1e-12, min(x, y) - low_v - 1e-12,
                       f"node A at VCM {vcm:g} V and signal {signal:+g} V")
    return curve.charge(y - a) - curve.charge(y - reset_v)


def stage_output(curve: Curve, form: str, code: int, vcm: float, signal: float, feedback_units: int = 16,
                 feedback_scale: float = 1.0, reset_v: float = 0.0, span: float = 0.4) -> float:
    """Output step of one half around an ideal virtual ground, from charge balance."""
    target = -code * summing_charge(curve, form, vcm, signal, reset_v=reset_v)

    # a unit's summing charge falls as its outer plate rises
    def excess(out: float) -> float:
        return feedback_units * summing_charge(curve, form, vcm, out, feedback_scale, reset_v) - target

    return _solve_falling(excess, -span, span, f"the output for signal {signal:+g} V")


def differential_output(curve: Curve, form: str, code: int, vcm: float, signal: float, p_scale: float = 1.0,
                        reset_v: float = 0.0, common_mode: bool = True) -> float:
    """OUTP - OUTN for +signal on INP and -signal on INN.

    With common_mode, the op-amp holds its output common mode at VCM and the
    summing nodes move together by s, which solves 2 s + g_P(v - s) + g_N(-v - s) = 0
    for each half's own transfer g. A unit's charge depends only on the voltage
    between its plates, so each half keeps its transfer. Without it, every
    summing node is held at VCM.
    """
    def half(level: float, scale: float) -> float:
        return stage_output(curve, form, code, vcm, level, feedback_scale=scale, reset_v=reset_v)

    if not common_mode:
        return half(signal, p_scale) - half(-signal, 1.0)

    def excess(shift: float) -> float:
        return 2 * shift + half(signal - shift, p_scale) + half(-signal - shift, 1.0)

    # secant from s = 0; the excess rises with slope near 2 (1 + code/16)
    shift, previous = 0.0, 1e-4
    value, previous_value = excess(shift), excess(previous)
    for _ in range(SECANT_STEPS):
        if abs(value) < 1e-13:
            break
        slope = (value - previous_value) / (shift - previous)
        previous, previous_value = shift, value
        shift -= value / slope
        value = excess(shift)
    else:
        raise ValueError(f"the summing nodes' common mode did not settle for signal {signal:+g} V")
    return half(signal - shift, p_scale) - half(-signal - shift, 1.0)


def predicted_record(curve: Curve, form: str, code: int, vcm: float, vpp: float, samples: int = 20,
                     cycles: int = 3, p_scale: float = 1.0, reset_v: float = 0.0,
                     common_mode: bool = True) -> np.ndarray:
    """Differential output at every sample of a coherent record."""
    phases = 2 * math.pi * cycles * np.arange(samples) / samples
    amplitude = vpp / 4
    return np.array([differential_output(curve, form, code, vcm, amplitude * math.sin(phase), p_scale, reset_v,
                                         common_mode) for phase in phases])
