# ==============================================================================
# sauce/checks/guard_ring.py       closed substrate-tap ring around every gate
# ==============================================================================
"""Guard-ring check: a closed, contacted p+ substrate-tap ring around every gate.

The file must be a GDS stream with exactly one top cell. Shapes are collected
flat through the whole hierarchy under that cell, and every layer is merged
before it is used.

    gate  = GatPoly AND Activ
    tap   = Activ AND pSD NOT NWell
    ring  = tap AND Metal1

A ring is a merged polygon of `ring` that has at least one hole. Because the
tap and Metal1 are intersected first, a gap of one grid step in either of them
opens the ring. A ring also needs at least one Cont lying wholly on it on each
of its four sides. A contact belongs to a side when its centre lies beyond the
bounding box of the ring's holes on that side and within that box's extent
along the side, so a contact in a corner counts for neither side.

The cell passes when at least one ring exists and every gate lies wholly
inside a hole of some ring. A cell without gates (the guard_ring cell alone)
passes on a ring and fails without one. A missing, unreadable or empty file
fails.

    python -m sauce.checks.guard_ring FILE [FILE ...]

prints a summary and a verdict line per file and exits 1 if any file fails.
"""

import functools
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from sauce.checks import gds
from sauce.tech import LAYER

SIDES = ("left", "bottom", "right", "top")


# ==============================================================================
# results
# ==============================================================================
@dataclass(frozen=True)
class Ring:
    box: tuple[float, float, float, float]
    gates: int


@dataclass(frozen=True)
class Result:
    passed: bool
    reason: str
    gates: int = 0
    enclosed: int = 0
    top: str = ""
    rings: tuple[Ring, ...] = ()


# ==============================================================================
# ring geometry
# ==============================================================================
def _missing_sides(ring: kdb.Region, holes: kdb.Region, contacts: kdb.Region) -> list[str]:
    inner = holes.bbox()
    found = set()
    for contact in contacts.inside(ring).each():
        centre = contact.bbox().center()
        if inner.bottom <= centre.y <= inner.top:
            if centre.x < inner.left:
                found.add("left")
            if centre.x > inner.right:
                found.add("right")
        if inner.left <= centre.x <= inner.right:
            if centre.y < inner.bottom:
                found.add("bottom")
            if centre.y > inner.top:
                found.add("top")
    return [side for side in SIDES if side not in found]


def _box_um(box: kdb.Box, dbu: float) -> tuple[float, float, float, float]:
    return tuple(round(value * dbu, 4) for value in (box.left, box.bottom, box.right, box.top))


def _format_box(box: tuple[float, float, float, float]) -> str:
    return f"({box[0]:g}, {box[1]:g})-({box[2]:g}, {box[3]:g}) um"


# ==============================================================================
# check
# ==============================================================================
def check(path) -> Result:
    """Check one GDS file and return the verdict with its counts."""
    layout, top, problem = gds.judged_top(Path(path))
    if problem:
        return Result(False, problem, top=top.name if top else "")

    activ = gds.region(layout, top, LAYER.ACTIV)
    gatpoly = gds.region(layout, top, LAYER.GATPOLY)
    contacts = gds.region(layout, top, LAYER.CONT)
    metal1 = gds.region(layout, top, LAYER.METAL1)
    psd = gds.region(layout, top, LAYER.PSD)
    nwell = gds.region(layout, top, LAYER.NWELL)

    gates = gatpoly & activ
    tap = (activ & psd) - nwell
    ring_region = tap & metal1
    gate_count = gates.count()

    # rings, sorted so the verdict never depends on drawing order
    candidates = sorted(
        (kdb.Region(polygon) for polygon in ring_region.each_merged() if polygon.holes()),
        key=lambda region: (region.bbox().left, region.bbox().bottom),
    )
    rings: list[tuple[kdb.Region, kdb.Region]] = []
    defects: list[str] = []
    for ring in candidates:
        holes = ring.holes()
        missing = _missing_sides(ring, holes, contacts)
        if missing:
            box = _format_box(_box_um(ring.bbox(), layout.dbu))
            defects.append(f"ring at {box} has no Cont on its {', '.join(missing)} side")
        else:
            rings.append((ring, holes))

    if not rings:
        if defects:
            reason = defects[0]
        elif not any(polygon.holes() for polygon in tap.each_merged()):
            reason = "no closed substrate tap (Activ AND pSD NOT NWell)"
        else:
            reason = "substrate tap is closed but the Metal1 over it is not"
        return Result(False, reason, gate_count, 0, top.name)

    # gates inside the ring holes
    enclosure = kdb.Region()
    ring_records = []
    for ring, holes in rings:
        enclosure += holes
        inside = gates.inside(holes).count()
        ring_records.append(Ring(_box_um(ring.bbox(), layout.dbu), inside))
    enclosure.merge()
    outside = gates.not_inside(enclosure)
    enclosed = gate_count - outside.count()

    if outside.count():
        first = min(outside.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        box = _format_box(_box_um(first.bbox(), layout.dbu))
        reason = f"{outside.count()} of {gate_count} gates outside every ring, first at {box}"
        return Result(False, reason, gate_count, enclosed, top.name, tuple(ring_records))
    return Result(True, "", gate_count, enclosed, top.name, tuple(ring_records))


# ==============================================================================
# command line
# ==============================================================================
def report(path, result: Result) -> str:
    """Return the printed lines for one file, verdict last."""
    lines = []
    if result.top:
        lines.append(f"{path}: top cell {result.top}, gates {result.gates}, enclosed {result.enclosed}")
    for number, ring in enumerate(result.rings, start=1):
        lines.append(f"  ring {number}: {_format_box(ring.box)}, gates inside {ring.gates}")
    if result.passed:
        lines.append(f"guard-ring check: PASS {path}")
    else:
        lines.append(f"guard-ring check: FAIL {path}: {result.reason}")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    return gds.run_files(
        argv,
        "python -m sauce.checks.guard_ring",
        "Fail unless a closed, contacted p+ substrate-tap ring encloses every gate.",
        check,
        report,
        functools.partial(Result, False),
    )


if __name__ == "__main__":
    sys.exit(main())
