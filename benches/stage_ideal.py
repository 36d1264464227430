#!/usr/bin/env python3
# ==============================================================================
# benches/stage_ideal.py           weight stage with ideal op-amp and switches
# ==============================================================================
"""Only the selected bits' input units are drawn. An unselected bit holds both
plates at VCM and carries no charge around an ideal virtual ground. The half
unit and the trim units of the feedback capacitor are drawn as whole units,
16 in all (15.5 units plus trim 4).
"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sauce.measure.figures import BenchError, parse_figures  # noqa: E402
from sauce.measure.ngspice import load_corners, run_deck  # noqa: E402

OUT = ROOT / "build" / "stage_ideal"

# ==============================================================================
# stage and record
# ==============================================================================
FORMS = ("series", "parallel", "single")
FAULTS = ("series_cancellation", "bias_lost")
CODES = range(1, 16)
VCM_RANGE = (0.55, 0.75)
VPP_RANGE = (0.0, 0.8)

FEEDBACK_UNITS = 16
UNIT_UM = 3.0
UNIT_RANGE_UM = (1.0, 10.0)
LINEAR_FF = 104.0

PERIOD_NS = 1000
SETTLE_PERIODS = 3
SAMPLES = 20
CYCLES = 3

# phase edges within a period, in ns
P1E_FALL = 460
P1_FALL = 470
P2_RISE = 500
P2_FALL = 979
EDGE_NS = 1

OPAMP_GAIN = 1e6
OPAMP_GBW = 1e9
SWITCH_ON_OHM = 10
SWITCH_OFF_OHM = 1e12

RELTOL = 1e-6
VNTOL = 1e-9
ABSTOL = 1e-12
MAX_STEP_NS = 5


@dataclass(frozen=True)
class Stage:
    form: str = "series"
    code: int = 15
    vcm: float = 0.6
    vpp: float = 0.6
    fault: str | None = None
    linear: bool = False
    reltol: float = RELTOL
    max_step_ns: float = MAX_STEP_NS
    unit_um: float = UNIT_UM

    def __post_init__(self):
        if self.form not in FORMS:
            raise ValueError(f"form {self.form!r} is not one of {', '.join(FORMS)}")
        if isinstance(self.code, bool) or not isinstance(self.code, int) or self.code not in CODES:
            raise ValueError(f"code {self.code!r} lies outside 1 to 15")
        if not (isinstance(self.vcm, (int, float)) and VCM_RANGE[0] <= self.vcm <= VCM_RANGE[1]):
            raise ValueError(f"vcm {self.vcm!r} V lies outside {VCM_RANGE[0]} to {VCM_RANGE[1]} V")
        if not (isinstance(self.vpp, (int, float)) and VPP_RANGE[0] < self.vpp <= VPP_RANGE[1]):
            raise ValueError(f"vpp {self.vpp!r} V lies outside {VPP_RANGE[0]} (excluded) to {VPP_RANGE[1]} V")
        if self.fault is not None and self.fault not in FAULTS:
            raise ValueError(f"fault {self.fault!r} is not one of {', '.join(FAULTS)}")
        if self.fault is not None and self.form != "series":
            raise ValueError(f"fault {self.fault} is planted in series units only, not in form {self.form}")
        if not (isinstance(self.reltol, float) and 1e-9 <= self.reltol <= 1e-2):
            raise ValueError(f"reltol {self.reltol!r} lies outside 1e-9 to 1e-2")
        if not (isinstance(self.max_step_ns, (int, float)) and 0.1 <= self.max_step_ns <= 50):
            raise ValueError(f"max_step_ns {self.max_step_ns!r} lies outside 0.1 to 50 ns")
        if not (isinstance(self.unit_um, (int, float)) and not isinstance(self.unit_um, bool)
                and UNIT_RANGE_UM[0] <= self.unit_um <= UNIT_RANGE_UM[1]):
            raise ValueError(f"unit_um {self.unit_um!r} lies outside {UNIT_RANGE_UM[0]:g} to {UNIT_RANGE_UM[1]:g} um")

    @property
    def name(self) -> str:
        parts = [self.form, f"c{self.code:02d}", f"vcm{round(self.vcm * 1000):d}", f"vpp{round(self.vpp * 1000):d}"]
        if self.fault:
            parts.append(self.fault)
        if self.linear:
            parts.append("linear")
        if self.reltol != RELTOL:
            parts.append(f"rt{self.reltol:.0e}")
        if self.max_step_ns != MAX_STEP_NS:
            parts.append(f"dt{self.max_step_ns:g}")
        if self.unit_um != UNIT_UM:
            parts.append(f"u{self.unit_um:g}")
        return "_".join(parts)


def sample_times_ns() -> list[int]:
    """End of phase 2 in every period of the record, where P2 starts to fall."""
    return [(SETTLE_PERIODS + index) * PERIOD_NS + P2_FALL for index in range(SAMPLES)]


def input_hz() -> float:
    return CYCLES / SAMPLES * 1e9 / PERIOD_NS


# ==============================================================================
# netlist
# ==============================================================================
def switch(name: str, first: str, second: str, phase: str) -> str:
    # A conductance that follows its phase's 1 ns edge. The abrupt S element
    # stopped the time step at some phase-1 edges (timestep too small on the
    # op-amp's output).
    on, off = 1 / SWITCH_ON_OHM, 1 / SWITCH_OFF_OHM
    return (f"B{name} {first} {second} i = v({first},{second}) * "
            f"({off:g} + {on:g} * max(0, min(1, v({phase}))))")


def _capacitor(name: str, well: str, gate: str, stage: Stage, width_um: float | None = None) -> str:
    width_um = stage.unit_um if width_um is None else width_um
    if stage.linear:
        return f"C{name} {well} {gate} {LINEAR_FF * width_um * stage.unit_um / UNIT_UM ** 2:g}f"
    return f"X{name} {well} {gate} {well} {well} sg13_lv_pmos w={width_um:g}u l={stage.unit_um:g}u ng=1"


def _unit(name: str, outer: str, summing: str, stage: Stage, outer_w_um: float | None = None) -> list[str]:
    """One unit between the outer plate (input or output) and the summing node."""
    vcm = f"{stage.vcm:.6f}"
    if stage.form == "series":
        reset = "vcm" if stage.fault == "bias_lost" else "0"
        return [
            _capacitor(f"{name}x", outer, f"a_{name}", stage, outer_w_um),
            _capacitor(f"{name}y", summing, f"a_{name}", stage),
            switch(name, f"a_{name}", reset, "p1e"),
        ]
    if stage.form == "single":
        return [
            _capacitor(name, outer, f"g_{name}", stage),
            f"V{name} {summing} g_{name} dc {vcm}",
        ]
    # parallel: well on the outer plate over a gate held VCM below the summing
    # node, and gate on the outer plate under a well held VCM above it
    return [
        _capacitor(f"{name}w", outer, f"g_{name}", stage),
        f"V{name}w {summing} g_{name} dc {vcm}",
        _capacitor(f"{name}g", f"w_{name}", outer, stage),
        f"V{name}g w_{name} {summing} dc {vcm}",
    ]


def deck(stage: Stage) -> str:
    vcm = f"{stage.vcm:.6f}"
    amplitude = stage.vpp / 4
    period = f"{PERIOD_NS}n"
    stop_ns = (SETTLE_PERIODS + SAMPLES) * PERIOD_NS
    title = (f"stage_ideal: {stage.form} units, code {stage.code}, VCM {stage.vcm:.3f} V, "
             f"{stage.vpp:.3f} Vpp differential input" + (f", fault {stage.fault}" if stage.fault else "")
             + (", linear capacitors" if stage.linear else "")
             + (f", {stage.unit_um:g} um unit" if stage.unit_um != UNIT_UM else ""))
    lines = [title, "* generated by benches/stage_ideal.py", ""]

    lines += ["* references and input",
              f"Vvcm vcm 0 dc {vcm}",
              f"Vinp inp 0 dc {vcm} sin({vcm} {amplitude:.9f} {input_hz():.6f} 0 0 0)",
              f"Vinn inn 0 dc {vcm} sin({vcm} {-amplitude:.9f} {input_hz():.6f} 0 0 0)", ""]

    # P1 and P1E start high, so the operating point is phase 1
    lines += ["* phases: P1E falls before P1, P2 ends at the sample",
              f"Vp1e p1e 0 pulse(1 0 {P1E_FALL}n {EDGE_NS}n {EDGE_NS}n {PERIOD_NS - P1E_FALL - 2 * EDGE_NS}n {period})",
              f"Vp1 p1 0 pulse(1 0 {P1_FALL}n {EDGE_NS}n {EDGE_NS}n {PERIOD_NS - P1_FALL - 2 * EDGE_NS}n {period})",
              f"Vp2 p2 0 pulse(0 1 {P2_RISE}n {EDGE_NS}n {EDGE_NS}n {P2_FALL - P2_RISE - EDGE_NS}n {period})",
              ""]

    lines += opamp()

    for half, source in (("p", "inp"), ("n", "inn")):
        lines += [f"* {half.upper()} half: input plate, phase-1 short, units",
                  switch(f"2{half}", source, f"x{half}", "p2"),
                  switch(f"c{half}", "vcm", f"x{half}", "p1"),
                  switch(f"1{half}", f"out{half}", f"sum{half}", "p1")]
        for index in range(stage.code):
            lines += _unit(f"i{half}{index:02d}", f"x{half}", f"sum{half}", stage)
        halved = stage.fault == "series_cancellation" and half == "p"
        for index in range(FEEDBACK_UNITS):
            lines += _unit(f"f{half}{index:02d}", f"out{half}", f"sum{half}", stage,
                           stage.unit_um / 2 if halved else None)
        lines.append("")

    lines += [f".options reltol={stage.reltol:g} vntol={VNTOL:g} abstol={ABSTOL:g}",
              ".control",
              "set numdgt=12",
              f"tran 1n {stop_ns}n 0 {stage.max_step_ns:g}n"]
    # meas rounds its result to 7 digits, so the samples are read from a 1 ns
    # grid instead. Every sample time is a breakpoint (P2's falling edge).
    lines.append("linearize v(outp) v(outn) v(inp) v(inn)")
    for index, time_ns in enumerate(sample_times_ns()):
        lines += [f"let out{index:02d} = v(outp)[{time_ns}] - v(outn)[{time_ns}]",
                  f"let in{index:02d} = v(inp)[{time_ns}] - v(inn)[{time_ns}]",
                  f"let cm{index:02d} = (v(outp)[{time_ns}] + v(outn)[{time_ns}]) / 2"]
    for index in range(SAMPLES):
        lines.append(f"print out{index:02d} in{index:02d} cm{index:02d}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def opamp() -> list[str]:
    # One pole at OPAMP_GBW / OPAMP_GAIN. A gain with no pole makes the phase-1
    # loop through the switch's on-resistance a pole near 1e16 rad/s, and the
    # time step collapses when P1 closes.
    pole_r = OPAMP_GAIN
    pole_c = OPAMP_GAIN / (2 * math.pi * OPAMP_GBW * pole_r)
    return ["* ideal op-amp: one pole, output common mode at VCM",
            "Gop 0 dif sumn sump 1",
            f"Rop dif 0 {pole_r:g}",
            f"Cop dif 0 {pole_c:.6g}",
            "Eop outp vcm dif 0 0.5",
            "Eon outn vcm dif 0 -0.5", ""]


def sign_deck(step_v: float = 1e-6, vcm: float = 0.6) -> str:
    """The op-amp alone, P input stepped above N: OUTP must fall below OUTN."""
    return "\n".join([
        "stage_ideal_sign: sign and common mode of the ideal op-amp",
        "* generated by benches/stage_ideal.py",
        f"Vvcm vcm 0 dc {vcm:.6f}",
        f"Vsp sump 0 dc {vcm + step_v:.9f}",
        f"Vsn sumn 0 dc {vcm:.6f}",
        *opamp(),
        ".control", "set numdgt=12", "op",
        "let sign_diff = v(outp) - v(outn)",
        "let sign_cm = (v(outp) + v(outn)) / 2",
        "print sign_diff sign_cm",
        ".endc", ".end", ""])


# ==============================================================================
# record
# ==============================================================================
OUT_NAMES = tuple(f"out{index:02d}" for index in range(SAMPLES))
IN_NAMES = tuple(f"in{index:02d}" for index in range(SAMPLES))
CM_NAMES = tuple(f"cm{index:02d}" for index in range(SAMPLES))
NAMES = OUT_NAMES + IN_NAMES + CM_NAMES


@dataclass(frozen=True)
class Record:
    stage: Stage
    corner: str
    sthd_db: float
    gain: float
    out_vpp: float
    cm_error_v: float
    cpu_s: float


def read_record(figures: dict[str, float], stage: Stage, corner: str, cpu_s: float = 0.0) -> Record:
    from sauce.measure.fft import sthd

    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise BenchError(f"sample {missing[0]} missing from the record")
    output = np.array([figures[name] for name in OUT_NAMES], dtype=float)
    drive = np.array([figures[name] for name in IN_NAMES], dtype=float)
    common = np.array([figures[name] for name in CM_NAMES], dtype=float)
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(drive)) and np.all(np.isfinite(common))):
        raise BenchError("the record holds a sample that is not finite")
    if not np.any(drive):
        raise BenchError("the record's input is zero at every sample")

    # least-squares gain against the sampled input: sign and size of w
    gain = float(np.dot(output, drive) / np.dot(drive, drive))
    try:
        value = float(sthd(output, CYCLES).sthd_db)
    except ValueError as error:
        raise BenchError(f"no S/THD from the record: {error}") from None
    return Record(stage, corner, value, gain, float(output.max() - output.min()),
                  float(np.max(np.abs(common - stage.vcm))), cpu_s)


def read_log(log: Path, stage: Stage, corner: str) -> Record:
    if not log.is_file():
        raise BenchError(f"no stage log {log}")
    return read_record(parse_figures(log.read_text(errors="replace"), NAMES), stage, corner)


def run(stage: Stage, corner: str = "tt", out: Path = OUT) -> Record:
    corners = load_corners()
    if corner not in corners:
        raise BenchError(f"unknown corner {corner!r}, expected one of {', '.join(corners)}")
    name = f"{stage.name}_{corner}"
    deck_path = out / "decks" / f"{name}.sp"
    deck_path.parent.mkdir(parents=True, exist_ok=True)
    deck_path.write_text(deck(stage))
    figures, cpu_s = run_deck(deck_path, corner, None, out / name, NAMES, cells_required=False)
    return read_record(figures, stage, corner, cpu_s)


def run_sign(corner: str = "tt", out: Path = OUT, step_v: float = 1e-6) -> dict[str, float]:
    deck_path = out / "decks" / "sign.sp"
    deck_path.parent.mkdir(parents=True, exist_ok=True)
    deck_path.write_text(sign_deck(step_v))
    figures, _ = run_deck(deck_path, corner, None, out / f"sign_{corner}", ("sign_diff", "sign_cm"),
                          cells_required=False)
    return figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Write and run one deck of the ideal stage.")
    parser.add_argument("form", choices=FORMS)
    parser.add_argument("code", type=int)
    parser.add_argument("vcm", type=float)
    parser.add_argument("--vpp", type=float, default=0.6, help="differential input, Vpp")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fault", choices=FAULTS)
    parser.add_argument("--linear", action="store_true", help="linear capacitors in place of the devices")
    parser.add_argument("--reltol", type=float, default=RELTOL)
    parser.add_argument("--max-step", type=float, default=MAX_STEP_NS, help="ns")
    args = parser.parse_args(argv)
    try:
        stage = Stage(args.form, args.code, args.vcm, args.vpp, args.fault, args.linear, args.reltol, args.max_step)
        record = run(stage, args.corner)
    except (ValueError, BenchError) as error:
        print(f"stage_ideal: {error}", file=sys.stderr)
        return 1
    print(f"{stage.name} {args.corner}: sthd_db = {record.sthd_db:.2f}, gain = {record.gain:.6f}, "
          f"out_vpp = {record.out_vpp:.4f}, cm_error_v = {record.cm_error_v:.3g}, cpu_s = {record.cpu_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
