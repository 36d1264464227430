# ==============================================================================
# tests/test_cv_hand.py            moscap capacitance against W L Cox
# ==============================================================================
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
EPS_OX = 3.9 * 8.854e-12
GATE_AREA = 3e-6 * 3e-6

# Inversion-layer charge sits below the interface and the p+ gate depletes,
# both in series with the oxide, and 0.6 V is short of full inversion. The
# kit's PSP card gives about 0.66 Cox there and 0.70 Cox at 1.2 V. Gate overlap
# (2 x 25 nm over 3 um) can lift it 2 % above Cox. A missing device of the
# pair reads 0.33 and a doubled one 1.3, so both fall outside the band.
BAND = (0.5, 1.05)

_spec = importlib.util.spec_from_file_location("run_cv", ROOT / "benches" / "run_cv.py")
run_cv = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run_cv)
MODELS = run_cv.MODELS


# ==============================================================================
# hand value
# ==============================================================================
def oxide_thickness(parm: Path, corner_lib: Path, section: str = "mos_tt") -> float:
    """toxo of sg13g2_lv_pmos_psp in m, times the corner's factor."""
    card = parm.read_text()
    start = card.find(".model sg13g2_lv_pmos_psp ")
    if start < 0:
        raise ValueError(f"no model sg13g2_lv_pmos_psp in {parm}")
    end = card.find(".model", start + 1)
    match = re.search(r"\btoxo\s*=\s*'([0-9.eE+-]+)\s*\*\s*sg13g2_lv_pmos_toxo'", card[start:end])
    if not match:
        raise ValueError(f"no toxo in sg13g2_lv_pmos_psp of {parm}")

    corners = corner_lib.read_text()
    body = re.search(rf"^\.LIB {section}\s*$(.*?)^\.ENDL", corners, re.MULTILINE | re.DOTALL)
    if not body:
        raise ValueError(f"no section {section} in {corner_lib}")
    factor = re.search(r"sg13g2_lv_pmos_toxo\s*=\s*([0-9.eE+-]+)", body.group(1))
    if not factor:
        raise ValueError(f"no sg13g2_lv_pmos_toxo in {section} of {corner_lib}")
    return float(match.group(1)) * float(factor.group(1))


def hand_capacitance_ff(tox: float) -> float:
    return EPS_OX / tox * GATE_AREA * 1e15


def within_band(simulated: float, hand: float) -> bool:
    return BAND[0] <= simulated / hand <= BAND[1]


def test_oxide_thickness_from_the_kit():
    tox = oxide_thickness(MODELS / "sg13g2_moslv_parm.lib", MODELS / "cornerMOSlv.lib")
    assert tox == pytest.approx(1.9704e-9)
    assert hand_capacitance_ff(tox) == pytest.approx(157.7, abs=0.1)


def test_card_without_toxo_fails(tmp_path):
    parm = tmp_path / "parm.lib"
    parm.write_text(".model sg13g2_lv_pmos_psp psp103va type = -1\n+ epsroxo = 3.9\n")
    with pytest.raises(ValueError, match="no toxo"):
        oxide_thickness(parm, MODELS / "cornerMOSlv.lib")


def test_card_without_model_fails(tmp_path):
    parm = tmp_path / "parm.lib"
    parm.write_text(".model sg13g2_lv_nmos_psp psp103va type = +1\n+ toxo = '2.2404e-09*sg13g2_lv_nmos_toxo'\n")
    with pytest.raises(ValueError, match="no model"):
        oxide_thickness(parm, MODELS / "cornerMOSlv.lib")


def test_missing_corner_section_fails():
    with pytest.raises(ValueError, match="no section"):
        oxide_thickness(MODELS / "sg13g2_moslv_parm.lib", MODELS / "cornerMOSlv.lib", "mos_xx")


@pytest.mark.parametrize(
    "ratio, inside",
    [(0.499, False), (0.501, True), (1.049, True), (1.051, False), (0.33, False), (1.32, False)],
)
def test_band_edges(ratio, inside):
    assert within_band(ratio * 157.7, 157.7) is inside


# ==============================================================================
# simulated against hand
# ==============================================================================
@pytest.mark.slow
def test_moscap_at_06v_against_oxide_capacitance(tmp_path):
    tox = oxide_thickness(MODELS / "sg13g2_moslv_parm.lib", MODELS / "cornerMOSlv.lib")
    hand = hand_capacitance_ff(tox)
    simulated = run_cv.run("cv_moscap", "tt", out=tmp_path).figures["c060_ff"]
    assert within_band(simulated, hand), f"{simulated:.1f} fF against {hand:.1f} fF"
