# ==============================================================================
# sauce/design/wells.py            n-well to substrate junction capacitance
# ==============================================================================
"""Small-signal capacitance of the kit's ddnwpsub junction at 27 C.

The kit models the n-well to p-substrate junction as the subcircuit ddnwpsub.
With xd = 0 its capacitance comes from two diodes: doutcaparea (cj over the
area in um2, cjsw over the perimeter in um) and doutcapcorner (cjsw over a
fixed pj of 14.4 per instance). Each term follows the SPICE level-1 depletion
law C0 / (1 + V / phi)^m for a reverse bias V. The other two diodes of the
subcircuit carry leakage only.
"""

from __future__ import annotations

import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Term:
    farads: float     # per um2 or per um
    potential: float  # V
    grading: float

    def at(self, size: float, bias_v: float) -> float:
        return self.farads * size / (1.0 + bias_v / self.potential) ** self.grading


# ------------------------------------------------------------------------------
# kit values: libs.tech/ngspice/models/diodes.lib, .subckt ddnwpsub, xd = 0
# ------------------------------------------------------------------------------
AREA     = Term(70.13e-18,    0.3357,    0.3874)     # doutcaparea_mod cj, vj, mj
SIDEWALL = Term(471.3008e-18, 0.6372219, 0.2842892)  # doutcaparea_mod cjsw, php, mjsw
CORNER   = Term(389.8354e-18, 0.51,      0.3029153)  # doutcapcorner_mod cjsw, php, mjsw
CORNER_PJ = 14.4                                     # doutcapcorner pj, per instance

TEMPERATURE_C = 27.0           # tnom of both models; no temperature term is applied
BIAS_RANGE = (0.0, 1.32)       # reverse bias in V: ground to the ff supply


def _number(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name}={value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name}={value!r} is not finite")
    return value


def capacitance_ff(area_um2: float, perimeter_um: float, bias_v: float) -> float:
    """ddnwpsub capacitance in fF of one well, reverse-biased by bias_v."""
    area = _number("area_um2", area_um2)
    perimeter = _number("perimeter_um", perimeter_um)
    bias = _number("bias_v", bias_v)
    if area <= 0:
        raise ValueError(f"area_um2={area:g} must be positive")
    # a rectilinear polygon's perimeter is at least that of the square of its area
    if perimeter < 4.0 * math.sqrt(area) * (1 - 1e-9):
        raise ValueError(f"perimeter_um={perimeter:g} is below 4 sqrt(area) = {4 * math.sqrt(area):g}")
    low, high = BIAS_RANGE
    if not low <= bias <= high:
        raise ValueError(f"bias_v={bias:g} V is out of range; allowed {low:g} to {high:g} V reverse bias")

    farads = AREA.at(area, bias) + SIDEWALL.at(perimeter, bias) + CORNER.at(CORNER_PJ, bias)
    return farads * 1e15
