# ==============================================================================
# sauce/extract.py                 Magic's netlist plus well junctions
# ==============================================================================
"""Project extraction: python -m sauce.extract [--body pcell|gdstk] [-j N] [CELL ...]

Magic's IHP extraction leaves the n-well to substrate junction out, and the
PSP device has no terminal for it. Each merged NWell polygon of the GDS is
therefore traced to its labelled port, and one capacitor from that net to VSS,
valued by sauce.design.wells at the well's DC bias, is added to Magic's netlist.
"""

from __future__ import annotations

import argparse
import inspect
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from sauce import primitives
from sauce.catalogue import CATALOGUE, Entry, entry
from sauce.checks.gds import connectivity, net_labels, open_top, region
from sauce.design.wells import capacitance_ff
from sauce.tech import LAYER

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/primitives.toml")
OUT = ROOT / "build" / "extract"
EXTRACTED_BODIES = ("pcell", "gdstk")

SUBSTRATE = "VSS"
SUPPLY_V = 1.2

# wells tied to VDD through a port of their own cell; every other well is a plate at the cell's bias
SUPPLY_PORTS = {"guard_ring": ("WELL",), "moscap_parallel": ("BP",), "diff_pair": ("WELL",)}
SUPPLY_NET = "VDD"


class ExtractError(RuntimeError):
    pass


class Well(NamedTuple):
    net: str
    area_um2: float
    perimeter_um: float


@dataclass(frozen=True)
class Junction:
    well: Well
    bias_v: float
    capacitance_ff: float


# ==============================================================================
# wells of a GDS
# ==============================================================================
def wells(gds: Path) -> list[Well]:
    """Every merged NWell polygon with the label of its net, area and perimeter.

    ValueError names a well whose net carries no label or two, a label that
    sits on no metal, and a GDS that cannot be read.
    """
    layout, top = open_top(Path(gds))
    dbu = layout.dbu
    extractor, layers = connectivity(layout, top)
    nwell = layers["nwell"]
    circuit = extractor.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise ValueError(f"{gds}: no circuit {top.name} extracted")
    try:
        names = net_labels(layout, top, extractor, layers)
    except ValueError as error:
        raise ValueError(f"{gds}: {error}") from None

    found = []
    for net in circuit.each_net():
        shapes = extractor.shapes_of_net(net, nwell, True)
        shapes.merge()
        for polygon in shapes.each():
            box = polygon.bbox()
            where = f"({box.left * dbu:g}, {box.bottom * dbu:g}) to ({box.right * dbu:g}, {box.top * dbu:g})"
            labels = sorted(names.get(net.cluster_id, ()))
            if not labels:
                raise ValueError(f"{gds}: the well at {where} lies on a net without a label")
            if len(labels) > 1:
                raise ValueError(f"{gds}: the well at {where} lies on a net labelled {', '.join(labels)}")
            found.append(Well(labels[0], polygon.area() * dbu * dbu, polygon.perimeter() * dbu))

    drawn = region(layout, top, LAYER.NWELL).area() * dbu * dbu
    if abs(sum(well.area_um2 for well in found) - drawn) > 1e-6:
        raise ValueError(f"{gds}: the traced wells do not cover all of NWell")
    return sorted(found)


# ==============================================================================
# bias and value of each well
# ==============================================================================
def plate_bias(item: Entry) -> float | None:
    """The cell's bias parameter, or None for a cell without one."""
    if "bias" in item.kwargs:
        return float(item.kwargs["bias"])
    parameter = inspect.signature(getattr(primitives, item.cell)).parameters.get("bias")
    return None if parameter is None else float(parameter.default)


def well_bias(item: Entry, net: str) -> float:
    if net == SUBSTRATE:
        raise ValueError(f"{item.name}: a well lies on the substrate net {SUBSTRATE}")
    if net == SUPPLY_NET or net in SUPPLY_PORTS.get(item.cell, ()):
        return SUPPLY_V
    bias = plate_bias(item)
    if bias is None:
        raise ValueError(f"{item.name}: the well on {net} is no supply well, and the cell has no bias parameter")
    return bias


def junctions(item: Entry, gds: Path) -> list[Junction]:
    found = []
    for well in wells(gds):
        bias = well_bias(item, well.net)
        found.append(Junction(well, bias, capacitance_ff(well.area_um2, well.perimeter_um, bias)))
    return found


# ==============================================================================
# netlist and report
# ==============================================================================
def subcircuit(text: str, name: str) -> tuple[list[str], re.Match]:
    """Ports of .subckt name and the match of its .ends line."""
    header = re.search(rf"^\.subckt\s+{re.escape(name)}\b([^\n]*)$", text, re.I | re.M)
    if header is None:
        raise ValueError(f"no .subckt {name} in Magic's netlist")
    end = re.compile(rf"^\.ends\b[^\n]*$", re.I | re.M).search(text, header.end())
    if end is None:
        raise ValueError(f"no .ends after .subckt {name} in Magic's netlist")
    ports = header.group(1).split()
    if any("=" in port for port in ports):
        raise ValueError(f".subckt {name} carries parameters; Magic writes none")
    return ports, end


def _shown(path: Path) -> str:
    path = path.resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def annotate(item: Entry, gds: Path, magic: Path, out: Path) -> list[Junction]:
    """Write out/CELL.spice and out/CELL.wells.txt; return the junctions."""
    gds, magic = Path(gds), Path(magic)
    for label, path in (("GDS", gds), ("Magic netlist", magic)):
        if not path.is_file():
            raise ExtractError(f"{item.name}: no {label} {path}")
    text = magic.read_text()
    try:
        ports, end = subcircuit(text, item.name)
        found = junctions(item, gds)
    except ValueError as error:
        raise ExtractError(f"{item.name}: {error}") from None
    if SUBSTRATE not in ports:
        raise ExtractError(f"{item.name}: Magic's netlist has no port {SUBSTRATE}")
    for junction in found:
        if junction.well.net not in ports:
            raise ExtractError(f"{item.name}: well net {junction.well.net} is not a port of Magic's netlist")

    cards = [f"* well junctions to {SUBSTRATE}: ddnwpsub at each well's DC bias, 27 C (sauce.extract)"]
    cards += [f"Cwell{index} {junction.well.net} {SUBSTRATE} {junction.capacitance_ff * 1e-15:.6g}"
              for index, junction in enumerate(found)]
    netlist = text[:end.start()] + "\n".join(cards) + "\n" + text[end.start():]

    report = [f"# {item.name}: one ddnwpsub junction to {SUBSTRATE} per drawn well, 27 C",
              f"# from {_shown(gds)} and {_shown(magic)}",
              f"{'net':<10} {'area_um2':>10} {'perimeter_um':>13} {'bias_V':>7} {'C_fF':>8}"]
    report += [f"{junction.well.net:<10} {junction.well.area_um2:>10.4f} {junction.well.perimeter_um:>13.4f} "
               f"{junction.bias_v:>7.3f} {junction.capacitance_ff:>8.4f}" for junction in found]
    report.append(f"{'total':<10} {'':>10} {'':>13} {'':>7} "
                  f"{sum(junction.capacitance_ff for junction in found):>8.4f}")

    out.mkdir(parents=True, exist_ok=True)
    (out / f"{item.name}.spice").write_text(netlist)
    (out / f"{item.name}.wells.txt").write_text("\n".join(report) + "\n")
    return found


# ==============================================================================
# whole catalogue
# ==============================================================================
def magic_netlists(names: list[str], body: str, jobs: int, out: Path) -> Path:
    """Run signoff's extraction; returns the folder of Magic's netlists."""
    folder = out / "magic"
    command = ["signoff", "extract", str(CONFIG), *names, "-D", f"body={body}", "-D", "extracted=", "-j", str(jobs),
               "--out", str(out / "log"), "--to", str(folder)]
    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    except FileNotFoundError:
        raise ExtractError("signoff is not on PATH") from None
    if result.returncode != 0:
        raise ExtractError(f"signoff extract exited with {result.returncode}: "
                           f"{(result.stdout + result.stderr).strip()[-2000:]}")
    return folder


def extract(names: list[str], body: str, jobs: int = 2, out: Path = OUT) -> dict[str, list[Junction]]:
    out = out / body
    folder = magic_netlists(names, body, jobs, out)
    return {name: annotate(entry(name), ROOT / "build" / "gds" / body / f"{name}.gds",
                           folder / f"{name}.spice", out) for name in names}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--body", default="pcell", choices=EXTRACTED_BODIES)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("names", nargs="*")
    args = parser.parse_args(argv)

    try:
        names = args.names or [item.name for item in CATALOGUE]
        for name in names:
            entry(name)
        for name, found in extract(names, args.body, args.jobs).items():
            total = sum(junction.capacitance_ff for junction in found)
            print(f"extracted {name} ({args.body}): {len(found)} wells, {total:.2f} fF to {SUBSTRATE}")
    except (ExtractError, KeyError) as error:
        print(f"extract: FAIL: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
