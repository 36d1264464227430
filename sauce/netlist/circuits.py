# ==============================================================================
# sauce/netlist/circuits.py        topology of each primitive
# ==============================================================================
from __future__ import annotations

from sauce.netlist import Circuit, mos

PMOS = "sg13_lv_pmos"
NMOS = "sg13_lv_nmos"


def guard_ring(name: str, well_ring: bool) -> Circuit:
    ports = ("VSS", "WELL") if well_ring else ("VSS",)
    return Circuit(name, ports, title="substrate-tap guard ring")


def moscap(name: str, w: float, l: float) -> Circuit:
    # gate is the top plate, well with source and drain the bottom plate
    return Circuit(name, ("TOP", "BOT", "VSS"),
                   [mos("XC", PMOS, "BOT", "TOP", "BOT", "BOT", w, l)],
                   title="pmos capacitor, gate over n-well")


def moscap_series(name: str, w: float, l: float, switch_w: float, switch_l: float) -> Circuit:
    # gates joined at node A, reset to VSS by the nmos switch
    return Circuit(name, ("X", "Y", "RST", "VSS"),
                   [mos("XC1", PMOS, "X", "A", "X", "X", w, l),
                    mos("XC2", PMOS, "Y", "A", "Y", "Y", w, l),
                    mos("XS", NMOS, "A", "RST", "VSS", "VSS", switch_w, switch_l)],
                   title="series-compensated unit")


def moscap_parallel(name: str, w: float, l: float) -> Circuit:
    # antiparallel: well of C1 and gate of C2 on the signal node
    return Circuit(name, ("SIG", "BN", "BP", "VSS"),
                   [mos("XC1", PMOS, "SIG", "BN", "SIG", "SIG", w, l),
                    mos("XC2", PMOS, "BP", "SIG", "BP", "BP", w, l)],
                   title="parallel-compensated pair")


def cap_array(name: str, slots: tuple[tuple[str, ...], ...], widths: dict[str, float], names: tuple[str, ...],
              l: float, switch_w: float, switch_l: float) -> Circuit:
    # one series unit per slot; a dummy holds both plates on VCM
    devices = []
    for index, net in enumerate(net for line in slots for net in line):
        summing = "VCM" if net == "VCM" else "SUM"
        node = f"A{index}"
        devices += [mos(f"XP{index}", PMOS, net, node, net, net, widths[net], l),
                    mos(f"XQ{index}", PMOS, summing, node, summing, summing, widths[net], l),
                    mos(f"XR{index}", NMOS, node, "RST", "VSS", "VSS", switch_w, switch_l)]
    return Circuit(name, (*names, "SUM", "VCM", "RST", "VSS"), devices,
                   title="common-centroid array of series units")
