#!/usr/bin/env python3
# ==============================================================================
# benches/run_cv.py                 stand-alone runner for the C(V) benches
# ==============================================================================
import argparse
import math
import os
import re
import resource
import shutil
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
OUT = ROOT / "build" / "cv"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"

BENCHES = ("cv_moscap", "cv_series", "cv_parallel")
FIGURES = ("c055_ff", "c060_ff", "c075_ff", "dc055_pct", "dc060_pct", "dc075_pct")
SAMPLE_CORNER = "tt"

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
_ERROR_LINE = re.compile(r"^\s*(?:Error|ERROR|Fatal|fatal)\b|\berror:", re.MULTILINE)


class BenchError(RuntimeError):
    pass


@dataclass
class Run:
    bench: str
    corner: str
    seed: int | None
    figures: dict[str, float]
    cpu_s: float
    folder: Path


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


def cells_of(deck: str, cells_dir: Path = ROOT / "cells") -> list[str]:
    names = []
    for line in deck.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            name = words[-1]
            if "=" not in name and name not in names:
                names.append(name)
    if not names:
        raise BenchError("deck instantiates no cell")
    for name in names:
        if not (cells_dir / f"{name}.spice").is_file():
            raise BenchError(f"no netlist cells/{name}.spice for {name}")
    return names


def assemble(deck_path: Path, corner: dict, seed: int | None) -> tuple[str, str]:
    if not deck_path.is_file():
        raise BenchError(f"bench deck missing: {deck_path}")
    deck = deck_path.read_text()
    title, _, body = deck.partition("\n")
    cells = "".join((ROOT / "cells" / f"{name}.spice").read_text() for name in cells_of(body))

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
def parse_figures(text: str, names=FIGURES) -> dict[str, float]:
    errors = [match.group(0).strip() for match in _ERROR_LINE.finditer(text)]
    if errors:
        raise BenchError(f"ngspice reported an error: {errors[0]}")

    found: dict[str, list[str]] = {}
    for line in text.splitlines():
        match = _FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(match.group(2))

    figures = {}
    for name in names:
        values = found.get(name)
        if not values:
            raise BenchError(f"figure {name} missing from the output")
        if len(set(values)) > 1:
            raise BenchError(f"figure {name} printed with different values: {values}")
        if not re.fullmatch(_NUMBER, values[0]):
            raise BenchError(f"figure {name} is not a number: {values[0]!r}")
        value = float(values[0])
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not finite: {values[0]!r}")
        figures[name] = value
    return figures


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
    deck_path: Path, corner_name: str, seed: int | None, folder: Path, names=FIGURES
) -> tuple[dict[str, float], float]:
    corners = load_corners()
    if corner_name not in corners:
        raise BenchError(f"unknown corner {corner_name!r}, expected one of {', '.join(corners)}")
    deck, cells = assemble(deck_path, corners[corner_name], seed)

    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")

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


def run(bench: str, corner_name: str = "tt", seed: int | None = None, out: Path = OUT) -> Run:
    if bench not in BENCHES:
        raise BenchError(f"unknown bench {bench!r}, expected one of {', '.join(BENCHES)}")
    folder = out / (f"{bench}_{corner_name}" + (f"_{seed}" if seed is not None else ""))
    figures, cpu_s = run_deck(ROOT / "benches" / f"{bench}.sp", corner_name, seed, folder)
    return Run(bench, corner_name, seed, figures, cpu_s, folder)


def _line(run_: Run) -> str:
    where = run_.corner + (f" seed {run_.seed}" if run_.seed is not None else "")
    values = ", ".join(f"{name} = {value:.5g}" for name, value in run_.figures.items())
    return f"{run_.bench} {where}: {values}, cpu_s = {run_.cpu_s:.2f}"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Run the C(V) benches outside signoff.")
    parser.add_argument("benches", nargs="*", default=list(BENCHES))
    parser.add_argument("--corner", action="append", help="default: every corner of the limits file")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples at tt, seeds 1 to N")
    args = parser.parse_args(argv)

    try:
        corners = args.corner or list(load_corners())
        for bench in args.benches:
            runs = [run(bench, corner) for corner in corners]
            runs += [run(bench, SAMPLE_CORNER, seed) for seed in range(1, args.samples + 1)]
            for run_ in runs:
                print(_line(run_))
            if args.samples:
                sampled = [run_ for run_ in runs if run_.seed is not None]
                for name in FIGURES:
                    spread = summary([run_.figures[name] for run_ in sampled])
                    print(
                        f"{bench} {SAMPLE_CORNER} mismatch x{args.samples}: {name} "
                        + ", ".join(f"{key} {value:.5g}" for key, value in spread.items())
                    )
            cpu = [run_.cpu_s for run_ in runs]
            print(f"{bench}: {len(runs)} runs, cpu_s mean {statistics.fmean(cpu):.2f}, max {max(cpu):.2f}")
    except BenchError as error:
        print(f"run_cv: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
