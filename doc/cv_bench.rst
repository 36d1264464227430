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
     - TOP held at 0 V, BOT at VCM + signal
     - AC current into TOP at 1 MHz, at three operating points
   * - cv_series
     - moscap_series
     - RST at vdd until 100 ns, then 0 V. Y held at VCM, X at VCM + signal
     - transient, charge into Y over 20 mV steps of X while node A floats
   * - cv_parallel
     - moscap_parallel
     - BN held at 0 V, BP held at vdd, SIG at VCM + signal
     - AC current into BN and BP together at 1 MHz, at three operating points

Every bench meters the held plates, not the driven one. The driven plate of each cell is an n-well (BOT, X and SIG), and the project extraction gives every well a junction to VSS (*sauce project extraction*, section 3). Its source supplies that junction's current, which therefore stays out of the figure. Each figure is thus the plate-to-plate capacitance that a switched-capacitor stage transfers. On the schematic netlists no plate has a capacitance to VSS, so the meter's place does not change cv_moscap and cv_parallel. In cv_series, node A's own capacitance to VSS (the reset switch's drain junction and gate overlap, about 0.5 fF by section 5) keeps its share of X's charge from Y, so the unit reads 51.91 fF at tt and VCM 0.6 V against 52.17 fF metered at X.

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

The AC benches move all three instances to the next signal level with ``alter`` and repeat the analysis, so the three levels of one VCM are measured on one device and its mismatch. The capacitance is the imaginary part of the meter current divided by 2 pi f.

In cv_series, node A has no DC path except its reset switch. Node A is reset to VSS with X and Y at VCM, RST falls at 100 ns, and X then moves to each signal level and takes a 20 mV step there (at 250, 400 and 550 ns). The current of Y's source is integrated by a current-controlled source into 1 fF, which the simulator integrates like the device charges, so the step charge balances across the breakpoints of the X waveform. Gate tunnelling current flows through the capacitors during the holds and is removed as the mean slope of the charge over the 10 ns holds before and after each step. The step charge depended on the time step at the default tolerance, so the transient runs with reltol 1e-5 and vntol 1e-9. When RST falls, the channel and overlap charge of the reset switch partly lands on node A, which therefore freezes about 1.35 mV below VSS at tt. Each capacitor then sees VCM plus that amount as its bias, in this bench as in the stage.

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
cv_series   tt        50.59   51.91   53.96
cv_series   ss_hot    47.31   48.87   51.41
cv_series   ff_cold   54.46   55.41   56.81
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
cv_series   tt      0.017  -1.95  0.011  -1.07  0.005  -0.29
cv_series   ss_hot  0.027  -2.41  0.018  -1.35  0.009  -0.37
cv_series   ff_cold 0.009  -1.32  0.006  -0.73  0.003  -0.20
cv_parallel tt      3.71   -5.01  0.00   -4.28  -14.54 -10.08
cv_parallel ss_hot  -1.39  -9.11  -8.21  -9.90  -18.90 3.21
cv_parallel ff_cold 3.98   -3.23  1.78   -2.09  -2.96  -2.64
=========== ======= ====== ====== ====== ====== ====== ======

The series unit cancels the odd part to under 0.03 % at every corner and VCM, but its even part stays at -0.2 to -2.4 %. It is about a quarter of the single capacitor's even part, and it falls as VCM rises, from -1.95 % at 0.55 V to -0.29 % at 0.75 V at tt. At tt the parallel pair is symmetric at VCM 0.6 V, because both of its capacitors sit at 0.6 V there, so its odd part is zero. Its even part is that of one capacitor (-4.28 %), so the parallel form does nothing for the third harmonic. At ss_hot its C2 sits at 1.08 - 0.6 = 0.48 V, below the knee of the C(V) curve, and at VCM 0.75 V at 0.33 V, which gives it odd parts of -8 to -19 %.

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
cv_series   c060_ff      51.90   0.067   51.75   52.01
cv_series   odd055_pct   0.009   0.030   -0.053  0.076
cv_series   even055_pct  -1.951  0.012   -1.985  -1.925
cv_series   odd060_pct   0.010   0.017   -0.022  0.043
cv_series   even060_pct  -1.075  0.007   -1.090  -1.060
cv_series   odd075_pct   0.006   0.005   -0.006  0.016
cv_series   even075_pct  -0.290  0.001   -0.293  -0.288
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
     - charge into TOP over a 20 mV step at 0.6 V (tests/cases/cv_moscap_charge.sp): 104.03 fF
     - 0.5 %
   * - cv_series c060_ff
     - 51.91 fF
     - AC current into Y at 100 MHz, node A held at VSS through 10 Mohm (tests/cases/cv_series_ac.sp): 51.87 fF
     - 1 %
   * - cv_series c060_ff
     - 51.91 fF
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
     - -1.075 %
     - charge-conservation prediction from the swept moscap, node A at a060_mv (tests/test_compensation.py): -1.070 %
     - 2 %
   * - cv_parallel even060_pct
     - -4.275 %
     - C(VCM + v) + C(vdd - VCM - v) of the swept moscap (tests/test_compensation.py): -4.275 %
     - 2 %

The series value lies 0.2 % below half the moscap, because node A's own capacitance to VSS (the reset switch's drain junction and gate overlap) keeps part of X's charge from Y. The moscap reaches 0.66 of W L Cox at 0.6 V. Inversion-layer charge below the interface and depletion of the p+ gate lie in series with the oxide, and 0.6 V is just above the knee of the C(V) curve. The kit's 10 um by 10 um device gives 0.70 of Cox at 1.2 V (*sauce architecture*, section 3).

The even part of the series unit is compared with a prediction from the moscap's own C(V), by ``python benches/run_cv.py --predict`` and, at tt and VCM 0.6 V, by ``pytest -m slow tests/test_compensation.py`` (accepted within 2 %). A generated deck sweeps one moscap from 0 to 1.2 V in 5 mV steps with one AC point, and ``sauce.design.compensation`` integrates C into Q(V). Node A's voltage is solved from the charge it held when its switch opened, with Y at VCM and X at VCM + v, and the charge into Y gives C1 C2 / (C1 + C2 + CA) at the solved biases, where CA is node A's capacitance to VSS. The comparison takes CA as zero. The same C(V) gives the parallel pair as C(VCM + v) + C(vdd - VCM - v).

With node A taken at exactly VSS, the prediction at tt and VCM 0.6 V was -1.087 % against the bench's -1.075 %, and at every corner and VCM it was more negative than the bench by 0.2 to 1.6 % of the value. The cause is the reset switch's charge, which freezes node A at a060_mv = -1.35 mV, not at VSS (section 1), so each capacitor sees 1.35 mV more bias than VCM. Moving node A to that level takes the prediction from -1.087 % to -1.070 %, which leaves 0.4 to 0.6 % of the value at every corner and VCM, now on the other side. The prediction therefore takes node A's frozen level from the bench's aNNN_mv. The bench is right as it stands, because the stage's node-A switches do the same. The table gives both predictions, from ``python benches/run_cv.py --predict``.

=========== ====== ========= ===================== ==================
Corner      VCM    Bench     Predicted, node A at  Predicted, node A
                             its frozen level      at VSS
=========== ====== ========= ===================== ==================
tt          0.55 V -1.9489 % -1.9405 %             -1.9785 %
tt          0.60 V -1.0748 % -1.0696 %             -1.0871 %
tt          0.75 V -0.2900 % -0.2885 %             -0.2912 %
ss_hot      0.55 V -2.4131 % -2.4045 %             -2.4512 %
ss_hot      0.60 V -1.3541 % -1.3484 %             -1.3711 %
ss_hot      0.75 V -0.3665 % -0.3647 %             -0.3685 %
ff_cold     0.55 V -1.3171 % -1.3099 %             -1.3354 %
ff_cold     0.60 V -0.7291 % -0.7253 %             -0.7364 %
ff_cold     0.75 V -0.2041 % -0.2028 %             -0.2046 %
=========== ====== ========= ===================== ==================

The predicted parallel pair agrees with cv_parallel within 0.0001 percentage points in both parts at every corner and VCM, and at tt and VCM 0.6 V its even part equals the single capacitor's (-4.275 %). The comparison sets CA to zero, although CA makes the series unit's odd part and lowers its capacitance. Setting it to 0.5 fF with the same tt sweep, in a run outside the tests, gave 51.92 fF at VCM 0.6 V against the bench's 51.91 fF and an odd part of 0.009 % against the bench's 0.011 %, and it moved the even part from -1.0696 % to -1.0718 %, which closes 40 % of the remaining difference.

6 Run cost
==========

The table gives the CPU seconds of ngspice per run, measured by ``benches/run_cv.py --samples 40`` over the 43 runs of each bench (3 corners and 40 samples).

=========== ====== =====
Bench       Mean   Max
=========== ====== =====
cv_moscap    0.22   0.28
cv_series    0.28   0.40
cv_parallel  0.18   0.23
=========== ====== =====

The 129 runs of the three benches take about 29 CPU seconds. The fine sweep of the prediction, 241 moscaps at one AC point, took 0.74 CPU seconds at tt.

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
     - 48.87 fF (ss_hot)
     - under 1 fF (one device open)
   * - moscap_parallel
     - C1 at VCM plus C2 at vdd - VCM, lowest at ss_hot where C2 sits at 0.48 V. The table read linearly there gives 8.66 fF/um2 or 78.0 fF. (103.7 - 10.7) + (78.0 - 10.7) - 4 x 0.198 = 159.5 fF
     - 155 fF
     - 185.66 fF (ss_hot)
     - 111.04 fF at most (one device, ff_cold)

Every corner and every sample meets these minimums with at least 8.6 % of margin, and the mismatch samples with at least 15 %. A pair that lost one of its devices reads at most 111 fF against 155 fF for the parallel form, and the series unit falls open. The project extraction adds 14.1 fF at 0.6 V for each well (*sauce project extraction*, section 4), but every bench meters a held plate, so no junction enters these figures and the factor-2 cases stay below their minimums.

8 After extraction
==================

``signoff run signoff/primitives.toml`` runs the three benches on the project extraction of the cells (*sauce project extraction*), which is Magic's netlist with one junction per drawn well, at the three corners and at 40 mismatch samples at tt. The table gives its lowest value of each row.

.. list-table:: Rows on the extracted cells
   :header-rows: 1
   :widths: 30 20 20 30

   * - Row
     - Minimum
     - Lowest value
     - Where
   * - moscap_c060
     - 90 fF
     - 98.17 fF
     - ss_hot
   * - moscap_c060_mc
     - 90 fF
     - 103.89 fF
     - tt, sample 27
   * - series_c060
     - 45 fF
     - 48.92 fF
     - ss_hot
   * - series_c060_mc
     - 45 fF
     - 51.76 fF
     - tt, sample 8
   * - parallel_c060
     - 155 fF
     - 186.40 fF
     - ss_hot
   * - parallel_c060_mc
     - 155 fF
     - 207.99 fF
     - tt, sample 39

At tt and VCM 0.6 V the extracted cells read 104.15, 51.90 and 208.48 fF, within 0.42 fF of the schematics. Magic writes its devices with pre_layout=0, which takes the kit card's own allowance for overlap and fringe out, and Magic's plate-to-plate wiring (2.02 fF in moscap) stands in its place.

The table compares c060_ff at tt in three runs of ``signoff run signoff/primitives.toml`` (transistor bodies from the kit's PCells): Magic's netlist with the meters on the driven plate, the project extraction with the same meters, and the project extraction with the meters on the held plates. The last is the one signed off.

.. list-table:: c060_ff at tt before and after the project extraction
   :header-rows: 1
   :widths: 16 18 18 18 30

   * - Cell
     - Magic, driven plate
     - Project, driven plate
     - Project, held plates
     - Change from the first, measured and by hand
   * - moscap
     - 105.21 fF
     - 119.31 fF
     - 104.15 fF
     - -1.06 fF. By hand -1.061 fF, BOT's wiring to VSS
   * - moscap_series
     - 53.46 fF
     - 67.56 fF
     - 51.90 fF
     - -1.56 fF. By hand -1.58 fF, X's wiring to VSS and RST (0.87 fF) and node A's share of X's charge, C1 CA / (C1 + C2 + CA) = 0.71 fF with CA = 1.42 fF
   * - moscap_parallel
     - 209.71 fF
     - 223.82 fF
     - 208.48 fF
     - -1.23 fF. By hand -1.230 fF, SIG's wiring to VSS

The junction of the driven plate added exactly its 14.10 fF to every figure metered on that plate, at every corner. Metered on the held plates, the figures lose the driven plate's wiring to VSS as well. The series unit also loses node A's share, where CA is node A's wiring to VSS and RST in Magic's netlist (0.92 fF) plus the 0.5 fF of the reset switch found in section 5, and C1 and C2 are each about the extracted moscap's 104.15 fF. Every row that passed before passes with the same margin less these amounts, and the run with ``-D body=gdstk`` gave the same figures.

The table gives the odd and even parts of the extracted cells at the three corners, from the stretch rows of the same run.

=============== ======= ====== ====== ====== ====== ====== ======
Cell            Corner  odd    even   odd    even   odd    even
                        0.55 V 0.55 V 0.60 V 0.60 V 0.75 V 0.75 V
=============== ======= ====== ====== ====== ====== ====== ======
moscap          tt      13.11  -7.43  8.15   -4.23  2.62   -1.16
moscap          ss_hot  15.43  -8.09  10.04  -4.89  3.49   -1.41
moscap          ff_cold 9.48   -5.76  5.62   -3.12  1.59   -0.84
moscap_series   tt      0.051  -1.93  0.031  -1.06  0.011  -0.29
moscap_series   ss_hot  0.071  -2.38  0.045  -1.34  0.018  -0.36
moscap_series   ff_cold 0.031  -1.31  0.018  -0.72  0.006  -0.20
moscap_parallel tt      3.67   -4.95  0.00   -4.22  -14.36 -9.95
moscap_parallel ss_hot  -1.37  -8.98  -8.09  -9.76  -18.57 3.16
moscap_parallel ff_cold 3.94   -3.19  1.76   -2.07  -2.93  -2.61
=============== ======= ====== ====== ====== ====== ====== ======

The extracted parts lie within 1.7 % of their schematic values and are smaller, because Magic's plate-to-plate wiring is linear and stands in for part of the device's own capacitance. The exception is the series unit's small odd part, which rises from 0.011 % to 0.031 % at tt, because node A's wiring capacitance to VSS (0.90 fF in the extracted netlist) makes the two capacitors swing unequally. Metered on the driven plates, the even parts had shrunk by 2 to 4 % of their value with Magic's netlist and by 8 to 24 % with the junction added (-3.69 % against -4.28 % for moscap at tt), because a linear capacitance to VSS entered the figure. Node A freezes at -1.07 mV at tt (-1.13 mV at ss_hot, -1.00 mV at ff_cold), less far below VSS than in the schematic because the same charge meets more capacitance.

Over the 40 mismatch samples at tt, the sigma of the parts at VCM 0.6 V is 0.054 % (odd) and 0.033 % (even) for moscap, 0.017 % and 0.006 % for moscap_series, and 0.038 % and 0.019 % for moscap_parallel, from the stretch rows ``*_odd060_sigma`` and ``*_even060_sigma``.

9 Charge linearity
==================

The C(V) benches give the slope of the charge at three points. The charge-linearity bench (``benches/charge_linearity.sp``) gives the charge itself, which is what a switched-capacitor stage transfers. It holds three moscap_series units with Y at VCM 0.55, 0.60 and 0.75 V, resets node A through RST, and then steps X from VCM to -0.15, -0.075, +0.075 and +0.15 V about it, 50 ns a level. The charge pushed into Y is metered as in cv_series, and the slope of gate tunnelling in the hold at VCM is removed from every reading.

The post script ``python3 -m sauce.measure.charge`` fits Q(v) = a1 v + a2 v^2 + a3 v^3 + a4 v^4 exactly through the four levels and Q(0) = 0, and prints the small-signal capacitance a1 (``qNNN_ff``) and the second and third harmonics of the charge for a sine of 0.15 V amplitude on X (``hd2NNN_db`` and ``hd3NNN_db``, in dBc). A fully differential stage cancels the second harmonic, so the third is the unit's figure. The rows ``series_hd3_055``, ``series_hd3_060``, ``series_hd3_075``, ``series_hd3_060_sigma`` and ``series_hd2_060`` record them as goals with no limit, because the stage's S/THD is judged by row 1 of the weight stage at full-scale code, where input and feedback units cancel.

The table gives the third harmonic of the series unit from ``signoff sim signoff/primitives.toml charge_linearity --corner C`` on the project extraction (pcell bodies), with ``--schematic`` for the schematic.

=============== ======= ======= ======= ======= ======= ======= =======
Netlist         Corner  q 0.60  hd3     hd3     hd3     hd2
                        (fF)    0.55 V  0.60 V  0.75 V  0.60 V
=============== ======= ======= ======= ======= ======= ======= =======
extracted       tt      51.91   -56.13  -61.29  -72.99  -81.82
extracted       ss_hot  48.92   -54.25  -59.25  -70.71  -77.56
extracted       ff_cold 55.35   -59.54  -64.69  -76.47  -114.56
schematic       tt      51.92   -56.03  -61.19  -72.89  -88.81
schematic       ss_hot  48.88   -54.13  -59.14  -70.61  -82.85
schematic       ff_cold 55.42   -59.47  -64.62  -76.39  -91.40
=============== ======= ======= ======= ======= ======= ======= =======

The even part of C(V) predicts the same harmonic. With C(v) = dQ/dv the even part at v is 3 a3 v^2 / a1, and the third harmonic of a sine of amplitude v is a3 v^2 / 4 a1, one twelfth of it. The schematic even part at tt and VCM 0.6 V, -1.07 % (section 3), gives -61.0 dB against the bench's -61.19 dB. ``pytest tests/test_charge_linearity.py`` runs both benches on the schematic at tt and holds the two within 1 dB at every VCM.

Over 40 mismatch samples at tt, hd3 at VCM 0.6 V runs from -61.41 to -61.17 dB with a sigma of 0.054 dB (``series_hd3_060_sigma``). The second harmonic depends on how equal the two halves are, so it varies far more (-98.0 to -74.1 dB at VCM 0.6 V) and reads higher after extraction, where the wiring of X and Y differs.

At full-scale code the input units swing 0.16 V and the feedback units 0.15 V, so their third harmonics cancel to about (0.16^2 - 0.15^2) / 0.15^2 = 0.14 of one unit's, 17 dB below it. The unit's -61.2 dB then gives about -78 dB for the stage, in line with the 77.5 dB estimate of the architecture (section 3).
