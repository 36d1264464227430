# ==============================================================================
# sauce/checks/gds.py              GDS reading and command line for the checks
# ==============================================================================
"""GDS reading and the command line shared by the layout checks."""

from __future__ import annotations

import argparse
from pathlib import Path

import klayout.db as kdb

from sauce.tech import LAYER

GDS_HEADER = b"\x00\x06\x00\x02"

CONDUCTORS = (
    ("activ", LAYER.ACTIV), ("gatpoly", LAYER.GATPOLY), ("psd", LAYER.PSD),
    ("nwell", LAYER.NWELL), ("cont", LAYER.CONT),
    ("metal1", LAYER.METAL1), ("via1", LAYER.VIA1), ("metal2", LAYER.METAL2),
    ("via2", LAYER.VIA2), ("metal3", LAYER.METAL3), ("via3", LAYER.VIA3),
    ("metal4", LAYER.METAL4),
)
STACK = ("cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4")
LABELS = (
    ("metal1", LAYER.METAL1_PIN), ("metal1", LAYER.METAL1_TEXT),
    ("metal2", LAYER.METAL2_PIN), ("metal2", LAYER.METAL2_TEXT),
    ("metal3", LAYER.METAL3_PIN), ("metal3", LAYER.METAL3_TEXT),
    ("metal4", LAYER.METAL4_PIN), ("metal4", LAYER.METAL4_TEXT),
)


def read(path: Path) -> tuple[kdb.Layout | None, str]:
    """The layout of a GDS file, or None and the reason it can't be read."""
    path = Path(path)
    if not path.exists():
        return None, "no such file"
    if not path.is_file():
        return None, "not a regular file"
    with path.open("rb") as stream:
        header = stream.read(len(GDS_HEADER))
    if header != GDS_HEADER:
        return None, "not a GDS stream (no HEADER record at the start)"

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        message = str(error).split(", in file:")[0]
        return None, f"unreadable GDS ({message})"
    return layout, ""


def single_top(layout: kdb.Layout) -> tuple[kdb.Cell | None, str]:
    """The one top cell of a layout, or None and the reason."""
    tops = sorted(layout.top_cells(), key=lambda cell: cell.name)
    if not tops:
        return None, "no top cell"
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        return None, f"{len(tops)} top cells ({names}), exactly one expected"
    return tops[0], ""


def open_top(path: Path) -> tuple[kdb.Layout, kdb.Cell]:
    """The layout and its one top cell; ValueError names what is wrong."""
    layout, problem = read(path)
    if layout is None:
        raise ValueError(f"{path}: {problem}")
    top, problem = single_top(layout)
    if top is None:
        raise ValueError(f"{path}: {problem}")
    return layout, top


def judged_top(path: Path) -> tuple[kdb.Layout | None, kdb.Cell | None, str]:
    """The layout and its one top cell, and the reason a check can't judge them.

    An empty top cell comes back with its reason, so that the caller can name it.
    """
    layout, problem = read(path)
    if layout is None:
        return None, None, problem
    top, problem = single_top(layout)
    if top is None:
        return None, None, problem
    if top.bbox().empty():
        return layout, top, f"empty layout, top cell {top.name} has no shapes"
    return layout, top, ""


def run_files(argv, prog: str, description: str, check, report, failure, flags=None) -> int:
    """Check every GDS file named in argv, print each report, 1 if any fails.

    Each of flags (option and help) is handed to check as a keyword, true when given.
    """
    parser = argparse.ArgumentParser(prog=prog, description=description)
    for option, text in (flags or {}).items():
        parser.add_argument(option, action="store_true", help=text)
    parser.add_argument("files", nargs="+", metavar="FILE", help="GDS file")
    arguments = parser.parse_args(argv)
    options = {name: value for name, value in vars(arguments).items() if name != "files"}

    failed = 0
    for path in arguments.files:
        try:
            result = check(path, **options)
        except Exception as error:  # a crash is a fail, never a skip
            result = failure(f"check crashed ({type(error).__name__}: {error})")
        print(report(path, result))
        failed += not result.passed
    return 1 if failed else 0


def region(layout: kdb.Layout, top: kdb.Cell, layer) -> kdb.Region:
    """All shapes of one layer below top, flattened and merged."""
    number, datatype = tuple(layer)
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    merged = kdb.Region(top.begin_shapes_rec(index))
    merged.merge()
    return merged


# ------------------------------------------------------------------------------
# connectivity
# ------------------------------------------------------------------------------
def connectivity(layout: kdb.Layout, top: kdb.Cell) -> tuple[kdb.LayoutToNetlist, dict[str, kdb.Region]]:
    """Nets of the layout below top, with their layers by name.

    Activ is cut at GatPoly, so source and drain are separate conductors, and
    only an n-tap (Activ in NWell without pSD) joins its well. Cont joins Activ
    and GatPoly to Metal1, and the vias join Metal1 up to Metal4.
    """
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*tuple(layer)), name) for name, layer in CONDUCTORS}

    pieces = layers["activ"] - layers["gatpoly"]
    layers["ntap"] = (pieces & layers["nwell"]) - layers["psd"]
    layers["diff"] = pieces - layers["ntap"]
    extractor.register(layers["ntap"], "ntap")
    extractor.register(layers["diff"], "diff")

    for name in ("nwell", "ntap", "diff", "gatpoly") + STACK:
        extractor.connect(layers[name])
    extractor.connect(layers["nwell"], layers["ntap"])
    for name in ("ntap", "diff", "gatpoly"):
        extractor.connect(layers[name], layers["cont"])
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()
    return extractor, layers


def net_labels(layout: kdb.Layout, top: kdb.Cell, extractor: kdb.LayoutToNetlist,
               layers: dict[str, kdb.Region]) -> dict[int, set[str]]:
    """Label strings by net cluster, from the texts on the metal pin and text layers.

    ValueError names a label that sits on no shape of its metal.
    """
    names: dict[int, set[str]] = {}
    for metal, layer in LABELS:
        index = layout.find_layer(*tuple(layer))
        if index is None:
            continue
        for shape in top.begin_shapes_rec(index).each():
            if not shape.shape().is_text():
                continue
            point = shape.trans() * shape.shape().text.trans.disp
            net = extractor.probe_net(layers[metal], point)
            if net is None:
                raise ValueError(f"label {shape.shape().text.string} at ({point.x * layout.dbu:g}, "
                                 f"{point.y * layout.dbu:g}) um sits on no {metal}")
            names.setdefault(net.cluster_id, set()).add(shape.shape().text.string)
    return names
