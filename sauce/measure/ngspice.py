# ==============================================================================
# sauce/measure/ngspice.py         deck assembly and batch runs of ngspice
# ==============================================================================
from __future__ import annotations

import os
import resource
import shutil
import statistics
import subprocess
import tomllib
from pathlib import Path

from sauce.measure.figures import BenchError, parse_figures

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"


# ==============================================================================
# deck assembly
# ==============================================================================
def load_corners(limits: Path = LIMITS) -> dict[str, dict]:
    if not limits.is_file():
        raise BenchError(f"limits file missing: {limits}")
    with limits.open("rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise BenchError(f"no [[corner]] in {limits}")
    return {corner["name"]: corner for corner in corners}


def model_lines(process: str, mismatch: bool) -> list[str]:
    # the same sections signoff selects, so a sample draws the same devices
    suffix = "_mismatch" if mismatch else ""
    sections = [
        ("cornerMOSlv.lib", f"mos_{process}{suffix}"),
        ("cornerMOShv.lib", f"mos_{process}{suffix}"),
        ("cornerRES.lib", f"res_typ{suffix}"),
        ("cornerCAP.lib", f"cap_typ{suffix}"),
        ("cornerHBT.lib", f"hbt_typ{suffix}"),
        ("cornerDIO.lib", f"dio_{process}"),
    ]
    lines = [f".lib {MODELS / name} {section}" for name, section in sections]
    lines.append(f".include {MODELS / 'sg13g2_bondpad.lib'}")
    return lines


def cells_of(deck: str, cells_dir: Path = ROOT / "cells", required: bool = True) -> list[str]:
    names = []
    for line in deck.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            name = words[-1]
            if "=" not in name and name not in names:
                names.append(name)
    if not names and required:
        raise BenchError("deck instantiates no cell")
    for name in names:
        if not (cells_dir / f"{name}.spice").is_file():
            raise BenchError(f"no netlist cells/{name}.spice for {name}")
    return names


def assemble(deck_path: Path, corner: dict, seed: int | None, cells_required: bool = True) -> tuple[str, str]:
    if not deck_path.is_file():
        raise BenchError(f"bench deck missing: {deck_path}")
    deck = deck_path.read_text()
    title, _, body = deck.partition("\n")
    names = cells_of(body, required=cells_required)
    cells = "".join((ROOT / "cells" / f"{name}.spice").read_text() for name in names)

    header = [f"* run at {corner['process']}, {corner['vdd']} V, {corner['temp']} C"]
    header += model_lines(corner["process"], mismatch=seed is not None)
    header += [
        f".option seed={seed if seed is not None else 1}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        ".include cells.spice",
    ]
    return f"{title}\n" + "\n".join(header) + "\n" + body, cells


# ==============================================================================
# output
# ==============================================================================
def summary(values: list[float]) -> dict[str, float]:
    if len(values) < 2:
        raise BenchError("a spread needs at least two samples")
    return {
        "mean": statistics.fmean(values),
        "sigma": statistics.stdev(values),
        "min": min(values),
        "max": max(values),
    }


# ==============================================================================
# running
# ==============================================================================
def run_deck(
    deck_path: Path, corner_name: str, seed: int | None, folder: Path, names, cells_required: bool = True
) -> tuple[dict[str, float], float]:
    corners = load_corners()
    if corner_name not in corners:
        raise BenchError(f"unknown corner {corner_name!r}, expected one of {', '.join(corners)}")
    deck, cells = assemble(deck_path, corners[corner_name], seed, cells_required)

    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    # ngspice built with OpenMP runs 2 threads unless num_threads is set, whatever OMP_NUM_THREADS says
    spiceinit = (KIT / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit.rstrip("\n") + "\nset num_threads=1\n")

    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parents[2]), OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True
    )
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    try:
        figures = parse_figures(log, names)
    except BenchError as error:
        raise BenchError(f"{error} (see {folder / 'run.log'})") from None
    return figures, cpu_s
