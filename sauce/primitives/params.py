# ==============================================================================
# sauce/primitives/params.py       allowed ranges of the generator parameters
# ==============================================================================
from __future__ import annotations

import functools
import inspect

from sauce.devices import BODIES

WIDTH_RANGE = (1.0, 10.0)
LENGTH_RANGE = (1.0, 10.0)
BIAS_RANGE = (0.55, 0.75)
SWITCH_WIDTH_RANGE = (0.15, 2.0)
SWITCH_LENGTH_RANGE = (0.13, 1.0)
RING_BOX_RANGE = (0.5, 500.0)
RINGS_RANGE = (1, 4)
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
        raise ValueError(f"{name}={value:g} um is off the {grid * 1000:g} nm grid; allowed values lie on that grid")
    return value


# ------------------------------------------------------------------------------
# checks ahead of gdsfactory's cache
# ------------------------------------------------------------------------------
def check_flag(name: str, value) -> bool:
    if not isinstance(value, bool):
        raise ValueError(f"{name}={value!r} is not allowed; allowed: True, False")
    return value


def check_count(name: str, value, allowed: tuple[int, int]) -> int:
    low, high = allowed
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise ValueError(f"{name}={value!r} is out of range; allowed whole numbers {low} to {high}")
    return value


LENGTHS = {
    "w": WIDTH_RANGE, "l": LENGTH_RANGE,
    "switch_w": SWITCH_WIDTH_RANGE, "switch_l": SWITCH_LENGTH_RANGE,
    "width": RING_BOX_RANGE, "height": RING_BOX_RANGE,
}


def validate(arguments: dict) -> None:
    """Check every known parameter of a cell call; unknown names are refused."""
    for name, value in arguments.items():
        if name in LENGTHS:
            on_grid(name, in_range(name, value, LENGTHS[name]))
        elif name == "bias":
            in_range(name, value, BIAS_RANGE, unit="V")
        elif name == "device":
            one_of(name, value, DEVICES)
        elif name == "body":
            one_of(name, value, BODIES)
        elif name == "well_ring":
            check_flag(name, value)
        elif name == "rings":
            check_count(name, value, RINGS_RANGE)
        elif name == "capacitors":
            from sauce.primitives.cap_array import parse
            parse(value)
        else:
            raise ValueError(f"{name}={value!r}: no range is known for this parameter")


def checked(cell_function):
    """Validate the arguments before gdsfactory's cell cache is asked.

    gdsfactory names a cell from its arguments and returns a cached cell for a
    name it has seen, so a call such as w="3" would reach the cell built for
    w=3.0 without running the body's own checks.
    """
    signature = inspect.signature(cell_function)

    @functools.wraps(cell_function)
    def function(*args, **kwargs):
        bound = signature.bind(*args, **kwargs)
        bound.apply_defaults()
        validate(dict(bound.arguments))
        return cell_function(*args, **kwargs)

    return function
