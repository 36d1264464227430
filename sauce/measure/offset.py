# ==============================================================================
# sauce/measure/offset.py          offset, gm and source node of a pair
# ==============================================================================
"""Input offset, transconductance and source node of a differential pair.

The offset bench sweeps each pair's input difference Vid = INP - INN, split
as +-Vid/2 about VCM, at every VCM from 0.55 to 0.65 V, and writes the drain
currents and the source node to offset_n.txt and offset_p.txt. The figures
are taken where I(DP) = I(DN):

    vos_mv      Vid at balance and VCM 0.6 V, positive when INP must be higher
    gm_us       |d(I(DP) - I(DN))/dVid| at balance, the gm of one side,
                because each side's current moves by gm Vid / 2
    gm_id       gm_us over the drain current of one side at balance, in 1/V
    vs_v        source node S at balance
    vs_min_v    least and greatest S at balance over VCM 0.55 to 0.65 V
    vs_max_v

The pmos pair's figures carry _p after the quantity (vos_p_mv, gm_id_p), and
tail_room_p_v is the supply less its highest S.

    python3 -m sauce.measure.offset [FOLDER]     FOLDER defaults to $SIGNOFF_DIR
"""

from __future__ import annotations

import sys
from pathlib import Path

import numpy

from sauce.measure.figures import BenchError, post, read_columns, run_folder

TAIL_A = 19e-6
TAIL_TOLERANCE = 0.01
FIT_HALF_WIDTH_V = 1e-3
VCM_V = 0.6
VCM_RANGE_V = (0.55, 0.65)
VCM_SLACK_V = 1e-6
MINIMUM_ROWS = 5

NMOS_FIGURES = ("vos_mv", "gm_us", "gm_id", "vs_v", "vs_min_v", "vs_max_v")
PMOS_FIGURES = ("vos_p_mv", "gm_p_us", "gm_id_p", "vs_p_v", "vs_min_p_v", "vs_max_p_v", "tail_room_p_v")
FIGURES = NMOS_FIGURES + PMOS_FIGURES

COLUMNS = {
    "n": ("v-sweep", "vcm", "idp", "idn", "vs"),
    "p": ("v-sweep", "vcm", "idp", "idn", "vs", "vsupply"),
}


# ==============================================================================
# tables
# ==============================================================================
def read_table(path: Path, columns: tuple[str, ...]) -> numpy.ndarray:
    """wrdata table with a header of vector names, one column each, as rows."""
    rows = read_columns(path, columns)
    if len(rows) < MINIMUM_ROWS:
        raise BenchError(f"table {Path(path).name} has {len(rows)} rows, at least {MINIMUM_ROWS} needed")
    return numpy.array(rows)


def sweeps(table: numpy.ndarray) -> list[tuple[float, numpy.ndarray]]:
    """The table cut into one input sweep per common mode, in the order run."""
    vcm = table[:, 1]
    starts = [0] + [int(index) + 1 for index in numpy.flatnonzero(vcm[1:] != vcm[:-1])]
    edges = starts + [len(table)]
    groups = [(float(vcm[start]), table[start:end]) for start, end in zip(edges[:-1], edges[1:])]
    values = [value for value, _ in groups]
    if len(set(values)) != len(values):
        raise BenchError("a common mode appears in two separate runs of the table")
    return groups


# ==============================================================================
# arithmetic
# ==============================================================================
def balance(vid, idp, idn, vs, rising: bool) -> dict[str, float]:
    """Offset, gm, drain current and source node where the drain currents are equal."""
    vid, idp, idn, vs = (numpy.asarray(column, dtype=float) for column in (vid, idp, idn, vs))
    if not (len(vid) == len(idp) == len(idn) == len(vs)) or len(vid) < MINIMUM_ROWS:
        raise BenchError("input sweep columns are short or of unequal length")
    if not numpy.all(numpy.diff(vid) > 0):
        raise BenchError("input sweep is not strictly increasing")

    tail = idp + idn
    worst = numpy.max(numpy.abs(tail / TAIL_A - 1))
    if worst > TAIL_TOLERANCE:
        raise BenchError(f"drain currents sum to {100 * worst:.2f} % away from the {TAIL_A * 1e6:g} uA tail")
    if numpy.any(idp <= 0) or numpy.any(idn <= 0):
        raise BenchError("a drain current is not positive")

    difference = idp - idn
    signed = numpy.flatnonzero(difference != 0)
    changes = numpy.flatnonzero(numpy.sign(difference[signed[1:]]) != numpy.sign(difference[signed[:-1]]))
    if len(changes) == 0:
        raise BenchError("drain currents do not balance inside the input sweep")
    if len(changes) > 1:
        raise BenchError(f"drain currents balance {len(changes)} times inside the input sweep")

    before, after = int(signed[changes[0]]), int(signed[changes[0] + 1])
    if after - before > 1:
        offset = float(vid[before + 1])
    else:
        fraction = difference[before] / (difference[before] - difference[after])
        offset = float(vid[before] + fraction * (vid[after] - vid[before]))

    if offset - vid[0] < FIT_HALF_WIDTH_V or vid[-1] - offset < FIT_HALF_WIDTH_V:
        raise BenchError(f"balance at {1e3 * offset:.3f} mV lies within {1e3 * FIT_HALF_WIDTH_V:g} mV of the sweep's end")
    window = numpy.abs(vid - offset) <= FIT_HALF_WIDTH_V
    if numpy.count_nonzero(window) < 3:
        raise BenchError("fewer than three sweep points around the balance")
    slope = float(numpy.polyfit(vid[window], difference[window], 1)[0])
    if (slope > 0) != rising or slope == 0:
        raise BenchError(f"differential current {'falls' if rising else 'rises'} with the input difference, "
                         "so drains or meters are swapped")

    current = float(numpy.interp(offset, vid, idp))
    return {
        "vos_v": offset,
        "gm_s": abs(slope),
        "id_a": current,
        "vs_v": float(numpy.interp(offset, vid, vs)),
    }


def source_range(vcm, vs) -> tuple[float, float]:
    """Least and greatest source node over the input common-mode range."""
    vcm, vs = numpy.asarray(vcm, dtype=float), numpy.asarray(vs, dtype=float)
    if len(vcm) != len(vs) or len(vcm) < MINIMUM_ROWS:
        raise BenchError("common-mode sweep columns are short or of unequal length")
    low, high = VCM_RANGE_V
    if vcm.min() > low + VCM_SLACK_V or vcm.max() < high - VCM_SLACK_V:
        raise BenchError(f"common-mode sweep {vcm.min():.4f} to {vcm.max():.4f} V does not cover {low} to {high} V")
    inside = (vcm >= low - VCM_SLACK_V) & (vcm <= high + VCM_SLACK_V)
    return float(vs[inside].min()), float(vs[inside].max())


# ==============================================================================
# figures of a run folder
# ==============================================================================
def pair_figures(folder: Path, side: str) -> dict[str, float]:
    table = read_table(Path(folder) / f"offset_{side}.txt", COLUMNS[side])
    found = {}
    for vcm, rows in sweeps(table):
        found[vcm] = balance(rows[:, 0], rows[:, 2], rows[:, 3], rows[:, 4], rising=(side == "n"))

    nominal = [vcm for vcm in found if abs(vcm - VCM_V) <= VCM_SLACK_V]
    if not nominal:
        raise BenchError(f"no input sweep at VCM {VCM_V} V")
    middle = found[nominal[0]]
    lowest, highest = source_range(list(found), [point["vs_v"] for point in found.values()])
    figures = {
        "vos_mv": 1e3 * middle["vos_v"],
        "gm_us": 1e6 * middle["gm_s"],
        "gm_id": middle["gm_s"] / middle["id_a"],
        "vs_v": middle["vs_v"],
        "vs_min_v": lowest,
        "vs_max_v": highest,
    }
    if side == "n":
        return figures

    supply = table[:, 5]
    if numpy.ptp(supply) > 0:
        raise BenchError("supply column of the pmos sweep is not constant")
    names = dict(zip(NMOS_FIGURES, PMOS_FIGURES))
    figures = {names[name]: value for name, value in figures.items()}
    figures["tail_room_p_v"] = float(supply[0]) - highest
    return figures


def figures_of(folder: Path) -> dict[str, float]:
    return {**pair_figures(folder, "n"), **pair_figures(folder, "p")}


def printed(name: str, value: float) -> str:
    # An offset at a corner without mismatch comes out near 1e-13 mV, which reads as a
    # missing unit prefix, so offsets are printed to 0.1 uV.
    if name in ("vos_mv", "vos_p_mv"):
        return f"{round(value, 4) + 0.0:.4f}"
    return f"{value:.10g}"


# ==============================================================================
# post script
# ==============================================================================
def main(argv: list[str] | None = None) -> int:
    return post("offset", lambda named: figures_of(run_folder(named)), FIGURES, argv, printed)


if __name__ == "__main__":
    sys.exit(main())
