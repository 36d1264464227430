# sauce

sauce (Switched-capacitor Analog Units with Compensated Elements) is a Python
library of IHP SG13G2 layout primitives and the blocks built from them. Its
central block is a programmable synapse weight: a fully differential
switched-capacitor stage at 1.2 V whose capacitors are series-compensated
sg13_lv_pmos MOS capacitors.

## 1 Set-up

Two commands do all set-up, from the repository's root:

    make          # creates .venv, builds every view of the catalogue
    make test     # pytest, layout checks, the kit's KLayout LVS, signoff run

`make` exports PDK=ihp-sg13g2 and stops with the missing tool's name when one
of the tools below is not on PATH.

## 2 Tools

The project needs these tools on PATH and the IHP SG13G2 kit under PDK_ROOT
(default /opt/pdk).

| Tool | Used for |
|---|---|
| klayout | the kit's PCells, the kit's DRC and LVS decks |
| ngspice | benches |
| magic, netgen | signoff's extraction and LVS |
| openvaf | the Verilog-A model of the weight stage |
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| python3 | signoff's post scripts of the benches (standard library and numpy) |

The kit's KLayout LVS deck runs under PYTHON_EXE where it is set, and under
.venv's Python otherwise. Python packages are pinned in pyproject.toml.
gdsfactory is held at 9.45.0, the newest release that runs on Python 3.11
(9.51 needs Python 3.12), and klayout at 0.30.14, the release it installs.

## 3 Layout

| Folder | Contents |
|---|---|
| sauce/tech | SG13G2 layer map and rule values, named as in the kit's DRC deck |
| sauce/devices | sg13_lv_pmos and sg13_lv_nmos bodies, from the kit's PCells or drawn by gdstk |
| sauce/primitives | guard_ring, moscap, moscap_series, moscap_parallel, cap_array (common-centroid array of series units), diff_pair (common-centroid pair), current_mirror (interdigitated, plain or cascode), tgate (transmission gate with its own inverter), clkgen (non-overlapping two-phase clock generator from the project's own inverter and NAND gates, logic.py) |
| sauce/netlist | SPICE writers that follow each circuit's topology |
| sauce/measure | ngspice runs of the benches, figures read from their logs, odd and even parts of C(V), harmonics of a transferred charge, coherent FFT, a pair's offset and gm, a mirror's ratio, output resistance and headroom, a switch's on-resistance, leakage and injected charge, the clock generator's gaps, lead and current |
| sauce/design | the series unit, the parallel pair and the ideal stage predicted from one moscap's C(V); the kit's n-well junction capacitance (wells.py); kT/C of each capacitor form (ktc.py); the unit-size study (unit_size.py); the Pelgrom estimate of a pair's offset from the kit's mismatch parameters (pelgrom.py) |
| sauce/extract.py | project extraction: Magic's netlist plus one junction per drawn well, into build/extract |
| sauce/checks | guard-ring check, centroid check of capacitor and transistor arrays, label-net check, kit LVS runner |
| cells | committed SPICE netlists of the catalogue |
| benches | ngspice decks and study runners: C(V) and charge linearity of the capacitor cells, charge per capacitor of the weight stage's array, kT/C noise, the ideal stage of the compensation study, the pair's offset, the mirrors' ratio, the switches and the clock generator's timing |
| signoff | configurations, locked limits, the pending list |
| tests | pytest; tests/cases, tests/fixtures and tests/faults |
| doc | datasheets, study reports, design review table |

## 4 Sign-off

`signoff run signoff/primitives.toml` judges the catalogue with transistor
bodies from the kit's PCells; `-D body=gdstk` judges the same cells drawn by
gdstk. What is not met or not built yet stands in signoff/pending, one row
each with its reason.

## 5 Studies

The studies of the plan run outside CI, each from one make target, and their
short tests run in `make test`. Each writes its runs under build/.

| Target | Study | Report |
|---|---|---|
| `make study-ktc` | kT/C of the series unit, the parallel pair and a single capacitor, by transient noise and .noise | doc/ktc.rst |
| `make study-unit-size` | area and density per unit, and the unit size against noise, area and settling current | doc/unit_size.rst |
| `make study-compensation` | C(V) of each form at the corners and S/THD of the stage with an ideal op-amp and switches | doc/compensation.rst, doc/compensation_results.txt (generated) |
