#!/usr/bin/env python3
# ==============================================================================
# benches/run_cv.py                 stand-alone runner for the C(V) benches
# ==============================================================================
import argparse
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sauce.measure import cv  # noqa: E402
from sauce.measure.figures import BenchError  # noqa: E402
from sauce.measure.ngspice import (  # noqa: E402,F401
    LIMITS, MODELS, assemble, cells_of, load_corners, model_lines, run_deck, summary)

OUT = ROOT / "build" / "cv"

BENCHES = ("cv_moscap", "cv_series", "cv_parallel")
NODE_A = tuple(f"a{vcm}_mv" for vcm in cv.VCMS)
PRINTED = {"cv_moscap": cv.RAW, "cv_series": cv.RAW + NODE_A, "cv_parallel": cv.RAW}
SAMPLE_CORNER = "tt"


@dataclass
class Run:
    bench: str
    corner: str
    seed: int | None
    figures: dict[str, float]
    cpu_s: float
    folder: Path


def run(bench: str, corner_name: str = "tt", seed: int | None = None, out: Path = OUT) -> Run:
    if bench not in BENCHES:
        raise BenchError(f"unknown bench {bench!r}, expected one of {', '.join(BENCHES)}")
    folder = out / (f"{bench}_{corner_name}" + (f"_{seed}" if seed is not None else ""))
    figures, cpu_s = run_deck(ROOT / "benches" / f"{bench}.sp", corner_name, seed, folder, PRINTED[bench])
    try:
        figures.update(cv.parts_of(figures))
    except ValueError as error:
        raise BenchError(f"{error} (see {folder / 'run.log'})") from None
    return Run(bench, corner_name, seed, figures, cpu_s, folder)


# ==============================================================================
# second method: the compensated forms predicted from one moscap's C(V)
# ==============================================================================
SWEEP_STEP = 0.005
SWEEP_POINTS = 241


def sweep_volts() -> list[float]:
    return [round(index * SWEEP_STEP, 6) for index in range(SWEEP_POINTS)]


def sweep_deck(volts: list[float]) -> str:
    """One moscap per well voltage, gate at 0 V, one AC point for all of them."""
    lines = ["cv_sweep: moscap C(V) on a fine grid of well voltages"]
    for index, level in enumerate(volts):
        lines += [f"Xdut{index:03d} 0 bot{index:03d} 0 moscap", f"Vbot{index:03d} bot{index:03d} 0 dc {level:.6f} ac 1"]
    lines += [".control", "ac lin 1 1meg 1meg", "let scale = 1e15 / (2 * pi * 1e6)"]
    for index in range(len(volts)):
        lines += [f"let cv{index:03d}_ff = -imag(vbot{index:03d}#branch) * scale", f"print cv{index:03d}_ff"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep(corner_name: str = "tt", out: Path = OUT):
    """C(V) of the schematic moscap from 0 to 1.2 V in 5 mV steps."""
    from sauce.design.compensation import Curve

    volts = sweep_volts()
    out.mkdir(parents=True, exist_ok=True)
    deck = out / f"cv_sweep_{corner_name}.sp"
    deck.write_text(sweep_deck(volts))
    names = tuple(f"cv{index:03d}_ff" for index in range(len(volts)))
    figures, _ = run_deck(deck, corner_name, None, out / f"cv_sweep_{corner_name}", names)
    return Curve(volts, [figures[name] for name in names])


def predict(corner_name: str, out: Path = OUT) -> list[str]:
    """Bench against prediction, series and parallel, at every VCM of one corner."""
    from sauce.design.compensation import parallel_parts, series_parts

    corners = load_corners()
    if corner_name not in corners:
        raise BenchError(f"unknown corner {corner_name!r}, expected one of {', '.join(corners)}")
    vdd = corners[corner_name]["vdd"]
    curve = sweep(corner_name, out)
    series = run("cv_series", corner_name, out=out).figures
    parallel = run("cv_parallel", corner_name, out=out).figures
    lines = []
    for vcm in cv.VCMS:
        level = int(vcm) / 100
        reset = series[f"a{vcm}_mv"] / 1000
        _, plain = series_parts(curve, level)
        _, frozen = series_parts(curve, level, reset_v=reset)
        odd, even = parallel_parts(curve, level, vdd)
        lines.append(
            f"{corner_name} VCM {level:.2f} V: series even {series[f'even{vcm}_pct']:.4f} % bench, "
            f"{frozen:.4f} % predicted with node A at {1000 * reset:.2f} mV, {plain:.4f} % with node A at VSS; "
            f"parallel odd {parallel[f'odd{vcm}_pct']:.4f} / {odd:.4f} %, "
            f"even {parallel[f'even{vcm}_pct']:.4f} / {even:.4f} % (bench / predicted)"
        )
    return lines


def _line(run_: Run) -> str:
    where = run_.corner + (f" seed {run_.seed}" if run_.seed is not None else "")
    values = ", ".join(f"{name} = {value:.5g}" for name, value in run_.figures.items())
    return f"{run_.bench} {where}: {values}, cpu_s = {run_.cpu_s:.2f}"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Run the C(V) benches outside signoff.")
    parser.add_argument("benches", nargs="*", default=list(BENCHES))
    parser.add_argument("--corner", action="append", help="default: every corner of the limits file")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples at tt, seeds 1 to N")
    parser.add_argument("--predict", action="store_true", help="compare the benches with the prediction")
    args = parser.parse_args(argv)

    try:
        corners = args.corner or list(load_corners())
        if args.predict:
            for corner in corners:
                print("\n".join(predict(corner)))
            return 0
        for bench in args.benches:
            runs = [run(bench, corner) for corner in corners]
            runs += [run(bench, SAMPLE_CORNER, seed) for seed in range(1, args.samples + 1)]
            for run_ in runs:
                print(_line(run_))
            if args.samples:
                sampled = [run_ for run_ in runs if run_.seed is not None]
                for name in sampled[0].figures:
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
