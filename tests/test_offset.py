# ==============================================================================
# tests/test_offset.py             offset bench tables and figures
# ==============================================================================
import math
import os
import re
import subprocess
from pathlib import Path

import numpy
import pytest

from sauce.measure import offset
from sauce.measure.figures import BenchError
from sauce.measure.ngspice import run_deck

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
DECK = ROOT / "benches" / "offset.sp"

STEP_V = 0.2e-3
SWEEP_V = 30e-3
SLOPE_PER_V = 9.6       # gm of one side over the tail current, about the nmos pair's


# ==============================================================================
# synthetic pairs
# ==============================================================================
def pair_rows(vos=0.4e-3, vcm=0.6, rising=True, tail=offset.TAIL_A, start=-SWEEP_V, stop=SWEEP_V, supply=None):
    """Rows of one input sweep of a pair whose differential current is tail tanh(k (Vid - Vos))."""
    vid = numpy.arange(round((stop - start) / STEP_V) + 1) * STEP_V + start
    difference = tail * numpy.tanh(SLOPE_PER_V * (vid - vos)) * (1 if rising else -1)
    idp, idn = (tail + difference) / 2, (tail - difference) / 2
    vs = (0.27 if rising else 1.07) + (vcm - 0.6) + 0.5 * (vid - vos) ** 2
    columns = [vid, numpy.full_like(vid, vcm), idp, idn, vs]
    if supply is not None:
        columns.append(numpy.full_like(vid, supply))
    return numpy.column_stack(columns)


def write_table(path: Path, columns, rows) -> Path:
    lines = [" ".join(f"{name:<15}" for name in columns)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_run(folder: Path, vos_n=0.4e-3, vos_p=-0.2e-3, supply=1.2, vcms=None) -> Path:
    vcms = numpy.round(numpy.arange(0.55, 0.6501, 0.01), 6) if vcms is None else vcms
    nmos = numpy.vstack([pair_rows(vos_n, vcm) for vcm in vcms])
    pmos = numpy.vstack([pair_rows(vos_p, vcm, rising=False, supply=supply) for vcm in vcms])
    write_table(folder / "offset_n.txt", offset.COLUMNS["n"], nmos)
    write_table(folder / "offset_p.txt", offset.COLUMNS["p"], pmos)
    return folder


def balance_of(rows, rising=True):
    return offset.balance(rows[:, 0], rows[:, 2], rows[:, 3], rows[:, 4], rising=rising)


# ==============================================================================
# balance
# ==============================================================================
@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("vos", [-3.7e-3, 0.0, 0.43e-3, 11.1e-3])
def test_balance_finds_offset_and_gm(vos, rising):
    found = balance_of(pair_rows(vos, rising=rising), rising)
    assert found["vos_v"] == pytest.approx(vos, abs=1e-7)
    assert found["gm_s"] == pytest.approx(offset.TAIL_A * SLOPE_PER_V, rel=1e-3)
    assert found["id_a"] == pytest.approx(offset.TAIL_A / 2, rel=1e-6)
    # S is read by straight lines between sweep points, 5 nV off the synthetic parabola
    assert found["vs_v"] == pytest.approx(0.27 if rising else 1.07, abs=1e-8)


def test_gm_over_id_is_of_one_side():
    found = balance_of(pair_rows())
    # one side carries half the tail and moves by gm Vid / 2
    assert found["gm_s"] / found["id_a"] == pytest.approx(2 * SLOPE_PER_V, rel=1e-3)


def test_balance_on_a_sweep_point():
    rows = pair_rows(vos=0.0)
    assert numpy.any(rows[:, 2] == rows[:, 3])
    assert balance_of(rows)["vos_v"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("scale, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_tail_sum_just_inside_and_past_its_tolerance(scale, passes):
    rows = pair_rows(tail=offset.TAIL_A * scale)
    if passes:
        balance_of(rows)
    else:
        with pytest.raises(BenchError, match="tail"):
            balance_of(rows)


@pytest.mark.parametrize("distance, passes", [(1.1e-3, True), (0.9e-3, False)])
@pytest.mark.parametrize("end", ["low", "high"])
def test_balance_just_inside_and_past_the_sweep_margin(distance, passes, end):
    vos = -SWEEP_V + distance if end == "low" else SWEEP_V - distance
    rows = pair_rows(vos)
    if passes:
        assert balance_of(rows)["vos_v"] == pytest.approx(vos, abs=1e-7)
    else:
        with pytest.raises(BenchError, match="sweep's end"):
            balance_of(rows)


def test_balance_outside_the_sweep_fails():
    with pytest.raises(BenchError, match="do not balance"):
        balance_of(pair_rows(vos=SWEEP_V + 1e-3))


def test_two_balances_fail():
    rows = pair_rows()
    rows[:20, 2], rows[:20, 3] = rows[:20, 3].copy(), rows[:20, 2].copy()
    with pytest.raises(BenchError, match="2 times"):
        balance_of(rows)


def test_touching_zero_is_not_a_second_balance():
    rows = pair_rows(vos=5e-3)
    rows[10, 2] = rows[10, 3] = offset.TAIL_A / 2
    assert balance_of(rows)["vos_v"] == pytest.approx(5e-3, abs=1e-7)


@pytest.mark.parametrize("rising", [True, False])
def test_swapped_drains_fail(rising):
    with pytest.raises(BenchError, match="swapped"):
        balance_of(pair_rows(rising=not rising), rising)


def test_falling_sweep_fails():
    with pytest.raises(BenchError, match="not strictly increasing"):
        balance_of(pair_rows()[::-1])


def test_negative_current_fails():
    rows = pair_rows()
    rows[0, 2], rows[0, 3] = -1e-9, offset.TAIL_A + 1e-9
    with pytest.raises(BenchError, match="not positive"):
        balance_of(rows)


def test_short_columns_fail():
    rows = pair_rows()
    with pytest.raises(BenchError, match="unequal length"):
        offset.balance(rows[:, 0], rows[:-1, 2], rows[:, 3], rows[:, 4], rising=True)


# ==============================================================================
# source range
# ==============================================================================
VCMS = [0.55, 0.56, 0.57, 0.58, 0.59, 0.60, 0.61, 0.62, 0.63, 0.64, 0.65]


@pytest.mark.parametrize("order", [1, -1])
def test_source_range_least_and_greatest_in_both_orders(order):
    vs = [0.2 + 0.9 * (vcm - 0.55) for vcm in VCMS][::order]
    assert offset.source_range(VCMS, vs) == pytest.approx((0.2, 0.29))


def test_source_range_picks_inner_extremes():
    vs = [0.25, 0.21, 0.3, 0.26, 0.24, 0.25, 0.27, 0.33, 0.22, 0.26, 0.25]
    assert offset.source_range(VCMS, vs) == (0.21, 0.33)


@pytest.mark.parametrize("low, high, passes", [
    (0.55, 0.65, True),
    (0.5500009, 0.6499991, True),
    (0.5500011, 0.65, False),
    (0.55, 0.6499989, False),
])
def test_source_range_just_inside_and_past_the_common_mode_range(low, high, passes):
    vcms = list(numpy.linspace(low, high, 11))
    if passes:
        offset.source_range(vcms, [0.27] * 11)
    else:
        with pytest.raises(BenchError, match="does not cover"):
            offset.source_range(vcms, [0.27] * 11)


def test_source_range_leaves_out_points_beyond_the_range():
    vcms = VCMS + [0.7]
    vs = [0.25] * 11 + [0.4]
    assert offset.source_range(vcms, vs) == (0.25, 0.25)


# ==============================================================================
# tables
# ==============================================================================
def test_table_reads_back(tmp_path):
    rows = pair_rows()
    table = offset.read_table(write_table(tmp_path / "t.txt", offset.COLUMNS["n"], rows), offset.COLUMNS["n"])
    assert table.shape == rows.shape
    assert table[5, 2] == pytest.approx(rows[5, 2], rel=1e-8)


def garble(text: str, kind: str) -> str:
    lines = text.splitlines()
    if kind == "header":
        lines[0] = lines[0].replace("idn", "idx")
    elif kind == "number":
        lines[7] = lines[7].replace("e-06", "e-0x", 1)
    elif kind == "nan":
        lines[7] = re.sub(r"\S+$", "nan", lines[7])
    elif kind == "short line":
        lines[7] = " ".join(lines[7].split()[:-1])
    elif kind == "few rows":
        lines = lines[:4]
    elif kind == "empty":
        lines = []
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("kind, reason", [
    ("header", "expected v-sweep vcm idp idn vs"),
    ("number", "not numeric"),
    ("nan", "not finite"),
    ("short line", "has 4 values"),
    ("few rows", "at least 5"),
    ("empty", "empty"),
])
def test_garbled_table_fails(tmp_path, kind, reason):
    path = write_table(tmp_path / "t.txt", offset.COLUMNS["n"], pair_rows())
    path.write_text(garble(path.read_text(), kind))
    with pytest.raises(BenchError, match=reason):
        offset.read_table(path, offset.COLUMNS["n"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError, match="table missing"):
        offset.read_table(tmp_path / "offset_n.txt", offset.COLUMNS["n"])


def test_table_is_cut_by_common_mode():
    rows = numpy.vstack([pair_rows(vcm=vcm) for vcm in (0.55, 0.6, 0.65)])
    groups = offset.sweeps(rows)
    assert [vcm for vcm, _ in groups] == [0.55, 0.6, 0.65]
    assert all(len(group) == len(pair_rows()) for _, group in groups)


def test_common_mode_run_twice_fails():
    rows = numpy.vstack([pair_rows(vcm=vcm) for vcm in (0.55, 0.6, 0.55)])
    with pytest.raises(BenchError, match="two separate runs"):
        offset.sweeps(rows)


# ==============================================================================
# figures of a run folder
# ==============================================================================
def test_figures_of_a_run(tmp_path):
    figures = offset.figures_of(write_run(tmp_path))
    assert list(figures) == list(offset.NMOS_FIGURES + offset.PMOS_FIGURES)
    assert figures["vos_mv"] == pytest.approx(0.4, abs=1e-4)
    assert figures["vos_p_mv"] == pytest.approx(-0.2, abs=1e-4)
    assert figures["gm_us"] == pytest.approx(1e6 * offset.TAIL_A * SLOPE_PER_V, rel=1e-3)
    assert figures["gm_id"] == pytest.approx(2 * SLOPE_PER_V, rel=1e-3)
    assert (figures["vs_min_v"], figures["vs_v"], figures["vs_max_v"]) == pytest.approx((0.22, 0.27, 0.32))
    assert figures["tail_room_p_v"] == pytest.approx(1.2 - 1.12)


def test_run_without_the_middle_common_mode_fails(tmp_path):
    write_run(tmp_path, vcms=[0.55, 0.57, 0.59, 0.61, 0.63, 0.65])
    with pytest.raises(BenchError, match="no input sweep at VCM 0.6 V"):
        offset.figures_of(tmp_path)


def test_unsteady_supply_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "offset_p.txt"
    lines = path.read_text().splitlines()
    lines[3] = re.sub(r"\S+$", "1.19000000e+00", lines[3])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="not constant"):
        offset.figures_of(tmp_path)


def test_offsets_print_to_a_tenth_of_a_microvolt():
    assert offset.printed("vos_mv", -1.25e-13) == "0.0000"
    assert offset.printed("vos_p_mv", 2.34567) == "2.3457"
    assert offset.printed("gm_us", 91.31391571) == "91.31391571"


def test_post_prints_every_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_run(tmp_path)))
    assert offset.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(offset.FIGURES)
    assert all(math.isfinite(float(line.split(" = ")[1])) for line in lines)


def test_post_runs_under_the_machine_python(tmp_path):
    result = subprocess.run(["python3", "-m", "sauce.measure.offset", str(write_run(tmp_path))],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "vos_mv = 0.4000" in result.stdout


@pytest.mark.parametrize("broken, reason", [
    ("offset_n.txt", "table missing"),
    ("offset_p.txt", "table missing"),
])
def test_post_fails_on_a_missing_table(tmp_path, capsys, broken, reason):
    (write_run(tmp_path) / broken).unlink()
    assert offset.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert reason in captured.err


def test_post_fails_on_a_garbled_table(tmp_path, capsys):
    path = write_run(tmp_path) / "offset_p.txt"
    path.write_text(garble(path.read_text(), "number"))
    assert offset.main([str(tmp_path)]) == 1
    assert "not numeric" in capsys.readouterr().err


def test_post_without_folder_or_signoff_dir_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert offset.main([]) == 1
    assert "SIGNOFF_DIR unset" in capsys.readouterr().err


# ==============================================================================
# the deck
# ==============================================================================
def deck_lines():
    return [line.split() for line in DECK.read_text().splitlines()]


def test_deck_tails_are_those_the_reader_checks():
    tails = {words[0]: words[-1] for words in deck_lines() if words and words[0].lower().startswith("itail")}
    assert tails == {"Itailn": "19u", "Itailp": "19u"}
    assert offset.TAIL_A == pytest.approx(19e-6)


def test_deck_writes_the_columns_the_reader_expects():
    written = {words[1]: tuple(words[2:]) for words in deck_lines() if words and words[0] == "wrdata"}
    assert written == {f"offset_{side}.txt": columns[1:] for side, columns in offset.COLUMNS.items()}


@pytest.mark.slow
def test_bench_gm_is_the_operating_point_gm_of_one_side(tmp_path):
    # tt without mismatch: the pair balances at Vid = 0, where the operating point is taken
    run_deck(DECK, "tt", None, tmp_path / "bench", [])
    figures = offset.figures_of(tmp_path / "bench")
    point, _ = run_deck(CASES / "offset_gm.sp", "tt", None, tmp_path / "point", ["gm_side_us", "gm_id_side"])
    assert figures["gm_us"] == pytest.approx(point["gm_side_us"], rel=0.01)
    assert figures["gm_id"] == pytest.approx(point["gm_id_side"], rel=0.01)
    assert figures["vos_mv"] == pytest.approx(0.0, abs=1e-6)
