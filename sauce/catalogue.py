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


def _pair(name: str, device: str = "sg13_lv_nmos", w: float = 3.0, l: float = 1.0, fingers: int = 2,
          dummies: int = 1) -> Circuit:
    return circuits.diff_pair(name, device, w, l, fingers, dummies)


def _mirror(name: str, device: str = "sg13_lv_nmos", w: float = 4.0, l: float = 1.0, outputs: tuple = (1,),
            cascode: bool = False, cascode_l: float = 0.5, dummies: int = 1) -> Circuit:
    return circuits.current_mirror(name, device, w, l, outputs, cascode, cascode_l, dummies)


def _tgate(name: str, wn: float = 0.5, wp: float = 1.0, l: float = 0.13, fingers: int = 1) -> Circuit:
    return circuits.tgate(name, wn, wp, l, fingers)


def _clkgen(name: str) -> Circuit:
    return circuits.clkgen(name)


CIRCUITS: dict[str, Callable[..., Circuit]] = {
    "guard_ring": _ring,
    "moscap": _moscap,
    "moscap_series": _series,
    "moscap_parallel": _parallel,
    "cap_array": _array,
    "diff_pair": _pair,
    "current_mirror": _mirror,
    "tgate": _tgate,
    "clkgen": _clkgen,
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
    # transistor arrays: the op-amp's pair is 2 fingers of 3 um by 1 um a side
    Entry("diff_pair", "diff_pair"),
    Entry("diff_pair_x4", "diff_pair", {"w": 2.0, "l": 0.5, "fingers": 4}),
    Entry("diff_pair_p", "diff_pair", {"device": "sg13_lv_pmos"}),
    Entry("diff_pair_p_x4", "diff_pair", {"device": "sg13_lv_pmos", "w": 2.0, "l": 0.5, "fingers": 4}),
    Entry("current_mirror", "current_mirror"),
    Entry("current_mirror_casc", "current_mirror", {"cascode": True}),
    Entry("current_mirror_x24", "current_mirror", {"w": 2.0, "l": 2.0, "outputs": (2, 4)}),
    Entry("current_mirror_p", "current_mirror", {"device": "sg13_lv_pmos"}),
    Entry("current_mirror_p_casc", "current_mirror", {"device": "sg13_lv_pmos", "cascode": True}),
    Entry("current_mirror_p_x24", "current_mirror", {"device": "sg13_lv_pmos", "w": 2.0, "l": 2.0,
                                                      "outputs": (2, 4)}),
    # the op-amp's first stage at 9.5 uA a unit: its 19 uA tail, 2 units at 0.2 to 0.3 V,
    # and its cascode pmos load at 0.35 to 0.5 V below the supply (mirror bench)
    Entry("current_mirror_tail", "current_mirror", {"w": 10.0, "l": 4.0, "outputs": (2,)}),
    Entry("current_mirror_p_load", "current_mirror", {"device": "sg13_lv_pmos", "w": 10.0, "l": 1.0,
                                                       "cascode": True}),
    # switches: the unit's and the 8-unit bit's keep one time constant per bit
    Entry("tgate", "tgate"),
    Entry("tgate_unit", "tgate", {"wn": 1.0, "wp": 2.0}),
    Entry("tgate_x8", "tgate", {"wn": 2.0, "wp": 4.0, "fingers": 4}),
    Entry("clkgen", "clkgen"),
)

TRANSISTOR_ARRAYS: tuple[Entry, ...] = tuple(item for item in CATALOGUE if item.cell in ("diff_pair", "current_mirror"))


def entry(name: str) -> Entry:
    for item in CATALOGUE:
        if item.name == name:
            return item
    raise KeyError(f"no catalogue cell named {name!r}")
