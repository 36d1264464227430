# ==============================================================================
# tests/test_primitives.py         generator ranges, bytes and netlists
# ==============================================================================
import re
from pathlib import Path

import pytest

from sauce import primitives
from sauce.build import main as build_main
from sauce.catalogue import CATALOGUE
from sauce.devices import draw_body, pcell_available, pcell_body

ROOT = Path(__file__).resolve().parents[1]
CAPACITORS = (primitives.moscap, primitives.moscap_series, primitives.moscap_parallel)


# ------------------------------------------------------------------------------
# parameter ranges
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", CAPACITORS)
@pytest.mark.parametrize("name, inside, outside", [
    ("w", 1.0, 0.995), ("w", 10.0, 10.005),
    ("l", 1.0, 0.995), ("l", 10.0, 10.005),
    ("bias", 0.55, 0.549), ("bias", 0.75, 0.751),
])
def test_range_edges(cell, name, inside, outside):
    cell(**{name: inside}, body="gdstk")
    with pytest.raises(ValueError) as error:
        cell(**{name: outside}, body="gdstk")
    message = str(error.value)
    assert name in message and f"{outside:g}" in message
    assert re.search(r"allowed [0-9.]+ to [0-9.]+", message)


def test_bias_range_matches_vcm_range():
    with pytest.raises(ValueError, match=r"bias=0.9 V .* allowed 0.55 to 0.75 V"):
        primitives.moscap(bias=0.9, body="gdstk")


@pytest.mark.parametrize("kwargs, name", [
    ({"device": "sg13_lv_nmos"}, "device"),
    ({"w": 3.0025}, "w"),
    ({"w": "3"}, "w"),
    ({"body": "nokit"}, "body"),
])
def test_bad_values_name_the_parameter(kwargs, name):
    with pytest.raises(ValueError, match=name):
        primitives.moscap(**{"body": "gdstk", **kwargs})


def test_switch_range():
    primitives.moscap_series(switch_l=0.13, body="gdstk")
    with pytest.raises(ValueError, match="switch_l"):
        primitives.moscap_series(switch_l=0.125, body="gdstk")


def test_ring_range():
    primitives.guard_ring(width=0.5, height=500.0, body="gdstk")
    with pytest.raises(ValueError, match="width=0.495"):
        primitives.guard_ring(width=0.495, body="gdstk")


def test_bad_parameter_writes_no_file(tmp_path, monkeypatch):
    from sauce import catalogue

    bad = catalogue.Entry("moscap_bad", "moscap", {"w": 11.0})
    monkeypatch.setattr(catalogue, "CATALOGUE", (bad,))
    monkeypatch.setattr("sauce.build.entry", lambda name: bad)
    with pytest.raises(ValueError, match="w=11"):
        build_main(["--body", "gdstk", "--out", str(tmp_path / "gds"), "--cells", str(tmp_path / "cells"),
                    "--kit", str(tmp_path / "kit"), "moscap_bad"])
    assert not list(tmp_path.rglob("*"))


# ------------------------------------------------------------------------------
# bytes and netlists
# ------------------------------------------------------------------------------
def test_identical_parameters_give_identical_bytes(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    for out in (first, second):
        build_main(["--body", "gdstk", "--out", str(out), "--cells", str(out), "--kit", str(out / "kit")])
    for item in CATALOGUE:
        assert (first / f"{item.name}.gds").read_bytes() == (second / f"{item.name}.gds").read_bytes()


def test_committed_netlists_are_current(tmp_path):
    build_main(["--body", "gdstk", "--out", str(tmp_path), "--cells", str(tmp_path), "--kit", str(tmp_path / "kit")])
    for item in CATALOGUE:
        assert (ROOT / "cells" / f"{item.name}.spice").read_text() == (tmp_path / f"{item.name}.spice").read_text()


def test_no_multiplier_on_own_subcircuits():
    for path in (ROOT / "cells").glob("*.spice"):
        for line in path.read_text().splitlines():
            if line.lower().startswith("x") and not re.search(r"sg13_lv_[np]mos", line):
                assert not re.search(r"\bm\s*=", line, re.I), f"{path.name}: {line}"


# ------------------------------------------------------------------------------
# two paths to a transistor body
# ------------------------------------------------------------------------------
@pytest.mark.slow
@pytest.mark.skipif(not pcell_available(), reason="KLayout or the kit's PCell library is not installed")
@pytest.mark.parametrize("model, w, l", [("sg13_lv_pmos", 3.0, 3.0), ("sg13_lv_pmos", 6.0, 6.0),
                                         ("sg13_lv_nmos", 0.5, 0.13)])
def test_gdstk_body_equals_pcell_body(model, w, l):
    drawn = {key: sorted(value) for key, value in draw_body(model, w, l).items()}
    kit = {key: sorted(set(value)) for key, value in pcell_body(model, w, l).items()}
    assert drawn == kit


def test_auto_body_falls_back_to_gdstk(monkeypatch):
    from sauce import devices

    monkeypatch.delenv("SAUCE_BODY", raising=False)
    monkeypatch.setattr(devices, "KIT_KLAYOUT", Path("/nonexistent/nokit/libs.tech/klayout"))
    assert devices.resolve_body("auto") == "gdstk"
    monkeypatch.setenv("SAUCE_BODY", "nokit")
    with pytest.raises(ValueError, match="SAUCE_BODY"):
        devices.resolve_body("auto")


def test_failed_pcell_run_raises(monkeypatch, tmp_path):
    from sauce import devices

    monkeypatch.setattr(devices, "CACHE", tmp_path)
    monkeypatch.setattr(devices, "KIT_KLAYOUT", tmp_path / "nokit")
    with pytest.raises(RuntimeError, match="KLayout PCell"):
        devices.pcell_body("sg13_lv_pmos", 3.0, 3.0)
    assert not list(tmp_path.glob("*.gds"))


def test_cache_does_not_hide_a_bad_value():
    # a cell built first with w=3.0 must not answer a later call with w="3"
    primitives.moscap(w=3.0, body="gdstk")
    with pytest.raises(ValueError, match="w='3' is not a number"):
        primitives.moscap(w="3", body="gdstk")
    with pytest.raises(ValueError, match="well_ring=1"):
        primitives.guard_ring(well_ring=1, body="gdstk")
    with pytest.raises(ValueError, match="body='nokit'"):
        primitives.guard_ring(body="nokit")


def test_kit_netlist_writes_m_cards():
    from sauce.catalogue import entry

    circuit = entry("moscap_series").circuit()
    simulation = circuit.text().splitlines()
    kit = circuit.text(kit_lvs=True).splitlines()
    assert "XC1 X A X X sg13_lv_pmos w=3u l=3u ng=1" in simulation
    assert "MC1 X A X X sg13_lv_pmos w=3u l=3u ng=1" in kit
    assert "MS A RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1" in kit
    assert not any(line.startswith("X") for line in kit)
