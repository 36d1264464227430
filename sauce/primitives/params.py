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

# transistor arrays: width and length of one finger, counts of fingers and units
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
FINGER_WIDTH_RANGE = (0.5, 10.0)
FINGER_LENGTH_RANGE = (0.13, 10.0)
FINGERS_RANGE = (1, 8)
DUMMIES_RANGE = (1, 4)
OUTPUTS_RANGE = (1, 4)
UNITS_RANGE = (1, 8)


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


def check_units(name: str, value) -> tuple[int, ...]:
    """A tuple of unit counts, one per output."""
    low, high = OUTPUTS_RANGE
    if not isinstance(value, tuple) or not low <= len(value) <= high:
        raise ValueError(f"{name}={value!r} is out of range; allowed a tuple of {low} to {high} unit counts")
    for count in value:
        check_count(name, count, UNITS_RANGE)
    return value


def validate(arguments: dict, devices: tuple[str, ...] = DEVICES, lengths: dict | None = None) -> None:
    """Check every known parameter of a cell call; unknown names are refused."""
    lengths = {**LENGTHS, **(lengths or {})}
    for name, value in arguments.items():
        if name in lengths:
            on_grid(name, in_range(name, value, lengths[name]))
        elif name == "device":
            one_of(name, value, devices)
        elif name in ("fingers", "dummies"):
            check_count(name, value, FINGERS_RANGE if name == "fingers" else DUMMIES_RANGE)
        elif name == "outputs":
            check_units(name, value)
        elif name == "cascode":
            check_flag(name, value)
        elif name == "bias":
            in_range(name, value, BIAS_RANGE, unit="V")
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


# finger sizes of transistor arrays, in place of the capacitor ranges
TRANSISTOR_LENGTHS = {"w": FINGER_WIDTH_RANGE, "l": FINGER_LENGTH_RANGE, "cascode_l": FINGER_LENGTH_RANGE}

# switch: each finger's nmos and pmos width, and one length for both
SWITCH_LENGTHS = {"wn": FINGER_WIDTH_RANGE, "wp": FINGER_WIDTH_RANGE, "l": SWITCH_LENGTH_RANGE}


def checked(cell_function=None, *, devices: tuple[str, ...] = DEVICES, lengths: dict | None = None):
    """Validate the arguments before gdsfactory's cell cache is asked.

    gdsfactory names a cell from its arguments and returns a cached cell for a
    name it has seen, so a call such as w="3" would reach the cell built for
    w=3.0 without running the body's own checks. Used bare, or with the
    devices and length ranges of a transistor cell.
    """
    def wrap(function_to_check):
        signature = inspect.signature(function_to_check)

        @functools.wraps(function_to_check)
        def function(*args, **kwargs):
            bound = signature.bind(*args, **kwargs)
            bound.apply_defaults()
            validate(dict(bound.arguments), devices, lengths)
            return function_to_check(*args, **kwargs)

        return function

    return wrap(cell_function) if cell_function is not None else wrap
