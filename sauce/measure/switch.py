# ==============================================================================
# sauce/measure/switch.py          tgate resistance, leakage and injected charge
# ==============================================================================
"""On-resistance, off leakage, turn-off delay and injected charge of the tgates.

The switch bench writes switch_ron.dat (A swept from VSS to vdd with B 1 mV
above it and EN at vdd) and switch_charge.dat (a transient in which EN opens
every switch at 20 ns and closes it at 40 ns, A driven, B on a capacitor),
and prints the current that leaves B with EN at VSS, A and B at 0.8 and
0.4 V and then at 0.4 and 0.8 V. For each size (default, unit, x8):

    ron_S_kohm       greatest on-resistance over A = 0.4 to 0.8 V
    ron0_S_kohm      on-resistance with A at VSS
    ronvdd_S_kohm    on-resistance with A at vdd
    leak_S_pa        greatest |current leaving B| of the two leakage points
    toff_S_ps        EN falling through vdd/2 to ENB rising through vdd/2

and for each switch and capacitor of the transient (name in CHARGES):

    qoff_N_fc        charge left on the capacitor when EN opens the switch,
                     C (V_B after - V_B before), positive when B rises
    qon_N_fc         charge the switch takes from A's source when EN closes
                     it, beyond the charge that recharges the capacitor

and the charge that one edge of the clock takes, as a capacitance:

    cen_x8_ff        charge into tgate_x8's EN over its rising edge, over vdd
    crst_ff          the same for the gate of one node-A reset switch

    python3 -m sauce.measure.switch [FOLDER]    FOLDER defaults to $SIGNOFF_DIR
"""

from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy

from sauce.measure.figures import BenchError, bench_log, parse_figures, post, read_columns, run_folder
from sauce.measure.waves import check_rising, crossing, integral, value_at

SIZES = ("default", "unit", "x8")
WINDOW_V = (0.4, 0.8)
MINIMUM_ROWS = 5

# transient: EN falls at 20 ns and rises at 40 ns, each over 0.2 ns
OPEN_NS = 20.0
CLOSE_NS = 40.0
BEFORE_NS = 0.1
HELD_NS = 38.0
SETTLED_NS = 65.0

# node B of each switch of the transient and its capacitor, fF
CHARGES = {
    "default":  ("qbd", 52.0),
    "unit":     ("qbu", 52.0),
    "unit4":    ("qbu4", 92.0),
    "x8":       ("qb8", 416.0),
    "x84":      ("qb84", 736.0),
    "unitl":    ("qbul", 52.0),
    "unith":    ("qbuh", 52.0),
    "x8l":      ("qb8l", 416.0),
    "x8h":      ("qb8h", 416.0),
}
INVERTERS = {"default": "xqd", "unit": "xqu", "x8": "xq8"}

RON_COLUMNS = ("v-sweep", "v(sig)", "r_default", "r_unit", "r_x8")
CHARGE_COLUMNS = (("time", "v(en)", "ien_x8", "irst") + tuple(f"v({INVERTERS[size]}.enb)" for size in SIZES)
                  + tuple(f"v({node})" for node, _ in CHARGES.values()) + tuple(f"ia_{name}" for name in CHARGES))
LEAKS = tuple(f"leak_{size}_a" for size in SIZES) + tuple(f"leak_back_{size}_a" for size in SIZES)

FIGURES = (tuple(f"{kind}_{size}_{unit}" for size in SIZES
                 for kind, unit in (("ron", "kohm"), ("ron0", "kohm"), ("ronvdd", "kohm"),
                                    ("leak", "pa"), ("toff", "ps")))
           + tuple(f"{kind}_{name}_fc" for name in CHARGES for kind in ("qoff", "qon"))
           + ("cen_x8_ff", "crst_ff"))


# ==============================================================================
# arithmetic
# ==============================================================================
def worst_resistance(volts, ohms, window: tuple[float, float] = WINDOW_V) -> float:
    """Greatest resistance over the window, its edges interpolated."""
    volts, ohms = numpy.asarray(volts, dtype=float), numpy.asarray(ohms, dtype=float)
    check_rising(list(volts), "the swept voltage")
    low, high = window
    if not volts[0] <= low < high <= volts[-1]:
        raise ValueError(f"window {low:g} to {high:g} V is not inside the sweep {volts[0]:g} to {volts[-1]:g} V")
    for volt, ohm in zip(volts, ohms):
        if not ohm > 0:
            raise ValueError(f"on-resistance {ohm:g} ohm at {volt:g} V is not positive: the switch does not conduct")
    inside = ohms[(volts >= low) & (volts <= high)]
    edges = numpy.interp([low, high], volts, ohms)
    return float(max(inside.max(initial=0.0), edges.max()))


def end_resistance(ohms, index: int) -> float:
    value = float(ohms[index])
    if not value > 0:
        raise ValueError(f"on-resistance {value:g} ohm at the sweep's end is not positive")
    return value


def worst_leak(forward_a: float, back_a: float) -> float:
    """Greater magnitude of the current leaving B at the two leakage points, pA."""
    for value in (forward_a, back_a):
        if not math.isfinite(value):
            raise ValueError(f"leakage {value!r} is not finite")
    return max(abs(forward_a), abs(back_a)) * 1e12


def held_charge(times, node, capacitance_ff: float) -> float:
    """qoff in fC: the capacitor's voltage step across the opening edge."""
    before = value_at(times, node, (OPEN_NS - BEFORE_NS) * 1e-9)
    after = value_at(times, node, HELD_NS * 1e-9)
    return capacitance_ff * (after - before)


def drawn_charge(times, node, current, capacitance_ff: float) -> float:
    """qon in fC: charge from A's source over the closing edge less the capacitor's."""
    start, stop = (CLOSE_NS - BEFORE_NS) * 1e-9, SETTLED_NS * 1e-9
    supplied = integral(times, current, start, stop)
    recharge = capacitance_ff * 1e-15 * (value_at(times, node, stop) - value_at(times, node, start))
    return (supplied - recharge) * 1e15


# ==============================================================================
# bench figures
# ==============================================================================
def figures_of(folder: Path, log: str, vdd: float | None = None) -> dict[str, float]:
    leaks = parse_figures(log, LEAKS)
    sweep = numpy.array(read_columns(folder / "switch_ron.dat", RON_COLUMNS, "sweep file"))
    if len(sweep) < MINIMUM_ROWS:
        raise BenchError(f"sweep file switch_ron.dat has {len(sweep)} rows, at least {MINIMUM_ROWS} needed")
    volts = sweep[:, 1]
    vdd = float(volts[-1]) if vdd is None else vdd
    result = {}
    for column, size in enumerate(SIZES, start=2):
        try:
            result[f"ron_{size}_kohm"] = worst_resistance(volts, sweep[:, column]) / 1e3
            result[f"ron0_{size}_kohm"] = end_resistance(sweep[:, column], 0) / 1e3
            result[f"ronvdd_{size}_kohm"] = end_resistance(sweep[:, column], -1) / 1e3
            result[f"leak_{size}_pa"] = worst_leak(leaks[f"leak_{size}_a"], leaks[f"leak_back_{size}_a"])
        except ValueError as error:
            raise ValueError(f"{size}: {error}") from None

    table = numpy.array(read_columns(folder / "switch_charge.dat", CHARGE_COLUMNS, "transient file"))
    if len(table) < MINIMUM_ROWS:
        raise BenchError(f"transient file switch_charge.dat has {len(table)} rows, at least {MINIMUM_ROWS} needed")
    index = {name: position for position, name in enumerate(CHARGE_COLUMNS)}
    times = table[:, 0]
    check_rising(list(times), "the transient's time")
    half = vdd / 2
    opened = crossing(times, table[:, index["v(en)"]], half, (OPEN_NS - 1) * 1e-9, falling=True)
    for size in SIZES:
        inverter = table[:, index[f"v({INVERTERS[size]}.enb)"]]
        result[f"toff_{size}_ps"] = (crossing(times, inverter, half, opened - 1e-9, falling=False) - opened) * 1e12
    start, stop = (CLOSE_NS - BEFORE_NS) * 1e-9, SETTLED_NS * 1e-9
    for name, column in (("cen_x8_ff", "ien_x8"), ("crst_ff", "irst")):
        result[name] = integral(times, table[:, index[column]], start, stop) / vdd * 1e15
    for name, (net, capacitance) in CHARGES.items():
        node = table[:, index[f"v({net})"]]
        result[f"qoff_{name}_fc"] = held_charge(times, node, capacitance)
        result[f"qon_{name}_fc"] = drawn_charge(times, node, table[:, index[f"ia_{name}"]], capacitance)
    return result


# ==============================================================================
# post script
# ==============================================================================
def main(argv: list[str] | None = None) -> int:
    def compute(named: str | None) -> dict[str, float]:
        folder = run_folder(named)
        return figures_of(folder, bench_log(str(folder / "run.log")))

    return post("switch", compute, FIGURES, argv)


if __name__ == "__main__":
    sys.exit(main())
