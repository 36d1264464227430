# ==============================================================================
# sauce/design/unit_size.py        unit capacitor size against noise, area, current
# ==============================================================================
"""Density of the series unit and the parallel pair, and the stage at each unit size.

    python3 -m sauce.design.unit_size [--sizes W ...] [--out build/unit_size]

The series unit's slot is the tiler's Frame. The parallel pair's slot is
derived from the same rules: its two wells lie on different nets (plate X and
the bias node BP), so NW.b1 separates them, and the lane holds only the
substrate-tap strip, which is narrower than NW.b1.

The op-amp current comes from a two-stage Miller model of one half circuit:

    crossover     wc = beta gm1 / Cc
    second pole   p2 = gm2 / C_load = wc / tan(90 deg - PM)
    slew rate     SR = min(2 I1 / Cc, I2 / (C_load + Cc))
    settling      (V - SR tau) / SR + tau ln(SR tau / (eps V)), tau = 1 / wc,
                  or tau ln(1 / eps) when SR tau >= V

Cc is held at a fixed share of the load, the share the output-noise factor
assumes. The first stage's output node and the right-half-plane zero are left
out. The source follower of the thesis's section 7.3 removes the zero.
"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from sauce.design import ktc
from sauce.design.wells import capacitance_ff
from sauce.measure.figures import BenchError
from sauce.primitives.cap_array import WEIGHT_STAGE, Frame, parse
from sauce.tech.rules import rule

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "unit_size"

SIZES = (2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0)
SIZE_RANGE = (1.0, 10.0)
SWITCH = (0.5, 0.13)

# ------------------------------------------------------------------------------
# stage
# ------------------------------------------------------------------------------
VCM_V         = 0.6
VDD_V         = 1.2
TEMP_C        = 27.0
INPUT_NETS    = ("B0", "B1", "B2", "B3")
FEEDBACK_NETS = ("CF", "CFH", "T2")        # trim code 4: 15.5 + 1/2 unit
SUMMING_NET   = "SUM"
FEEDBACK_UNITS = 16.0

# node A's wiring in Magic's moscap_series at 3 um, scaled by its Metal2 run
NODE_A_WIRING_FF = 0.92
NODE_A_WIRING_SIZE = 3.0

# ------------------------------------------------------------------------------
# cap_cmim: capacitors_mod.lib cmim_core, cornerCAP.lib cap_typ; DRC rule table
# ------------------------------------------------------------------------------
CMIM_AREA_FF = 1.5       # cap_carea, fF/um2
CMIM_EDGE_FF = 0.04      # CJSW, fF/um
MIM_A = 1.14             # width
MIM_B = 0.60             # space
MIM_F = 1.30             # area, um2
MIM_G = 5625.0           # area, um2

# ------------------------------------------------------------------------------
# noise and settling model
# ------------------------------------------------------------------------------
NOISE_LIMIT_UV = 200.0   # output_noise, stretch
NOISE_SPARE    = 0.9     # share of the limit an estimate may use
EXCESS         = 2.5     # n of n kT / (beta C_load)
GAMMA_LOADED   = 4 / 3   # 2/3 (1 + gm_load / gm_in) with gm_load = gm_in
MILLER_SHARE   = 0.55    # Cc / C_load

SETTLE_NS      = 200.0   # row 5
GAP_NS         = 5.0     # each of the two gaps ahead of phase 2's plates
STEP_V         = 0.3     # one side of a 0.6 V differential step
ERROR          = 1e-3
PHASE_MARGIN   = 65.0    # deg
GM_ID          = (15.0, 10.0)   # first stage, second stage, 1/V
BOOST_STEPS    = 401     # second-stage current from 1x to 5x its pole's need

SUPPLY_UA      = 200.0   # row 6
BIAS_UA        = 27.0    # the probe's current beyond its two stages
LOGIC_UA       = 5.0     # clock generator and code logic, estimate

# architecture section 3, tt
PROBE = {"load_ff": 1650.0, "beta": 0.4, "miller_ff": 900.0, "tail_ua": 19.0, "second_ua": 45.0,
         "total_ua": 136.0, "settle_ns": 89.0, "loop_mhz": 9.5}


class StudyError(ValueError):
    pass


def _number(name: str, value, low: float, high: float) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise StudyError(f"{name}={value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise StudyError(f"{name}={value!r} is not finite")
    if not low <= value <= high:
        raise StudyError(f"{name}={value:g} is out of range; allowed {low:g} to {high:g}")
    return value


def _size(value) -> float:
    return _number("size (um)", value, *SIZE_RANGE)


# ==============================================================================
# slots
# ==============================================================================
@dataclass(frozen=True)
class Slot:
    width: float
    height: float
    gate_um2: float

    @property
    def area(self) -> float:
        return self.width * self.height


def series_slot(w: float, l: float) -> Slot:
    """The tiler's slot: two cores, the lane and NW.b1 to the next slot."""
    frame = Frame(_size(w), _size(l), *SWITCH)
    return Slot(frame.pitch[0], frame.pitch[1], 2 * w * l)


def pair_lane() -> float:
    strip = 2 * rule("NW.f") + rule("Cnt.a") + 2 * rule("Cnt.c")
    return max(rule("NW.b1"), strip)


def pair_slot(w: float, l: float) -> Slot:
    """Two cores NW.b1 apart with the tap strip between them; derived, not drawn."""
    frame = Frame(_size(w), _size(l), *SWITCH)
    width = 2 * frame.well_width + pair_lane() + rule("NW.b1")
    return Slot(round(width, 4), frame.pitch[1], 2 * w * l)


def node_a_ff(w: float, l: float, switch_ff: float) -> float:
    """Node A to VSS: the switch's own share plus wiring scaled by the run's length."""
    switch_ff = _number("switch_ff", switch_ff, 0.0, 100.0)
    run = Frame(_size(w), _size(l), *SWITCH).summing_x
    reference = Frame(NODE_A_WIRING_SIZE, NODE_A_WIRING_SIZE, *SWITCH).summing_x
    return switch_ff + NODE_A_WIRING_FF * run / reference


# ==============================================================================
# capacitance
# ==============================================================================
def series_ff(c1_ff: float, c2_ff: float, ca_ff: float) -> float:
    c1 = _number("C1 (fF)", c1_ff, 1e-3, 1e6)
    c2 = _number("C2 (fF)", c2_ff, 1e-3, 1e6)
    ca = _number("CA (fF)", ca_ff, 0.0, 1e6)
    return c1 * c2 / (c1 + c2 + ca)


def pair_ff(c_vcm_ff: float, c_rest_ff: float) -> float:
    return _number("C(VCM) (fF)", c_vcm_ff, 1e-3, 1e6) + _number("C(VDD - VCM) (fF)", c_rest_ff, 1e-3, 1e6)


def cmim_side(c_ff: float) -> float:
    """Side of a square cap_cmim of c_ff: area and edge terms of the kit's card."""
    c = _number("C (fF)", c_ff, 1e-3, 1e6)
    side = (-4 * CMIM_EDGE_FF + math.sqrt(16 * CMIM_EDGE_FF ** 2 + 4 * CMIM_AREA_FF * c)) / (2 * CMIM_AREA_FF)
    if side < MIM_A or side * side < MIM_F or side * side > MIM_G:
        raise StudyError(f"a cap_cmim of {c:g} fF needs a side of {side:.3f} um, outside MIM.a, MIM.f or MIM.g")
    return side


def cmim_slot(c_ff: float) -> float:
    """Area per cap_cmim on one shared Metal5 plate, MIM.b apart."""
    return (cmim_side(c_ff) + MIM_B) ** 2


# ==============================================================================
# device capacitance from ngspice
# ==============================================================================
def capacitance_deck(sizes) -> str:
    lines = ["cv_sizes: sg13_lv_pmos capacitance at VCM for each unit size, and the reset switch"]
    for index, size in enumerate(sizes):
        size = _size(size)
        lines += [f"XC{index} b{index} g{index} b{index} b{index} sg13_lv_pmos w={size:g}u l={size:g}u ng=1",
                  f"Vb{index} b{index} 0 dc {VCM_V} ac 1",
                  f"Vg{index} g{index} 0 dc 0"]
    lines += [f"XS a 0 0 0 sg13_lv_nmos w={SWITCH[0]:g}u l={SWITCH[1]:g}u ng=1",
              "Va a 0 dc 0 ac 1",
              ".control", "ac lin 1 1meg 1meg", "let scale = 1e15 / (2 * pi * 1e6)"]
    for index in range(len(sizes)):
        lines += [f"let c{index}_ff = imag(vg{index}#branch) * scale", f"print c{index}_ff"]
    lines += ["let switch_ff = -imag(va#branch) * scale", "print switch_ff", ".endc", ".end", ""]
    return "\n".join(lines)


def device_caps(sizes=SIZES, corner: str = "tt", out: Path = OUT) -> tuple[dict[float, float], float]:
    """C(VCM) of one device per size, gate below well, and the off switch's drain share."""
    from sauce.measure.ngspice import run_deck

    sizes = tuple(_size(size) for size in sizes)
    if not sizes or len(set(sizes)) != len(sizes):
        raise StudyError(f"sizes {sizes!r} must be one or more distinct values")
    out.mkdir(parents=True, exist_ok=True)
    deck = out / f"cv_sizes_{corner}.sp"
    deck.write_text(capacitance_deck(sizes))
    names = tuple(f"c{index}_ff" for index in range(len(sizes))) + ("switch_ff",)
    figures, _ = run_deck(deck, corner, None, out / f"cv_sizes_{corner}", names, cells_required=False)
    for name, value in figures.items():
        if value <= 0:
            raise BenchError(f"figure {name} = {value:g} fF is not positive")
    return {size: figures[f"c{index}_ff"] for index, size in enumerate(sizes)}, figures["switch_ff"]


# ==============================================================================
# the weight stage's array
# ==============================================================================
def stage_capacitors(w: float) -> tuple:
    """WEIGHT_STAGE, with T0 widened to 0.35 um where 1/8 of w falls below the 0.3 um floor."""
    capacitors = []
    for entry in WEIGHT_STAGE:
        if len(entry) == 3 and w * entry[2] < 0.3 - 1e-9:
            entry = (entry[0], entry[1], round(0.35 / w, 6))
        capacitors.append(entry)
    return tuple(capacitors)


@dataclass(frozen=True)
class Array:
    size: float
    width: float
    height: float
    units: int
    rows: int
    columns: int
    stand_in: bool
    junctions: dict[str, float]   # net -> well junction at VCM, fF

    @property
    def area(self) -> float:
        return self.width * self.height

    @property
    def per_unit(self) -> float:
        return self.area / self.units


def array(size: float, out: Path = OUT) -> Array:
    """Build the stage's array with gdstk bodies and read its outline and wells."""
    from sauce.extract import wells
    from sauce.primitives.cap_array import cap_array

    size = _size(size)
    capacitors = stage_capacitors(size)
    cell = cap_array(capacitors, w=size, l=size, body="gdstk")
    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"cap_array_stage_{size:g}u.gds"
    cell.write_gds(gds)
    junctions: dict[str, float] = {}
    for well in wells(gds):
        junctions[well.net] = junctions.get(well.net, 0.0) + capacitance_ff(well.area_um2, well.perimeter_um, VCM_V)
    box = cell.dbbox()
    units = sum(capacitor.units for capacitor in parse(capacitors))
    return Array(size, box.width(), box.height(), units, cell.info["rows"], cell.info["columns"],
                 capacitors != WEIGHT_STAGE, junctions)


# ==============================================================================
# the stage in phase 2
# ==============================================================================
@dataclass(frozen=True)
class Stage:
    unit_ff: float        # series unit, transferred
    feedback_ff: float    # 16 units, transferred
    summing_ff: float     # everything on SUM
    load_ff: float        # per output
    beta: float
    sampled_uv2: float    # one half, at the output
    opamp_uv2: float      # one half, at the output

    @property
    def noise_uv(self) -> float:
        return math.sqrt(2 * (self.sampled_uv2 + self.opamp_uv2))


def fractions() -> dict[str, tuple[int, float]]:
    return {capacitor.name: (capacitor.units, capacitor.fraction) for capacitor in parse(WEIGHT_STAGE)}


def stage(device_ff: float, ca_ff: float, junctions: dict[str, float], excess: float = EXCESS) -> Stage:
    """Feedback factor, load per output and output noise at full-scale code."""
    device = _number("device C (fF)", device_ff, 1e-3, 1e6)
    ca = _number("CA (fF)", ca_ff, 0.0, 1e6)
    excess = _number("excess factor", excess, 0.5, 10.0)
    needed = set(INPUT_NETS + FEEDBACK_NETS + (SUMMING_NET,))
    missing = sorted(needed - set(junctions))
    if missing:
        raise StudyError(f"no well junction for {', '.join(missing)}")
    for net, value in junctions.items():
        _number(f"junction of {net} (fF)", value, 0.0, 1e6)
    kt = ktc.kt(TEMP_C)

    def unit(fraction: float) -> tuple[float, float, float]:
        return device * fraction, device * fraction, ca * fraction

    # SUM: each active unit's S device to node A, node A's share to VSS
    shares = fractions()
    summing = junctions[SUMMING_NET]
    feedback = 0.0
    for name, (units, fraction) in shares.items():
        c1, c2, a = unit(fraction)
        summing += units * c2 * (c1 + a) / (c1 + c2 + a)
        if name in FEEDBACK_NETS:
            feedback += units * series_ff(c1, c2, a)
    beta = feedback / summing

    # load: feedback network, feedback plates, and the next stage's input array
    load = feedback * (1 - beta)
    for name in FEEDBACK_NETS + INPUT_NETS:
        units, fraction = shares[name]
        c1, c2, a = unit(fraction)
        held = c2 if name in INPUT_NETS else 0.0
        load += units * c1 * (held + a) / (c1 + c2 + a) + junctions[name]

    # sampled charge on SUM: two plate events per bit, one reset of the feedback capacitor
    charge = 0.0
    for name in INPUT_NETS:
        units, fraction = shares[name]
        c1, c2, a = unit(fraction)
        plate = ktc.series_plate(units * c1, units * c2, units * a, junctions[name], TEMP_C)
        charge += 2 * plate.charge_c2
    c1, c2, a = unit(FEEDBACK_UNITS)
    charge += ktc.series_plate(c1, c2, a, 0.0, TEMP_C).charge_c2
    sampled = charge / (feedback * 1e-15) ** 2 * 1e12
    opamp = excess * kt / (beta * load * 1e-15) * 1e12
    return Stage(series_ff(device, device, ca), feedback, summing, load, beta, sampled, opamp)


# ==============================================================================
# op-amp current
# ==============================================================================
@dataclass(frozen=True)
class Opamp:
    first_ua: float       # per side
    second_ua: float      # per side
    miller_ff: float
    crossover_mhz: float  # beta x UGF
    slewing: bool
    settle_ns: float

    @property
    def stages_ua(self) -> float:
        return 2 * (self.first_ua + self.second_ua)

    @property
    def total_ua(self) -> float:
        return self.stages_ua + BIAS_UA

    @property
    def stage_ua(self) -> float:
        return self.total_ua + LOGIC_UA


def settle_taus(slew_tau_v: float, step_v: float = STEP_V, error: float = ERROR) -> tuple[float, bool]:
    """Settling time in time constants, slew_tau_v the slew rate times tau in V."""
    slew_tau = _number("slew rate x tau (V)", slew_tau_v, 1e-9, 1e6)
    step_v = _number("step (V)", step_v, 1e-6, 1.2)
    error = _number("error", error, 1e-9, 0.5)
    if slew_tau >= step_v:
        return math.log(1 / error), False
    return (step_v - slew_tau) / slew_tau + math.log(slew_tau / (error * step_v)), True


def settle(first_ua: float, second_ua: float, miller_ff: float, load_ff: float, beta: float) -> Opamp:
    """Settling time of a given op-amp."""
    first = _number("first-stage current (uA)", first_ua, 1e-3, 1e4) * 1e-6
    second = _number("second-stage current (uA)", second_ua, 1e-3, 1e4) * 1e-6
    miller = _number("Cc (fF)", miller_ff, 1.0, 1e6) * 1e-15
    load = _number("C_load (fF)", load_ff, 1.0, 1e6) * 1e-15
    beta = _number("beta", beta, 0.01, 1.0)
    crossover = beta * GM_ID[0] * first / miller
    slew = min(2 * first / miller, second / (load + miller))
    taus, slewing = settle_taus(slew / crossover)
    return Opamp(first_ua, second_ua, miller_ff, crossover / (2 * math.pi) / 1e6, slewing, 1e9 * taus / crossover)


def opamp(load_ff: float, beta: float, settle_ns: float = SETTLE_NS - 2 * GAP_NS) -> Opamp:
    """Least current of the two stages that settles the load within settle_ns."""
    load = _number("C_load (fF)", load_ff, 1.0, 1e6)
    beta = _number("beta", beta, 0.01, 1.0)
    target = _number("settling time (ns)", settle_ns, 1.0, 1e4)
    miller = MILLER_SHARE * load
    ratio = 1 / math.tan(math.radians(90.0 - PHASE_MARGIN))
    best = None
    for step in range(BOOST_STEPS):
        boost = 1.0 + 4.0 * step / (BOOST_STEPS - 1)

        # currents per rad/s of crossover; the settling time scales as 1 / crossover
        first = miller * 1e-15 / (beta * GM_ID[0])
        second = boost * ratio * load * 1e-15 / GM_ID[1]
        taus, _ = settle_taus(min(2 * first / (miller * 1e-15), second / ((load + miller) * 1e-15)))
        crossover = 1e9 * taus / target
        current = 2 * crossover * (first + second)
        if best is None or current < best[0]:
            best = (current, crossover * first * 1e6, crossover * second * 1e6)
    return settle(best[1], best[2], miller, load, beta)


def probe_check() -> dict[str, float]:
    """The model against the architecture's probe at its own load, beta and Cc."""
    at_currents = settle(PROBE["tail_ua"] / 2, PROBE["second_ua"], PROBE["miller_ff"], PROBE["load_ff"],
                         PROBE["beta"])
    needed = opamp(PROBE["load_ff"], PROBE["beta"], PROBE["settle_ns"])
    return {
        "settle_ns": at_currents.settle_ns,
        "loop_mhz": at_currents.crossover_mhz,
        "stages_ua": needed.stages_ua,
        "total_ua": needed.total_ua,
        "probe_stages_ua": PROBE["tail_ua"] + 2 * PROBE["second_ua"],
    }


# ==============================================================================
# choice
# ==============================================================================
@dataclass(frozen=True)
class Row:
    size: float
    series_density: float
    pair_density: float
    cmim_density: float
    array: Array
    stage: Stage
    opamp: Opamp

    @property
    def both_arrays_um2(self) -> float:
        return 2 * self.array.area

    @property
    def array_density(self) -> float:
        """Every active unit's transferred capacitance over the array's outline."""
        units = sum(count * fraction for count, fraction in fractions().values())
        return units * self.stage.unit_ff / self.array.area


def choose(rows) -> Row:
    """Smallest area within the supply budget and the noise limit.

    The noise estimate must stay within NOISE_SPARE of the limit, because the
    op-amp's excess factor is assumed, not measured. Without such a size the
    quietest size within the budget is taken. A size that breaks the budget is
    never taken.
    """
    rows = list(rows)
    if not rows:
        raise StudyError("no sizes to choose from")
    for row in rows:
        for name, value in (("noise", row.stage.noise_uv), ("current", row.opamp.stage_ua),
                            ("area", row.both_arrays_um2)):
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise StudyError(f"size {row.size:g} um: {name} {value!r} is not a positive number")
    within = [row for row in rows if row.opamp.stage_ua <= SUPPLY_UA]
    if not within:
        raise StudyError(f"no size keeps the stage within {SUPPLY_UA:g} uA")
    quiet = [row for row in within if row.stage.noise_uv <= NOISE_SPARE * NOISE_LIMIT_UV]
    if quiet:
        return min(quiet, key=lambda row: (row.both_arrays_um2, row.size))
    return min(within, key=lambda row: (row.stage.noise_uv, row.size))


# ==============================================================================
# study
# ==============================================================================
def study(sizes=SIZES, out: Path = OUT) -> tuple[list[Row], dict[float, float], float]:
    caps, switch_ff = device_caps(sizes, out=out)
    rows = []
    for size in sizes:
        device = caps[size]
        ca = node_a_ff(size, size, switch_ff)
        unit = series_ff(device, device, ca)
        built = array(size, out)
        phase2 = stage(device, ca, built.junctions)
        rows.append(Row(size, unit / series_slot(size, size).area, pair_ff(device, device) / pair_slot(size, size).area,
                        unit / cmim_slot(unit), built, phase2, opamp(phase2.load_ff, phase2.beta)))
    return rows, caps, switch_ff


def tables(rows: list[Row], caps: dict[float, float], switch_ff: float) -> list[str]:
    lines = ["Density at VCM 0.6 V, tt",
             "size  slot          slot    pair    device   CA     unit    pair    series   pair     cmim     cmim",
             "um    um x um       um2     um2     fF       fF     fF      fF      fF/um2   fF/um2   side um  fF/um2"]
    for row in rows:
        size = row.size
        slot, pair = series_slot(size, size), pair_slot(size, size)
        ca = node_a_ff(size, size, switch_ff)
        lines.append(f"{size:<5g} {slot.width:6.2f} x {slot.height:5.2f} {slot.area:7.1f} {pair.area:7.1f} "
                     f"{caps[size]:8.2f} {ca:5.2f} {row.stage.unit_ff:7.2f} {2 * caps[size]:7.2f} "
                     f"{row.series_density:8.3f} {row.pair_density:8.3f} {cmim_side(row.stage.unit_ff):8.3f} "
                     f"{row.cmim_density:7.3f}")
    lines += ["", "Array of one half (gdstk bodies) and the stage in phase 2",
              "size  grid   array um2  per unit  array   SUM wells  beta    load    noise    both arrays  stages  stage",
              "um    r x c             um2       fF/um2  fF                 fF      uV rms   um2          uA      uA"]
    for row in rows:
        a = row.array
        mark = "*" if a.stand_in else " "
        lines.append(f"{row.size:<5g} {a.rows}x{a.columns}{mark}  {a.area:9.1f}  {a.per_unit:8.1f}  "
                     f"{row.array_density:6.3f}  "
                     f"{a.junctions[SUMMING_NET]:9.2f}  {row.stage.beta:.4f}  {row.stage.load_ff:6.1f}  "
                     f"{row.stage.noise_uv:7.1f}  {row.both_arrays_um2:11.1f}  {row.opamp.stages_ua:6.1f}  "
                     f"{row.opamp.stage_ua:5.1f}")
    lines += ["", "Op-amp model, per side",
              "size  I1 uA  I2 uA  Cc fF    beta x UGF MHz  slews  settle ns  sampled uV  op-amp uV"]
    for row in rows:
        o = row.opamp
        lines.append(f"{row.size:<5g} {o.first_ua:6.2f} {o.second_ua:6.2f} {o.miller_ff:7.1f}  {o.crossover_mhz:14.2f}  "
                     f"{'yes' if o.slewing else 'no':5}  {o.settle_ns:9.1f}  {math.sqrt(row.stage.sampled_uv2):10.1f}  "
                     f"{math.sqrt(row.stage.opamp_uv2):9.1f}")
    probe = probe_check()
    chosen = choose(rows)
    lines += ["", "Model against the probe (1650 fF, beta 0.4, Cc 900 fF)",
              f"at the probe's currents: beta x UGF {probe['loop_mhz']:.2f} MHz (probe {PROBE['loop_mhz']:g}), "
              f"settling {probe['settle_ns']:.1f} ns (probe {PROBE['settle_ns']:g})",
              f"to settle in {PROBE['settle_ns']:g} ns: stages {probe['stages_ua']:.1f} uA "
              f"(probe {probe['probe_stages_ua']:g}), with bias {probe['total_ua']:.1f} uA (probe {PROBE['total_ua']:g})",
              "", f"chosen: W = L = {chosen.size:g} um, {chosen.series_density:.3f} fF/um2, "
              f"{chosen.stage.noise_uv:.1f} uV rms, {chosen.opamp.stage_ua:.1f} uA for the stage"]
    if any(row.array.stand_in for row in rows):
        lines.append("* T0 drawn at 0.35 um, because 1/8 of the unit falls below the tiler's 0.3 um")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Density and unit-size study of the weight stage.")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--sizes", type=float, nargs="+", default=list(SIZES), help="W = L in um")
    args = parser.parse_args(argv)
    try:
        rows, caps, switch_ff = study(tuple(args.sizes), args.out)
    except (BenchError, StudyError, ValueError) as error:
        print(f"unit_size: {error}", file=sys.stderr)
        return 1
    text = "\n".join(tables(rows, caps, switch_ff))
    print(text)
    (args.out / "unit_size.txt").write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
