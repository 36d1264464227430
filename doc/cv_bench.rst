.. ============================================================================
.. doc/cv_bench.rst                C(V) bench of the capacitor cells
.. ============================================================================

======================================
C(V) bench of the MOS capacitor cells
======================================

1 Benches
=========

The cells moscap, moscap_series and moscap_parallel are characterised by one ngspice testbench each, written in the deck format of ``signoff``. Every deck holds three instances of its cell, one for each VCM of 0.55, 0.60 and 0.75 V, and gives the incremental capacitance at signal levels of -0.15, 0 and +0.15 V. Each capacitor is biased with its gate below its well, as in the stage (*sauce architecture*, section 3).

The change of C over the signal is reported as two parts. The odd part makes the second harmonic, which cancels at the output of a fully differential stage. The even part makes the third harmonic, which does not cancel, so it is the part that limits the stage's S/THD. A curve that sags at both ends of the signal has an odd part near zero and a large even part.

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

Each bench prints the figures below, in the form ``name = number``. The post script ``python3 -m sauce.measure.cv``, which ``signoff`` runs after each run of a deck, reads the three capacitances of each VCM from the run's log and prints the two parts. A missing, garbled or non-positive capacitance fails the run.

.. list-table:: Figures
   :header-rows: 1
   :widths: 30 55 15

   * - Figure
     - Meaning
     - Unit
   * - c055_ff, c060_ff, c075_ff
     - incremental capacitance at zero signal, VCM 0.55, 0.60 and 0.75 V
     - fF
   * - c060_low_ff, c060_high_ff (and for 055, 075)
     - incremental capacitance at signal -0.15 V and +0.15 V
     - fF
   * - odd055_pct, odd060_pct, odd075_pct
     - odd part, 100 (C(+0.15 V) - C(-0.15 V)) / (2 C(0))
     - percent
   * - even055_pct, even060_pct, even075_pct
     - even part, 100 ((C(+0.15 V) + C(-0.15 V)) / 2 - C(0)) / C(0)
     - percent
   * - a055_mv, a060_mv, a075_mv (cv_series only)
     - node A at 145 ns, after its reset switch has opened and before X moves
     - mV

The AC benches move all three instances to the next signal level with ``alter`` and repeat the analysis, so the three levels of one VCM are measured on one device and its mismatch. The capacitance is the imaginary part of the source current divided by 2 pi f.

In cv_series, node A has no DC path except its reset switch. Node A is reset to VSS with X and Y at VCM, RST falls at 100 ns, and X then moves to each signal level and takes a 20 mV step there (at 250, 400 and 550 ns). The X source current is integrated by a current-controlled source into 1 fF, which the simulator integrates like the device charges, so the step charge balances across the breakpoints of the X waveform. Gate tunnelling current flows through the capacitors during the holds and is removed as the mean slope of the charge over the 10 ns holds before and after each step. The step charge depended on the time step at the default tolerance, so the transient runs with reltol 1e-5 and vntol 1e-9. When RST falls, the channel and overlap charge of the reset switch partly lands on node A, which therefore freezes about 1.35 mV below VSS at tt. Each capacitor then sees VCM plus that amount as its bias, in this bench as in the stage.

2 Running
=========

The decks hold no models and no cell netlists. ``signoff`` supplies them, and for runs outside ``signoff`` the runner ``benches/run_cv.py`` assembles the same header. It reads the corners from the primitives' limits file and selects section mos_tt, mos_ss or mos_ff of the kit's cornerMOSlv.lib, with the other kit libraries that ``signoff`` loads. Mismatch sample N uses the sections with the suffix _mismatch (mos_tt_mismatch), whose agauss terms are drawn once per device instance, and ``.option seed=N``. Nominal corners run with seed 1 and no mismatch. Each run works in its own folder, build/cv/BENCH_CORNER or build/cv/BENCH_tt_N, with the kit's .spiceinit.

.. code-block:: text

   python benches/run_cv.py [BENCH ...] [--corner NAME] [--samples N] [--predict]
   signoff sim signoff/primitives.toml BENCH --schematic [--corner tt] [--samples 40]

At tt the two gave the same capacitances and parts to the printed digits for all three benches. ``--predict`` runs the second method of section 5.

3 Results at the corners
========================

The tables of this section give the figures of the schematic netlists at the three corners, from ``python benches/run_cv.py --samples 40``. The first gives the capacitance at zero signal.

=========== ======= ======= ======= =======
Bench       Corner  c055_ff c060_ff c075_ff
=========== ======= ======= ======= =======
cv_moscap   tt       101.37  104.03  108.17
cv_moscap   ss_hot    94.78   97.95  103.07
cv_moscap   ff_cold  109.12  111.04  113.85
cv_series   tt        50.85   52.17   54.22
cv_series   ss_hot    47.58   49.14   51.68
cv_series   ff_cold   54.71   55.66   57.06
cv_parallel tt       207.25  208.06  199.17
cv_parallel ss_hot   187.94  185.66  152.04
cv_parallel ff_cold  223.16  224.55  223.84
=========== ======= ======= ======= =======

The second gives the odd and even parts in percent of C(0) at each VCM.

=========== ======= ====== ====== ====== ====== ====== ======
Bench       Corner  odd    even   odd    even   odd    even
                    0.55 V 0.55 V 0.60 V 0.60 V 0.75 V 0.75 V
=========== ======= ====== ====== ====== ====== ====== ======
cv_moscap   tt      13.27  -7.52  8.25   -4.28  2.66   -1.17
cv_moscap   ss_hot  15.64  -8.20  10.18  -4.95  3.54   -1.42
cv_moscap   ff_cold 9.59   -5.82  5.69   -3.15  1.62   -0.85
cv_series   tt      0.035  -1.94  0.019  -1.07  0.001  -0.29
cv_series   ss_hot  0.051  -2.40  0.029  -1.35  0.005  -0.36
cv_series   ff_cold 0.018  -1.31  0.008  -0.73  -0.002 -0.20
cv_parallel tt      3.71   -5.01  0.00   -4.28  -14.54 -10.08
cv_parallel ss_hot  -1.39  -9.11  -8.21  -9.90  -18.90 3.21
cv_parallel ff_cold 3.98   -3.23  1.78   -2.09  -2.96  -2.64
=========== ======= ====== ====== ====== ====== ====== ======

The series unit cancels the odd part to under 0.06 % at every corner and VCM, but its even part stays at -0.2 to -2.4 %. It is about a quarter of the single capacitor's even part, and it falls as VCM rises, from -1.94 % at 0.55 V to -0.29 % at 0.75 V at tt. At tt the parallel pair is symmetric at VCM 0.6 V, because both of its capacitors sit at 0.6 V there, so its odd part is zero. Its even part is that of one capacitor (-4.28 %), so the parallel form does nothing for the third harmonic. At ss_hot its C2 sits at 1.08 - 0.6 = 0.48 V, below the knee of the C(V) curve, and at VCM 0.75 V at 0.33 V, which gives it odd parts of -8 to -19 %.

Node A of the series unit froze at -1.38, -1.35 and -1.28 mV at tt (VCM 0.55, 0.60 and 0.75 V), -1.45 to -1.35 mV at ss_hot and -1.35 to -1.25 mV at ff_cold.

4 Mismatch
==========

The table gives 40 mismatch samples at tt (seeds 1 to 40), from the same command.

=========== ============ ======= ======= ======= =======
Bench       Figure       Mean    Sigma   Min     Max
=========== ============ ======= ======= ======= =======
cv_moscap   c060_ff      103.98  0.164   103.61  104.31
cv_moscap   odd055_pct   13.266  0.085   13.081  13.438
cv_moscap   even055_pct  -7.511  0.056   -7.625  -7.388
cv_moscap   odd060_pct   8.271   0.054   8.159   8.401
cv_moscap   even060_pct  -4.286  0.033   -4.367  -4.218
cv_moscap   odd075_pct   2.655   0.014   2.623   2.691
cv_moscap   even075_pct  -1.170  0.006   -1.186  -1.155
cv_series   c060_ff      52.16   0.067   52.02   52.27
cv_series   odd055_pct   0.026   0.030   -0.035  0.092
cv_series   even055_pct  -1.942  0.012   -1.975  -1.916
cv_series   odd060_pct   0.018   0.017   -0.015  0.051
cv_series   even060_pct  -1.070  0.006   -1.085  -1.055
cv_series   odd075_pct   0.002   0.005   -0.009  0.012
cv_series   even075_pct  -0.288  0.001   -0.291  -0.286
cv_series   a060_mv      -1.351  0.026   -1.427  -1.309
cv_parallel c060_ff      208.06  0.198   207.63  208.43
cv_parallel odd055_pct   3.706   0.045   3.611   3.798
cv_parallel even055_pct  -5.008  0.029   -5.068  -4.946
cv_parallel odd060_pct   -0.001  0.047   -0.117  0.095
cv_parallel even060_pct  -4.275  0.019   -4.311  -4.219
cv_parallel odd075_pct   -14.550 0.079   -14.749 -14.437
cv_parallel even075_pct  -10.081 0.029   -10.154 -10.038
=========== ============ ======= ======= ======= =======

Mismatch moves the capacitance by 0.1 to 0.2 % (one sigma). In the series unit it unbalances the two capacitors, so the odd part spreads about as far as its mean, while the even part moves by under 1 % of its value.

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
   * - cv_series even060_pct
     - -1.069 %
     - charge-conservation prediction from the swept moscap, node A at a060_mv (tests/test_compensation.py): -1.070 %
     - 2 %
   * - cv_parallel even060_pct
     - -4.275 %
     - C(VCM + v) + C(vdd - VCM - v) of the swept moscap (tests/test_compensation.py): -4.275 %
     - 2 %

The series value lies 0.3 % above half the moscap because node A also carries the reset switch's drain junction and gate overlap. The moscap reaches 0.66 of W L Cox at 0.6 V. Inversion-layer charge below the interface and depletion of the p+ gate lie in series with the oxide, and 0.6 V is just above the knee of the C(V) curve. The kit's 10 um by 10 um device gives 0.70 of Cox at 1.2 V (*sauce architecture*, section 3).

The even part of the series unit is compared with a prediction from the moscap's own C(V), by ``python benches/run_cv.py --predict`` and, at tt and VCM 0.6 V, by ``pytest -m slow tests/test_compensation.py`` (accepted within 2 %). A generated deck sweeps one moscap from 0 to 1.2 V in 5 mV steps with one AC point, and ``sauce.design.compensation`` integrates C into Q(V). Node A's voltage is solved from the charge it held when its switch opened, with Y at VCM and X at VCM + v, and the capacitance into X is C1 C2 / (C1 + C2) at the solved biases. The same C(V) gives the parallel pair as C(VCM + v) + C(vdd - VCM - v).

With node A taken at exactly VSS, the prediction at tt and VCM 0.6 V was -1.087 % against the bench's -1.069 %, and at every corner and VCM it was more negative than the bench by 0.8 to 2.1 % of the value. The cause is the reset switch's charge, which freezes node A at a060_mv = -1.35 mV, not at VSS (section 1), so each capacitor sees 1.35 mV more bias than VCM. Moving node A to that level takes the prediction from -1.087 % to -1.070 %, which accounts for the difference. The prediction therefore takes node A's frozen level from the bench's aNNN_mv. The bench is right as it stands, because the stage's node-A switches do the same. The table gives both predictions, from ``python benches/run_cv.py --predict``.

=========== ====== ========= ===================== ==================
Corner      VCM    Bench     Predicted, node A at  Predicted, node A
                             its frozen level      at VSS
=========== ====== ========= ===================== ==================
tt          0.55 V -1.9392 % -1.9405 %             -1.9785 %
tt          0.60 V -1.0693 % -1.0696 %             -1.0871 %
tt          0.75 V -0.2882 % -0.2885 %             -0.2912 %
ss_hot      0.55 V -2.3997 % -2.4045 %             -2.4512 %
ss_hot      0.60 V -1.3464 % -1.3484 %             -1.3711 %
ss_hot      0.75 V -0.3639 % -0.3647 %             -0.3685 %
ff_cold     0.55 V -1.3111 % -1.3099 %             -1.3354 %
ff_cold     0.60 V -0.7258 % -0.7253 %             -0.7364 %
ff_cold     0.75 V -0.2030 % -0.2028 %             -0.2046 %
=========== ====== ========= ===================== ==================

The predicted parallel pair agrees with cv_parallel within 0.0001 percentage points in both parts at every corner and VCM, and at tt and VCM 0.6 V its even part equals the single capacitor's (-4.275 %). The comparison sets node A's own capacitance to VSS (the reset switch's drain junction and gate overlap) to zero, although that capacitance makes the series unit's odd part. Setting it to 0.3 fF with the same tt sweep, in a run outside the tests, gave an odd part of 0.015 % at VCM 0.6 V against the bench's 0.019 %, and moved the even part by 0.0018 percentage points.

6 Run cost
==========

The table gives the CPU seconds of ngspice per run, measured by ``benches/run_cv.py --samples 40`` over the 43 runs of each bench (3 corners and 40 samples).

=========== ====== =====
Bench       Mean   Max
=========== ====== =====
cv_moscap    0.26   0.30
cv_series    0.34   0.47
cv_parallel  0.24   0.31
=========== ====== =====

The 129 runs of the three benches take about 36 CPU seconds. The fine sweep of the prediction, 241 moscaps at one AC point, took 0.74 CPU seconds at tt.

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

The extracted cells read about 1 fF higher than the schematics, which is the wiring capacitance of the driven plate.

The table gives the odd and even parts of the extracted cells at the three corners, from the stretch rows of the same run. The run with ``-D body=gdstk`` gave the same figures.

=============== ======= ====== ====== ====== ====== ====== ======
Cell            Corner  odd    even   odd    even   odd    even
                        0.55 V 0.55 V 0.60 V 0.60 V 0.75 V 0.75 V
=============== ======= ====== ====== ====== ====== ====== ======
moscap          tt      12.97  -7.35  8.07   -4.18  2.59   -1.14
moscap          ss_hot  15.26  -8.00  9.93   -4.84  3.46   -1.39
moscap          ff_cold 9.39   -5.70  5.56   -3.09  1.58   -0.84
moscap_series   tt      0.109  -1.87  0.065  -1.03  0.017  -0.28
moscap_series   ss_hot  0.149  -2.30  0.091  -1.30  0.027  -0.35
moscap_series   ff_cold 0.066  -1.27  0.038  -0.70  0.007  -0.20
moscap_parallel tt      3.65   -4.92  0.00   -4.20  -14.27 -9.89
moscap_parallel ss_hot  -1.36  -8.92  -8.04  -9.70  -18.42 3.13
moscap_parallel ff_cold 3.92   -3.17  1.75   -2.06  -2.91  -2.60
=============== ======= ====== ====== ====== ====== ====== ======

The wiring adds linear capacitance, so every even part shrinks by 2 to 4 % of its value. The series unit's odd part rises from 0.019 % to 0.065 % at tt, because node A's wiring capacitance to VSS (0.9 fF in the extracted netlist) makes the two capacitors swing unequally, and its coupling to X and Y differs by 0.09 fF. Node A freezes at -1.07 mV at tt (-1.13 mV at ss_hot, -1.00 mV at ff_cold), less far below VSS than in the schematic because the same charge meets more capacitance.

Over the 40 mismatch samples at tt, the sigma of the parts at VCM 0.6 V is 0.053 % (odd) and 0.033 % (even) for moscap, 0.017 % and 0.006 % for moscap_series, and 0.038 % and 0.019 % for moscap_parallel, from the stretch rows ``*_odd060_sigma`` and ``*_even060_sigma``.
