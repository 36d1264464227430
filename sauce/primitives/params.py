# ==============================================================================
# sauce/primitives/params.py       allowed ranges of the generator parameters
# ==============================================================================
from __future__ import annotations

WIDTH_RANGE = (1.0, 10.0)
LENGTH_RANGE = (1.0, 10.0)
BIAS_RANGE = (0.55, 0.75)
SWITCH_WIDTH_RANGE = (0.15, 2.0)
SWITCH_LENGTH_RANGE = (0.13, 1.0)
RING_BOX_RANGE = (0.5, 500.0)
DEVICES = ("sg13_lv_pmos",)
FORMS = ("series", "parallel")


def in_range(name: str, value: float, allowed: tuple[float, float], unit: str = "um") -> float:
    low, high = allowed
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name}={value!r} is not a number; allowed {low:g} to {high:g} {unit}")
    if not low - 1e-9 <= value <= high + 1e-9:
        raise ValueError(f"{name}={value:g} {unit} is out of range; allowed {low:g} to {high:g} {unit}")
    return float(value)


def one_of(name: str, value: str, allowed: tuple[str, ...]) -> str:
    if value not in allowed:
        raise ValueError(f"{name}={value!r} is not allowed; allowed: {', '.join(allowed)}")
    return value


def on_grid(name: str, value: float, grid: float = 0.005) -> float:
    if abs(round(value / grid) * grid - value) > 1e-9:
        raise ValueError(f"{name}={value:g} um is off the {grid * 1000:g} nm grid; allowed 1 to 10 um on that grid")
    return value
