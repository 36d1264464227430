# ==============================================================================
# tests/test_transistor_arrays.py  diff_pair and current_mirror generators
# ==============================================================================
import re
from collections import Counter
from pathlib import Path

import gdsfactory as gf
import klayout.db as kdb
import pytest

from sauce import primitives
from sauce.build import main as build_main
from sauce.build import component, write_gds
from sauce.catalogue import TRANSISTOR_ARRAYS, Entry
from sauce.checks.gds import connectivity, net_labels, open_top, region
from sauce.devices import pcell_available
from sauce.extract import wells
from sauce.primitives.finger import gate_head
from sauce.tech import LAYER

PAIR = primitives.diff_pair
MIRROR = primitives.current_mirror
NAMES = [item.name for item in TRANSISTOR_ARRAYS]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("arrays")
    for item in TRANSISTOR_ARRAYS:
        write_gds(component(item, "gdstk"), item.name, folder / f"{item.name}.gds")
    return folder


def item_of(name: str) -> Entry:
    return next(item for item in TRANSISTOR_ARRAYS if item.name == name)


# ------------------------------------------------------------------------------
# parameter ranges
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, inside, outside", [
    ("w", 0.5, 0.495), ("w", 10.0, 10.005),
    ("l", 0.13, 0.125), ("l", 10.0, 10.005),
])
@pytest.mark.parametrize("cell", [PAIR, MIRROR])
def test_length_edges(cell, name, inside, outside):
    cell(**{name: inside}, body="gdstk")
    with pytest.raises(ValueError) as error:
        cell(**{name: outside}, body="gdstk")
    message = str(error.value)
    assert f"{name}={outside:g}" in message
    assert re.search(r"allowed [0-9.]+ to [0-9.]+", message)


@pytest.mark.parametrize("inside, outside", [(0.13, 0.125), (10.0, 10.005)])
def test_cascode_length_edges(inside, outside):
    MIRROR(cascode=True, cascode_l=inside, body="gdstk")
    with pytest.raises(ValueError, match=rf"cascode_l={outside:g} um is out of range; allowed 0.13 to 10 um"):
        MIRROR(cascode=True, cascode_l=outside, body="gdstk")


@pytest.mark.parametrize("inside, outside", [(2, 0), (8, 9)])
def test_finger_count_edges(inside, outside):
    PAIR(fingers=inside, body="gdstk")
    with pytest.raises(ValueError, match=rf"fingers={outside} is out of range; allowed whole numbers 1 to 8"):
        PAIR(fingers=outside, body="gdstk")


@pytest.mark.parametrize("fingers", [1, 3, 5, 7])
def test_odd_fingers_are_refused(fingers):
    with pytest.raises(ValueError, match=rf"fingers={fingers} is not allowed; allowed even numbers 2 to 8"):
        PAIR(fingers=fingers, body="gdstk")


@pytest.mark.parametrize("cell", [PAIR, MIRROR])
@pytest.mark.parametrize("inside, outside", [(1, 0), (4, 5)])
def test_dummy_count_edges(cell, inside, outside):
    cell(dummies=inside, body="gdstk")
    with pytest.raises(ValueError, match=rf"dummies={outside} is out of range; allowed whole numbers 1 to 4"):
        cell(dummies=outside, body="gdstk")


@pytest.mark.parametrize("inside, outside", [
    ((1, 1, 1, 1), (1, 1, 1, 1, 1)),
    ((8,), (9,)),
    ((1,), (0,)),
    ((1,), ()),
])
def test_output_edges(inside, outside):
    MIRROR(outputs=inside, body="gdstk")
    with pytest.raises(ValueError, match=r"outputs=.* is out of range; allowed"):
        MIRROR(outputs=outside, body="gdstk")


@pytest.mark.parametrize("cell, kwargs, name", [
    (PAIR, {"device": "nomos"}, "device"),
    (MIRROR, {"device": "nomos"}, "device"),
    (PAIR, {"device": "sg13_lv_pmos "}, "device"),
    (PAIR, {"w": "3"}, "w"),
    (PAIR, {"w": 3.0025}, "w"),
    (PAIR, {"fingers": 2.0}, "fingers"),
    (PAIR, {"fingers": True}, "fingers"),
    (MIRROR, {"outputs": [1]}, "outputs"),
    (MIRROR, {"outputs": "12"}, "outputs"),
    (MIRROR, {"outputs": (1.0,)}, "outputs"),
    (MIRROR, {"cascode": 1}, "cascode"),
    (MIRROR, {"cascode_l": None}, "cascode_l"),
    (MIRROR, {"body": "nokit"}, "body"),
])
def test_garbled_values_name_the_parameter(cell, kwargs, name):
    with pytest.raises(ValueError, match=rf"^{name}="):
        cell(**{"body": "gdstk", **kwargs})


@pytest.mark.parametrize("cell, kwargs", [
    ("diff_pair", {"fingers": 3}),
    ("diff_pair", {"l": 0.125}),
    ("current_mirror", {"outputs": (1, 9)}),
    ("current_mirror", {"cascode": True, "cascode_l": 10.005}),
])
def test_bad_parameter_writes_no_file(tmp_path, monkeypatch, cell, kwargs):
    bad = Entry(f"{cell}_bad", cell, kwargs)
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
@pytest.mark.parametrize("name", ["diff_pair_p_x4", "current_mirror_casc"])
def test_identical_parameters_give_identical_bytes_pcell(tmp_path, name):
    item = item_of(name)
    first = bytes_of(item, "pcell", tmp_path / "first.gds")
    gf.clear_cache()
    assert bytes_of(item, "pcell", tmp_path / "second.gds") == first


def test_different_parameters_give_different_bytes(tmp_path):
    first = bytes_of(Entry("pair", "diff_pair"), "gdstk", tmp_path / "first.gds")
    second = bytes_of(Entry("pair", "diff_pair", {"w": 3.005}), "gdstk", tmp_path / "second.gds")
    assert first != second


# ------------------------------------------------------------------------------
# devices, ports and wells
# ------------------------------------------------------------------------------
def gates(path: Path) -> list[tuple[float, float]]:
    """(W, L) of every drawn gate, in um."""
    layout, top = open_top(path)
    found = region(layout, top, LAYER.GATPOLY) & region(layout, top, LAYER.ACTIV)
    return [(round(polygon.bbox().height() * layout.dbu, 3), round(polygon.bbox().width() * layout.dbu, 3))
            for polygon in found.each()]


def sizes(item: Entry) -> Counter:
    counts = Counter()
    for device in item.circuit().devices:
        counts[(float(device.params["w"].rstrip("u")), float(device.params["l"].rstrip("u")))] += 1
    return counts


@pytest.mark.parametrize("name, count", [
    ("diff_pair", 6), ("diff_pair_x4", 12), ("diff_pair_p", 6), ("diff_pair_p_x4", 12),
    ("current_mirror", 4), ("current_mirror_casc", 8), ("current_mirror_x24", 9),
    ("current_mirror_p", 4), ("current_mirror_p_casc", 8), ("current_mirror_p_x24", 9),
])
def test_drawn_devices_are_the_netlist_devices(built, name, count):
    item = item_of(name)
    drawn = gates(built / f"{name}.gds")
    assert len(drawn) == len(item.circuit().devices) == count
    assert Counter(drawn) == sizes(item)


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


@pytest.mark.parametrize("name, ports", [
    ("diff_pair", ("INP", "INN", "DP", "DN", "S", "VSS")),
    ("diff_pair_p", ("INP", "INN", "DP", "DN", "S", "WELL", "VSS")),
    ("current_mirror", ("IN", "OUT", "VSS")),
    ("current_mirror_casc", ("IN", "OUT", "CASC", "VSS")),
    ("current_mirror_x24", ("IN", "OUT1", "OUT2", "VSS")),
    ("current_mirror_p_casc", ("IN", "OUT", "CASC", "VDD", "VSS")),
])
def test_ports_of_each_form(name, ports):
    assert item_of(name).circuit().ports == ports


def test_cascode_nodes_carry_no_label(built):
    labels = {label for labels in labels_by_net(built / "current_mirror_casc.gds") for label in labels}
    nodes = {net for device in item_of("current_mirror_casc").circuit().devices for net in device.nets}
    assert {"NR", "N1"} <= nodes
    assert not labels & {"NR", "N1"}


@pytest.mark.parametrize("name, well", [
    ("diff_pair", None), ("diff_pair_x4", None), ("current_mirror", None), ("current_mirror_casc", None),
    ("diff_pair_p", "WELL"), ("diff_pair_p_x4", "WELL"), ("current_mirror_p", "VDD"),
    ("current_mirror_p_casc", "VDD"), ("current_mirror_p_x24", "VDD"),
])
def test_pmos_sits_in_one_well_and_nmos_in_none(built, name, well):
    found = wells(built / f"{name}.gds")
    assert [item.net for item in found] == ([well] if well else [])


def test_record_holds_the_substrate_ring(built):
    cell = PAIR(body="gdstk")
    layout, top = open_top(built / "diff_pair.gds")
    box = region(layout, top, LAYER.METAL1).bbox()
    assert cell.info["width_um"] == pytest.approx(box.width() * layout.dbu, abs=1e-6)
    assert cell.info["height_um"] == pytest.approx(box.height() * layout.dbu, abs=1e-6)
    assert cell.info["fingers"] == 2 and cell.info["device"] == "sg13_lv_nmos"


# ------------------------------------------------------------------------------
# drawing helpers and the kit-LVS netlist
# ------------------------------------------------------------------------------
def head_boxes(up: bool, edge: float) -> set:
    """Boxes of one gate head, y measured outwards from the channel edge, in nm."""
    cell = gf.Component()
    gate_head(cell, 0.0, edge, 0.5, up)
    origin = round(edge * 1000)
    found = set()
    for layer in (LAYER.GATPOLY, LAYER.CONT, LAYER.METAL1):
        for polygon in kdb.Region(cell.begin_shapes_rec(cell.kcl.layer(*layer))).each():
            box = polygon.bbox()
            low, high = (box.bottom - origin, box.top - origin) if up else (origin - box.top, origin - box.bottom)
            found.add((tuple(layer), box.left, low, box.right, high))
    return found


def test_gate_head_below_mirrors_the_head_above():
    above, below = head_boxes(True, 2.0), head_boxes(False, 0.0)
    assert len(above) >= 4 and above == below


def test_gate_head_above_is_the_moscap_head():
    from sauce.primitives.moscap import gate_head as moscap_head

    cell = gf.Component()
    moscap_head(cell, 0.0, 2.0, 0.5)
    found = set()
    for layer in (LAYER.GATPOLY, LAYER.CONT, LAYER.METAL1):
        for polygon in kdb.Region(cell.begin_shapes_rec(cell.kcl.layer(*layer))).each():
            box = polygon.bbox()
            found.add((tuple(layer), box.left, box.bottom - 2000, box.right, box.top - 2000))
    assert found == head_boxes(True, 2.0)


def test_kit_netlist_leaves_out_tied_off_dummies():
    circuit = item_of("current_mirror_casc").circuit()
    simulation = circuit.text().splitlines()
    kit = circuit.text(kit_lvs=True).splitlines()
    assert "XD1 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=1" in simulation
    assert "XDC2 VSS VSS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1" in simulation
    assert not any(line.startswith("MD") for line in kit)
    assert "MCR_1 IN CASC NR VSS sg13_lv_nmos w=4u l=0.5u ng=1" in kit


def test_kit_netlist_keeps_a_device_with_two_nets():
    from sauce.netlist import mos

    assert not mos("XK", "sg13_lv_nmos", "VSS", "VSS", "VSS", "A", 1.0, 1.0).shorted
    assert mos("XK", "sg13_lv_nmos", "A", "A", "A", "A", 1.0, 1.0).shorted
