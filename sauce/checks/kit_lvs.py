# ==============================================================================
# sauce/checks/kit_lvs.py          kit's KLayout LVS deck on catalogue cells
# ==============================================================================
"""Kit LVS: the kit's own KLayout LVS deck run on one cell at a time.

Each cell runs in its own folder, build/kitlvs/run/BODY/CELL, which is emptied
first, so an old result can never be read as a new one:

    PYTHON run_lvs.py --run_mode=deep --layout=GDS --netlist=SPICE
                      --topcell=CELL --run_dir=FOLDER

PYTHON is $PYTHON_EXE where it is set, and otherwise the Python running this
module, which under make is .venv's and holds the klayout module. A Python
that cannot import klayout.db fails the cell before the deck starts.

The deck exits with 0 whether or not the netlists match, so the verdict is
read from what it writes. A cell passes only when all of these hold:

    the deck exits with 0 within the time-out
    its log (STEM.log) holds "Netlists match." and not "Netlists don't match"
    its database (STEM.lvsdb) reads back, holds the top cell on both sides,
    and every circuit, device, net and pin pair in it is a match

A net pair may also be MatchWithWarning, which the comparer gives a net it
picked from a group of interchangeable nets (the node A of one of several
identical units, in an array); the circuit pair is still a match only when the
whole netlists are equivalent. A device pair with a warning has parameters
that differ and fails. The line counts the nets matched that way.

where STEM is the GDS file name up to its first dot, as the deck names it.
Anything else fails with a one-line reason. The deck purges circuits that
hold no device, so a cell without devices leaves nothing to compare and its
run fails. For such a cell, check() then runs the label-net check of
sauce.checks.nets in its place and says so on the cell's line.

    python -m sauce.checks.kit_lvs --body pcell [-j 2] [CELL ...]

prints one line per cell and a verdict line, and exits 1 if any cell fails.
"""

from __future__ import annotations

import argparse
import dataclasses
import functools
import os
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from sauce.catalogue import CATALOGUE, entry
from sauce.checks import nets

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
DECK = KIT / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"

# a catalogue cell takes about 3 s; the margin covers a loaded CI machine
TIMEOUT = 600.0
PROBE_TIMEOUT = 120.0

MATCH_LINE = "INFO : Congratulations! Netlists match."
MISMATCH_LINE = "ERROR : Netlists don't match"
OUTPUT = "run_lvs.out"


# ==============================================================================
# results
# ==============================================================================
@dataclass(frozen=True)
class Result:
    cell: str
    passed: bool
    reason: str
    devices: int = 0
    nets: int = 0
    pins: int = 0
    ambiguous: int = 0
    seconds: float = 0.0
    run_dir: Path | None = None
    stand_in: str = ""

    def line(self) -> str:
        if self.passed and self.stand_in:
            detail = self.stand_in
        elif self.passed:
            detail = f"{self.devices} devices, {self.nets} nets, {self.pins} pins matched"
            if self.ambiguous:
                detail += f" ({self.ambiguous} nets within groups of interchangeable nets)"
        else:
            detail = self.reason
        return f"{self.cell:<20} {'PASS' if self.passed else 'FAIL'}  {detail}  ({self.seconds:.1f} s)"


def _fail(cell: str, reason: str, **values) -> Result:
    return Result(cell, False, reason, **values)


# ==============================================================================
# reading the deck's output
# ==============================================================================
def stem(gds: Path) -> str:
    """The deck names its log and database after the GDS name up to its first dot."""
    return Path(gds).name.split(".")[0]


def log_verdict(text: str) -> tuple[bool | None, str]:
    """Match, mismatch or None from the deck's log text, with a reason."""
    matched = MATCH_LINE in text
    mismatched = MISMATCH_LINE in text
    if matched and mismatched:
        return None, "deck log holds both the match and the mismatch line"
    if matched:
        return True, ""
    if mismatched:
        return False, "deck: netlists don't match"
    if not text.strip():
        return None, "deck log is empty"
    return None, "deck log holds no match or mismatch line"


def _status(pair) -> str:
    return str(pair.status()).split()[0]


def _name(item) -> str:
    return item.expanded_name() if item is not None else "(none)"


# a net picked from a group of interchangeable nets
AMBIGUOUS = "MatchWithWarning"


def _first_mismatch(xref, pair) -> str:
    """Name the first pair that is not a match, nets before devices before pins."""
    kinds = (("net", xref.each_net_pair), ("device", xref.each_device_pair), ("pin", xref.each_pin_pair))
    for kind, each in kinds:
        accepted = ("Match", AMBIGUOUS) if kind == "net" else ("Match",)
        bad = sorted((_name(item.first()), _name(item.second()), _status(item))
                     for item in each(pair) if _status(item) not in accepted)
        if bad:
            layout, schematic, status = bad[0]
            more = f" and {len(bad) - 1} more" if len(bad) > 1 else ""
            return f"{kind} {layout} (layout) / {schematic} (schematic) is {status}{more}"
    return ""


def read_database(path: Path, top: str) -> Result:
    """Verdict from the deck's .lvsdb: the top cell on both sides, every pair a match."""
    path = Path(path)
    if not path.is_file():
        return _fail(top, f"deck wrote no database {path.name}")
    database = kdb.LayoutVsSchematic()
    try:
        database.read(str(path))
    except RuntimeError as error:
        message = str(error).split(", in file:")[0].strip()
        return _fail(top, f"unreadable database {path.name} ({message})")

    layout = database.netlist()
    schematic = database.reference
    xref = database.xref()
    if layout is None or schematic is None or xref is None:
        return _fail(top, f"database {path.name} lacks a netlist or the cross-reference")

    layout_count = sum(1 for _ in layout.each_circuit())
    schematic_count = sum(1 for _ in schematic.each_circuit())
    pairs = list(xref.each_circuit_pair())
    top_pair = next((pair for pair in pairs if pair.first() is not None and pair.first().name == top), None)
    if top_pair is None:
        reason = (f"top cell {top} not compared (layout circuits {layout_count}, "
                  f"schematic circuits {schematic_count})")
        if layout_count == 0 and schematic_count == 0:
            reason += "; the deck purges a cell without devices"
        return _fail(top, reason)
    if top_pair.second() is None or top_pair.second().name.lower() != top.lower():
        return _fail(top, f"top cell {top} has no schematic circuit of that name")

    def circuit(pair) -> str:
        return pair.first().name if pair.first() is not None else pair.second().name

    for pair in sorted(pairs, key=circuit):
        detail = _first_mismatch(xref, pair)
        if _status(pair) != "Match":
            return _fail(top, f"circuit {circuit(pair)} is {_status(pair)}" + (f": {detail}" if detail else ""))
        if detail:
            return _fail(top, f"circuit {circuit(pair)} is a match but {detail}")

    devices = sum(1 for _ in xref.each_device_pair(top_pair))
    nets = sum(1 for _ in xref.each_net_pair(top_pair))
    pins = sum(1 for _ in xref.each_pin_pair(top_pair))
    ambiguous = sum(1 for item in xref.each_net_pair(top_pair) if _status(item) == AMBIGUOUS)
    if devices == 0:
        return _fail(top, f"top cell {top} matched with no devices, which compares nothing")
    return Result(top, True, "", devices, nets, pins, ambiguous)


def judge(run_dir: Path, gds: Path, top: str, returncode: int | None) -> Result:
    """Verdict of one finished deck run from its exit code, log and database."""
    run_dir = Path(run_dir)
    if returncode is None:
        return _fail(top, "deck did not finish")
    if returncode != 0:
        return _fail(top, f"deck exited with code {returncode}{_last_error(run_dir)}")

    log = run_dir / f"{stem(gds)}.log"
    if not log.is_file():
        return _fail(top, f"deck wrote no log {log.name}")
    said, reason = log_verdict(log.read_text(errors="replace"))
    if said is None:
        return _fail(top, reason)

    result = read_database(run_dir / f"{stem(gds)}.lvsdb", top)
    if said and not result.passed:
        return _fail(top, f"deck log says match but the database disagrees: {result.reason}")
    if not said:
        detail = result.reason if not result.passed else "the database shows every pair matched"
        return _fail(top, f"{reason}: {detail}")
    return result


def _last_error(run_dir: Path) -> str:
    output = run_dir / OUTPUT
    if not output.is_file():
        return ""
    errors = [line.split("ERROR:", 1)[1].strip() for line in output.read_text(errors="replace").splitlines()
              if "ERROR:" in line]
    return f" ({errors[-1][:160]})" if errors else ""


# ==============================================================================
# running the deck
# ==============================================================================
def deck_python(python: str | None = None) -> str:
    """The Python for the deck: as given, else $PYTHON_EXE, else this one."""
    return python or os.environ.get("PYTHON_EXE") or sys.executable


@functools.lru_cache(maxsize=None)
def lacks_klayout(python: str) -> str:
    """Why python cannot run the deck, or an empty string when it can."""
    try:
        probe = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True,
                               stdin=subprocess.DEVNULL, timeout=PROBE_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        return f"Python {python} for the deck does not start ({type(error).__name__})"
    if probe.returncode != 0:
        return f"Python {python} for the deck has no klayout module (import klayout.db failed)"
    return ""


def run(top: str, gds: Path, netlist: Path, run_dir: Path, timeout: float = TIMEOUT,
        python: str | None = None, deck: Path = DECK) -> Result:
    """Run the kit's deck on one cell in an emptied run folder and judge it."""
    started = time.monotonic()
    gds, netlist, run_dir = Path(gds).resolve(), Path(netlist).resolve(), Path(run_dir).resolve()
    python = deck_python(python)

    def timed(result: Result) -> Result:
        return dataclasses.replace(result, seconds=time.monotonic() - started, run_dir=run_dir)

    for label, path in (("GDS", gds), ("netlist", netlist)):
        if not path.is_file():
            return timed(_fail(top, f"no {label} file {path}"))
    if shutil.which(python) is None:
        return timed(_fail(top, f"no Python for the deck at {python}"))
    missing = lacks_klayout(python)
    if missing:
        return timed(_fail(top, missing))
    if not Path(deck).is_file():
        return timed(_fail(top, f"no deck {deck}"))

    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    command = [python, str(deck), "--run_mode=deep", f"--layout={gds}", f"--netlist={netlist}",
               f"--topcell={top}", f"--run_dir={run_dir}"]
    environment = dict(os.environ, NO_COLOR="1")

    # the deck starts klayout through a shell, so the whole process group is
    # killed on a time-out to leave no orphan behind
    with open(run_dir / OUTPUT, "w") as output:
        process = subprocess.Popen(command, cwd=run_dir, stdout=output, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=environment, start_new_session=True)
        try:
            returncode = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            return timed(_fail(top, f"deck timed out after {timeout:g} s"))
    return timed(judge(run_dir, gds, top, returncode))


def check(cell: str, body: str, timeout: float = TIMEOUT, gds_dir: Path | None = None,
          netlist_dir: Path | None = None, run_root: Path | None = None) -> Result:
    """Run one catalogue cell from the usual build folders."""
    gds_dir = gds_dir or ROOT / "build" / "gds" / body
    netlist_dir = netlist_dir or ROOT / "build" / "kitlvs"
    run_root = run_root or ROOT / "build" / "kitlvs" / "run" / body
    gds, netlist = gds_dir / f"{cell}.gds", netlist_dir / f"{cell}.spice"
    try:
        result = run(cell, gds, netlist, run_root / cell, timeout)
    except Exception as error:  # a crash is a fail, never a skip
        return _fail(cell, f"runner crashed ({type(error).__name__}: {error})")
    if result.passed or "purges a cell without devices" not in result.reason:
        return result
    return stand_in(result, gds, netlist)


def stand_in(result: Result, gds: Path, netlist: Path) -> Result:
    """The label-net check judges a cell that the deck cannot compare."""
    own = nets.check(gds, netlist)
    words = "kit deck compares nothing in a cell without devices; label-net check stands in"
    if own.passed:
        return Result(result.cell, True, "", 0, own.nets, own.ports, seconds=result.seconds,
                      run_dir=result.run_dir, stand_in=f"{words}: {own.ports} ports on {own.nets} nets")
    return _fail(result.cell, f"{words} and fails: {own.reason}", seconds=result.seconds, run_dir=result.run_dir)


# ==============================================================================
# command line
# ==============================================================================
def summary(results: list[Result]) -> str:
    failed = [result.cell for result in results if not result.passed]
    if not results:
        return "kit LVS: FAIL no cells"
    if failed:
        return f"kit LVS: FAIL {len(failed)} of {len(results)} cells ({', '.join(failed)})"
    return f"kit LVS: PASS {len(results)} cells"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sauce.checks.kit_lvs",
                                     description="Run the kit's KLayout LVS deck on catalogue cells.")
    parser.add_argument("--body", required=True, choices=("pcell", "gdstk"))
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cells run at once (default 2)")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help=f"seconds per cell (default {TIMEOUT:g})")
    parser.add_argument("--gds-dir", type=Path, default=None, help="GDS folder (default build/gds/BODY)")
    parser.add_argument("--netlist-dir", type=Path, default=None, help="netlist folder (default build/kitlvs)")
    parser.add_argument("--run-dir", type=Path, default=None, help="run folders (default build/kitlvs/run/BODY)")
    parser.add_argument("cells", nargs="*", metavar="CELL")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error(f"-j {arguments.jobs}: at least 1 job is needed")

    try:
        names = [entry(name).name for name in arguments.cells] or [item.name for item in CATALOGUE]
    except KeyError as error:
        parser.error(str(error.args[0]))

    def one(name: str) -> Result:
        return check(name, arguments.body, arguments.timeout, arguments.gds_dir, arguments.netlist_dir,
                     arguments.run_dir)

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = []
        for result in pool.map(one, names):
            print(result.line(), flush=True)
            results.append(result)
    print(summary(results))
    return 0 if results and all(result.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
