# ==============================================================================
# tests/cases/kit_lvs_fake_deck.py stand-in for run_lvs.py in runner tests
# ==============================================================================
"""Takes run_lvs.py's options, writes its own interpreter to python.txt in the
run folder, and acts as KIT_LVS_FAKE says.

    match     writes the deck's match log and database excerpts
    mismatch  writes the mismatch log and the open-node-A database
    silent    exits with 0 and writes nothing
    crash     exits with 3
    sleep     sleeps for KIT_LVS_FAKE_SECONDS, then acts as match
"""

import argparse
import os
import shutil
import sys
import time
from pathlib import Path

FIXTURES = Path(__file__).resolve().parents[1] / "fixtures"

parser = argparse.ArgumentParser()
for option in ("layout", "netlist", "topcell", "run_mode", "run_dir"):
    parser.add_argument(f"--{option}")
arguments = parser.parse_args()
mode = os.environ.get("KIT_LVS_FAKE", "silent")
stem = Path(arguments.layout).name.split(".")[0]
run_dir = Path(arguments.run_dir)
(run_dir / "python.txt").write_text(sys.executable)

if mode == "sleep":
    time.sleep(float(os.environ.get("KIT_LVS_FAKE_SECONDS", "60")))
    mode = "match"
if mode == "crash":
    print("ERROR: RuntimeError: fake deck crashed")
    sys.exit(3)
if mode == "match":
    shutil.copy(FIXTURES / "kit_lvs_match_log.txt", run_dir / f"{stem}.log")
    shutil.copy(FIXTURES / "kit_lvs_match_lvsdb.txt", run_dir / f"{stem}.lvsdb")
if mode == "mismatch":
    shutil.copy(FIXTURES / "kit_lvs_mismatch_log.txt", run_dir / f"{stem}.log")
    shutil.copy(FIXTURES / "kit_lvs_open_lvsdb.txt", run_dir / f"{stem}.lvsdb")
sys.exit(0)
