# ==============================================================================
# tests/test_check_commands.py     bad input and command line of the layout checks
# ==============================================================================
import importlib
import importlib.util
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

CASES = Path(__file__).parent / "cases"

# check: verdict prefix, its cases module, a passing case, a failing case
CHECKS = {
    "guard_ring": ("guard-ring check", "guard_ring_cases", "closed", "gap_tap_and_metal"),
    "centroid":   ("centroid check", "centroid_cases", "correct", "swapped"),
}

# kind of bad file: words the reason must hold
BAD_FILES = {
    "missing":   "no such file",
    "noise":     "not a GDS stream",
    "truncated": "unreadable GDS",
    "no_cell":   "no top cell",
    "empty_top": "top cell empty has no shapes",
    "two_tops":  "2 top cells",
}


def cases_of(check: str):
    # loaded by path so the import does not depend on how pytest sets sys.path
    name = CHECKS[check][1]
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bad_file(kind: str, cases, good: Path, folder: Path) -> Path:
    path = folder / f"bad_{kind}.gds"
    if kind == "noise":
        path.write_bytes(random.Random(7).randbytes(4096))
    elif kind == "truncated":
        data = good.read_bytes()
        path.write_bytes(data[: len(data) // 2])
    elif kind in ("no_cell", "empty_top"):
        layout = kdb.Layout()
        if kind == "empty_top":
            layout.create_cell("empty")
        layout.write(str(path))
    elif kind == "two_tops":
        path = cases.write("two_tops", folder)
    return path


# ==============================================================================
# bad input
# ==============================================================================
@pytest.mark.parametrize("kind", BAD_FILES)
@pytest.mark.parametrize("check", CHECKS)
def test_bad_file_fails(tmp_path, check, kind):
    cases = cases_of(check)
    good = cases.write(CHECKS[check][2], tmp_path)
    result = importlib.import_module(f"sauce.checks.{check}").check(bad_file(kind, cases, good, tmp_path))
    assert not result.passed
    assert BAD_FILES[kind] in result.reason


# ==============================================================================
# command line
# ==============================================================================
@pytest.mark.parametrize("check", CHECKS)
def test_exit_status(tmp_path, capsys, check):
    verdict, _, good_case, bad_case = CHECKS[check]
    cases = cases_of(check)
    good = cases.write(good_case, tmp_path)
    bad = cases.write(bad_case, tmp_path)
    main = importlib.import_module(f"sauce.checks.{check}").main

    statuses = [main([str(good)]), main([str(bad)]), main([str(good), str(bad)]), main([str(bad), str(good)])]
    assert statuses == [0, 1, 1, 1]

    verdicts = [line for line in capsys.readouterr().out.splitlines() if line.startswith(verdict)]
    assert verdicts[0].startswith(f"{verdict}: PASS {good}")
    assert verdicts[1].startswith(f"{verdict}: FAIL {bad}: ")
    assert len(verdicts) == 6


@pytest.mark.parametrize("check", CHECKS)
def test_unmatched_glob_fails(tmp_path, capsys, check):
    # make hands an unmatched glob on as written
    pattern = tmp_path / "cap_array*.gds"
    assert importlib.import_module(f"sauce.checks.{check}").main([str(pattern)]) == 1
    assert capsys.readouterr().out.strip() == f"{CHECKS[check][0]}: FAIL {pattern}: no such file"


@pytest.mark.parametrize("check", CHECKS)
def test_module_entry_point(tmp_path, check):
    verdict, _, good_case, _ = CHECKS[check]
    good = cases_of(check).write(good_case, tmp_path)
    run = subprocess.run(
        [sys.executable, "-m", f"sauce.checks.{check}", str(good)],
        capture_output=True,
        text=True,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1].startswith(f"{verdict}: PASS {good}")
