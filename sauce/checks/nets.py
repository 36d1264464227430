# ==============================================================================
# sauce/checks/nets.py             port labels against nets, no devices
# ==============================================================================
"""Label-net check for a cell whose schematic holds no device.

Neither signoff's LVS nor the kit's KLayout deck compares such a cell, so this
check stands in. It extracts the conductors of the flattened top cell (Activ,
Cont, Metal1, Via1, Metal2, with every diffusion taken as a wire) and passes
only when all of these hold:

    the layout has no gate (GatPoly over Activ)
    every schematic port is labelled, on Metal1 or Metal2 text
    all labels of one port lie on one net, and two ports never share a net
    no label names a net the schematic lacks
    every extracted net carries a label, so no piece of a ring floats

    python -m sauce.checks.nets GDS SPICE
"""

from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from sauce.checks.gds import open_top, region
from sauce.tech import LAYER

CONDUCTORS = (("activ", LAYER.ACTIV), ("cont", LAYER.CONT), ("metal1", LAYER.METAL1),
              ("via1", LAYER.VIA1), ("metal2", LAYER.METAL2))
TEXTS = (("metal1", LAYER.METAL1_TEXT), ("metal2", LAYER.METAL2_TEXT))
STACK = ("activ", "cont", "metal1", "via1", "metal2")


@dataclass(frozen=True)
class Result:
    passed: bool
    reason: str
    nets: int = 0
    ports: int = 0


def _fail(reason: str) -> Result:
    return Result(False, reason)


# ------------------------------------------------------------------------------
# schematic
# ------------------------------------------------------------------------------
def schematic(path: Path, top: str) -> tuple[tuple[str, ...], int]:
    """Ports and device count of the subcircuit named top."""
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(top)}\b([^\n]*)$(.*?)^\.ends", text, re.I | re.M | re.S)
    if not match:
        raise ValueError(f"no .subckt {top} in {path}")
    ports = tuple(match.group(1).split())
    devices = [line for line in match.group(2).splitlines() if line.strip() and line.strip()[0] not in "*+"]
    return ports, len(devices)


# ------------------------------------------------------------------------------
# layout
# ------------------------------------------------------------------------------
def check(gds: Path, spice: Path) -> Result:
    gds, spice = Path(gds), Path(spice)
    for label, path in (("GDS", gds), ("netlist", spice)):
        if not path.is_file():
            return _fail(f"no {label} file {path}")
    try:
        layout, top = open_top(gds)
        ports, devices = schematic(spice, top.name)
    except ValueError as error:
        return _fail(str(error))
    if devices:
        return _fail(f"{top.name} holds {devices} devices; this check is only for cells without any")

    gates = region(layout, top, LAYER.GATPOLY) & region(layout, top, LAYER.ACTIV)
    if not gates.is_empty():
        return _fail(f"{top.name} has {gates.count()} gates but its schematic holds no device")

    # conductors and labels
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, layer in CONDUCTORS:
        index = layout.find_layer(*tuple(layer))
        if index is None:
            index = layout.layer(*tuple(layer))
        layers[name] = extractor.make_layer(index, name)
        extractor.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(layers[lower], layers[upper])
    labels: list[tuple[str, str, kdb.DPoint]] = []
    for metal, layer in TEXTS:
        index = layout.find_layer(*tuple(layer))
        if index is None:
            continue
        text_layer = extractor.make_text_layer(index, f"{metal}_text")
        extractor.connect(layers[metal], text_layer)
        for shape in top.begin_shapes_rec(index).each():
            if shape.shape().is_text():
                point = shape.trans() * shape.shape().text.trans.disp
                labels.append((shape.shape().text.string, metal, kdb.DPoint(point.x * layout.dbu, point.y * layout.dbu)))
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    if circuit is None:
        return _fail(f"no circuit {top.name} extracted")

    # labels to nets
    nets_of: dict[str, set[int]] = {}
    for name, metal, point in labels:
        net = extractor.probe_net(layers[metal], point)
        if net is None:
            return _fail(f"label {name} at ({point.x:g}, {point.y:g}) sits on no {metal}")
        nets_of.setdefault(name, set()).add(net.cluster_id)
    missing = [port for port in ports if port not in nets_of]
    if missing:
        return _fail(f"ports without a label: {', '.join(missing)}")
    extra = sorted(set(nets_of) - set(ports))
    if extra:
        return _fail(f"labels that name no port: {', '.join(extra)}")
    for port in ports:
        if len(nets_of[port]) > 1:
            return _fail(f"port {port} is open: its labels lie on {len(nets_of[port])} nets")
    owners: dict[int, str] = {}
    for port in ports:
        net = next(iter(nets_of[port]))
        if net in owners:
            return _fail(f"ports {owners[net]} and {port} are shorted")
        owners[net] = port
    floating = [net for net in circuit.each_net() if net.cluster_id not in owners]
    if floating:
        return _fail(f"{len(floating)} nets carry no label, so a piece is cut off")
    return Result(True, "", len(owners), len(ports))


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m sauce.checks.nets GDS SPICE", file=sys.stderr)
        return 2
    result = check(Path(argv[0]), Path(argv[1]))
    if result.passed:
        print(f"label-net check: PASS {argv[0]}: {result.ports} ports on {result.nets} nets")
        return 0
    print(f"label-net check: FAIL {argv[0]}: {result.reason}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
