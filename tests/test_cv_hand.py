# ==============================================================================
# tests/test_cv_hand.py            moscap capacitance against drawn gate area
# ==============================================================================
import importlib.util
import re
from pathlib import Path

import pytest

from sauce.measure.ngspice import MODELS

ROOT = Path(__file__).resolve().parent.parent
EPS_OX = 3.9 * 8.854e-12
GATE_AREA = 3e-6 * 3e-6

# operating-point table of the architecture: 1152 fF per 100 um2 at 0.6 V,
# gate below well, cornerMOSlv tt, 27 C
TABLE_DENSITY = 11.52

# Inversion-layer charge sits below the interface and the p+ gate depletes,
# both in series with the oxide, and 0.6 V is short of full inversion. The
# kit's PSP card gives about 0.66 Cox there and 0.70 Cox at 1.2 V. Gate overlap
# (2 x 25 nm over 3 um) can lift it 2 % above Cox. A missing device of the
# pair reads 0.33 and a doubled one 1.3, so both fall outside the band.
BAND = (0.5, 1.05)

_spec = importlib.util.spec_from_file_location("run_cv", ROOT / "benches" / "run_cv.py")
run_cv = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run_cv)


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


def hand_capacitance_ff(tox: float, area: float = GATE_AREA) -> float:
    return EPS_OX / tox * area * 1e15


def drawn_gate_area_um2(gds: Path) -> float:
    """GatPoly over Activ of the built cell, in um2."""
    from sauce.checks.gds import open_top, region
    from sauce.tech import LAYER

    layout, top = open_top(gds)
    gate = region(layout, top, LAYER.GATPOLY) & region(layout, top, LAYER.ACTIV)
    return gate.area() * layout.dbu ** 2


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
def test_moscap_at_06v_against_drawn_gate_area(tmp_path):
    from sauce.build import component, write_gds
    from sauce.catalogue import entry

    gds = write_gds(component(entry("moscap"), "gdstk"), "moscap", tmp_path / "moscap.gds")
    area = drawn_gate_area_um2(gds)
    assert area == pytest.approx(9.0, abs=1e-6)

    simulated = run_cv.run("cv_moscap", "tt", out=tmp_path).figures["c060_ff"]
    tox = oxide_thickness(MODELS / "sg13g2_moslv_parm.lib", MODELS / "cornerMOSlv.lib")
    oxide = hand_capacitance_ff(tox, area * 1e-12)
    assert within_band(simulated, oxide), f"{simulated:.1f} fF against {oxide:.1f} fF of oxide"

    # the table's density times the drawn area, within 10 %
    table = TABLE_DENSITY * area
    assert 0.9 <= simulated / table <= 1.1, f"{simulated:.1f} fF against {table:.1f} fF from the table"


def test_missing_gds_has_no_gate_area(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        drawn_gate_area_um2(tmp_path / "missing.gds")
