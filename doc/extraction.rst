.. ============================================================================
.. doc/extraction.rst              project extraction with well junctions
.. ============================================================================

==========================================
sauce project extraction: well junctions
==========================================

1 Design
========

Every MOS capacitor of the library has an n-well as its bottom plate, and both plates of a series unit are n-wells. Each well forms a junction with the p substrate, which is VSS. Magic's IHP extraction does not hold this junction, because its NWell area and perimeter values are marked TBD, and the PSP model of sg13_lv_pmos does not hold it either, because the well is the device's bulk and the model has no terminal below it. Left out, the junction makes a summing node of the weight stage about 450 fF lighter than in silicon, and the op-amp's feedback factor reads optimistic (*Design review of the sauce plan*, R3).

The project extraction ``python -m sauce.extract`` therefore takes Magic's netlist of each catalogue cell and body from ``signoff extract`` and adds one capacitor per drawn well, from the well's net to VSS, valued at the well's DC bias. ``make`` runs it for both transistor bodies after the layouts are built, and writes build/extract/BODY/CELL.spice with a report of the wells, build/extract/BODY/CELL.wells.txt, next to it. ``signoff`` simulates that netlist, because signoff/primitives.toml names it as ``extracted``. The extraction runs ``signoff extract`` with ``extracted`` set empty, so that signoff writes Magic's own netlist. The capacitors are extraction parasitics like Magic's wiring capacitors, and the committed schematic netlists never carry them.

2 Finding the wells
===================

The flattened top cell of the GDS is read with KLayout, through the same connectivity as the centroid check (``sauce.checks.gds.connectivity``). Every merged NWell polygon is one well, and its area and perimeter (with any holes) are taken from the polygon. The well's net is traced through the conductors below, each connected to the next one in the table.

.. list-table:: Conductors of the well trace
   :header-rows: 1
   :widths: 30 70

   * - Conductor
     - Connects
   * - NWell
     - the n-tap Activ inside it
   * - n-tap Activ
     - Activ inside NWell and outside pSD and GatPoly, to Cont
   * - other Activ (cut at GatPoly), GatPoly
     - Cont only, never NWell
   * - Cont
     - Metal1
   * - Via1, Via2, Via3
     - Metal1 to Metal2, Metal2 to Metal3, Metal3 to Metal4

Activ under pSD is p+ and forms a diode with the well, so it ties no well to a net. The port labels are the texts on the pin datatype (x/2) and the text datatype (x/25) of Metal1 to Metal4, each probed on its own metal. The net of a well takes the name of its one label, and the code needs no list of ports, so an array cell with its labels on Metal3 is read in the same way.

The extraction of a cell fails, and writes nothing for it, in any of these cases:

- a label sits on no metal of its level
- a well lies on a net without a label (an untapped well or a cut-off tap) or with two labels (a short)
- the traced wells do not cover all of NWell
- a well lies on VSS, or on a plate net of a cell that has no bias parameter
- the GDS or Magic's netlist is missing or unreadable, Magic's netlist has no subcircuit of the cell or no port VSS, or a well's net is no port of that subcircuit
- ``signoff extract`` is not on PATH or exits with an error

``sauce.extract.wells(gds)`` returns the wells of any GDS as (net, area_um2, perimeter_um), so that an array's summing-node capacitance can be compared with a hand count of its wells.

3 Junction value
================

The value is the small-signal capacitance of the kit's ddnwpsub subcircuit with xd = 0 at 27 C (libs.tech/ngspice/models/diodes.lib, loaded by the benches through section dio_tt of cornerDIO.lib). Two of its four diodes carry capacitance: doutcaparea over the well's area in um2 and its perimeter in um, and doutcapcorner with a fixed pj of 14.4 per instance. The other two carry leakage only. Each term follows C0 / (1 + V / phi)^m for a reverse bias V. The table gives the values that ``sauce.design.wells`` takes from the kit.

.. list-table:: ddnwpsub capacitance terms, xd = 0
   :header-rows: 1
   :widths: 16 40 16 14 14

   * - Term
     - Model and parameters
     - C0
     - phi
     - m
   * - Area
     - doutcaparea_mod: cj, vj, mj
     - 0.07013 fF/um2
     - 0.3357 V
     - 0.3874
   * - Perimeter
     - doutcaparea_mod: cjsw, php, mjsw
     - 0.4713 fF/um
     - 0.6372 V
     - 0.2843
   * - Corner
     - doutcapcorner_mod: cjsw, php, mjsw, times pj = 14.4
     - 5.614 fF
     - 0.51 V
     - 0.3029

The model refuses a bias outside 0 to 1.32 V (ground to the ff supply), an area that is not positive, a perimeter below 4 sqrt(area), and any input that is not a finite number. ``tests/test_wells.py`` compares it with ngspice AC of the kit's own subcircuit, included through cornerDIO.lib, for a well of 6 um by 5 um at 0.6 V and 1.2 V within 1 %. The two agree to five digits (14.436 fF at 0.6 V).

Each well is valued at its DC bias in the stage. A plate well sits at the cell's bias parameter (``bias``, equal to VCM, 0.6 V by default). A well tied to VDD sits at 1.2 V, which holds for the BP well of moscap_parallel, the WELL ring of guard_ring and any well on a net named VDD. The capacitor is linear at that value, so the junction's own change over the signal is not modelled. The value is also taken at 27 C for every corner. For the 3 um well, ngspice gives 13.21 fF at -40 C and 14.45 fF at 85 C against 14.10 fF at 27 C, and the SPICE level-1 temperature law of cj and vj, worked outside ngspice, gives the same to four digits. The C(V) benches leave the junction out of their figures (section 5), so this matters only from the weight stage on.

4 Wells of the catalogue
========================

The series unit of 3 um by 3 um has two wells, one per plate. Each is the core's n-tap ring grown by NW.e (0.24 um). Across the gate, the ring's inner box spans the device's Activ (L + 2 x 0.34 um) and RING_GAP (0.36 um) on both sides, and up the gate it spans W, 0.36 um below and RING_GAP_TOP (0.75 um) above. The ring itself is 0.30 um wide, so the hand count is

- across: 3.68 + 2 x 0.36 + 2 x 0.30 + 2 x 0.24 = 5.48 um
- up: 3 + 0.36 + 0.75 + 2 x 0.30 + 2 x 0.24 = 5.19 um
- area 5.48 x 5.19 = 28.4412 um2, perimeter 2 x (5.48 + 5.19) = 21.34 um
- at 0.6 V: 0.07013 x 28.4412 / 2.787^0.3874 + 0.4713 x 21.34 / 1.942^0.2843 + 5.614 / 2.176^0.3029 = 1.341 + 8.329 + 4.434 = 14.10 fF

The table gives the report build/extract/pcell/moscap_series.wells.txt of ``make`` (``python -m sauce.extract --body pcell``) beside the hand count. The gdstk body gave the same report.

.. list-table:: Wells of moscap_series
   :header-rows: 1
   :widths: 12 22 22 12 16 16

   * - Net
     - Area (um2), extracted and hand
     - Perimeter (um), extracted and hand
     - Bias
     - C (fF), extracted
     - C (fF), hand
   * - X
     - 28.4412, 28.4412
     - 21.3400, 21.34
     - 0.6 V
     - 14.1049
     - 14.10
   * - Y
     - 28.4412, 28.4412
     - 21.3400, 21.34
     - 0.6 V
     - 14.1049
     - 14.10

``tests/test_extract.py`` checks the wells of moscap and moscap_series against this hand count, computed from the generator's own sizes. The table gives every cell of the catalogue from the same run, with Magic's own capacitance (signoff's ``CELL.wiring_fF`` before the wells were added) for comparison. signoff's ``CELL.wiring_fF`` now reads the sum of the two.

.. list-table:: Junctions of the catalogue at 27 C
   :header-rows: 1
   :widths: 24 42 14 20

   * - Cell
     - Wells (net, bias, C)
     - Junctions (fF)
     - Magic's capacitance (fF)
   * - guard_ring
     - none
     - 0
     - 0
   * - moscap
     - BOT 0.6 V 14.10
     - 14.10
     - 3.22
   * - moscap_series
     - X 0.6 V 14.10, Y 0.6 V 14.10
     - 28.21
     - 7.23
   * - moscap_parallel
     - SIG 0.6 V 14.10, BP 1.2 V 12.44
     - 26.55
     - 6.42
   * - guard_ring_6u
     - WELL 1.2 V 15.72 (7.08 um square)
     - 15.72
     - 1.84
   * - moscap_6u
     - BOT 0.6 V 20.72 (8.48 um by 8.19 um)
     - 20.72
     - 7.32
   * - moscap_series_6u
     - X 0.6 V 20.72, Y 0.6 V 20.72
     - 41.44
     - 15.48
   * - moscap_parallel_6u
     - SIG 0.6 V 20.72, BP 1.2 V 18.22
     - 38.94
     - 14.43

The arrays merge the wells of one net across the gaps between slots (*Capacitor
array cap_array*, section 1), so they hold fewer and larger wells than their
units would alone. The table gives their reports from the same ``make``; both
bodies gave the same.

.. list-table:: Junctions of the arrays at 27 C
   :header-rows: 1
   :widths: 24 16 30 30

   * - Cell
     - Wells
     - SUM wells (fF)
     - All wells (fF)
   * - cap_array_124
     - 16
     - 2 wells, 59.86
     - 460.02
   * - cap_array_stage
     - 45
     - 3 wells, 219.22
     - 1169.57
   * - cap_array_124_6u
     - 16
     - 2 wells, 93.65
     - 713.63

The summing node of cap_array_stage carries 219 fF of junction, where 34
separate wells of 14.1 fF would give 480 fF (the plan estimated about
450 fF). A hand count of cap_array_124's two SUM wells, one of 5.48 um by
12.18 um (66.74 um2, 35.32 um) and one L of 193.72 um2 and 63.86 um, gives
21.37 + 38.49 = 59.86 fF at 0.6 V, equal to the project extraction's SUM
capacitors (``tests/test_cap_array.py``, ``test_summing_wells_against_a_hand_count``).

The well of the 3 um unit (14.1 fF at 0.6 V) lies a little above the 10 to 13 fF estimated in the plan (*sauce architecture*, section 4). Its perimeter and corner terms give 90 % of it, so a larger unit adds less junction per femtofarad of gate.

5 Effect on the benches
=======================

A well junction is a capacitance from a plate to VSS, so it lands on whichever plate the bench drives. The C(V) benches therefore meter the held plate, and each figure stays the plate-to-plate capacitance that a switched-capacitor stage transfers (*C(V) bench of the MOS capacitor cells*, sections 1 and 8). With the meters left on the driven plate, the extracted figures rose by exactly the junction of that plate, 14.10 fF in every cell at VCM 0.6 V (``signoff run signoff/primitives.toml`` with the project extraction and the earlier decks, moscap_c060 113.33 fF at ss_hot against 99.23 fF).

6 Tests
=======

The tests below run in ``make test``.

.. list-table:: Tests of the extraction
   :header-rows: 1
   :widths: 40 60

   * - Test
     - Checks
   * - ``tests/test_wells.py``
     - the model against ngspice AC of ddnwpsub at 0.6 V and 1.2 V, a hand value, bias just past both ends of its range, a negative or zero area, a perimeter too short for its area, and garbled input
   * - ``tests/test_extract.py``
     - the wells of moscap and moscap_series against the hand count, each bias, a well reached through every via up to Metal4, p+ Activ tying no well, an unlabelled, floating or shorted well, a label off its metal, a missing or garbled GDS or Magic netlist, and signoff missing from PATH
   * - ``tests/test_cap_array.py``
     - the SUM capacitors of cap_array_124's project extraction against the hand count of its two SUM wells, within 1 %
