# ==============================================================================
# sauce/measure/figures.py         figures and tables a bench writes
# ==============================================================================
from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path
from typing import Callable

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
_ERROR_LINE = re.compile(r"^\s*(?:Error|ERROR|Fatal|fatal)\b|\berror:", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def parse_figures(text: str, names) -> dict[str, float]:
    """Every named figure of an ngspice log, each printed once or always alike."""
    errors = [match.group(0).strip() for match in _ERROR_LINE.finditer(text)]
    if errors:
        raise BenchError(f"ngspice reported an error: {errors[0]}")

    found: dict[str, list[str]] = {}
    for line in text.splitlines():
        match = _FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(match.group(2))

    figures = {}
    for name in names:
        values = found.get(name)
        if not values:
            raise BenchError(f"figure {name} missing from the output")
        if len(set(values)) > 1:
            raise BenchError(f"figure {name} printed with different values: {values}")
        if not re.fullmatch(NUMBER, values[0]):
            raise BenchError(f"figure {name} is not a number: {values[0]!r}")
        value = float(values[0])
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not finite: {values[0]!r}")
        figures[name] = value
    return figures


def run_folder(named: str | None = None) -> Path:
    """The folder named, or $SIGNOFF_DIR when none is named."""
    if named:
        return Path(named)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    raise BenchError("no run folder named and SIGNOFF_DIR unset")


def bench_log(named: str | None = None) -> str:
    """Text of the log named, or of $SIGNOFF_DIR/run.log when none is named."""
    if named:
        log = Path(named)
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        raise BenchError("no log named and SIGNOFF_DIR unset")
    if not log.is_file():
        raise BenchError(f"no bench log {log}")
    return log.read_text(errors="replace")


def read_columns(path: Path, columns: tuple[str, ...], what: str = "table") -> list[list[float]]:
    """Rows of a wrdata file whose first line names its columns, every value finite."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{what} missing: {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{what} {path.name} is empty, with no header")
    if tuple(lines[0]) != tuple(columns):
        raise BenchError(f"{what} {path.name} has the header {' '.join(lines[0])}, expected {' '.join(columns)}")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(columns):
            raise BenchError(f"{what} {path.name} line {number} has {len(words)} values, "
                             f"expected {len(columns)} columns")
        values = []
        for word in words:
            try:
                values.append(float(word))
            except ValueError:
                raise BenchError(f"{what} {path.name} line {number} is not numeric: {word!r} is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{what} {path.name} line {number} is not finite: {' '.join(words)}")
        rows.append(values)
    return rows


def post(label: str, compute: Callable[[str | None], dict[str, float]], names, argv: list[str] | None = None,
         printed: Callable[[str, float], str] | None = None) -> int:
    """Body of a post script: the figures of the named folder or log, or 1 and the reason on stderr."""
    argv = sys.argv[1:] if argv is None else argv
    try:
        figures = compute(argv[0] if argv else None)
    except (BenchError, ValueError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name in names:
        text = printed(name, figures[name]) if printed else f"{figures[name]:.10g}"
        print(f"{name} = {text}")
    return 0
