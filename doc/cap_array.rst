.. ============================================================================
.. doc/cap_array.rst               common-centroid array of series units
.. ============================================================================

==============================
Capacitor array cap_array
==============================

1 Design
========

cap_array tiles series units into a common-centroid array inside one or more
full rings of dummy units. Each slot of the grid holds one series unit: the
plate-side capacitor P, a lane, and the summing-side capacitor S. Both are
sg13_lv_pmos capacitors drawn as in moscap_series, each with its own n-well
tap ring, and their gates are joined at node A on Metal2. The lane holds the
unit's own nmos reset switch from node A to VSS and a substrate-tap strip that
runs the whole height of the array, so every switch has its tie beside it
(LU.b) and every lane ties into the substrate ring at both ends.

Odd columns are mirrored, so S faces S and P faces P across the gaps between
columns. Every gap between slots, across a column gap or a row gap, is NW.b1
(1.8 um) wide. Where the wells on both sides of a gap share a net, the gap is
filled with NWell and the wells merge; the summing-side wells of neighbouring
active units therefore form a few large wells, and so do the dummies' wells.
Wells of different nets keep the full NW.b1. The lane is never filled, so the
P and S wells of one unit stay apart.

The plates leave the array as follows.

.. list-table::
   :header-rows: 1

   * - Net
     - Route
   * - a capacitor's plates (P wells)
     - each P ring climbs to Metal4 on its top side (left of a channel) or its bottom side (right of a channel), onto its net's track in the channel between two facing P cores; the tracks end on Metal3 buses above the array
   * - SUM (S wells)
     - each active S ring reaches a Metal2 riser in its S gap through a Metal1 stub; the risers end on the SUM bus
   * - VCM (dummies)
     - a dummy's P ring takes the VCM track, and a Metal2 link along the ring bottoms joins its S ring
   * - RST
     - each switch gate climbs to a Metal3 line in its lane; the lines end on the RST bus below the array
   * - VSS
     - the lane strips and the substrate ring around the array

A channel holds the tracks of the nets present in its two columns. A track
over a P core's outer half serves that column alone, and a track in the gap
between the two P rings serves both through Metal1 tabs. No track comes within
0.5 um of a P core's centre, so none crosses a node-A wire, which runs from
the centre towards the lane, and none runs above the lane or the S side. An
earlier version ran every net's track over every P core for the whole height
of the array. Its extraction showed 1.1 fF from B0 to SUM against 0.1 fF for
the other bits, which moved the B1 to B0 ratio to 1.946, and 87 fF between the
B0 and B1 tracks; the channels brought both back (section 6).

2 Ports
=======

The ports are labelled on Metal3 at the left end of each bus, and VSS on the
substrate ring's Metal1.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - one per capacitor (for example B0 to B3, CF, CFH, T0 to T2)
     - the plate-side wells of that capacitor's units
   * - SUM
     - the summing-side wells of every active unit
   * - VCM
     - both plates of every dummy
   * - RST
     - the gates of every node-A switch, dummies' included
   * - VSS
     - substrate ring, lane strips and the switches' sources

3 Parameters
============

The generator takes the parameters of moscap_series and two of its own. A
value outside its range raises ValueError that names it, and no file is
written.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Allowed
   * - ``capacitors``
     - ((B0, 1), (B1, 2), (B2, 4))
     - one or more (name, units) or (name, 1, fraction); upper-case names other than SUM, VCM, RST and VSS; 1 to 64 units each, 200 in all; a fraction above 0 and up to 1
   * - ``rings``
     - 1
     - 1 to 4 rings of dummies
   * - ``w``, ``l``, ``bias``, ``device``, ``switch_w``, ``switch_l``, ``body``
     - as moscap_series
     - as moscap_series

A fractional unit scales W by its fraction at the unit's L. Its W must lie on
the 5 nm grid and be at least 0.3 um, so that the kit's PCell draws it whole
(a 1/8 unit of a 3 um unit is 0.375 um). Its cores are centred in their slot.
The tracks of a channel must fit beside the cores, and the switch must fit
below node A of the smallest unit; a request that breaks either raises
ValueError.

4 Placement
===========

The tiler chooses the grid with the smallest outline, rings included, on
which the request can be placed, and fills it by these rules.

1. The smallest whole capacitor with an odd unit count takes the centre slot,
   which exists only on a grid of odd rows and odd columns.
2. Fractional units take the slots within one step of the centre, the
   largest first, in mirrored pairs (in the weight stage's set, CFH and T2
   above and below the centre, T1 and T0 left and right of it). They are
   single small units, so they cannot be common-centroid themselves; they sit
   symmetrically and take no part in any pair of whole units.
3. Every other odd whole capacitor puts its lone unit on the nearest free
   slot. Its centroid then sits that distance divided by its count off the
   centre, and the request is refused when that exceeds half a step. Two
   one-unit capacitors are therefore refused, naming the second; each half of
   a differential stage gets its own array.
4. The rest go in point-symmetric pairs of slots from the centre outwards,
   each pair to the capacitor furthest behind in its share of pairs.
5. Slots left over are dummies, like the rings.

The weight stage's set (B0 1, B1 2, B2 4, B3 8, CF 15 units; CFH 1/2, T0 1/8,
T1 1/4, T2 1/2 unit) fills a 5 x 7 grid exactly, with one dummy inside, the
mirror of CF's lone unit. The map below is cap_array_stage from the top,
rings included (``cell.info["slots"]``).

.. code-block:: text

   VCM  VCM  VCM  VCM  VCM  VCM  VCM
   VCM  CF   CF   CF   B3   B3   VCM
   VCM  CF   B1   VCM  B2   CF   VCM
   VCM  B2   B3   T2   CF   B3   VCM
   VCM  CF   T1   B0   T0   CF   VCM
   VCM  B3   CF   CFH  B3   B2   VCM
   VCM  CF   B2   CF   B1   CF   VCM
   VCM  B3   B3   CF   CF   CF   VCM
   VCM  VCM  VCM  VCM  VCM  VCM  VCM

5 Catalogue
===========

The catalogue holds the weight stage's array and a small 1-2-4 array at the
default unit (W = L = 3 um), the 1-2-4 array again at W = L = 6 um, and the
weight stage's array at W = L = 4 um, the unit chosen by the unit-size study
(*Density and unit size of the capacitors*). Areas are signoff's
``CELL.area_um2`` from ``signoff run signoff/primitives.toml``. The slot pitch
is 14.71 um by 6.99 um at the default unit, 16.71 um by 7.99 um at 4 um and
20.71 um by 9.99 um at 6 um. The grid is given as columns by rows; at 4 um the
tiler turns it, because that outline is the smaller one there. The array
charge bench of section 6 runs on cap_array_stage at 3 um only.

.. list-table::
   :header-rows: 1

   * - Cell
     - Grid, rings included
     - Units
     - Dummies
     - Area (um2)
     - Area per unit (um2)
   * - cap_array_124
     - 5 x 5
     - 7
     - 18
     - 2791.9
     - 398.8
   * - cap_array_stage
     - 7 x 9
     - 34
     - 29
     - 7149.6
     - 210.3
   * - cap_array_124_6u
     - 5 x 5
     - 7
     - 18
     - 5484.3
     - 783.5
   * - cap_array_stage_4u
     - 9 x 7
     - 34
     - 29
     - 9413.6
     - 276.9

A slot takes 102.8 um2 and an active unit of cap_array_stage 210.3 um2 once its
share of the dummies, the buses and the ring is counted.

6 Array charge bench
====================

benches/array_charge.sp holds SUM and VCM at 0.6 V, resets node A through RST
and then steps each capacitor's port by 20 mV in turn, 100 ns apart. The
charge that leaves SUM's source gives each capacitor's capacitance, so the
stepped plate's own well junction is not counted. The bench prints each
capacitor, the bits' ratios to B0, the weight at code 15 and trim 4 from the
array alone, (B0 + B1 + B2 + B3) / (CF + CFH + T2), whose nominal value is
0.9375, and the spread of capacitance per unit over codes 1 to 15.

The table gives the figures of cap_array_stage on Magic's extraction with the
kit's PCell bodies at the three corners, their sigma over 40 fixed-seed
mismatch samples at tt, and the schematic at tt (``signoff run
signoff/primitives.toml``; the schematic column from ``signoff sim
signoff/primitives.toml array_charge --corner tt --schematic``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - tt, sigma of 40
     - tt, schematic
   * - B0 (fF)
     - 52.107
     - 49.124
     - 55.544
     - 0.063
     - 51.912
   * - B1 / B0
     - 1.9976
     - 1.9974
     - 1.9977
     - 0.0033
     - 2.0000
   * - B3 / B0
     - 7.979
     - 7.978
     - 7.980
     - 0.010
     - 7.9996
   * - CF / B0
     - 14.965
     - 14.964
     - 14.968
     - 0.019
     - 14.999
   * - T0, T1, T2 (fF)
     - 6.91, 13.35, 26.16
     - 6.53, 12.60, 24.67
     - 7.34, 14.20, 27.88
     -
     - 6.19, 12.73, 25.79
   * - weight at code 15, trim 4
     - 0.93736
     - 0.93734
     - 0.93738
     - 0.00033
     - 0.93790
   * - every capacitor into SUM (fF)
     - 1632.6
     - 1539.0
     - 1740.4
     -
     - 1627.8
   * - spread over codes (%)
     - 0.266
     - 0.280
     - 0.250
     - 0.10 (worst 0.58)
     - 0.005

The extraction adds about 0.2 fF to B0's unit and less to the others', which
sets most of the spread at the corners. The trim units gain 0.4 to 0.7 fF.
Magic extracts 1.6 to 2.5 fF between each of the 34 active nodes A and SUM,
which hardly shrinks with the capacitor, so it adds a far larger share to a
trim unit's summing-side capacitor. The trim is chosen by calibration, so its
steps need not be exact.

The spread is held to 0.8 % at every corner and on every one of 40 mismatch
samples, a limit derived from row 2 of the weight stage beside the row in
signoff/primitives.toml. A hand check of the tt figure: B0 is 52.107 fF and B3
51.969 fF per unit, so codes 1 and 8 differ by 0.138 fF in 52.0 fF, 0.27 %,
against the bench's 0.266 %.

The density of the summing-side capacitance, every capacitor into SUM over the
cell's area, is the goal array_density: 1632.6 fF in 7149.6 um2, 0.228 fF/um2
at tt. A spaced cap_cmim reaches about 1.24 fF/um2 (design review R5), so
the array is about 5.4 times its area; the dummy ring holds 29 of the 63
slots. The unit size and the density are settled by the density and unit-size
study.

7 Checks
========

Both arrays pass signoff's DRC, LVS and pex, the kit's KLayout LVS, the
guard-ring check and the centroid check (*sauce primitives: MOS capacitor
cells*, sections 6 and 8), on both bodies. The kit's LVS matches the dummies
and the units of one capacitor only up to their order, because they are
interchangeable; it reports their node-A nets as matched within a group of
interchangeable nets, which the runner accepts for nets and never for devices.
