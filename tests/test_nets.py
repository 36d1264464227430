# ==============================================================================
# tests/test_nets.py               label-net check on device-less cells
# ==============================================================================
from pathlib import Path

import klayout.db as kdb
import pytest

from sauce.build import component, write_gds
from sauce.catalogue import entry
from sauce.checks.nets import check, main
from sauce.tech import LAYER


@pytest.fixture(scope="module")
def ring(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nets")
    item = entry("guard_ring_6u")
    write_gds(component(item, "gdstk"), item.name, folder / "ring.gds")
    (folder / "ring.spice").write_text(item.circuit().text(kit_lvs=True))
    return folder


def edit(source: Path, target: Path, change) -> Path:
    layout = kdb.Layout()
    layout.read(str(source))
    top = layout.top_cells()[0]
    change(layout, top)
    layout.write(str(target))
    return target


def box(layout, top, layer, x0, y0, x1, y1, erase=False):
    index = layout.layer(*tuple(layer))
    shape = kdb.DBox(x0, y0, x1, y1)
    if erase:
        region = kdb.Region(top.shapes(index)) - kdb.Region(shape.to_itype(layout.dbu))
        top.shapes(index).clear()
        top.shapes(index).insert(region)
    else:
        top.shapes(index).insert(shape)


def cut(layout, top, x0, y0, x1, y1):
    for layer in (LAYER.ACTIV, LAYER.METAL1, LAYER.CONT, LAYER.PSD):
        box(layout, top, layer, x0, y0, x1, y1, erase=True)


def test_ring_passes(ring):
    result = check(ring / "ring.gds", ring / "ring.spice")
    assert result.passed, result.reason
    assert (result.ports, result.nets) == (2, 2)


def test_one_cut_keeps_the_ring_whole(ring, tmp_path):
    # the p-ring's left side spans x -1.14 .. -0.84
    gds = edit(ring / "ring.gds", tmp_path / "one.gds", lambda lay, top: cut(lay, top, -1.2, 3.0, -0.8, 3.4))
    assert check(gds, ring / "ring.spice").passed


def test_two_cuts_leave_a_floating_piece(ring, tmp_path):
    def change(layout, top):
        cut(layout, top, -1.2, 3.0, -0.8, 3.4)
        cut(layout, top, 6.8, 3.0, 7.2, 3.4)
    gds = edit(ring / "ring.gds", tmp_path / "two.gds", change)
    result = check(gds, ring / "ring.spice")
    assert not result.passed and "carry no label" in result.reason


def test_short_between_rings_fails(ring, tmp_path):
    # a Metal1 bridge from the n-well ring (x -0.3 .. 0) to the p-ring
    gds = edit(ring / "ring.gds", tmp_path / "short.gds",
               lambda lay, top: box(lay, top, LAYER.METAL1, -1.0, 3.0, -0.1, 3.3))
    result = check(gds, ring / "ring.spice")
    assert not result.passed and "shorted" in result.reason


@pytest.mark.parametrize("ports, message", [
    ("VSS WELL EXTRA", "ports without a label: EXTRA"),
    ("VSS", "labels that name no port: WELL"),
])
def test_port_list_must_match_labels(ring, tmp_path, ports, message):
    spice = tmp_path / "ring.spice"
    spice.write_text(f".subckt guard_ring_6u {ports}\n.ends\n")
    result = check(ring / "ring.gds", spice)
    assert not result.passed and message in result.reason


def test_open_port_fails(ring, tmp_path):
    def change(layout, top):
        # a second WELL label on the p-ring
        index = layout.layer(*tuple(LAYER.METAL1_TEXT))
        top.shapes(index).insert(kdb.DText("WELL", kdb.DTrans(-1.0, 3.0)))
    gds = edit(ring / "ring.gds", tmp_path / "open.gds", change)
    result = check(gds, ring / "ring.spice")
    assert not result.passed and "open" in result.reason


def test_label_off_metal_fails(ring, tmp_path):
    def change(layout, top):
        index = layout.layer(*tuple(LAYER.METAL1_TEXT))
        top.shapes(index).insert(kdb.DText("VSS", kdb.DTrans(3.0, 3.0)))
    gds = edit(ring / "ring.gds", tmp_path / "off.gds", change)
    result = check(gds, ring / "ring.spice")
    assert not result.passed and "sits on no metal1" in result.reason


def test_gate_in_a_device_less_cell_fails(ring, tmp_path):
    def change(layout, top):
        box(layout, top, LAYER.ACTIV, 2.0, 2.0, 3.0, 3.0)
        box(layout, top, LAYER.GATPOLY, 2.4, 1.8, 2.6, 3.2)
    gds = edit(ring / "ring.gds", tmp_path / "gate.gds", change)
    result = check(gds, ring / "ring.spice")
    assert not result.passed and "gates" in result.reason


def test_cell_with_devices_is_refused(ring, tmp_path):
    spice = tmp_path / "ring.spice"
    spice.write_text(".subckt guard_ring_6u VSS WELL\nMN1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n")
    result = check(ring / "ring.gds", spice)
    assert not result.passed and "only for cells without any" in result.reason


@pytest.mark.parametrize("name, content", [("missing.gds", None), ("garbled.gds", b"\x00\x06\x00\x02garbage")])
def test_missing_or_garbled_gds_fails(ring, tmp_path, name, content):
    gds = tmp_path / name
    if content is not None:
        gds.write_bytes(content)
    result = check(gds, ring / "ring.spice")
    assert not result.passed


def test_schematic_without_the_cell_fails(ring, tmp_path):
    spice = tmp_path / "other.spice"
    spice.write_text(".subckt other VSS\n.ends\n")
    result = check(ring / "ring.gds", spice)
    assert not result.passed and "no .subckt guard_ring_6u" in result.reason


def test_command_line(ring, capsys):
    assert main([str(ring / "ring.gds"), str(ring / "ring.spice")]) == 0
    assert "label-net check: PASS" in capsys.readouterr().out
    assert main([str(ring / "missing.gds"), str(ring / "ring.spice")]) == 1
    assert main([]) == 2
