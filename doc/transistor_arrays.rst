.. ============================================================================
.. doc/transistor_arrays.rst       differential pair and current mirror
.. ============================================================================

==================================================
sauce transistor arrays: diff_pair, current_mirror
==================================================

1 Design
========

The two cells are the op-amp's input pair, tail and loads, drawn on
sg13_lv_nmos or sg13_lv_pmos at 1.2 V. Every finger is one kit transistor of
one gate, and every unit of an array is one finger.

diff_pair places side A (gate INP, drain DP) and side B (gate INN, drain DN)
as ABBA in one row for two fingers a side, and as a cross-quad of two rows for
four or more, the second row being the first with A and B exchanged. Both
sides share the source S. Every gate and drain riser runs to the farther of
its two tracks, so the two sides carry the same wire. A pmos pair sits in one
n-well with its own port WELL, which the op-amp ties to S or to VDD.

current_mirror places the diode-connected reference R in the middle of one
row and deals the units of each output to its two sides in turn. In the
cascode form each unit column holds a cascode finger above the mirror finger,
and the bottom gates hang on IN above the reference's cascode (the
low-voltage cascode), so CASC is a port biased from outside.

Both cells have dummies at each end of every row, with gate, source, drain and
bulk on the rail, and the whole array sits in the p+ substrate-tap ring of
guard_ring on VSS. Sources drop to the rail's tap ring.

2 Ports and parameters
======================

The ports are labelled on Metal1 in the top cell, as listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
   * - diff_pair (nmos)
     - INP, INN, DP, DN, S, VSS
   * - diff_pair (pmos)
     - INP, INN, DP, DN, S, WELL, VSS
   * - current_mirror
     - IN, OUT (or OUT1, OUT2, ... for two outputs or more), VSS; VDD for pmos; CASC for the cascode form

The generators take the parameters below. A value outside its range raises
ValueError naming the parameter, its value and the range, and no file is
written. Equal parameters give equal GDS bytes.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Allowed
   * - ``device``
     - sg13_lv_nmos
     - sg13_lv_nmos, sg13_lv_pmos
   * - ``w``, ``l`` per finger
     - diff_pair 3 um by 1 um, current_mirror 4 um by 1 um
     - 0.5 to 10 um, 0.13 to 10 um, on the 5 nm grid
   * - ``fingers`` a side (diff_pair)
     - 2
     - even, 2 to 8
   * - ``outputs`` (current_mirror), units per output
     - (1,)
     - 1 to 4 outputs of 1 to 8 units
   * - ``cascode``, ``cascode_l`` (current_mirror)
     - False, 0.5 um
     - True or False, 0.13 to 10 um
   * - ``dummies`` at each end
     - 1
     - 1 to 4
   * - ``body``
     - auto
     - auto, pcell, gdstk

3 Catalogue
===========

Each cell is held for both device types at its default and at a second size.
Two mirrors are sized for the op-amp's first stage at 9.5 uA a unit:
current_mirror_tail gives the 19 uA tail from two units, and
current_mirror_p_load is the cascode pmos load. Their sizes come from
section 6. Areas and Magic's wiring capacitance are signoff's
``CELL.area_um2`` and ``CELL.wiring_fF`` from ``signoff run
signoff/primitives.toml``. The run with ``-D body=gdstk`` gave equal areas.
Well junctions are the totals of the project extraction at 27 C (``make``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Device, unit W / L (um)
     - Pattern
     - Area (um2)
     - Wiring (fF)
     - Well (fF)
   * - diff_pair
     - nmos, 3 / 1
     - D ABBA D
     - 101.1
     - 11.7
     - 0
   * - diff_pair_x4
     - nmos, 2 / 0.5
     - cross-quad, 4 a side
     - 123.5
     - 21.1
     - 0
   * - diff_pair_p
     - pmos, 3 / 1
     - D ABBA D
     - 144.7
     - 38.7
     - 23.9
   * - diff_pair_p_x4
     - pmos, 2 / 0.5
     - cross-quad, 4 a side
     - 172.5
     - 50.4
     - 26.0
   * - current_mirror
     - nmos, 4 / 1
     - D R 1 D
     - 60.2
     - 3.1
     - 0
   * - current_mirror_casc
     - nmos, 4 / 1, cascode 4 / 0.5
     - D R 1 D
     - 104.7
     - 5.8
     - 0
   * - current_mirror_x24
     - nmos, 2 / 2, outputs 2 and 4
     - D 2 2 1 R 1 2 2 D
     - 145.1
     - 15.1
     - 0
   * - current_mirror_p
     - pmos, 4 / 1
     - D R 1 D
     - 96.1
     - 24.0
     - 18.8
   * - current_mirror_p_casc
     - pmos, 4 / 1, cascode 4 / 0.5
     - D R 1 D
     - 151.9
     - 32.8
     - 24.1
   * - current_mirror_p_x24
     - pmos, 2 / 2, outputs 2 and 4
     - D 2 2 1 R 1 2 2 D
     - 211.8
     - 53.8
     - 34.6
   * - current_mirror_tail
     - nmos, 10 / 4, output of 2 units
     - D 1 R 1 D
     - 329.3
     - 19.6
     - 0
   * - current_mirror_p_load
     - pmos, 10 / 1, cascode 10 / 0.5
     - D R 1 D
     - 288.4
     - 53.2
     - 37.2

4 Checks
========

All twelve cells pass signoff's DRC, LVS and pex on both bodies, the kit's
KLayout LVS (``make kit-lvs``) and the guard-ring check (``make
check-rings``). The kit-LVS netlist leaves out the tied-off dummies, because
the kit's deck purges a device whose terminals share one net from the layout
side only. signoff's LVS compares them.

The centroid check runs on every pair and mirror in its transistor mode
(``python -m sauce.checks.centroid --transistors``, in ``make
check-centroid``), with units keyed by drain net and a cascode's bottom
finger keyed by the drain of the finger stacked on it (*sauce primitives: MOS
capacitor cells*, section 8). Every pair and every ratioed mirror reads a
worst offset of 0 steps. A mirror of one reference and one single-unit output
reads 0.5 steps, which no order of two units in one row can better. The
pair_sides_together fault places each side's fingers together and fails the
check on diff_pair_x4 and diff_pair_p_x4.

5 Differential pair
===================

The offset bench (``benches/offset.sp``) holds each pair at the op-amp's
first-stage bias, 19 uA in the tail and 9.5 uA a side, with the drains at
0.45 V (nmos) or 0.75 V (pmos) where the cascodes would hold them. It sweeps
the input difference at each VCM from 0.55 to 0.65 V. The input-referred
offset is the difference that balances the drain currents at VCM 0.6 V, gm is
the slope of one side's current there, and S is read at balance. The pmos
pair's well is tied to S. The figures below are from ``signoff run
signoff/primitives.toml`` on the extracted netlists.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - diff_pair gm of one side (uS)
     - 147.5
     - 123.8
     - 182.5
   * - diff_pair gm/Id (1/V)
     - 15.5
     - 13.0
     - 19.2
   * - diff_pair S, VCM 0.55 to 0.65 V (V)
     - 0.196 to 0.282
     - 0.180 to 0.265
     - 0.209 to 0.296
   * - diff_pair_p room for a pmos tail (V)
     - 0.012
     - -0.139
     - 0.170

The nmos pair leaves the tail 0.18 V at ss_hot and VCM 0.55 V. The pmos pair
leaves no room for a tail at ss_hot, as section 3 of *sauce architecture*
found, and is kept for characterisation only.

Over 40 fixed-seed mismatch samples at tt the offset spread is 2.61 mV for
diff_pair and 1.12 mV for diff_pair_p. The Pelgrom estimate from the kit's
mismatch parameters (``sauce.design.pelgrom``) takes the threshold term of
each side's 6 um2 of gate (nmos 3.9 mV um) and the current-factor term at the
measured gm/Id of 15.5, and gives 2.26 mV for diff_pair. The simulated spread
is 1.15 times the estimate, so a spread of twice or half the estimate would
stand out.

6 Current mirror
================

The mirror bench (``benches/mirror_ratio.sp``) feeds every reference with
9.5 uA, one side of the first stage, holds each output at its headroom h from
its own rail and sweeps h. The ratio error is the output current at the
window's middle against its units times 9.5 uA. The output resistance is the
least dV/dI over the window, and the headroom at which the output leaves
saturation is the largest h below the middle where dV/dI has fallen to a tenth
of its value at the middle. A cascode form takes CASC from one diode-connected
kit device at the unit current, which the bench holds outside the cells.

The tail sits under S, so its window is 0.20 to 0.30 V. At 9.5 uA the default
nmos unit of 4 um by 1 um reads -5.1 to -6.1 % there (``signoff sim
signoff/primitives.toml mirror_ratio`` with the tail's window on
current_mirror), because its gate-source voltage of 0.35 V sits far above the
output. Its mismatch spread is estimated at 3 to 4 % a unit. A unit of 10 um
by 4 um brings the gate-source voltage down to 0.33 V and, at four times the
length, its output conductance down, so the error falls to -2.4 to -2.9 % and
the spread over 40 samples to 0.86 %. The load sits 0.35 to 0.50 V below the supply, where the first
stage's output lies over the corners. The default pmos cascode of 4 um by
1 um gives 0.57 Mohm there at tt (the same command at tt, with the load's
window on current_mirror_p_casc), because its devices are only just
saturated. Units of 10 um by 1 um with a cascode of 10 um by 0.5 um and a CASC
diode of 2 um by 1 um give at least 2.42 Mohm. The figures below are from the
same signoff run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - 40 samples at tt
   * - current_mirror_tail ratio error (%)
     - -2.59
     - -2.92
     - -2.37
     - -5.65 to -1.36, sigma 0.86
   * - current_mirror_tail least rout, 0.20 to 0.30 V (Mohm)
     - 0.123
     - 0.084
     - 0.121
     -
   * - current_mirror_tail leaves saturation at (V)
     - 0.103
     - 0.115
     - 0.084
     -
   * - current_mirror_p_load ratio error (%)
     - -0.07
     - -0.08
     - -0.05
     - sigma 1.15
   * - current_mirror_p_load least rout, 0.35 to 0.50 V (Mohm)
     - 4.49
     - 2.42
     - 5.46
     -
   * - current_mirror_p_load leaves saturation at (V)
     - 0.281
     - 0.304
     - 0.245
     -

The default-size mirrors are held at generic windows, 0.30 to 0.90 V for the
plain forms and 0.50 to 0.90 V for the cascodes. Their figures below come from
``signoff sim signoff/primitives.toml mirror_ratio`` at the three corners and
the same command with ``--samples 40 --corner tt``, on the extracted netlists.

.. list-table::
   :header-rows: 1

   * - Cell, figure
     - tt
     - ss_hot
     - ff_cold
     - sigma, 40 samples
   * - current_mirror ratio error at 0.6 V (%)
     - 12.42
     - 10.23
     - 14.99
     - 4.56
   * - current_mirror least rout (Mohm), leaves saturation at (V)
     - 0.187, 0.079
     - 0.203, 0.091
     - 0.167, 0.066
     -
   * - current_mirror_casc ratio error at 0.7 V (%)
     - 2.62
     - 4.49
     - 1.24
     - 2.83
   * - current_mirror_casc least rout (Mohm), leaves saturation at (V)
     - 3.03, 0.376
     - 0.80, 0.443
     - 3.61, 0.304
     -
   * - current_mirror_p ratio error at 0.6 V (%)
     - 0.10
     - -0.14
     - 0.49
     - 1.51
   * - current_mirror_p least rout (Mohm), leaves saturation at (V)
     - 0.464, 0.216
     - 0.396, 0.239
     - 0.491, 0.189
     -
   * - current_mirror_p_casc ratio error at 0.7 V (%)
     - 0.06
     - 0.05
     - 0.07
     - 1.28
   * - current_mirror_p_casc least rout (Mohm), leaves saturation at (V)
     - 2.79, 0.511
     - 1.70, 0.539
     - 8.10, 0.450
     -
   * - current_mirror_x24 ratio error of either output at 0.6 V (%)
     - 2.98
     - 1.72
     - 4.62
     - 2.11 and 1.90
   * - current_mirror_p_x24 ratio error of either output at 0.6 V (%)
     - -0.78
     - -1.02
     - -0.54
     - 0.62 and 0.55

The cascode forms of the default size leave saturation above their window's
low edge at ss_hot (0.443 and 0.539 V against 0.50 V), so their least rout
there is read on the knee. The x24 mirrors' two outputs track each other to
within 1.42 % (nmos) and 0.42 % (pmos) sigma over the samples.

``tests/test_mirror_bench.py`` compares each swept output resistance at tt
with the hand value from the operating point, 1/gds for a plain output and
ro1 + ro2 + (gm2 + gmb2) ro1 ro2 for a cascode, within 10 % for a plain
output and within -15 to +18 % for a cascode.
``tests/test_offset.py`` compares the bench's gm with the operating point's
gm of one side.

7 Rows
======

Each row's limit is derived beside it in ``signoff/primitives.toml`` from the
weight stage's specification and *sauce architecture*, section 3. The table
gives each limit, its worst value and the margin, from ``signoff run
signoff/primitives.toml`` on both bodies, which gave equal values.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
   * - pair_offset_sigma
     - at most 7.5 mV
     - 2.61 mV
     - tt, 40 samples
     - 4.89 mV
   * - tail_ratio
     - -7 to 7 %
     - -2.92 %
     - ss_hot
     - 4.08 %
   * - tail_ratio_mc
     - -7 to 7 %
     - -5.65 %
     - tt, sample 9
     - 1.35 %
   * - tail_headroom
     - at most 0.18 V
     - 0.115 V
     - ss_hot
     - 65 mV
   * - load_rout
     - at least 1.9 Mohm
     - 2.42 Mohm
     - ss_hot
     - 0.52 Mohm
   * - load_headroom
     - at most 0.35 V
     - 0.304 V
     - ss_hot
     - 46 mV

The remaining figures of sections 5 and 6 are recorded as goals without a
bound.

8 Open items
============

The pmos pair cannot serve the op-amp at VCM 0.6 V, and the default-size
mirrors are not the op-amp's. The op-amp of step 5 sets its own cascode
biases, so the CASC diodes of the mirror bench only stand for them, and signoff
notes them as kit devices in no layout. The op-amp's second-stage load mirror
at about 45 uA, the second of the two mirrors in row 6's derivation, is
sized and measured in step 5. Two arrangements of the pair that the centroid
check passes and the mirror patterns it fails stand as listed misses in
``tests/test_centroid.py``.
