# ==============================================================================
# sauce/build.py                   writes catalogue GDS and netlists
# ==============================================================================
"""Build the catalogue: python -m sauce.build [--body pcell|gdstk] [--out DIR] [CELL ...]"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import gdsfactory as gf

from sauce import primitives
from sauce.catalogue import CATALOGUE, Entry, entry
from sauce.devices import BODIES, resolve_body

ROOT = Path(__file__).resolve().parents[1]


def component(item: Entry, body: str) -> gf.Component:
    function = getattr(primitives, item.cell)
    return function(**item.kwargs, body=body)


def write_gds(cell: gf.Component, name: str, path: Path) -> Path:
    """Flatten under the catalogue name and write with no time stamps."""
    top = gf.Component(name)
    top.add_ref(cell)
    top.flatten()
    path.parent.mkdir(parents=True, exist_ok=True)
    top.write_gds(path, with_metadata=False)
    # free the name, so a second build in this process can use it
    top.delete()
    return path


def write_netlists(item: Entry, cells_dir: Path, kit_dir: Path) -> None:
    circuit = item.circuit()
    cells_dir.mkdir(parents=True, exist_ok=True)
    kit_dir.mkdir(parents=True, exist_ok=True)
    (cells_dir / f"{item.name}.spice").write_text(circuit.text())
    (kit_dir / f"{item.name}.spice").write_text(circuit.text(kit_lvs=True))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--body", default="auto", choices=BODIES)
    parser.add_argument("--out", type=Path, default=None, help="GDS folder (default build/gds/BODY)")
    parser.add_argument("--cells", type=Path, default=ROOT / "build" / "cells",
                        help="netlist folder (default build/cells; make cells writes cells/)")
    parser.add_argument("--kit", type=Path, default=ROOT / "build" / "kitlvs")
    parser.add_argument("names", nargs="*")
    args = parser.parse_args(argv)

    body = resolve_body(args.body)
    out = args.out or ROOT / "build" / "gds" / body
    items = [entry(name) for name in args.names] if args.names else list(CATALOGUE)
    for item in items:
        path = write_gds(component(item, body), item.name, out / f"{item.name}.gds")
        write_netlists(item, args.cells, args.kit)
        print(f"built {item.name} ({body}) -> {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
