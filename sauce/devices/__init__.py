# ==============================================================================
# sauce/devices/__init__.py        lv MOS transistor bodies
# ==============================================================================
"""sg13_lv_pmos and sg13_lv_nmos bodies, from the kit's PCells or from gdstk.

A body is a dict that maps (layer, datatype) to a list of rectangles in um,
each (x0, y0, x1, y1). The channel sits at the origin: Activ spans
x = 0 .. L + 2 * SD_EXTENSION and y = 0 .. W, and the gate runs along y.
"""

from __future__ import annotations

import hashlib
import os
import shutil
import subprocess
from pathlib import Path

from sauce.tech.rules import GRID, rule

Rect = tuple[float, float, float, float]
Body = dict[tuple[int, int], list[Rect]]

MODELS = ("sg13_lv_pmos", "sg13_lv_nmos")
BODIES = ("auto", "pcell", "gdstk")

# drain and source reach past the gate: Cnt.c + Cnt.a + Cnt.f
SD_EXTENSION = round(rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f"), 3)

# pSD and NWell margins of the kit's pmos PCell
PSD_MARGIN_X = rule("pSD.c")
PSD_MARGIN_Y = 0.30
NWELL_MARGIN = rule("NW.c")

ROOT = Path(__file__).resolve().parents[2]
CACHE = ROOT / "build" / "devices"
KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 4)


# ------------------------------------------------------------------------------
# path choice
# ------------------------------------------------------------------------------
def pcell_available() -> bool:
    library = KIT_KLAYOUT / "python" / "sg13g2_pycell_lib"
    return shutil.which("klayout") is not None and library.is_dir()


def resolve_body(body: str) -> str:
    if body not in BODIES:
        raise ValueError(f"body={body!r} is not allowed; allowed: {', '.join(BODIES)}")
    if body == "auto":
        body = os.environ.get("SAUCE_BODY", "auto")
        if body not in BODIES:
            raise ValueError(f"SAUCE_BODY={body!r} is not allowed; allowed: {', '.join(BODIES)}")
    if body == "auto":
        return "pcell" if pcell_available() else "gdstk"
    return body


# ------------------------------------------------------------------------------
# gdstk path
# ------------------------------------------------------------------------------
def contact_row(start: float, stop: float) -> list[tuple[float, float]]:
    """Contacts evenly spread from start to stop, at least Cnt.b apart."""
    size = rule("Cnt.a")
    count = int((stop - start - size) // (size + rule("Cnt.b")) + 1)
    # a span of exactly one contact may come out a rounding error short
    if count < 1 and stop - start - size > -1e-9:
        count = 1
    if count < 1:
        raise ValueError(f"no room for a contact between {start} and {stop} um")
    if count == 1:
        low = snap((start + stop - size) / 2)
        return [(low, low + size)]
    pitch = (stop - start - size) / (count - 1)
    rows = []
    for index in range(count):
        # offsets truncate to the grid as the kit's PCell does, so no gap
        # falls below the pitch's own grid value
        low = round(start + int(index * pitch / GRID + 1e-6) * GRID, 4)
        rows.append((low, round(low + size, 4)))
    return rows


def draw_body(model: str, w: float, l: float) -> Body:
    """The kit PCell's body, drawn from the rule values."""
    enclosure = rule("Cnt.c")
    width = snap(l + 2 * SD_EXTENSION)
    shapes: Body = {(1, 0): [(0.0, 0.0, width, w)],
                    (5, 0): [(SD_EXTENSION, -rule("Gat.c"), snap(SD_EXTENSION + l), snap(w + rule("Gat.c")))],
                    (6, 0): [], (8, 0): []}
    for x0 in (enclosure, snap(width - enclosure - rule("Cnt.a"))):
        x1 = snap(x0 + rule("Cnt.a"))
        for y0, y1 in contact_row(enclosure, w - enclosure):
            shapes[(6, 0)].append((x0, y0, x1, y1))
        shapes[(8, 0)].append((x0, 0.0, x1, w))
    if model == "sg13_lv_pmos":
        shapes[(14, 0)] = [(-PSD_MARGIN_X, -PSD_MARGIN_Y, snap(width + PSD_MARGIN_X), snap(w + PSD_MARGIN_Y))]
        shapes[(31, 0)] = [(-NWELL_MARGIN, -NWELL_MARGIN, snap(width + NWELL_MARGIN), snap(w + NWELL_MARGIN))]
    return shapes


# ------------------------------------------------------------------------------
# PCell path
# ------------------------------------------------------------------------------
def pcell_body(model: str, w: float, l: float) -> Body:
    """The kit PCell's body, made by KLayout and read back with gdstk."""
    import gdstk

    key = f"{model}_w{w:g}_l{l:g}"
    target = CACHE / f"{key}.gds"
    if not target.exists():
        CACHE.mkdir(parents=True, exist_ok=True)
        partial = target.with_suffix(f".{os.getpid()}.gds")
        script = Path(__file__).with_name("kit_pcell.py")
        environment = dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT), KLAYOUT_HOME=str(CACHE / "klayout_home"))
        (CACHE / "klayout_home").mkdir(exist_ok=True)
        command = ["klayout", "-zz", "-r", str(script),
                   "-rd", f"model={model}", "-rd", f"w={w:g}u", "-rd", f"l={l:g}u", "-rd", f"out={partial}"]
        result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=300)
        if result.returncode != 0 or not partial.exists():
            raise RuntimeError(f"KLayout PCell {model} w={w} l={l} failed: {result.stderr.strip()[-400:]}")
        partial.replace(target)

    library = gdstk.read_gds(str(target), unit=1e-6)
    shapes: Body = {}
    for polygon in library.top_level()[0].polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if len(polygon.points) != 4 or abs(polygon.area() - (x1 - x0) * (y1 - y0)) > 1e-6:
            raise RuntimeError(f"{key}: the PCell drew a shape that is not a rectangle on {polygon.layer}/{polygon.datatype}")
        shapes.setdefault((polygon.layer, polygon.datatype), []).append((snap(x0), snap(y0), snap(x1), snap(y1)))
    for rects in shapes.values():
        rects.sort()
    return shapes


# ------------------------------------------------------------------------------
# entry point
# ------------------------------------------------------------------------------
def mos_body(model: str, w: float, l: float, body: str = "auto") -> Body:
    """Body of one lv transistor, ng = 1."""
    if model not in MODELS:
        raise ValueError(f"model={model!r} is not allowed; allowed: {', '.join(MODELS)}")
    if resolve_body(body) == "pcell":
        return pcell_body(model, w, l)
    return draw_body(model, w, l)


def digest(shapes: Body) -> str:
    text = repr(sorted((key, sorted(value)) for key, value in shapes.items()))
    return hashlib.sha256(text.encode()).hexdigest()[:12]
