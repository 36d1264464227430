# ==============================================================================
# tests/test_clock_bench.py        timing bench against a count of gate delays
# ==============================================================================
from pathlib import Path

import pytest

from sauce.measure import clock
from sauce.measure.ngspice import run_deck
from sauce.netlist.circuits import CLKGEN_GATES, GATE_KINDS

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "clock_timing.sp"

# gap12 at tt and 1 MHz against a hand count: the stages from P1's fall to P2's
# rise, each at the delay of its own kind of gate measured alone in a chain of
# like gates. The count leaves out that each stage's real load differs from a
# like gate's: the last delay inverter drives a light inverter, not another
# long gate, and the bench reads 0.91 of the count. A gap doubled or halved,
# as a feedback tapped before the delay chain would give, falls outside the
# band.
BAND = (0.8, 1.25)
LOAD_FF = 300

# the gap rows' derivation counts the code logic ahead of the slowest switch
# as a NAND and a drive-sized inverter into 300 fF at ss_hot, 0.51 ns
CODE_LOGIC_NS = 0.51

# the supply current at 1 MHz against the loads' charge, six outputs of 300 fF
# charged to 1.2 V once a period (2.16 uA); the gates' own share adds a fifth
# at tt (1.22 times), and half or twice the current falls outside the band
CURRENT_BAND = (1.0, 1.5)
OUTPUTS = 6

# stages from P1 falling to P2 rising, in order
PATH = ("sense1", "nand2", "early2", "delay2a", "delay2b", "delay2c", "delay2d", "pre2", "out2")


def gate_deck(kinds: dict) -> str:
    """Chains of like gates, each stage loaded by the next, and the driver into the bench load."""
    lines = ["gate_delays: one stage of each gate kind in a chain of its own kind",
             "Vdd vdd 0 {vdd}",
             "Vin in 0 pulse(0 {vdd} 1n 0.2n 0.2n 20n 40n)"]
    for name, kind in kinds.items():
        nets = ["in"] + [f"{name}{stage}" for stage in range(1, 6)]
        for stage, (source, sink) in enumerate(zip(nets, nets[1:]), start=1):
            lines += stage_lines(f"{name}{stage}", kind, source, sink)
    lines += stage_lines("drivepre", GATE_KINDS["inv"], "in", "drivein")
    lines += stage_lines("drive", GATE_KINDS["drive"], "drivein", "driveout")
    lines += [f"Cload driveout 0 {LOAD_FF}f"]
    lines += [".control", "tran 5p 80n", "let h = {vdd} / 2"]
    for name in kinds:
        lines += delay_lines(name, f"{name}2", f"{name}3")
    lines += delay_lines("drive", "drivein", "driveout")
    lines += [f"print {' '.join(f't_{name}' for name in (*kinds, 'drive'))}", ".endc", ".end", ""]
    return "\n".join(lines).replace("{vdd} / 2", "0.6")


def stage_lines(tag: str, kind, source: str, sink: str) -> list[str]:
    lines = []
    for finger in range(1, kind.fingers + 1):
        if kind.inputs == 1:
            lines.append(f"X{tag}n{finger} {sink} {source} 0 0 sg13_lv_nmos w={kind.wn}u l={kind.l}u ng=1")
            lines.append(f"X{tag}p{finger} {sink} {source} vdd vdd sg13_lv_pmos w={kind.wp}u l={kind.l}u ng=1")
        else:
            # the other input held high, the switching input at the top of the stack
            lines.append(f"X{tag}na {sink} {source} {tag}s 0 sg13_lv_nmos w={kind.wn}u l={kind.l}u ng=1")
            lines.append(f"X{tag}nb {tag}s vdd 0 0 sg13_lv_nmos w={kind.wn}u l={kind.l}u ng=1")
            lines.append(f"X{tag}pa {sink} {source} vdd vdd sg13_lv_pmos w={kind.wp}u l={kind.l}u ng=1")
            lines.append(f"X{tag}pb {sink} vdd vdd vdd sg13_lv_pmos w={kind.wp}u l={kind.l}u ng=1")
    return lines


def delay_lines(name: str, source: str, sink: str) -> list[str]:
    # the mean of the two edges, because the path alternates them
    return [f"meas tran {name}_a trig v({source}) val=h rise=1 targ v({sink}) val=h fall=1",
            f"meas tran {name}_b trig v({source}) val=h fall=1 targ v({sink}) val=h rise=1",
            f"let t_{name} = ({name}_a + {name}_b) / 2"]


def gate_delays(folder: Path, corner: str) -> dict[str, float]:
    kinds = {name: kind for name, kind in GATE_KINDS.items() if name != "drive"}
    deck = folder / "gate_delays.sp"
    deck.write_text(gate_deck(kinds))
    delays, _ = run_deck(deck, corner, None, folder / "gates", tuple(f"t_{name}" for name in GATE_KINDS),
                         cells_required=False)
    return delays


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clock_tt")
    delays = gate_delays(folder, "tt")

    title, _, body = BENCH.read_text().partition("\n")
    bench = folder / "clock_timing.sp"
    bench.write_text(f"{title}\n.param fclk=1e6\n{body}")
    run_deck(bench, "tt", None, folder / "bench", ())
    figures = clock.timing(clock.read_waves(folder / "bench" / "clock_timing.dat"))
    return delays, figures


def test_path_is_the_netlists_path():
    by_name = {gate.name: gate for gate in CLKGEN_GATES}
    nets = ["P1"] + [by_name[name].output for name in PATH]
    for name, source in zip(PATH, nets):
        assert source in by_name[name].inputs
    assert nets[-1] == "P2"


def test_gap_against_a_count_of_gate_delays(typical):
    delays, figures = typical
    kinds = {gate.name: gate.kind for gate in CLKGEN_GATES}
    hand = sum(delays[f"t_{kinds[name]}"] for name in PATH) * 1e9
    ratio = figures["gap12_ns"] / hand
    assert BAND[0] < ratio < BAND[1], f"gap12 {figures['gap12_ns']:.3f} ns against the count {hand:.3f} ns"


def test_code_logic_of_the_gap_rows(tmp_path):
    delays = gate_delays(tmp_path, "ss_hot")
    logic = (delays["t_nand"] + delays["t_drive"]) * 1e9
    assert logic <= CODE_LOGIC_NS, f"NAND and drive inverter at ss_hot take {logic:.3f} ns"


def test_current_against_the_loads_charge(typical):
    _, figures = typical
    loads_ua = OUTPUTS * LOAD_FF * 1e-15 * 1.2 * 1e6 * 1e6
    ratio = figures["idd_ua"] / loads_ua
    assert CURRENT_BAND[0] < ratio < CURRENT_BAND[1], f"idd / load charge = {ratio:.3f}"


def test_band_catches_a_factor_of_two():
    assert not BAND[0] < 0.5 < BAND[1]
    assert not BAND[0] < 2.0 < BAND[1]
    assert not CURRENT_BAND[0] < 2.0 < CURRENT_BAND[1]


def test_phases_never_overlap(typical):
    _, figures = typical
    for name in ("gap12_ns", "gap21_ns", "lead_ns"):
        assert figures[name] > 0
    assert figures["period_ns"] == pytest.approx(1000, rel=1e-6)
