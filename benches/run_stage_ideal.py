#!/usr/bin/env python3
# ==============================================================================
# benches/run_stage_ideal.py       compensation study runs and their report
# ==============================================================================
import argparse
import dataclasses
import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import run_cv  # noqa: E402
import stage_ideal  # noqa: E402
from sauce.design.compensation import (Curve, parallel_capacitance, predicted_record,  # noqa: E402
                                       series_capacitance)
from sauce.measure.fft import sthd as fft_sthd  # noqa: E402
from sauce.measure.ngspice import run_deck  # noqa: E402
from sauce.measure.figures import BenchError  # noqa: E402
from sauce.measure.ngspice import load_corners  # noqa: E402
from stage_ideal import FORMS, Stage  # noqa: E402

REPORT = ROOT / "doc" / "compensation_results.txt"
RECORDS = stage_ideal.OUT / "records.json"
COMMAND = "make study-compensation (python benches/run_stage_ideal.py)"

CORNERS = ("tt", "ss_hot", "ff_cold")
SWEEP_VCMS = (0.55, 0.60, 0.65, 0.70, 0.75)
SWEEP_CODES = (1, 2, 4, 8, 15)
SWEEP_VPP = 0.6
ROW_VPP = 0.64
ESTIMATE_VCMS = (0.60, 0.70)
ROW1_MIN_DB = 60.0
CHOSEN_UM = 4.0

CURVE_VCMS = (0.55, 0.60, 0.75)
CURVE_SIGNALS = tuple(round(-0.3 + 0.05 * index, 2) for index in range(13))
BENCH_SIGNALS = (-0.15, 0.0, 0.15)


# ==============================================================================
# run plan
# ==============================================================================
def plan() -> dict[str, list[tuple[Stage, str]]]:
    groups = {
        "sweep": [(Stage(form, code, vcm, SWEEP_VPP), "tt")
                  for form in FORMS for vcm in SWEEP_VCMS for code in SWEEP_CODES],
        "corners": [(Stage(form, code, 0.6, SWEEP_VPP), corner)
                    for corner in CORNERS[1:] for form in FORMS for code in SWEEP_CODES],
        "estimate": [(Stage(form, 15, vcm, ROW_VPP), "tt") for form in FORMS for vcm in ESTIMATE_VCMS],
        "faults": [(Stage("series", 15, 0.6, ROW_VPP, fault), corner)
                   for fault in (None, *stage_ideal.FAULTS) for corner in CORNERS],
        "floor": [(Stage(form, code, 0.6, SWEEP_VPP, linear=True), "tt") for form in FORMS for code in (1, 15)],
        "tolerance": [(Stage("series", code, 0.6, SWEEP_VPP, reltol=1e-5), "tt") for code in (1, 15)]
        + [(Stage("series", code, 0.6, SWEEP_VPP, max_step_ns=2), "tt") for code in (1, 15)],
        "unit": [(Stage("series", code, 0.6, SWEEP_VPP, unit_um=CHOSEN_UM), corner)
                 for corner in CORNERS for code in SWEEP_CODES]
        + [(Stage("series", 15, 0.6, ROW_VPP, fault, unit_um=CHOSEN_UM), corner)
           for fault in (None, *stage_ideal.FAULTS) for corner in CORNERS]
        + [(Stage("series", code, 0.6, SWEEP_VPP, linear=True, unit_um=CHOSEN_UM), "tt") for code in (1, 15)],
    }
    return groups


def save_records(records, path: Path) -> None:
    rows = [{**dataclasses.asdict(record.stage), "corner": corner, "sthd_db": record.sthd_db,
             "gain": record.gain, "out_vpp": record.out_vpp, "cm_error_v": record.cm_error_v,
             "cpu_s": record.cpu_s} for (stage, corner), record in records.items()]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(rows, indent=1))


def load_records(path: Path) -> dict:
    """Records of an earlier run; a missing, garbled or non-finite entry fails."""
    if not path.is_file():
        raise BenchError(f"no records file {path}")
    try:
        rows = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"records file {path} is garbled: {error}") from None
    if not isinstance(rows, list) or not rows:
        raise BenchError(f"records file {path} holds no records")
    records = {}
    for row in rows:
        try:
            stage = Stage(*(row[field.name] for field in dataclasses.fields(Stage)))
            values = [float(row[name]) for name in ("sthd_db", "gain", "out_vpp", "cm_error_v", "cpu_s")]
            corner = row["corner"]
        except (KeyError, TypeError, ValueError) as error:
            raise BenchError(f"records file {path} holds a bad record {row!r}: {error}") from None
        if not all(math.isfinite(value) for value in values) or corner not in CORNERS:
            raise BenchError(f"records file {path} holds a bad record {row!r}")
        records[stage, corner] = stage_ideal.Record(stage, corner, *values)
    return records


def _one(job: tuple[Stage, str]):
    return stage_ideal.run(*job)


def run_all(groups, workers: int):
    """Every run of the plan; a run that fails is listed, never skipped."""
    jobs = list(dict.fromkeys(job for group in groups.values() for job in group))
    records, failures = {}, []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {job: pool.submit(_one, job) for job in jobs}
        for job, future in futures.items():
            try:
                records[job] = future.result()
            except (BenchError, ValueError) as error:
                failures.append(f"{job[0].name} {job[1]}: {error}")
    return records, failures


# ==============================================================================
# C(V) of each form over the signal
# ==============================================================================
def curves(corner: str, out: Path) -> dict:
    """Predicted C(v) / C(0) - 1 of each form, and its largest gap to the benches' three points."""
    vdd = load_corners()[corner]["vdd"]
    curve: Curve = run_cv.sweep(corner, out)
    benches = {name: run_cv.run(name, corner, out=out).figures for name in run_cv.BENCHES}

    forms = {
        "moscap": lambda vcm, v, reset: curve.capacitance(vcm + v),
        "series": lambda vcm, v, reset: series_capacitance(curve, vcm, v, reset_v=reset),
        "parallel": lambda vcm, v, reset: parallel_capacitance(curve, vcm, vdd, v),
        "pair_vcm": lambda vcm, v, reset: parallel_capacitance(curve, vcm, 2 * vcm, v),
    }
    bench_of = {"moscap": "cv_moscap", "series": "cv_series", "parallel": "cv_parallel"}
    table, gaps = {}, {}
    for form, capacitance in forms.items():
        for vcm in CURVE_VCMS:
            tag = f"{round(vcm * 100):03d}"
            reset = benches["cv_series"][f"a{tag}_mv"] / 1000
            values = [capacitance(vcm, v, reset) for v in CURVE_SIGNALS]
            middle = values[CURVE_SIGNALS.index(0.0)]
            table[form, vcm] = (middle, [100 * (value / middle - 1) for value in values])
            # the stage's pair, both devices biased at VCM, has no bench of its own
            if form not in bench_of:
                continue
            figures = benches[bench_of[form]]
            measured = [figures[name] for name in (f"c{tag}_low_ff", f"c{tag}_ff", f"c{tag}_high_ff")]
            predicted = [values[CURVE_SIGNALS.index(v)] for v in BENCH_SIGNALS]
            gaps[form, vcm] = max(abs(p / m - 1) for p, m in zip(predicted, measured)) * 100
    return {"table": table, "gaps": gaps}


# ==============================================================================
# second method: charge balance on the swept C(V)
# ==============================================================================
WIDE_STEP = 0.005
WIDE_POINTS = 361


def wide_sweep(corner: str, out: Path) -> Curve:
    """Moscap C(V) from -0.4 to 1.4 V, wide enough for node A reset to VCM."""
    volts = [round(-0.4 + index * WIDE_STEP, 6) for index in range(WIDE_POINTS)]
    out.mkdir(parents=True, exist_ok=True)
    deck = out / f"cv_wide_{corner}.sp"
    deck.write_text(run_cv.sweep_deck(volts))
    names = tuple(f"cv{index:03d}_ff" for index in range(len(volts)))
    figures, _ = run_deck(deck, corner, None, out / f"cv_wide_{corner}", names)
    return Curve(volts, [figures[name] for name in names])


def predict(job: tuple[Stage, str], curve: Curve, common_mode: bool = True) -> float:
    """S/THD of the stage from charge balance around an ideal op-amp."""
    stage, _ = job
    record = predicted_record(curve, stage.form, stage.code, stage.vcm, stage.vpp,
                              stage_ideal.SAMPLES, stage_ideal.CYCLES,
                              p_scale=0.5 if stage.fault == "series_cancellation" else 1.0,
                              reset_v=stage.vcm if stage.fault == "bias_lost" else 0.0,
                              common_mode=common_mode)
    return float(fft_sthd(record, stage_ideal.CYCLES).sthd_db)


def predict_all(groups, curves: dict[str, Curve], workers: int) -> tuple[dict, dict]:
    """Every plain run with the output common mode held, the estimate's runs also with each summing node at VCM."""
    jobs = list(dict.fromkeys(job for name in ("sweep", "corners", "estimate", "faults") for job in groups[name]))
    pseudo = list(dict.fromkeys(groups["estimate"] + groups["faults"]))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        held = pool.map(predict, jobs, [curves[corner] for _, corner in jobs])
        apart = pool.map(predict, pseudo, [curves[corner] for _, corner in pseudo], [False] * len(pseudo))
        return dict(zip(jobs, held)), dict(zip(pseudo, apart))


# ==============================================================================
# report
# ==============================================================================
def _rule(char: str = "=") -> str:
    return char * 78


def worst_gain_error(records) -> tuple[float, tuple[Stage, str]]:
    """Largest |gain| / (code/16) - 1 by size, over the runs without a fault."""
    errors = [(abs(record.gain) / (job[0].code / stage_ideal.FEEDBACK_UNITS) - 1, job)
              for job, record in records.items() if job[0].fault is None]
    if not errors:
        raise BenchError("no run without a fault to take the gain error from")
    return max(errors, key=lambda item: abs(item[0]))


def report(groups, records, predicted, pseudo, sign: dict, cv: dict) -> str:
    lines = [_rule(), f"# doc/compensation_results.txt   generated by {COMMAND}", _rule(), "",
             "S/THD in dB from ngspice, with the charge-balance prediction from the swept",
             "moscap C(V) in parentheses (output common mode held at VCM, summing nodes",
             "free to move together). Where a third figure is given, the prediction holds",
             "each summing node at VCM instead. Input in Vpp differential.", ""]

    lines += ["Ideal op-amp sign: P summing node 1 uV above N at VCM 0.6 V gives",
              f"  OUTP - OUTN = {sign['sign_diff']:+.6f} V, output common mode {sign['sign_cm']:.6f} V", ""]

    def cell(job) -> str:
        return f"{records[job].sthd_db:7.2f} ({predicted[job]:6.2f})"

    def cell3(job) -> str:
        return f"{records[job].sthd_db:7.2f} ({predicted[job]:6.2f}, {pseudo[job]:6.2f})"

    codes = "".join(f"{'code ' + str(code):>17s}" for code in SWEEP_CODES)
    lines += [_rule("-"), f"S/THD at tt, {SWEEP_VPP} Vpp input", _rule("-"), f"{'form':9s}{'VCM':>5s}" + codes]
    for form in FORMS:
        for vcm in SWEEP_VCMS:
            lines.append(f"{form:9s}{vcm:5.2f}"
                         + "".join(f"  {cell((Stage(form, code, vcm, SWEEP_VPP), 'tt'))}" for code in SWEEP_CODES))
    lines.append("")

    lines += [_rule("-"), f"S/THD at VCM 0.6 V, {SWEEP_VPP} Vpp input", _rule("-"), f"{'form':9s}{'corner':>8s}" + codes]
    for form in FORMS:
        for corner in CORNERS:
            lines.append(f"{form:9s}{corner:>8s}"
                         + "".join(f"  {cell((Stage(form, code, 0.6, SWEEP_VPP), corner))}" for code in SWEEP_CODES))
    lines.append("")

    lines += [_rule("-"), f"S/THD at code 15, {ROW_VPP} Vpp input, tt", _rule("-"),
              f"{'form':9s}" + "".join(f"{'VCM ' + format(vcm, '.2f'):>25s}" for vcm in ESTIMATE_VCMS)]
    for form in FORMS:
        lines.append(f"{form:9s}" + "".join(f"  {cell3((Stage(form, 15, vcm, ROW_VPP), 'tt'))}" for vcm in ESTIMATE_VCMS))
    lines.append("")

    lines += [_rule("-"), f"Planted faults: series, code 15, VCM 0.6 V, {ROW_VPP} Vpp input, row 1 at {ROW1_MIN_DB:g} dB",
              _rule("-"), f"{'fault':21s}{'corner':>8s}{'S/THD dB':>26s}{'out Vpp':>9s}  row 1"]
    for fault in (None, *stage_ideal.FAULTS):
        for corner in CORNERS:
            job = (Stage("series", 15, 0.6, ROW_VPP, fault), corner)
            verdict = "fails (caught)" if records[job].sthd_db < ROW1_MIN_DB else "passes"
            lines.append(f"{fault or 'none':21s}{corner:>8s}  {cell3(job)}{records[job].out_vpp:9.4f}  {verdict}")
    lines.append("")

    lines += [_rule("-"), f"Chosen unit, {CHOSEN_UM:g} um: series, VCM 0.6 V, {SWEEP_VPP} Vpp input", _rule("-"),
              f"{'form':9s}{'corner':>8s}" + "".join(f"{'code ' + str(code):>9s}" for code in SWEEP_CODES)]
    for corner in CORNERS:
        lines.append(f"{'series':9s}{corner:>8s}" + "".join(
            f"{records[Stage('series', code, 0.6, SWEEP_VPP, unit_um=CHOSEN_UM), corner].sthd_db:9.2f}"
            for code in SWEEP_CODES))
    lines += ["", f"{'fault':21s}{'corner':>8s}{'S/THD dB':>10s}{'out Vpp':>9s}  row 1, code 15, {ROW_VPP} Vpp input"]
    for fault in (None, *stage_ideal.FAULTS):
        for corner in CORNERS:
            record = records[Stage("series", 15, 0.6, ROW_VPP, fault, unit_um=CHOSEN_UM), corner]
            verdict = "fails (caught)" if record.sthd_db < ROW1_MIN_DB else "passes"
            lines.append(f"{fault or 'none':21s}{corner:>8s}{record.sthd_db:10.2f}{record.out_vpp:9.4f}  {verdict}")
    lines.append("")

    lines += [_rule("-"), "Numerical floor: linear capacitors, then tolerance and time step", _rule("-")]
    floor_4u = [job for job in groups["unit"] if job[0].linear]
    for stage, corner in groups["floor"] + floor_4u + groups["tolerance"]:
        base = Stage(stage.form, stage.code, stage.vcm, stage.vpp, unit_um=stage.unit_um)
        note = "" if stage.linear else f"  (reltol 1e-6, 5 ns: {records[base, corner].sthd_db:.2f})"
        lines.append(f"{stage.name:42s}{corner:>8s}{records[stage, corner].sthd_db:9.2f}{note}")
    lines.append("")

    lines += [_rule("-"), "C(V) predicted from the moscap sweep, C(v)/C(0) - 1 in %", _rule("-")]
    header = f"{'corner':8s}{'form':9s}{'VCM':>5s}{'C(0) fF':>9s}" + "".join(f"{v:>8.2f}" for v in CURVE_SIGNALS)
    for corner in CORNERS:
        lines.append(header)
        for (form, vcm), (middle, values) in cv[corner]["table"].items():
            lines.append(f"{corner:8s}{form:9s}{vcm:5.2f}{middle:9.2f}" + "".join(f"{value:8.3f}" for value in values))
        lines.append("")
    lines.append("Largest gap between prediction and bench at -0.15, 0 and +0.15 V, % of C")
    for corner in CORNERS:
        gaps = cv[corner]["gaps"]
        for form in ("moscap", "series", "parallel"):
            lines.append(f"{corner:8s}{form:9s}" + "".join(f"  VCM {vcm:.2f} {gaps[form, vcm]:.4f}" for vcm in CURVE_VCMS))
    lines.append("")

    worst, job = worst_gain_error(records)
    gap = max(abs(records[job_].sthd_db - value) for job_, value in predicted.items())
    negative = all(record.gain < 0 for record in records.values())
    cpu = [record.cpu_s for record in records.values() if not record.stage.linear]
    lines += [_rule("-"), "Checks", _rule("-"),
              f"every gain negative (inverting stage): {negative}",
              f"largest |gain / (code/16)| - 1 without a fault: {100 * worst:+.3f} % at {job[0].name} {job[1]}",
              f"largest |ngspice - prediction|: {gap:.2f} dB",
              f"largest output common-mode error: {max(r.cm_error_v for r in records.values()):.2g} V",
              f"runs: {len(records)}, CPU s per MOS run: mean {np.mean(cpu):.1f}, max {max(cpu):.1f}", ""]
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Run the compensation study and write its report.")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--records", type=Path, default=RECORDS)
    parser.add_argument("--report-only", action="store_true", help="write the report from saved records")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 4:
        print(f"run_stage_ideal: jobs {args.jobs} lies outside 1 to 4", file=sys.stderr)
        return 1
    try:
        groups = plan()
        sign = stage_ideal.run_sign()
        if not (sign["sign_diff"] < 0 and abs(sign["sign_cm"] - 0.6) < 1e-9):
            raise BenchError(f"ideal op-amp has the wrong sign or common mode: {sign}")
        cv = {corner: curves(corner, stage_ideal.OUT / "cv") for corner in CORNERS}
        wide = {corner: wide_sweep(corner, stage_ideal.OUT / "cv") for corner in CORNERS}
        if args.report_only:
            records = load_records(args.records)
            missing = [job for group in groups.values() for job in group if job not in records]
            if missing:
                raise BenchError(f"records file {args.records} lacks {missing[0][0].name} {missing[0][1]}")
        else:
            records, failures = run_all(groups, args.jobs)
            save_records(records, args.records)
            if failures:
                raise BenchError(f"{len(failures)} runs failed:\n  " + "\n  ".join(failures))
        predicted, pseudo = predict_all(groups, wide, args.jobs)
        text = report(groups, records, predicted, pseudo, sign, cv)
    except (BenchError, ValueError) as error:
        print(f"run_stage_ideal: {error}", file=sys.stderr)
        return 1
    args.report.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
