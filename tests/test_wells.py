# ==============================================================================
# tests/test_wells.py              ddnwpsub junction model against ngspice
# ==============================================================================
import math
import os
import subprocess
from pathlib import Path

import pytest

from sauce.design import wells

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def kit_junction_ff(tmp_path: Path, w_um: float, l_um: float, bias_v: float) -> float:
    """AC capacitance of the kit's own ddnwpsub, through its corner library."""
    deck = tmp_path / "junction.sp"
    deck.write_text(
        "junction: ddnwpsub small-signal capacitance\n"
        f".lib {KIT / 'models' / 'cornerDIO.lib'} dio_tt\n"
        ".temp 27\n"
        f"Xj nw 0 ddnwpsub w={w_um}u l={l_um}u\n"
        f"Vnw nw 0 dc {bias_v} ac 1\n"
        ".control\n"
        "ac lin 1 1meg 1meg\n"
        "let c_ff = -imag(vnw#branch) * 1e15 / (2 * pi * 1e6)\n"
        "print c_ff\n"
        ".endc\n.end\n")
    # one thread, as sauce.measure.ngspice.run_deck sets it
    spiceinit = (KIT / ".spiceinit").read_text().rstrip("\n") + "\nset num_threads=1\n"
    (tmp_path / ".spiceinit").write_text(spiceinit)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parents[2]), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line for line in result.stdout.splitlines() if line.strip().startswith("c_ff =")]
    assert len(lines) == 1, result.stdout
    return float(lines[0].split("=")[1])


# ==============================================================================
# against the kit's subcircuit
# ==============================================================================
@pytest.mark.slow
@pytest.mark.parametrize("bias_v", [0.6, 1.2])
def test_model_meets_the_kit_subcircuit(tmp_path, bias_v):
    # a 6 um by 5 um well: 30 um2 and 22 um
    simulated = kit_junction_ff(tmp_path, 6.0, 5.0, bias_v)
    assert wells.capacitance_ff(30.0, 22.0, bias_v) == pytest.approx(simulated, rel=0.01)


def test_hand_value_at_06v():
    # 0.07013 x 30 / 2.787^0.3874 + 0.4713 x 22 / 1.942^0.2843 + 0.3898 x 14.4 / 2.176^0.3029
    assert wells.capacitance_ff(30.0, 22.0, 0.6) == pytest.approx(1.415 + 8.587 + 4.434, abs=0.01)


def test_capacitance_falls_with_bias():
    assert wells.capacitance_ff(30.0, 22.0, 0.0) > wells.capacitance_ff(30.0, 22.0, 0.6) \
        > wells.capacitance_ff(30.0, 22.0, 1.2)


def test_zero_bias_is_the_sum_of_the_coefficients():
    expected = (70.13 * 30.0 + 471.3008 * 22.0 + 389.8354 * 14.4) * 1e-3
    assert wells.capacitance_ff(30.0, 22.0, 0.0) == pytest.approx(expected, rel=1e-9)


# ==============================================================================
# inputs that must fail
# ==============================================================================
@pytest.mark.parametrize("area", [-30.0, 0.0])
def test_area_not_positive_fails(area):
    with pytest.raises(ValueError, match="area_um2"):
        wells.capacitance_ff(area, 22.0, 0.6)


@pytest.mark.parametrize("bias_v, inside", [(-0.001, False), (0.0, True), (1.32, True), (1.321, False)])
def test_bias_range_edges(bias_v, inside):
    if inside:
        assert wells.capacitance_ff(30.0, 22.0, bias_v) > 0
    else:
        with pytest.raises(ValueError, match="bias_v"):
            wells.capacitance_ff(30.0, 22.0, bias_v)


def test_perimeter_too_short_for_the_area_fails():
    # a square of 30 um2 has 21.9 um; swapped arguments (area 22, perimeter 18) fail too
    assert wells.capacitance_ff(30.0, 4 * math.sqrt(30.0), 0.6) > 0
    with pytest.raises(ValueError, match="perimeter_um"):
        wells.capacitance_ff(30.0, 21.8, 0.6)
    with pytest.raises(ValueError, match="perimeter_um"):
        wells.capacitance_ff(22.0, 18.0, 0.6)


@pytest.mark.parametrize("area, perimeter, bias", [
    ("30", 22.0, 0.6), (30.0, None, 0.6), (30.0, 22.0, "0.6V"), (math.nan, 22.0, 0.6),
    (30.0, math.inf, 0.6), (30.0, 22.0, True),
])
def test_garbled_input_fails(area, perimeter, bias):
    with pytest.raises(ValueError):
        wells.capacitance_ff(area, perimeter, bias)
