# ==============================================================================
# tests/test_extract.py            wells traced from GDS, junctions added
# ==============================================================================
from pathlib import Path

import klayout.db as kdb
import pytest

from sauce import extract
from sauce.build import component, write_gds
from sauce.catalogue import Entry, entry
from sauce.design.wells import capacitance_ff
from sauce.devices import SD_EXTENSION, snap
from sauce.primitives.draw import TAP_WIDTH
from sauce.primitives.moscap import RING_GAP, RING_GAP_TOP
from sauce.tech import LAYER
from sauce.tech.rules import rule

MAGIC_MOSCAP = """\
* moscap, extracted by Magic
.subckt moscap TOP BOT VSS
X0 BOT TOP BOT BOT sg13_lv_pmos ad=1.02p pd=6.68u as=6.5412p ps=49.88u w=3u l=3u pre_layout=0
Cw0 BOT TOP 2.01948e-15
Cw1 BOT VSS 1.06117e-15
.ends moscap
"""


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extract")
    for name in ("moscap", "moscap_series", "moscap_parallel", "guard_ring_6u"):
        write_gds(component(entry(name), "gdstk"), name, folder / f"{name}.gds")
    return folder


def hand_well(w: float, l: float) -> tuple[float, float]:
    """Area and perimeter of a core's well from the generator's own sizes."""
    across = snap(l + 2 * SD_EXTENSION) + 2 * RING_GAP + 2 * TAP_WIDTH + 2 * rule("NW.e")
    up = w + RING_GAP + RING_GAP_TOP + 2 * TAP_WIDTH + 2 * rule("NW.e")
    return across * up, 2 * (across + up)


def edit(source: Path, target: Path, change) -> Path:
    layout = kdb.Layout()
    layout.read(str(source))
    change(layout, layout.top_cells()[0])
    layout.write(str(target))
    return target


def drop_labels(name: str):
    def change(layout, top):
        for layer in (LAYER.METAL1_PIN, LAYER.METAL1_TEXT):
            shapes = top.shapes(layout.layer(*tuple(layer)))
            for shape in list(shapes.each()):
                if shape.is_text() and shape.text.string == name:
                    shapes.erase(shape)
    return change


def add_box(layer, x0, y0, x1, y1):
    def change(layout, top):
        top.shapes(layout.layer(*tuple(layer))).insert(kdb.DBox(x0, y0, x1, y1))
    return change


# ==============================================================================
# hand count
# ==============================================================================
def test_hand_count_of_the_moscap_well():
    # 5.48 um by 5.19 um
    area, perimeter = hand_well(3.0, 3.0)
    assert area == pytest.approx(28.4412) and perimeter == pytest.approx(21.34)


def test_moscap_well_against_the_hand_count(built):
    area, perimeter = hand_well(3.0, 3.0)
    (well,) = extract.wells(built / "moscap.gds")
    assert well.net == "BOT"
    assert well.area_um2 == pytest.approx(area, abs=1e-6)
    assert well.perimeter_um == pytest.approx(perimeter, abs=1e-6)


def test_series_unit_has_one_well_per_plate(built):
    area, perimeter = hand_well(3.0, 3.0)
    found = extract.wells(built / "moscap_series.gds")
    assert [well.net for well in found] == ["X", "Y"]
    for well in found:
        assert (well.area_um2, well.perimeter_um) == pytest.approx((area, perimeter), abs=1e-6)


@pytest.mark.parametrize("name, biases", [
    ("moscap", {"BOT": 0.6}),
    ("moscap_series", {"X": 0.6, "Y": 0.6}),
    ("moscap_parallel", {"SIG": 0.6, "BP": 1.2}),
    ("guard_ring_6u", {"WELL": 1.2}),
])
def test_well_biases(built, name, biases):
    found = extract.junctions(entry(name), built / f"{name}.gds")
    assert {junction.well.net: junction.bias_v for junction in found} == biases
    for junction in found:
        well = junction.well
        assert junction.capacitance_ff == pytest.approx(capacitance_ff(well.area_um2, well.perimeter_um,
                                                                       junction.bias_v))


def test_bias_kwarg_sets_the_plate_bias(built):
    found = extract.junctions(Entry("moscap", "moscap", {"bias": 0.7}), built / "moscap.gds")
    assert [junction.bias_v for junction in found] == [0.7]


def test_well_on_a_cell_without_bias_fails(built):
    # a plate well in a cell that has no bias parameter and no supply port
    with pytest.raises(ValueError, match="no bias parameter"):
        extract.well_bias(Entry("ring", "guard_ring"), "BOT")


def test_well_on_the_substrate_net_fails():
    with pytest.raises(ValueError, match="substrate"):
        extract.well_bias(entry("moscap"), "VSS")


# ==============================================================================
# connectivity
# ==============================================================================
def stack_gds(path: Path, label_layer, label: str = "SUM", psd_over_tap: bool = False) -> Path:
    """An n-well with an n-tap wired up through every via to Metal4, and a labelled VSS."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("stack")

    def put(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*tuple(layer))).insert(kdb.DBox(x0, y0, x1, y1))

    put(LAYER.NWELL, 0, 0, 4, 3)
    put(LAYER.ACTIV, 1, 1, 2, 2)
    if psd_over_tap:
        put(LAYER.PSD, 0.8, 0.8, 2.2, 2.2)
    put(LAYER.CONT, 1.42, 1.42, 1.58, 1.58)
    for layer in (LAYER.METAL1, LAYER.METAL2, LAYER.METAL3, LAYER.METAL4):
        put(layer, 1, 1, 3, 2)
    for layer in (LAYER.VIA1, LAYER.VIA2, LAYER.VIA3):
        put(layer, 2.4, 1.4, 2.6, 1.6)
    put(LAYER.METAL1, 6, 0, 7, 3)
    top.shapes(layout.layer(*tuple(label_layer))).insert(kdb.DText(label, kdb.DTrans(2.9, 1.5)))
    top.shapes(layout.layer(*tuple(LAYER.METAL1_TEXT))).insert(kdb.DText("VSS", kdb.DTrans(6.5, 1.5)))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("label_layer", [LAYER.METAL1_TEXT, LAYER.METAL2_PIN, LAYER.METAL3_TEXT,
                                         LAYER.METAL3_PIN, LAYER.METAL4_TEXT])
def test_well_reaches_its_label_through_the_stack(tmp_path, label_layer):
    found = extract.wells(stack_gds(tmp_path / "stack.gds", label_layer))
    assert found == [extract.Well("SUM", 12.0, 14.0)]


def test_p_diffusion_does_not_tie_a_well(tmp_path):
    with pytest.raises(ValueError, match="without a label"):
        extract.wells(stack_gds(tmp_path / "stack.gds", LAYER.METAL3_TEXT, psd_over_tap=True))


def test_unlabelled_well_fails(built, tmp_path):
    gds = edit(built / "moscap.gds", tmp_path / "unlabelled.gds", drop_labels("BOT"))
    with pytest.raises(ValueError, match="without a label"):
        extract.wells(gds)


def test_floating_well_fails(built, tmp_path):
    gds = edit(built / "moscap.gds", tmp_path / "floating.gds", add_box(LAYER.NWELL, 10, 0, 12, 2))
    with pytest.raises(ValueError, match="without a label"):
        extract.wells(gds)


def test_label_off_metal_fails(tmp_path):
    gds = stack_gds(tmp_path / "stack.gds", LAYER.METAL2_TEXT)
    gds = edit(gds, tmp_path / "off.gds", lambda layout, top: top.shapes(layout.layer(*tuple(LAYER.METAL2_TEXT)))
               .insert(kdb.DText("B0", kdb.DTrans(20, 20))))
    with pytest.raises(ValueError, match="label B0 .* sits on no metal"):
        extract.wells(gds)


def test_well_on_a_shorted_net_fails(built, tmp_path):
    # a Metal1 bridge from BOT's tap ring (bottom side, y -0.66 .. -0.36) to TOP's gate bar
    gds = edit(built / "moscap.gds", tmp_path / "short.gds", add_box(LAYER.METAL1, 1.7, -0.6, 1.95, 3.3))
    with pytest.raises(ValueError, match="labelled BOT, TOP"):
        extract.wells(gds)


@pytest.mark.parametrize("content, reason", [(b"", "no HEADER"), (b"\x00\x06\x00\x02garbage", "unreadable")])
def test_garbled_gds_fails(tmp_path, content, reason):
    path = tmp_path / "moscap.gds"
    path.write_bytes(content)
    with pytest.raises(ValueError, match=reason):
        extract.wells(path)


# ==============================================================================
# netlist
# ==============================================================================
def test_junction_is_added_before_ends(built, tmp_path):
    magic = tmp_path / "magic.spice"
    magic.write_text(MAGIC_MOSCAP)
    (junction,) = extract.annotate(entry("moscap"), built / "moscap.gds", magic, tmp_path / "out")
    lines = (tmp_path / "out" / "moscap.spice").read_text().splitlines()
    card = next(line for line in lines if line.startswith("Cwell"))
    assert card.split()[:3] == ["Cwell0", "BOT", "VSS"]
    assert float(card.split()[3]) * 1e15 == pytest.approx(junction.capacitance_ff, rel=1e-5)
    assert lines.index(card) == len(lines) - 2 and lines[-1] == ".ends moscap"
    assert "Cw1 BOT VSS 1.06117e-15" in lines
    report = (tmp_path / "out" / "moscap.wells.txt").read_text().splitlines()
    assert report[3].split() == ["BOT", "28.4412", "21.3400", "0.600", f"{junction.capacitance_ff:.4f}"]


def test_missing_gds_fails(tmp_path):
    magic = tmp_path / "magic.spice"
    magic.write_text(MAGIC_MOSCAP)
    with pytest.raises(extract.ExtractError, match="no GDS"):
        extract.annotate(entry("moscap"), tmp_path / "moscap.gds", magic, tmp_path / "out")


def test_missing_magic_netlist_fails(built, tmp_path):
    with pytest.raises(extract.ExtractError, match="no Magic netlist"):
        extract.annotate(entry("moscap"), built / "moscap.gds", tmp_path / "magic.spice", tmp_path / "out")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("text, reason", [
    (MAGIC_MOSCAP.replace(".subckt moscap", ".subckt moscap_series"), "no .subckt moscap"),
    (MAGIC_MOSCAP.replace(".ends moscap\n", ""), "no .ends"),
    (MAGIC_MOSCAP.replace("TOP BOT VSS", "TOP BOT GND"), "no port VSS"),
    (MAGIC_MOSCAP.replace("TOP BOT VSS", "TOP BOTTOM VSS"), "well net BOT is not a port"),
    ("", "no .subckt"),
])
def test_garbled_magic_netlist_fails(built, tmp_path, text, reason):
    magic = tmp_path / "magic.spice"
    magic.write_text(text)
    with pytest.raises(extract.ExtractError, match=reason):
        extract.annotate(entry("moscap"), built / "moscap.gds", magic, tmp_path / "out")


def test_signoff_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(extract.ExtractError, match="signoff is not on PATH"):
        extract.magic_netlists(["moscap"], "gdstk", 1, tmp_path)


def test_unknown_cell_exits_non_zero(capsys):
    assert extract.main(["moscap_triple"]) == 1
    assert "moscap_triple" in capsys.readouterr().err


@pytest.mark.slow
def test_extraction_of_one_cell(tmp_path):
    # the catalogue's own GDS, as make builds it
    gds = extract.ROOT / "build" / "gds" / "gdstk" / "moscap.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing; run make first")
    found = extract.extract(["moscap"], "gdstk", 1, tmp_path)
    assert [junction.well.net for junction in found["moscap"]] == ["BOT"]
    assert (tmp_path / "gdstk" / "moscap.spice").read_text().count("Cwell") == 1
