# ==============================================================================
# sauce/netlist/__init__.py        SPICE writers for the catalogue cells
# ==============================================================================
"""Netlists written from each circuit's topology, never from the layout.

Two flavours are written. The simulation netlist is the schematic of signoff's
LVS. The kit-LVS netlist is the schematic of the kit's KLayout deck and writes
every kit transistor as an M card, tied-off dummies aside. It holds no ntap1 or ptap1 device, because
the deck extracts those only from taps that carry the kit PCells' markers, and
the cells' own tap rings carry none.
"""

from __future__ import annotations

from dataclasses import dataclass, field


# ngspice needs an X card for the kit's subcircuit models, but the kit's deck
# reads a transistor only from an M card and drops an X card with its circuit
KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


@dataclass
class Device:
    name: str
    model: str
    nets: tuple[str, ...]
    params: dict[str, str] = field(default_factory=dict)

    @property
    def shorted(self) -> bool:
        """A kit transistor with every terminal on one net, such as a tied-off dummy.

        The kit's deck purges such a transistor from the layout side only (the
        purge_devices of its RF-MOS mapping), so the kit-LVS netlist leaves it
        out. signoff's LVS still compares it.
        """
        return self.model in KIT_MOS and len(set(self.nets)) == 1

    def line(self, kit_lvs: bool = False) -> str:
        name = self.name
        if kit_lvs and self.model in KIT_MOS:
            name = "M" + name.removeprefix("X")
        values = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"{name} {' '.join(self.nets)} {self.model} {values}".rstrip()


@dataclass
class Circuit:
    name: str
    ports: tuple[str, ...]
    devices: list[Device] = field(default_factory=list)
    title: str = ""

    def text(self, kit_lvs: bool = False) -> str:
        lines = [f"* {self.name}: {self.title}".rstrip(": "),
                 "* Written by sauce.netlist from the circuit's topology; do not edit.",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        devices = [device for device in self.devices if not (kit_lvs and device.shorted)]
        lines += [device.line(kit_lvs) for device in devices]
        lines += [".ends", ""]
        return "\n".join(lines)


def um(value: float) -> str:
    return f"{value:g}u"


def mos(name: str, model: str, drain: str, gate: str, source: str, bulk: str, w: float, l: float) -> Device:
    return Device(name, model, (drain, gate, source, bulk), {"w": um(w), "l": um(l), "ng": "1"})
