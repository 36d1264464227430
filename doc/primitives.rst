.. ============================================================================
.. doc/primitives.rst              capacitor primitives and guard ring
.. ============================================================================

======================================
sauce primitives: MOS capacitor cells
======================================

1 Design
========

Every capacitor of the library is an sg13_lv_pmos in strong inversion. The
gate is the top plate. Source and drain are tied to an n-well tap ring drawn
around the device, so the well is the bottom plate and isolates it from the
substrate. The gate is contacted in a poly head above the channel, and its
Metal1 bar stays inside the n-well ring. Every cell sits in a closed p+
substrate-tap ring on Metal1, which carries VSS.

Transistor bodies come from the kit's SG13_dev PCells through KLayout. Where
KLayout or the PCell library is missing, the same body is drawn with gdstk from
the rule values in sauce.tech. The two paths give the same rectangles for the
catalogue's devices, which ``tests/test_primitives.py`` compares shape by shape.

2 Cells
=======

The cells below are gdsfactory cell functions in ``sauce.primitives``. Ports
are labelled on Metal1 in the top cell.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Contents
   * - guard_ring
     - VSS, WELL (with ``well_ring``)
     - closed p+ tap ring around a ``width`` x ``height`` box, optional n-well tap ring inside
   * - moscap
     - TOP, BOT, VSS
     - one pmos capacitor: gate TOP, well with source and drain BOT
   * - moscap_series
     - X, Y, RST, VSS
     - two capacitors with gates joined at node A on Metal2, wells X and Y, nmos switch from A to VSS gated by RST
   * - moscap_parallel
     - SIG, BN, BP, VSS
     - C1 with well SIG and gate BN, C2 with gate SIG and well BP

The generators take the parameters below. A value outside its range raises
ValueError that names the parameter, its value and the range, and no file is
written.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Allowed
   * - ``w``, ``l`` (capacitor)
     - 3 um, 3 um
     - 1 to 10 um on the 5 nm grid
   * - ``bias`` (equal to VCM)
     - 0.6 V
     - 0.55 to 0.75 V
   * - ``device``
     - sg13_lv_pmos
     - sg13_lv_pmos
   * - ``switch_w``, ``switch_l`` (moscap_series)
     - 0.5 um, 0.13 um
     - 0.15 to 2 um, 0.13 to 1 um
   * - ``width``, ``height`` (guard_ring)
     - 4 um, 4 um
     - 0.5 to 500 um
   * - ``body``
     - auto
     - auto, pcell, gdstk

3 Layout rules taken
====================

The wells of the two capacitors of a pair belong to different nets, so they
are placed NW.b1 (1.8 um) apart. The node-A switch of the series unit sits in
that gap, at least NW.d from both wells. The substrate ring keeps 0.30 um from
every well, which is NW.f (0.24 um) with margin. The n-well tap ring keeps
0.36 um from the device's Activ at the sides and 0.75 um above it, which leaves
room for the gate head and its Metal1 bar at M1.b from the ring.

4 Catalogue
===========

The catalogue holds each cell at its default and at a second size, W = L =
6 um (for guard_ring, a 6 um box with the n-well ring). moscap_series is also
held at W = L = 4 um, the unit chosen by the unit-size study (*Density and
unit size of the capacitors*). Areas are signoff's
``CELL.area_um2``, from ``signoff run signoff/primitives.toml`` and the same
run with ``-D body=gdstk``, which gave equal figures. Magic's wiring
capacitance is ``CELL.wiring_fF`` of Magic's own netlist, and the well
junctions are the totals of the project extraction at 27 C, from ``make``
(``python -m sauce.extract``). signoff's ``CELL.wiring_fF`` of the project
extraction is the sum of the two.

.. list-table::
   :header-rows: 1

   * - Cell
     - Gate area (um2)
     - Cell area (um2)
     - Wiring, Magic (fF)
     - Well junctions (fF)
   * - guard_ring
     - 0
     - 21.7
     - 0
     - 0
   * - moscap
     - 9
     - 43.5
     - 3.2
     - 14.1
   * - moscap_series
     - 18 + 0.065
     - 90.4
     - 7.2
     - 28.2
   * - moscap_parallel
     - 18
     - 90.4
     - 6.4
     - 26.5
   * - guard_ring_6u
     - 0
     - 69.6
     - 1.8
     - 15.7
   * - moscap_6u
     - 36
     - 92.0
     - 7.3
     - 20.7
   * - moscap_series_6u
     - 72 + 0.065
     - 189.2
     - 15.5
     - 41.4
   * - moscap_parallel_6u
     - 72
     - 189.2
     - 14.4
     - 38.9
   * - moscap_series_4u
     - 32 + 0.065
     - 119.4
     - 9.6
     - 32.4

Each drawn well adds one junction to VSS, 14.1 fF for a 3 um plate at 0.6 V
and 12.4 fF for the BP well of moscap_parallel at 1.2 V. Magic's IHP
extraction does not hold it, so the project extraction adds it, and signoff
simulates that netlist (*sauce project extraction*).

5 C(V) linearity
================

The signal moves each capacitor's bias by up to 0.15 V either way. The change of C over that signal is given as an odd part, (C(+0.15 V) - C(-0.15 V)) / 2 C(0), and an even part, ((C(+0.15 V) + C(-0.15 V)) / 2 - C(0)) / C(0). The second harmonic of the odd part cancels at the output of the fully differential stage, while the third harmonic of the even part does not, so the even part is the one that sets the stage's distortion. The benches and their method are described in *C(V) bench of the MOS capacitor cells*.

Each bench meters the held plates, so the figures are the plate-to-plate capacitance that a switched-capacitor stage transfers, and the junction of the driven well stays out of them. The table gives both parts at VCM 0.6 V in percent at the three corners, for the schematic netlists (``python benches/run_cv.py --samples 40``) and for the project extraction (``signoff run signoff/primitives.toml``, equal with ``-D body=gdstk``). The last rows give the sigma of 40 mismatch samples at tt from the same two runs.

=============== =========== ========= ========== ========= ==========
Cell            Corner      Odd,      Even,      Odd,      Even,
                            schematic schematic  extracted extracted
=============== =========== ========= ========== ========= ==========
moscap          tt          8.25      -4.28      8.15      -4.23
moscap          ss_hot      10.18     -4.95      10.04     -4.89
moscap          ff_cold     5.69      -3.15      5.62      -3.12
moscap_series   tt          0.011     -1.07      0.031     -1.06
moscap_series   ss_hot      0.018     -1.35      0.045     -1.34
moscap_series   ff_cold     0.006     -0.73      0.018     -0.72
moscap_parallel tt          0.00      -4.28      0.00      -4.22
moscap_parallel ss_hot      -8.21     -9.90      -8.09     -9.76
moscap_parallel ff_cold     1.78      -2.09      1.76      -2.07
moscap          tt, sigma   0.054     0.033      0.054     0.033
moscap_series   tt, sigma   0.017     0.007      0.017     0.006
moscap_parallel tt, sigma   0.047     0.019      0.038     0.019
=============== =========== ========= ========== ========= ==========

The series unit cancels the odd part, but its even part stays at about a quarter of the single capacitor's. The parallel pair cancels the odd part only where both of its capacitors sit at the same bias, which is VCM 0.6 V at tt, and its even part is never smaller than one capacitor's. The series unit's even part falls from -1.95 % at VCM 0.55 V to -0.29 % at 0.75 V (tt, schematic). The figures at 0.55 and 0.75 V are in *C(V) bench of the MOS capacitor cells*, sections 3 and 8.

6 Checks
========

Each cell passes the checks below in ``make test``.

.. list-table::
   :header-rows: 1

   * - Check
     - Command
   * - signoff DRC, LVS, pex, rebuilt netlists, guard-ring fault
     - ``signoff run signoff/primitives.toml`` and ``-D body=gdstk``
   * - guard-ring check
     - ``make check-rings``
   * - centroid check (capacitor arrays, section 8)
     - ``make check-centroid``
   * - kit's KLayout LVS, deep mode
     - ``make kit-lvs``
   * - project extraction: every well traced to a labelled port
     - ``make`` (``python -m sauce.extract``)

signoff's LVS refuses a schematic with no device, so the bare guard_ring cells
stand on the pending list with a 'tool:' reason. The kit's KLayout deck purges
a circuit without devices and compares nothing either. For these cells the
kit-LVS runner says so and runs the label-net check of ``sauce.checks.nets`` in
its place: every port label must sit on its own net, and every extracted net
must carry a label, so a cut-off or shorted ring piece fails.

The kit's deck runs under the Python named by PYTHON_EXE where it is set, and
otherwise under the Python that runs the kit-LVS runner, which in ``make`` is
.venv's. klayout is pinned in pyproject.toml at 0.30.14, the release that
gdsfactory 9.45.0 installed. A Python that cannot import klayout.db fails each
cell with a message that names it, before the deck starts.

7 Netlists for the kit's deck
=============================

The kit's KLayout deck extracts an ntap1 or ptap1 device only where a tap
carries the PCells' markers (the text 'well' on TEXT over an n-well, or the
Substrate layer with the text 'sub!'). The project's own tap rings carry
neither, and the deck's extracted netlist of moscap_series holds the three
transistors and no tap device (``make kit-lvs``, run folder
build/kitlvs/run/pcell/moscap_series). The kit-LVS netlists in build/kitlvs
therefore carry no tap device. They differ from cells/ only in writing every
kit transistor as an M card, because the deck drops a circuit whose
transistors are X cards.

8 Centroid check
================

The centroid check judges a capacitor array from its GDS and the connectivity
that KLayout extracts from it, never from the generator's placement. It fails
unless the units of every capacitor share one centroid within one placement
grid step and every unit on the array's edge is a dummy tied to VCM.
``make check-centroid`` runs it on build/gds/pcell/cap_array*.gds and
build/gds/gdstk/cap_array*.gds, and a pattern that matches no file fails.

Activ is cut at GatPoly, so source and drain are separate conductors, and only
the n-tap (Activ in NWell without pSD) joins its well. Cont joins Activ and
GatPoly to Metal1, and the vias join Metal1 up to Metal4. Texts on the pin and
text datatypes of Metal1 to Metal4 name the nets. The check describes the
array in the terms below.

.. list-table::
   :header-rows: 1

   * - Term
     - Definition
   * - pmos channel
     - GatPoly AND Activ AND pSD, lying wholly inside NWell
   * - plate
     - the net of the NWell around a channel, with exactly one label
   * - unit
     - the channels on one gate net (node A), placed at the centroid of their gate area
   * - capacitor
     - the units of one set of plate nets, named by it (B0/SUM)
   * - dummy
     - a unit whose only plate net is VCM
   * - grid step
     - spacing of the unit columns (or rows), positions grouped within 5 nm, spacing even to 5 nm
   * - common centroid
     - centre of the grid, about which a common-centroid array is symmetric
   * - edge
     - the outermost columns and rows of the grid

A capacitor passes when its centroid lies at most one grid step from the
common centroid on each axis, so exactly one step passes. The mean of the
active units would not serve as the common centroid, because a capacitor with
an odd count pairs its lone unit with a dummy and pulls that mean off the
centre (in cap_array_stage by 0.06 steps, which would put T2 past one step). Every slot of the
edge must hold a unit, and every unit there must be a dummy. A smaller unit of
a fractional capacitor must be centred in its slot, because its gate area sets
its position and an off-grid unit makes the grid uneven.

The check also fails on a missing or unreadable file, more than one top cell, a
label on no metal, a labelled gate net (node A is never a port), a well without
a label or with two, a missing VCM label, an array without pmos channels or
without an active unit, and an uneven grid, whose step is never guessed. For
each file it prints the grid, one line per capacitor with its unit count,
centroid and offset in grid steps, the worst offset and the verdict. The lines
below are those of the weight stage's array, cap_array_stage, with the kit's
PCell bodies (``make check-centroid``).

.. code-block:: text

   build/gds/pcell/cap_array_stage.gds: top cell cap_array_stage, 7 x 9 slots, step 14.71 x 6.99 um, 63 units, 29 dummies
     B0/SUM: 1 unit, centroid (50.585, 30.36) um, offset (+0.0000, +0.0000) steps
     B1/SUM: 2 units, centroid (50.585, 30.36) um, offset (+0.0000, +0.0000) steps
     B2/SUM: 4 units, centroid (50.585, 30.36) um, offset (+0.0000, +0.0000) steps
     B3/SUM: 8 units, centroid (50.585, 30.36) um, offset (+0.0000, +0.0000) steps
     CF/SUM: 15 units, centroid (50.585, 29.428) um, offset (+0.0000, -0.1333) steps
     CFH/SUM: 1 unit, centroid (50.585, 23.37) um, offset (+0.0000, -1.0000) steps
     SUM/T0: 1 unit, centroid (65.295, 30.3575) um, offset (+1.0000, -0.0004) steps
     SUM/T1: 1 unit, centroid (35.875, 30.36) um, offset (-1.0000, +0.0000) steps
     SUM/T2: 1 unit, centroid (50.585, 37.35) um, offset (+0.0000, +1.0000) steps
     worst offset 1.0000 steps, CFH/SUM
   centroid check: PASS build/gds/pcell/cap_array_stage.gds: 9 capacitors, worst offset 1.0000 steps

The fractional units sit one step from the centre by the tiler's rule
(*Capacitor array cap_array*, section 4), and the whole capacitors within a
seventh of a step. In a 3 x 3 grid such as cap_array_124's, no swap of two
units moves a centroid more than one step, so the check cannot catch a swap
there. ``tests/test_centroid.py`` keeps that case as a listed miss, and the
off_centroid fault is caught on cap_array_stage.

The same check judges transistor arrays when it is called with
``--transistors`` (``python -m sauce.checks.centroid --transistors FILE``).
The mode is chosen by the caller and never guessed from the cell, so a
capacitor array judged as a transistor array fails for want of a rail label,
and a transistor array judged as a capacitor array fails for want of VCM. The
terms of this mode are given in the table below. The grid, the one-step limit
and the common centroid are those of the capacitor arrays.

.. list-table::
   :header-rows: 1

   * - Term
     - Definition
   * - channel
     - GatPoly AND Activ, either an nmos wholly outside NWell and pSD or a pmos wholly inside NWell and pSD; any other channel fails
   * - unit
     - one channel, placed at the centroid of its gate area, with the two diffusion nets found just outside its two edges that border Activ
   * - rails and source
     - VSS, VDD and WELL are rails, and S is the pair's shared source
   * - key
     - the drain net, the one labelled diffusion net that is neither a rail nor S
   * - stacked unit
     - a cascode mirror's bottom device, whose drain is an unlabelled internal node, takes the drain of the devices stacked on that node
   * - dummy
     - a unit whose diffusions and gate are all on rails
   * - row
     - units within 5 nm in y; every row holds two units or more and has the same x step
   * - edge
     - the outermost columns of every row

A unit fails when its key is ambiguous: labelled drains on both sides, a net
with two labels, no labelled diffusion on either side, a stack that reaches no
labelled drain or two different ones, or no drain beside a gate that is not on
a rail. The edge holds only the end columns because the rows of a pair, a
cross-quad or a cascode all carry active units, with dummies at both ends of
each row. A row may sit a fraction of a step aside from the lowest row, as the
cascode fingers of current_mirror_casc do, being shorter and aligned to one
edge of the bottom fingers. Such a row is taken back by that fraction before
the grid is found, and the report names it. A row half a step aside fails.

Two arrangements of the pair pass the one-step limit although they are not the
intended pattern. AABB puts each side exactly one step off the centre, and a
cross-quad whose second row repeats the first leaves each side a sixth of a
step off at six fingers a side. ``tests/test_centroid.py`` keeps both as listed
misses. The pair_sides_together fault places each side's fingers together in
one row, which moves them two steps off at four fingers a side, and the check
fails diff_pair_x4 and diff_pair_p_x4 on it.
