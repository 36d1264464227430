# ==============================================================================
# sauce/primitives/patterns.py     unit order of the transistor arrays
# ==============================================================================
"""Row patterns shared by the layout generators and the netlist writers.

A pattern is a list of rows, each a list of unit names read left to right,
dummies included. Pair units are A (gate INP, drain DP) and B (gate INN,
drain DN). Mirror units are R (reference) and 1, 2, ... for the outputs.
"""

from __future__ import annotations

DUMMY = "D"


def pair_rows(fingers: int, dummies: int) -> list[list[str]]:
    """ABBA in one row for two fingers a side, else a cross-quad of two rows.

    The second row of a cross-quad is the first with A and B exchanged, so
    each side's centroid falls on the array's centre for any even count.
    """
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise ValueError(f"fingers={fingers!r} is not allowed; allowed even numbers 2 to 8")
    per_row = fingers if fingers == 2 else fingers // 2
    row = [("A", "B", "B", "A")[index % 4] for index in range(2 * per_row)]
    rows = [row] if fingers == 2 else [row, ["B" if unit == "A" else "A" for unit in row]]
    return [[DUMMY] * dummies + line + [DUMMY] * dummies for line in rows]


def mirror_row(outputs: tuple[int, ...], dummies: int) -> list[str]:
    """Reference in the middle, each output's units dealt to both sides in turn."""
    left: list[str] = []
    right: list[str] = []
    turn = 0
    for index, count in enumerate(outputs, start=1):
        for _ in range(count):
            (left if turn % 2 == 0 else right).append(str(index))
            turn += 1
    row = list(reversed(left)) + ["R"] + right
    return [DUMMY] * dummies + row + [DUMMY] * dummies
