# ==============================================================================
# sauce/catalogue.py               catalogue cells, their sizes and netlists
# ==============================================================================
"""The cells that make builds and signoff lists, each with its netlist."""

from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable

from sauce.netlist import Circuit
from sauce.netlist import circuits
from sauce.primitives.cap_array import BINARY_124, WEIGHT_STAGE, Frame, parse, plan, widths


@dataclass(frozen=True)
class Entry:
    name: str
    cell: str
    kwargs: dict = field(default_factory=dict)

    def circuit(self) -> Circuit:
        return CIRCUITS[self.cell](self.name, **self.kwargs)


def _ring(name: str, width: float = 4.0, height: float = 4.0, well_ring: bool = False) -> Circuit:
    return circuits.guard_ring(name, well_ring)


def _moscap(name: str, w: float = 3.0, l: float = 3.0) -> Circuit:
    return circuits.moscap(name, w, l)


def _series(name: str, w: float = 3.0, l: float = 3.0, switch_w: float = 0.5, switch_l: float = 0.13) -> Circuit:
    return circuits.moscap_series(name, w, l, switch_w, switch_l)


def _parallel(name: str, w: float = 3.0, l: float = 3.0) -> Circuit:
    return circuits.moscap_parallel(name, w, l)


def _array(name: str, capacitors: tuple = BINARY_124, w: float = 3.0, l: float = 3.0, switch_w: float = 0.5,
           switch_l: float = 0.13, rings: int = 1) -> Circuit:
    parsed = parse(capacitors)
    grid = plan(parsed, rings, Frame(w, l, switch_w, switch_l).pitch)
    names = tuple(capacitor.name for capacitor in parsed)
    return circuits.cap_array(name, grid.slots, widths(parsed, w), names, l, switch_w, switch_l)


CIRCUITS: dict[str, Callable[..., Circuit]] = {
    "guard_ring": _ring,
    "moscap": _moscap,
    "moscap_series": _series,
    "moscap_parallel": _parallel,
    "cap_array": _array,
}

CATALOGUE: tuple[Entry, ...] = (
    Entry("guard_ring", "guard_ring"),
    Entry("moscap", "moscap"),
    Entry("moscap_series", "moscap_series"),
    Entry("moscap_parallel", "moscap_parallel"),
    Entry("guard_ring_6u", "guard_ring", {"width": 6.0, "height": 6.0, "well_ring": True}),
    Entry("moscap_6u", "moscap", {"w": 6.0, "l": 6.0}),
    Entry("moscap_series_6u", "moscap_series", {"w": 6.0, "l": 6.0}),
    Entry("moscap_parallel_6u", "moscap_parallel", {"w": 6.0, "l": 6.0}),
    Entry("cap_array_124", "cap_array", {"capacitors": BINARY_124}),
    Entry("cap_array_stage", "cap_array", {"capacitors": WEIGHT_STAGE}),
    Entry("cap_array_124_6u", "cap_array", {"capacitors": BINARY_124, "w": 6.0, "l": 6.0}),
    Entry("moscap_series_4u", "moscap_series", {"w": 4.0, "l": 4.0}),
    Entry("cap_array_stage_4u", "cap_array", {"capacitors": WEIGHT_STAGE, "w": 4.0, "l": 4.0}),
)


def entry(name: str) -> Entry:
    for item in CATALOGUE:
        if item.name == name:
            return item
    raise KeyError(f"no catalogue cell named {name!r}")
