# ==============================================================================
# sauce/design/pelgrom.py          offset spread of a pair from kit mismatch
# ==============================================================================
"""Offset spread of a differential pair from the kit's mismatch parameters.

The kit draws four numbers for every sg13_lv_nmos and sg13_lv_pmos instance
(sg13g2_moslv_mod_mismatch.lib), each a Gaussian of the sigma below:

    delvto   threshold shift          delvto_mm / sqrt(W L / um2)   in V
    factuo   mobility factor about 1  factuo_mm / sqrt(W L / um2)
    w, l     drawn width and length   dw_mm and dl_mm, in m, whatever the size

A side of n fingers in parallel averages n draws, and the offset is the
difference of two sides, so with a = W L of one finger

    sigma(dVT)        = delvto_mm sqrt(2 / (n a))
    sigma(dbeta/beta) = sqrt(2 / n) sqrt(factuo_mm^2 / a + (dw_mm / W)^2 + (dl_mm / L)^2)
    sigma(Vos)        = sqrt(sigma(dVT)^2 + (sigma(dbeta/beta) / (gm/Id))^2)

The current-factor term reaches the input through gm/Id of one side at its
bias, because a current error dI/I needs (dI/I) / (gm/Id) of input to cancel.
A change of L also moves the threshold, against its current-factor effect,
and that is left out: at L = 1 um and gm/Id 19 a finger 2 % longer needs
0.26 mV more gate voltage in the model against 1.04 mV from 1/L alone, which
moves the pair's total by about 0.1 %.
"""

from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from sauce.primitives.params import (FINGER_LENGTH_RANGE, FINGER_WIDTH_RANGE, FINGERS_RANGE, TRANSISTORS,
                                     check_count, in_range, one_of)

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
PARAMETERS = MODELS / "sg13g2_moslv_mismatch.lib"
DEVICE_MODELS = MODELS / "sg13g2_moslv_mod_mismatch.lib"

# q / kT at -40 C with a slope factor of 1, above any real gm/Id
GM_ID_RANGE = (1.0, 50.0)
NAMES = ("delvto", "factuo", "dw", "dl")


@dataclass(frozen=True)
class Mismatch:
    delvto_v_um: float   # threshold sigma times sqrt(W L / um2)
    factuo_um: float     # mobility-factor sigma times sqrt(W L / um2)
    dw_m: float          # width sigma per instance
    dl_m: float          # length sigma per instance


# ==============================================================================
# kit files
# ==============================================================================
def _model(device: str) -> str:
    return "sg13g2_" + one_of("device", device, TRANSISTORS).removeprefix("sg13_")


def _forms(model: str) -> dict[str, tuple[str, str]]:
    """Instance parameter and the expression that draws it, for each mismatch parameter."""
    sigma = r", \(mm_ok != 1 \? 0 : 1\)\)'"
    scaled = r"/sqrt\(m\*l\*w\*1e12\)"
    return {
        "delvto": ("delvto", rf"agauss\(0, {model}_delvto_mm{scaled}{sigma}"),
        "factuo": ("factuo", rf"agauss\(1, {model}_factuo_mm{scaled}{sigma}"),
        "dw": ("w", rf"agauss\(w, {model}_dw_mm{sigma}"),
        "dl": ("l", rf"agauss\(l, {model}_dl_mm{sigma}"),
    }


def _subcircuit(text: str, device: str, path: Path) -> str:
    match = re.search(rf"^\.subckt {device} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"no .subckt {device} in {path}")
    return match.group(0)


def kit_mismatch(device: str, parameters: Path = PARAMETERS, device_models: Path = DEVICE_MODELS) -> Mismatch:
    """The kit's mismatch coefficients of one device, checked against how its model applies them."""
    model = _model(device)
    for path in (parameters, device_models):
        if not Path(path).is_file():
            raise ValueError(f"kit mismatch file missing: {path}")

    # each instance line of the device must scale its draw as the formulas above assume
    body = _subcircuit(Path(device_models).read_text(errors="replace"), device, device_models)
    for name, (parameter, form) in _forms(model).items():
        lines = [line for line in body.splitlines() if re.match(rf"\s*\+\s*{parameter}='", line)]
        if not lines:
            raise ValueError(f"{device} in {device_models} draws no {name}")
        for line in lines:
            if not re.fullmatch(rf"\s*\+\s*{parameter}='{form}\s*", line):
                raise ValueError(f"{device} in {device_models} applies {name} in an unexpected form: {line.strip()}")

    values = {}
    text = Path(parameters).read_text(errors="replace")
    for name in NAMES:
        key = f"{model}_{name}_mm"
        found = re.findall(rf"^\s*\.param\s+{key}\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise ValueError(f"{key} is set {len(found)} times in {parameters}, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"{key} in {parameters} is not a number: {found[0]!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{key} in {parameters} is not a positive number: {found[0]!r}")
        values[name] = value
    return Mismatch(values["delvto"], values["factuo"], values["dw"], values["dl"])


# ==============================================================================
# hand calculation
# ==============================================================================
@dataclass(frozen=True)
class Spread:
    threshold_v: float   # sigma of the threshold difference of the two sides
    beta: float          # sigma of the relative current-factor difference
    offset_v: float      # sigma of the input offset


def pair_offset(mismatch: Mismatch, w_um: float, l_um: float, fingers: int, gm_id: float) -> Spread:
    """Sigma of the input offset of a pair with fingers of w_um by l_um, fingers per side."""
    w = in_range("w", w_um, FINGER_WIDTH_RANGE)
    l = in_range("l", l_um, FINGER_LENGTH_RANGE)
    count = check_count("fingers", fingers, FINGERS_RANGE)
    ratio = in_range("gm_id", gm_id, GM_ID_RANGE, unit="1/V")

    area = w * l
    threshold = mismatch.delvto_v_um * math.sqrt(2.0 / (count * area))
    beta = math.sqrt(2.0 / count) * math.sqrt(
        mismatch.factuo_um ** 2 / area + (mismatch.dw_m / (w * 1e-6)) ** 2 + (mismatch.dl_m / (l * 1e-6)) ** 2)
    return Spread(threshold, beta, math.hypot(threshold, beta / ratio))
