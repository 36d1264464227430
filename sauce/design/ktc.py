# ==============================================================================
# sauce/design/ktc.py              sampled kT/C noise of each capacitor form
# ==============================================================================
"""Sampled thermal noise of a single capacitor, the series unit and the parallel pair.

Each form transfers charge from its input plate X into a summing node Y that
the op-amp holds. Noise is given two ways: as the charge variance one event
leaves on Y (C^2), and referred to the input plate as a voltage variance (V^2),
the charge variance over the square of the transferred capacitance.

A plate event is a switch on X opening (or closing onto a new source and
settling) while Y is held. X then carries kT / CX, where CX is everything X
sees with A floating, and Y receives CS times it:

    single      CS = C,                         CX = C + CJ
    series      CS = C1 C2 / (C1 + C2 + CA),    CX = C1 (C2 + CA) / (C1 + C2 + CA) + CJ
    parallel    CS = C1 + C2,                   CX = C1 + C2 + CJ

CJ is the junction of X's own well. It lowers the input plate's noise, never
the transferred charge's gain.

A node-A event is the reset switch of a series unit opening with X and Y
held. Node A keeps kT / (C1 + C2 + CA) and Y a charge C2 times that level.
That charge stays constant for as long as A floats, so it drops out of every
charge transferred after the summing node was released. In the stage node A
opens on P1E before P1 releases the summing node, so the term is counted only
when ``node_a_first`` is False (node A opening after the summing node, or a
stage that samples its input).

A cycle holds two events, the release of the summing node and the end of
phase 2, so its transferred charge carries twice the figure of one event.
Where node A is still held at the release, the charge on Y at that instant
carries the plate term and node A's term together, because the plate term is
what is left with A's charge known and node A's term is the spread of that
charge. Both events then count ``series(node_a_first=False)``.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
TEMP_RANGE_C = (-40.0, 125.0)
CAP_RANGE_FF = (0.01, 1.0e6)


@dataclass(frozen=True)
class Noise:
    """Charge variance on Y and its input-referred voltage variance, per event."""

    transferred_f: float
    charge_c2: float

    @property
    def input_v2(self) -> float:
        return self.charge_c2 / self.transferred_f ** 2

    @property
    def input_uv(self) -> float:
        return 1e6 * math.sqrt(self.input_v2)


# ==============================================================================
# argument checks
# ==============================================================================
def _value(name: str, value, low: float, high: float, zero_ok: bool = False) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} {value!r} is not finite")
    if zero_ok and value == 0.0:
        return value
    if not low <= value <= high:
        lowest = "0 or " if zero_ok else ""
        raise ValueError(f"{name} {value:g} lies outside {lowest}{low:g} to {high:g}")
    return value


def _cap(name: str, value, zero_ok: bool = False) -> float:
    return 1e-15 * _value(f"{name} (fF)", value, *CAP_RANGE_FF, zero_ok=zero_ok)


def _flag(name: str, value) -> bool:
    if not isinstance(value, bool):
        raise ValueError(f"{name} {value!r} is not True or False")
    return value


def kt(temp_c: float = 27.0) -> float:
    """kT in J at temp_c."""
    return BOLTZMANN * (KELVIN + _value("temperature (C)", temp_c, *TEMP_RANGE_C))


# ==============================================================================
# forms
# ==============================================================================
def single(c_ff: float, cj_ff: float = 0.0, temp_c: float = 27.0) -> Noise:
    """One plate event of a single capacitor C_ff."""
    c, cj = _cap("C", c_ff), _cap("CJ", cj_ff, zero_ok=True)
    return Noise(c, kt(temp_c) * c * c / (c + cj))


def series_plate(c1_ff: float, c2_ff: float, ca_ff: float = 0.0, cj_ff: float = 0.0,
                 temp_c: float = 27.0) -> Noise:
    """One plate event of the series unit, node A floating."""
    c1, c2 = _cap("C1", c1_ff), _cap("C2", c2_ff)
    ca, cj = _cap("CA", ca_ff, zero_ok=True), _cap("CJ", cj_ff, zero_ok=True)
    total = c1 + c2 + ca
    transferred = c1 * c2 / total
    plate = c1 * (c2 + ca) / total + cj
    return Noise(transferred, kt(temp_c) * transferred ** 2 / plate)


def series_node_a(c1_ff: float, c2_ff: float, ca_ff: float = 0.0, temp_c: float = 27.0) -> Noise:
    """Node A's reset opening with X and Y held, as charge on Y."""
    c1, c2 = _cap("C1", c1_ff), _cap("C2", c2_ff)
    ca = _cap("CA", ca_ff, zero_ok=True)
    total = c1 + c2 + ca
    return Noise(c1 * c2 / total, kt(temp_c) * c2 * c2 / total)


def series(c1_ff: float, c2_ff: float, ca_ff: float = 0.0, cj_ff: float = 0.0,
           node_a_first: bool = True, temp_c: float = 27.0) -> Noise:
    """One plate event of the series unit, plus node A's term where it reaches Y."""
    node_a_first = _flag("node_a_first", node_a_first)
    plate = series_plate(c1_ff, c2_ff, ca_ff, cj_ff, temp_c)
    if node_a_first:
        return plate
    frozen = series_node_a(c1_ff, c2_ff, ca_ff, temp_c)
    return Noise(plate.transferred_f, plate.charge_c2 + frozen.charge_c2)


def parallel(c1_ff: float, c2_ff: float, cj_ff: float = 0.0, temp_c: float = 27.0) -> Noise:
    """One plate event of the parallel pair with its bias nodes held."""
    c1, c2 = _cap("C1", c1_ff), _cap("C2", c2_ff)
    cj = _cap("CJ", cj_ff, zero_ok=True)
    return Noise(c1 + c2, kt(temp_c) * (c1 + c2) ** 2 / (c1 + c2 + cj))


# ==============================================================================
# the rule
# ==============================================================================
def series_to_parallel_area(node_a_first: bool = True) -> float:
    """Gate area of a series unit over that of a parallel pair at equal noise.

    Both forms are built from equal devices. The series unit of two devices
    of C transfers C/2, the pair of two devices of C transfers 2C.
    """
    node_a_first = _flag("node_a_first", node_a_first)
    device_ff = 100.0
    series_noise = series(device_ff, device_ff, node_a_first=node_a_first).input_v2
    parallel_noise = parallel(device_ff, device_ff).input_v2
    return series_noise / parallel_noise
