.. ============================================================================
.. doc/cv_bench.rst                C(V) bench of the capacitor cells
.. ============================================================================

======================================
C(V) bench of the MOS capacitor cells
======================================

1 Benches
=========

The cells moscap, moscap_series and moscap_parallel are characterised by one ngspice testbench each, written in the deck format of ``signoff``. Every deck holds three instances of its cell, one for each VCM of 0.55, 0.60 and 0.75 V, and gives the incremental capacitance at zero signal and its change over a signal of -0.15 to +0.15 V. Each capacitor is biased with its gate below its well, as in the stage (*sauce architecture*, section 3).

The benches drive the cells as follows.

.. list-table:: C(V) benches
   :header-rows: 1
   :widths: 14 16 36 34

   * - Bench
     - Cell
     - Drive
     - Measurement
   * - cv_moscap
     - moscap
     - TOP at 0 V, BOT at VCM + signal
     - AC admittance at 1 MHz, at three operating points
   * - cv_series
     - moscap_series
     - RST at vdd until 100 ns, then 0 V. Y at VCM, X at VCM + signal
     - transient, charge into X over 20 mV steps while node A floats
   * - cv_parallel
     - moscap_parallel
     - BN at 0 V, BP at vdd, SIG at VCM + signal
     - AC admittance at 1 MHz, at three operating points

Each bench prints the figures below, in the form ``name = number``.

.. list-table:: Figures
   :header-rows: 1
   :widths: 30 55 15

   * - Figure
     - Meaning
     - Unit
   * - c055_ff, c060_ff, c075_ff
     - incremental capacitance at zero signal, VCM 0.55, 0.60 and 0.75 V
     - fF
   * - dc055_pct, dc060_pct, dc075_pct
     - 100 (C(+0.15 V) - C(-0.15 V)) / C(0 V) at the same VCM
     - percent

The AC benches move all three instances to the next signal level with ``alter`` and repeat the analysis, so the three levels of one VCM are measured on one device and its mismatch. The capacitance is the imaginary part of the source current divided by 2 pi f.

In cv_series, node A has no DC path except its reset switch. Node A is reset to VSS with X and Y at VCM, RST falls at 100 ns, and X then moves to each signal level and takes a 20 mV step there (at 250, 400 and 550 ns). The X source current is integrated by a current-controlled source into 1 fF, which the simulator integrates like the device charges, so the step charge balances across the breakpoints of the X waveform. Gate tunnelling current flows through the capacitors during the holds and is removed as the mean slope of the charge over the 10 ns holds before and after each step. The step charge depended on the time step at the default tolerance, so the transient runs with reltol 1e-5 and vntol 1e-9.

2 Running
=========

The decks hold no models and no cell netlists. ``signoff`` supplies them, and for runs outside ``signoff`` the runner ``benches/run_cv.py`` assembles the same header. It reads the corners from the primitives' limits file and selects section mos_tt, mos_ss or mos_ff of the kit's cornerMOSlv.lib, with the other kit libraries that ``signoff`` loads. Mismatch sample N uses the sections with the suffix _mismatch (mos_tt_mismatch), whose agauss terms are drawn once per device instance, and ``.option seed=N``. Nominal corners run with seed 1 and no mismatch. Each run works in its own folder, build/cv/BENCH_CORNER or build/cv/BENCH_tt_N, with the kit's .spiceinit.

.. code-block:: text

   python benches/run_cv.py [BENCH ...] [--corner NAME] [--samples N]
   signoff sim signoff/primitives.toml BENCH --schematic [--corner tt] [--samples 40]

Both give the same figures to the printed digits at every corner and at mismatch samples 1 to 3.

3 Results at the corners
========================

The table gives the figures of the schematic netlists at the three corners, from ``python benches/run_cv.py --samples 40``.

=========== ======= ======= ======= ======= ========= ========= =========
Bench       Corner  c055_ff c060_ff c075_ff dc055_pct dc060_pct dc075_pct
=========== ======= ======= ======= ======= ========= ========= =========
cv_moscap   tt       101.37  104.03  108.17     26.55     16.51      5.31
cv_moscap   ss_hot    94.78   97.95  103.07     31.28     20.36      7.09
cv_moscap   ff_cold  109.12  111.04  113.85     19.18     11.37      3.23
cv_series   tt        50.85   52.17   54.22     0.069     0.037     0.003
cv_series   ss_hot    47.58   49.14   51.68     0.102     0.059     0.011
cv_series   ff_cold   54.71   55.66   57.06     0.036     0.017    -0.003
cv_parallel tt       207.25  208.06  199.17      7.43     0.000    -29.09
cv_parallel ss_hot   187.94  185.66  152.04     -2.77    -16.41    -37.79
cv_parallel ff_cold  223.16  224.55  223.84      7.97      3.55     -5.92
=========== ======= ======= ======= ======= ========= ========= =========

At tt the parallel pair is symmetric at VCM 0.6 V, because both of its capacitors sit at 0.6 V there, so dc060_pct is zero. At ss_hot its C2 sits at 1.08 - 0.6 = 0.48 V, below the knee of the C(V) curve, and at VCM 0.75 V at 0.33 V. The series unit changes by less than 0.11 % over the signal at every corner, against 3 to 31 % for the single capacitor.

4 Mismatch
==========

The table gives 40 mismatch samples at tt (seeds 1 to 40), from the same command.

=========== ========= ======= ======= =======
Bench       Figure    Mean    Sigma   Min
=========== ========= ======= ======= =======
cv_moscap   c055_ff    101.33   0.154  101.09
cv_moscap   c060_ff    103.98   0.164  103.61
cv_moscap   c075_ff    108.17   0.122  107.91
cv_moscap   dc055_pct   26.53   0.170   26.16
cv_moscap   dc060_pct   16.54   0.107   16.32
cv_moscap   dc075_pct    5.31   0.028    5.24
cv_series   c055_ff     50.83   0.062   50.68
cv_series   c060_ff     52.16   0.067   52.02
cv_series   c075_ff     54.22   0.053   54.13
cv_series   dc055_pct   0.052   0.060  -0.071
cv_series   dc060_pct   0.036   0.033  -0.029
cv_series   dc075_pct   0.005   0.009  -0.018
cv_parallel c055_ff    207.17   0.252  206.57
cv_parallel c060_ff    208.06   0.198  207.63
cv_parallel c075_ff    199.15   0.319  198.60
cv_parallel dc055_pct    7.41   0.091    7.22
cv_parallel dc060_pct  -0.002   0.094  -0.234
cv_parallel dc075_pct  -29.10   0.157  -29.50
=========== ========= ======= ======= =======

Mismatch moves the capacitance by 0.1 to 0.2 % (one sigma). In the series unit it unbalances the two capacitors, so dc060_pct spreads about as far as its mean.

5 Comparison with other methods
===============================

Each bench was compared at VCM 0.6 V and tt with a second method, by ``pytest -m slow tests/test_cv_bench.py tests/test_cv_hand.py``. The hand values take the drawn gate area, GatPoly over Activ of the built moscap (9 um2), times eps_ox / toxo or times the density of the operating-point table, with toxo = 1.9704 nm from the model card sg13g2_lv_pmos_psp in the kit's sg13g2_moslv_parm.lib (factor sg13g2_lv_pmos_toxo = 1 in section mos_tt of cornerMOSlv.lib) and eps_ox = 3.9 x 8.854e-12 F/m, which gives 17.52 fF/um2.

.. list-table:: Second methods
   :header-rows: 1
   :widths: 34 14 38 14

   * - Figure
     - Bench
     - Second method
     - Accepted
   * - cv_moscap c060_ff
     - 104.03 fF
     - charge over a 20 mV step at 0.6 V (tests/cases/cv_moscap_charge.sp): 104.03 fF
     - 0.5 %
   * - cv_series c060_ff
     - 52.17 fF
     - AC at 100 MHz, node A held at VSS through 10 Mohm (tests/cases/cv_series_ac.sp): 52.13 fF
     - 1 %
   * - cv_series c060_ff
     - 52.17 fF
     - half of cv_moscap c060_ff: 52.02 fF
     - 1 %
   * - cv_parallel c060_ff
     - 208.06 fF
     - twice cv_moscap c060_ff: 208.06 fF
     - 0.5 %
   * - cv_moscap c060_ff
     - 104.03 fF
     - W L Cox: 157.7 fF, ratio 0.660
     - ratio 0.5 to 1.05
   * - cv_moscap c060_ff
     - 104.03 fF
     - drawn gate area times 11.52 fF/um2 of the operating-point table: 103.7 fF
     - ratio 0.9 to 1.1

The series value lies 0.3 % above half the moscap because node A also carries the reset switch's drain junction and gate overlap. The moscap reaches 0.66 of W L Cox at 0.6 V. Inversion-layer charge below the interface and depletion of the p+ gate lie in series with the oxide, and 0.6 V is just above the knee of the C(V) curve. The kit's 10 um by 10 um device gives 0.70 of Cox at 1.2 V (*sauce architecture*, section 3).

6 Run cost
==========

The table gives the CPU seconds of ngspice per run, measured by ``benches/run_cv.py`` over the 43 runs of each bench (3 corners and 40 samples).

=========== ====== =====
Bench       Mean   Max
=========== ====== =====
cv_moscap    0.17   0.26
cv_series    0.25   0.40
cv_parallel  0.17   0.22
=========== ====== =====

The 129 runs of the three benches take about 25 CPU seconds.

7 Minimum capacitance
=====================

The rows of the specification bound c060_ff of each bench from below. The minimum is derived from the measured C(V) of *sauce architecture*, section 3, for an sg13_lv_pmos of 10 um by 10 um with its gate below its well at tt: 438 fF at 0.3 V, 1152 fF at 0.6 V and 1216 fF at 0.9 V, or 4.38, 11.52 and 12.16 fF/um2.

A device of 3 um by 3 um then gives 9 x 11.52 = 103.7 fF at 0.6 V. Between 0.3 and 0.6 V the curve rises by 2.38 fF/um2 per 100 mV, which is 21.4 fF per 100 mV for 9 um2, and this steepest part lies just below the operating point. A shift of the knee by 50 mV (process and temperature) is allowed at this slope, which takes 10.7 fF or 10.3 %. The ss_hot corner measures 5.8 % below tt, which is 28 mV at this slope, so the allowance is about twice the measured corner. Mismatch is allowed 4 sigma of the measured spread. The results are rounded down to 5 fF.

.. list-table:: Minimum of c060_ff
   :header-rows: 1
   :widths: 14 44 14 14 14

   * - Cell
     - Derivation
     - Minimum
     - Lowest measured
     - Factor-2 loss
   * - moscap
     - 103.7 - 10.7 (corner) - 4 x 0.164 (mismatch) = 92.3 fF
     - 90 fF
     - 97.95 fF (ss_hot)
     - 52 fF (half the area)
   * - moscap_series
     - two equal capacitors in series give half of one, 51.8 fF. 51.8 x (1 - 0.103) - 4 x 0.067 = 46.2 fF
     - 45 fF
     - 49.14 fF (ss_hot)
     - under 1 fF (one device open)
   * - moscap_parallel
     - C1 at VCM plus C2 at vdd - VCM, lowest at ss_hot where C2 sits at 0.48 V. The table read linearly there gives 8.66 fF/um2 or 78.0 fF. (103.7 - 10.7) + (78.0 - 10.7) - 4 x 0.198 = 159.5 fF
     - 155 fF
     - 185.66 fF (ss_hot)
     - 111.04 fF at most (one device, ff_cold)

Every corner and every sample meets these minimums with at least 8.8 % of margin, and the mismatch samples with at least 15 %. A pair that lost one of its devices reads at most 111 fF against 155 fF for the parallel form, and the series unit falls open. Magic's extraction holds no well-to-substrate junction. The project extraction of a later step adds about 10 to 13 fF at 0.6 V for the well of the driven plate, which raises every figure and leaves these cases below their minimums.

8 After extraction
==================

``signoff run signoff/primitives.toml`` runs the three benches on Magic's extracted netlists of the cells at the three corners and at 40 mismatch samples at tt. The table gives its lowest value of each row.

.. list-table:: Rows on the extracted cells
   :header-rows: 1
   :widths: 30 20 20 30

   * - Row
     - Minimum
     - Lowest value
     - Where
   * - moscap_c060
     - 90 fF
     - 99.23 fF
     - ss_hot
   * - moscap_c060_mc
     - 90 fF
     - 104.96 fF
     - tt, sample 27
   * - series_c060
     - 45 fF
     - 50.48 fF
     - ss_hot
   * - series_c060_mc
     - 45 fF
     - 53.32 fF
     - tt, sample 8
   * - parallel_c060
     - 155 fF
     - 187.63 fF
     - ss_hot
   * - parallel_c060_mc
     - 155 fF
     - 209.22 fF
     - tt, sample 39

The extracted cells read about 1 fF higher than the schematics, which is the wiring capacitance of the driven plate. The series unit's dc060_pct rises from 0.037 % to 0.13 % at tt (stretch row series_dc060), because node A's wiring capacitance to VSS (0.9 fF in the extracted netlist) makes the two capacitors swing unequally, and its coupling to X and Y differs by 0.09 fF.
