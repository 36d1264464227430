# ==============================================================================
# tests/test_switch_layout.py      tgate and clkgen layout generators
# ==============================================================================
import re
from collections import Counter
from pathlib import Path

import gdsfactory as gf
import pytest

from sauce import primitives
from sauce.build import main as build_main
from sauce.build import component, write_gds
from sauce.catalogue import CATALOGUE, Entry
from sauce.checks.gds import connectivity, net_labels, open_top, region
from sauce.devices import pcell_available
from sauce.extract import wells
from sauce.netlist.circuits import CLKGEN_GATES, GATE_KINDS
from sauce.primitives.logic import gate_width, place_row
from sauce.tech import LAYER

TGATE = primitives.tgate
SWITCHES = tuple(item for item in CATALOGUE if item.cell in ("tgate", "clkgen"))
NAMES = [item.name for item in SWITCHES]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switches")
    for item in SWITCHES:
        write_gds(component(item, "gdstk"), item.name, folder / f"{item.name}.gds")
    return folder


def item_of(name: str) -> Entry:
    return next(item for item in SWITCHES if item.name == name)


# ------------------------------------------------------------------------------
# parameter ranges
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, inside, outside", [
    ("wn", 0.5, 0.495), ("wn", 10.0, 10.005),
    ("wp", 0.5, 0.495), ("wp", 10.0, 10.005),
    ("l", 0.13, 0.125), ("l", 1.0, 1.005),
])
def test_length_edges(name, inside, outside):
    TGATE(**{name: inside}, body="gdstk")
    with pytest.raises(ValueError) as error:
        TGATE(**{name: outside}, body="gdstk")
    message = str(error.value)
    assert f"{name}={outside:g}" in message
    assert re.search(r"allowed [0-9.]+ to [0-9.]+", message)


@pytest.mark.parametrize("inside, outside", [(1, 0), (8, 9)])
def test_finger_count_edges(inside, outside):
    TGATE(fingers=inside, body="gdstk")
    with pytest.raises(ValueError, match=rf"fingers={outside} is out of range; allowed whole numbers 1 to 8"):
        TGATE(fingers=outside, body="gdstk")


@pytest.mark.parametrize("cell, kwargs, name", [
    (TGATE, {"wn": "0.5"}, "wn"),
    (TGATE, {"wp": None}, "wp"),
    (TGATE, {"l": 0.1325}, "l"),
    (TGATE, {"fingers": "2"}, "fingers"),
    (TGATE, {"fingers": 2.0}, "fingers"),
    (TGATE, {"body": "nokit"}, "body"),
    (primitives.clkgen, {"body": "nokit"}, "body"),
])
def test_garbled_values_name_the_parameter(cell, kwargs, name):
    with pytest.raises(ValueError, match=rf"^{name}="):
        cell(**{"body": "gdstk", **kwargs})


@pytest.mark.parametrize("kwargs", [{"l": 1.005}, {"fingers": 9}, {"wp": "1"}])
def test_bad_parameter_writes_no_file(tmp_path, monkeypatch, kwargs):
    bad = Entry("tgate_bad", "tgate", kwargs)
    monkeypatch.setattr("sauce.build.entry", lambda name: bad)
    with pytest.raises(ValueError):
        build_main(["--body", "gdstk", "--out", str(tmp_path / "gds"), "--cells", str(tmp_path / "cells"),
                    "--kit", str(tmp_path / "kit"), bad.name])
    assert not list(tmp_path.rglob("*"))


# ------------------------------------------------------------------------------
# bytes
# ------------------------------------------------------------------------------
def bytes_of(item: Entry, body: str, path: Path) -> bytes:
    return write_gds(component(item, body), item.name, path).read_bytes()


@pytest.mark.parametrize("name", NAMES)
def test_identical_parameters_give_identical_bytes(tmp_path, name):
    item = item_of(name)
    first = bytes_of(item, "gdstk", tmp_path / "first.gds")
    gf.clear_cache()
    assert bytes_of(item, "gdstk", tmp_path / "second.gds") == first


@pytest.mark.slow
@pytest.mark.skipif(not pcell_available(), reason="KLayout or the kit's PCell library is not installed")
@pytest.mark.parametrize("name", ["tgate_x8", "clkgen"])
def test_identical_parameters_give_identical_bytes_pcell(tmp_path, name):
    item = item_of(name)
    first = bytes_of(item, "pcell", tmp_path / "first.gds")
    gf.clear_cache()
    assert bytes_of(item, "pcell", tmp_path / "second.gds") == first


def test_different_parameters_give_different_bytes(tmp_path):
    first = bytes_of(Entry("switch", "tgate"), "gdstk", tmp_path / "first.gds")
    second = bytes_of(Entry("switch", "tgate", {"wp": 1.005}), "gdstk", tmp_path / "second.gds")
    assert first != second


# ------------------------------------------------------------------------------
# devices, ports and wells
# ------------------------------------------------------------------------------
def gates(path: Path, inside_well: bool | None = None) -> list[tuple[float, float]]:
    """(W, L) of every drawn gate in um, or of those inside or outside NWell."""
    layout, top = open_top(path)
    found = region(layout, top, LAYER.GATPOLY) & region(layout, top, LAYER.ACTIV)
    if inside_well is not None:
        nwell = region(layout, top, LAYER.NWELL)
        found = found & nwell if inside_well else found - nwell
    return [(round(polygon.bbox().height() * layout.dbu, 3), round(polygon.bbox().width() * layout.dbu, 3))
            for polygon in found.each()]


def sizes(item: Entry, model: str | None = None) -> Counter:
    counts = Counter()
    for device in item.circuit().devices:
        if model is None or device.model == model:
            counts[(float(device.params["w"].rstrip("u")), float(device.params["l"].rstrip("u")))] += 1
    return counts


@pytest.mark.parametrize("name, count", [("tgate", 4), ("tgate_unit", 4), ("tgate_x8", 10), ("clkgen", 72)])
def test_drawn_devices_are_the_netlist_devices(built, name, count):
    item = item_of(name)
    drawn = gates(built / f"{name}.gds")
    assert len(drawn) == len(item.circuit().devices) == count
    assert Counter(drawn) == sizes(item)


@pytest.mark.parametrize("name", NAMES)
def test_pmos_sits_in_one_well_and_nmos_in_none(built, name):
    item = item_of(name)
    path = built / f"{name}.gds"
    assert [well.net for well in wells(path)] == ["VDD"]
    assert Counter(gates(path, inside_well=True)) == sizes(item, "sg13_lv_pmos")
    assert Counter(gates(path, inside_well=False)) == sizes(item, "sg13_lv_nmos")


def labels_by_net(path: Path) -> list[set[str]]:
    layout, top = open_top(path)
    extractor, layers = connectivity(layout, top)
    return list(net_labels(layout, top, extractor, layers).values())


@pytest.mark.parametrize("name", NAMES)
def test_every_port_is_labelled_once_on_its_own_net(built, name):
    ports = set(item_of(name).circuit().ports)
    nets = labels_by_net(built / f"{name}.gds")
    assert all(len(labels) == 1 for labels in nets), nets
    assert sorted(label for labels in nets for label in labels) == sorted(ports)


@pytest.mark.parametrize("name", NAMES)
def test_internal_nets_carry_no_label(built, name):
    circuit = item_of(name).circuit()
    internal = {net for device in circuit.devices for net in device.nets} - set(circuit.ports)
    labels = {label for labels in labels_by_net(built / f"{name}.gds") for label in labels}
    assert internal
    assert not labels & internal


def test_port_metals(built):
    layout, top = open_top(built / "tgate.gds")
    found = {}
    for layer in (LAYER.METAL1_TEXT, LAYER.METAL2_TEXT, LAYER.METAL3_TEXT):
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in top.begin_shapes_rec(index).each():
            found[shape.shape().text.string] = tuple(layer)
    assert found["A"] == found["B"] == found["EN"] == tuple(LAYER.METAL2_TEXT)


@pytest.mark.parametrize("name", NAMES)
def test_record_holds_the_substrate_ring(built, name):
    item = item_of(name)
    cell = getattr(primitives, item.cell)(**item.kwargs, body="gdstk")
    layout, top = open_top(built / f"{name}.gds")
    box = region(layout, top, LAYER.METAL1).bbox()
    assert cell.info["width_um"] == pytest.approx(box.width() * layout.dbu, abs=1e-6)
    assert cell.info["height_um"] == pytest.approx(box.height() * layout.dbu, abs=1e-6)


# ------------------------------------------------------------------------------
# logic row
# ------------------------------------------------------------------------------
def test_gates_abut_in_signal_order():
    placed, rails = place_row(gf.Component(), CLKGEN_GATES, 0.0, "gdstk")
    assert [item.gate for item in placed] == list(CLKGEN_GATES)
    assert placed[0].x0 == 0.0 and placed[-1].x1 == rails.vss[2] == rails.vdd[2]
    for left, right in zip(placed, placed[1:]):
        assert left.x1 == right.x0
        assert left.x1 - left.x0 == pytest.approx(gate_width(GATE_KINDS[left.gate.kind]))


def test_every_gate_pin_is_one_riser():
    placed, _ = place_row(gf.Component(), CLKGEN_GATES, 0.0, "gdstk")
    for item in placed:
        assert [pin.net for pin in item.pins] == [*item.gate.inputs, item.gate.output]
    risers = sorted(pin.x for item in placed for pin in item.pins)
    assert min(b - a for a, b in zip(risers, risers[1:])) >= 0.5 - 1e-9
