.. ============================================================================
.. doc/compensation.rst            compensation study with ideal op-amp
.. ============================================================================

======================================
Compensation study of the weight stage
======================================

1 Design
========

The study records how linear each capacitor form makes the weight stage before the real op-amp and switches exist. The stage is the fully differential switched-capacitor weight of *sauce architecture*, section 5, simulated with kit capacitors and ideal everything else. Three forms of the unit capacitor are compared.

.. list-table:: Capacitor forms
   :header-rows: 1
   :widths: 14 50 36

   * - Form
     - Unit
     - Bias of each device
   * - series
     - two sg13_lv_pmos, gates joined at node A, one well on the outer plate and one on the summing node. Node A is reset to VSS in phase 1 by its own switch
     - VCM, gate below well
   * - parallel
     - two antiparallel sg13_lv_pmos (thesis section 4.3, figure 4.3). One has its well on the outer plate and its gate held VCM below the summing node, the other its gate on the outer plate and its well held VCM above the summing node
     - VCM, gate below well
   * - single
     - one sg13_lv_pmos, well on the outer plate, gate held VCM below the summing node (the single biased capacitor of *sauce architecture*, section 3)
     - VCM, gate below well

Every device is W = L = 3 um, with source, drain and bulk tied as the well plate, and every unit is its own instances. No merged device is used, because one merged 45 um device read 100 dB where repeated 3 um instances did not (*Design review of the sauce plan*, items found sound). The outer plate of an input unit is the input-side plate, and that of a feedback unit is the op-amp output, so input and feedback units face the summing node alike. The parallel form's bias sources are ideal and equal to VCM, so both of its devices sit at VCM at every corner. The cell moscap_parallel holds its second device at vdd - VCM instead, which equals VCM only at tt and VCM 0.6 V.

2 Testbench
===========

``benches/stage_ideal.py`` writes one deck per form, code, VCM, input, corner and fault into build/stage_ideal/decks and runs it in its own folder through ``sauce.measure.ngspice.run_deck``. The deck contains these elements.

.. list-table:: Elements of the deck
   :header-rows: 1
   :widths: 22 78

   * - Element
     - Model
   * - input array
     - the selected units of code c, c units per half. An unselected bit holds both plates at VCM and carries no charge around an ideal virtual ground, so it is left out
   * - feedback capacitor
     - 16 whole units per half (15.5 units plus trim 4). The half unit and the trim units are drawn as whole units
   * - op-amp
     - differential transconductance of 1 S into 1 Mohm and 159 pF (gain 1e6, one pole, 1 GHz gain-bandwidth), then OUTP = VCM + vd/2 and OUTN = VCM - vd/2, so the output common mode is exactly VCM
   * - switches
     - behavioural conductances from 1e-12 S to 0.1 S (10 ohm) that follow their phase voltage through its 1 ns edge
   * - input
     - INP and INN sine of 0.15 V amplitude each (0.6 Vpp differential) around VCM at 3/20 of the clock, 150 kHz
   * - output load
     - none. The ideal op-amp output is a voltage source, so the 1 pF load of a following stage changes nothing

The op-amp has a pole because a pure gain of 1e6 closed a loop through the 10 ohm switch in phase 1 whose pole lay near 1e16 rad/s, and the time step collapsed when P1 closed. S elements were replaced by conductances for the same reason, because an abrupt switch stopped one run of the sweep (timestep too small on the op-amp output at a P1 edge). The op-amp's sign and common mode were checked by a DC run of the op-amp alone with the P summing node 1 uV above N, which gave OUTP - OUTN = -1.000000 V and a common mode of 0.600000 V.

The phases repeat every 1000 ns. All phases are given by their 1 ns edges from the start of each period.

.. list-table:: Phases
   :header-rows: 1
   :widths: 14 20 66

   * - Phase
     - High
     - Switches
   * - P1E
     - 0 to 460 ns
     - node A of every series unit to VSS
   * - P1
     - 0 to 470 ns
     - input plates to VCM, each output to its own summing node
   * - P2
     - 500 to 979 ns
     - input plates to the input

The transient runs 23 periods with a 5 ns maximum step, reltol 1e-6, vntol 1e-9 and abstol 1e-12. The first 3 periods settle, and the differential output is read at 979 ns in each of the next 20, where P2 starts to fall. The time point lies on P2's breakpoint, and the samples are read from a 1 ns grid made by ``linearize``, because ``meas`` rounds its result to 7 digits. S/THD comes from ``sauce.measure.fft.sthd`` over the 20 samples and 3 cycles, with harmonics 2 to 9 on their folded bins. The stage's gain is fitted to the sampled differential input by least squares, and its sign and size are a check on every run.

3 Running
=========

The whole study runs outside CI.

.. code-block:: text

   make study-compensation
   python benches/run_stage_ideal.py -j 4 [--report FILE] [--report-only]
   python benches/stage_ideal.py FORM CODE VCM [--vpp V] [--corner NAME] [--fault NAME] [--linear]
   python benches/run_cv.py [--predict]

``benches/run_stage_ideal.py`` checks the op-amp's sign, runs the C(V) benches and sweeps at the three corners, then runs 155 stage decks in a pool of four ngspice processes, each with one thread. It writes the records to build/stage_ideal/records.json and the report doc/compensation_results.txt. ``--report-only`` writes the report again from the saved records. A run that fails is listed and fails the command, and no report is written. The committed report comes from one run of ``python benches/run_stage_ideal.py -j 4 --report doc/compensation_results.txt``, which took 14 minutes on 4 cores with the charge-balance predictions of section 7. A MOS run took 13.2 CPU seconds on average and 28.3 s at most. An earlier run of the 129 decks at 3 um alone gave the same figures to the last printed digit.

The CI tests are in tests/test_stage_ideal.py and tests/test_stage_model.py. The slow ones run the op-amp sign deck, the linear-capacitor deck at code 1 and the series stage at code 15, VCM 0.6 V and 0.64 Vpp, which must read 77.5 dB within 3 dB (*sauce architecture*, section 3), a gain of -15/16 within 0.1 % and 0.6 Vpp output within 0.2 %.

4 C(V) of the forms
===================

The benches of *C(V) bench of the MOS capacitor cells* were run at the three corners by ``python benches/run_cv.py``, and their figures are those of that document, section 3, to the printed digits. The table gives the capacitance at zero signal and VCM 0.6 V, and the odd and even parts in percent at 0.15 V.

=========== ======= ======= ====== ====== ====== ====== ====== ======
Cell        Corner  c060_ff odd    even   odd    even   odd    even
                            0.55 V 0.55 V 0.60 V 0.60 V 0.75 V 0.75 V
=========== ======= ======= ====== ====== ====== ====== ====== ======
moscap      tt       104.03 13.27  -7.52  8.25   -4.28  2.66   -1.17
moscap      ss_hot    97.95 15.64  -8.20  10.18  -4.95  3.54   -1.42
moscap      ff_cold  111.04 9.59   -5.82  5.69   -3.15  1.62   -0.85
series      tt        51.91 0.017  -1.95  0.011  -1.07  0.005  -0.29
series      ss_hot    48.87 0.027  -2.41  0.018  -1.35  0.009  -0.37
series      ff_cold   55.41 0.009  -1.32  0.006  -0.73  0.003  -0.20
parallel    tt       208.06 3.71   -5.01  0.00   -4.28  -14.54 -10.08
parallel    ss_hot   185.66 -1.39  -9.11  -8.21  -9.90  -18.90 3.21
parallel    ff_cold  224.55 3.98   -3.23  1.78   -2.09  -2.96  -2.64
=========== ======= ======= ====== ====== ====== ====== ====== ======

The finer curves below are predicted from one moscap swept from 0 to 1.2 V in 5 mV steps at each corner, with ``sauce.design.compensation``. They give C(v) / C(0) - 1 in percent over the signal v on the outer plate, and C(0) in fF. The series unit takes node A at the level the cv_series bench froze it at (about -1.35 mV). The parallel row is the cell moscap_parallel with BP at vdd, and the row "pair at VCM" is the stage's parallel form with both devices at VCM. The figures come from ``make study-compensation``.

The first table is at tt.

=========== ==== ====== ====== ====== ====== ====== ====== ===== ==== ===== ====== ====== ====== ====== ======
Form        VCM  C(0)   -0.30  -0.25  -0.20  -0.15  -0.10  -0.05 0    +0.05 +0.10  +0.15  +0.20  +0.25  +0.30
=========== ==== ====== ====== ====== ====== ====== ====== ===== ==== ===== ====== ====== ====== ====== ======
moscap      0.55 101.37 -73.68 -60.19 -38.32 -20.79 -10.23 -3.95 0.00  2.63   4.45   5.76   6.71   7.41   7.92
moscap      0.60 104.03 -61.21 -39.90 -22.82 -12.53  -6.41 -2.56 0.00  1.78   3.05   3.98   4.66   5.16   5.52
moscap      0.75 108.17 -15.87  -9.99  -6.29  -3.83  -2.12 -0.89 0.00  0.66   1.14   1.49   1.73   1.89   1.99
series      0.55  50.73 -11.02  -6.58  -3.75  -1.94  -0.81 -0.20 0.00 -0.20  -0.81  -1.94  -3.75  -6.58 -11.02
series      0.60  52.04  -5.47  -3.42  -2.02  -1.07  -0.46 -0.11 0.00 -0.11  -0.46  -1.07  -2.02  -3.42  -5.47
series      0.75  54.09  -1.27  -0.85  -0.53  -0.29  -0.13 -0.03 0.00 -0.03  -0.13  -0.29  -0.53  -0.85  -1.27
parallel    0.55 207.25 -34.03 -27.56 -17.05  -8.72  -3.90 -1.29 0.00  0.39   0.00  -1.29  -3.90  -8.72 -17.05
parallel    0.60 208.06 -27.85 -17.37  -9.08  -4.28  -1.68 -0.39 0.00 -0.39  -1.68  -4.28  -9.08 -17.37 -27.85
parallel    0.75 199.17   0.00   2.71   4.06   4.47   4.06  2.71 0.00 -5.02 -13.68 -24.62 -31.35 -33.26 -33.52
pair at VCM 0.55 202.74 -32.88 -26.39 -15.81  -7.52  -2.89 -0.66 0.00 -0.66  -2.89  -7.52 -15.81 -26.39 -32.88
pair at VCM 0.60 208.06 -27.85 -17.37  -9.08  -4.28  -1.68 -0.39 0.00 -0.39  -1.68  -4.28  -9.08 -17.37 -27.85
pair at VCM 0.75 216.34  -6.94  -4.05  -2.28  -1.17  -0.49 -0.12 0.00 -0.12  -0.49  -1.17  -2.28  -4.05  -6.94
=========== ==== ====== ====== ====== ====== ====== ====== ===== ==== ===== ====== ====== ====== ====== ======

The second table is at ss_hot.

=========== ==== ====== ====== ====== ====== ====== ====== ===== ==== ===== ====== ====== ====== ====== ======
Form        VCM  C(0)   -0.30  -0.25  -0.20  -0.15  -0.10  -0.05 0    +0.05 +0.10  +0.15  +0.20  +0.25  +0.30
=========== ==== ====== ====== ====== ====== ====== ====== ===== ==== ===== ====== ====== ====== ====== ======
moscap      0.55  94.78 -70.85 -59.10 -40.67 -23.84 -12.30 -4.88 0.00  3.34   5.71   7.44   8.74   9.72  10.47
moscap      0.60  97.95 -60.42 -42.59 -26.30 -15.13  -7.95 -3.23 0.00  2.29   3.97   5.23   6.18   6.90   7.46
moscap      0.75 103.07 -19.35 -12.52  -8.04  -4.97  -2.79 -1.19 0.00  0.90   1.59   2.12   2.52   2.82   3.04
series      0.55  47.45 -13.06  -7.98  -4.61  -2.40  -1.01 -0.25 0.00 -0.25  -1.01  -2.40  -4.61  -7.98 -13.06
series      0.60  49.01  -6.80  -4.28  -2.54  -1.35  -0.58 -0.14 0.00 -0.14  -0.58  -1.35  -2.54  -4.28  -6.80
series      0.75  51.55  -1.61  -1.07  -0.67  -0.36  -0.16 -0.04 0.00 -0.04  -0.16  -0.36  -0.67  -1.07  -1.61
parallel    0.55 187.94 -29.72 -24.22 -15.47  -7.72  -2.89 -0.51 0.00 -1.21  -4.48 -10.49 -19.10 -26.95 -30.78
parallel    0.60 185.66 -23.29 -14.44  -6.59  -1.70   0.71  1.23 0.00 -3.31  -9.39 -18.11 -26.06 -29.93 -30.95
parallel    0.75 152.04  20.04  22.98  23.61  22.11  18.07 10.64 0.00 -9.71 -14.44 -15.68 -15.69 -15.36 -14.97
pair at VCM 0.55 189.57 -30.19 -24.69 -15.97  -8.20  -3.29 -0.77 0.00 -0.77  -3.29  -8.20 -15.97 -24.69 -30.19
pair at VCM 0.60 195.90 -26.48 -17.84 -10.06  -4.95  -1.99 -0.47 0.00 -0.47  -1.99  -4.95 -10.06 -17.84 -26.48
pair at VCM 0.75 206.14  -8.15  -4.85  -2.76  -1.42  -0.60 -0.14 0.00 -0.14  -0.60  -1.42  -2.76  -4.85  -8.15
=========== ==== ====== ====== ====== ====== ====== ====== ===== ==== ===== ====== ====== ====== ====== ======

The third table is at ff_cold.

=========== ==== ====== ====== ====== ====== ====== ===== ===== ==== ===== ===== ===== ====== ====== ======
Form        VCM  C(0)   -0.30  -0.25  -0.20  -0.15  -0.10 -0.05 0    +0.05 +0.10 +0.15 +0.20  +0.25  +0.30
=========== ==== ====== ====== ====== ====== ====== ===== ===== ==== ===== ===== ===== ====== ====== ======
moscap      0.55 109.12 -76.16 -58.28 -31.55 -15.40 -7.23 -2.73 0.00  1.76  2.95  3.77   4.34   4.73   4.98
moscap      0.60 111.04 -59.00 -32.73 -16.87  -8.84 -4.41 -1.73 0.00  1.17  1.97  2.53   2.91   3.16   3.31
moscap      0.75 113.85 -11.09  -6.77  -4.16  -2.47 -1.33 -0.54 0.00  0.37  0.61  0.76   0.83   0.84   0.80
series      0.55  54.59  -7.56  -4.47  -2.54  -1.31 -0.55 -0.13 0.00 -0.13 -0.55 -1.31  -2.54  -4.47  -7.56
series      0.60  55.54  -3.69  -2.31  -1.37  -0.72 -0.31 -0.08 0.00 -0.08 -0.31 -0.72  -1.37  -2.31  -3.69
series      0.75  56.93  -0.89  -0.59  -0.37  -0.20 -0.09 -0.02 0.00 -0.02 -0.09 -0.20  -0.37  -0.59  -0.89
parallel    0.55 223.16 -36.93 -28.16 -15.08  -7.21 -3.27 -1.17 0.00  0.62  0.86  0.76   0.30  -0.62  -2.28
parallel    0.60 224.55 -28.60 -15.61  -7.79  -3.87 -1.78 -0.62 0.00  0.23  0.14 -0.32  -1.24  -2.88  -5.90
parallel    0.75 223.84  -3.56  -1.47  -0.30   0.32  0.55  0.46 0.00 -0.92 -2.58 -5.60 -11.54 -22.86 -34.79
pair at VCM 0.55 218.24 -35.59 -26.77 -13.61  -5.82 -2.14 -0.48 0.00 -0.48 -2.14 -5.82 -13.61 -26.77 -35.59
pair at VCM 0.60 222.09 -27.84 -14.79  -6.98  -3.15 -1.22 -0.28 0.00 -0.28 -1.22 -3.15  -6.98 -14.79 -27.84
pair at VCM 0.75 227.71  -5.15  -2.97  -1.66  -0.85 -0.36 -0.09 0.00 -0.09 -0.36 -0.85  -1.66  -2.97  -5.15
=========== ==== ====== ====== ====== ====== ====== ===== ===== ==== ===== ===== ===== ====== ====== ======

The predictions were compared with the benches' three points at every corner and VCM. The moscap and the parallel pair agree to within 0.0001 % of C. The series unit reads 0.23 to 0.33 % of C below the prediction, because node A's own capacitance to VSS in the bench keeps part of the charge from the held plate, which the prediction leaves out (*C(V) bench of the MOS capacitor cells*, section 5). Its even part agrees to within 0.7 % of its value.

Over 0.3 V of signal the single device loses 59 to 76 % of its capacitance at VCM 0.55 and 0.6 V, because the bias falls through the knee of the C(V) curve. The series unit is symmetric and loses 3.7 to 13 % there. The parallel cell is symmetric only at tt and VCM 0.6 V. At ss_hot its second device sits at 0.48 V, and at VCM 0.75 V at 0.45 V (tt) or 0.33 V (ss_hot), which makes the cell strongly odd.

5 Numerical floor
=================

The same decks with a linear 104 fF capacitor in place of every device give the bench's floor. The table gives the floor and the change of two MOS runs with tolerance and step, from ``make study-compensation``.

.. list-table:: Numerical floor at tt, VCM 0.6 V, 0.6 Vpp
   :header-rows: 1
   :widths: 46 18 18 18

   * - Run
     - series
     - parallel
     - single
   * - linear capacitors, code 1
     - 191.67 dB
     - 190.91 dB
     - 189.93 dB
   * - linear capacitors, code 15
     - 209.69 dB
     - 201.14 dB
     - 211.23 dB
   * - MOS, code 1, reltol 1e-6 and 5 ns, then reltol 1e-5, then 2 ns
     - 60.96, 60.95, 60.99 dB
     -
     -
   * - MOS, code 15, reltol 1e-6 and 5 ns, then reltol 1e-5, then 2 ns
     - 78.84, 78.84, 78.83 dB
     -
     -

The floor lies more than 90 dB above every MOS figure of the study, the highest of which is 97.13 dB. The linear floor was 117 dB at reltol 1e-3 and 131 dB at 1e-4 (code 1, series), so reltol was set to 1e-6. With abstol 1e-15 the MOS runs stopped on the time step (tried with the earlier S-element switches), so abstol stays at 1e-12. The MOS figures move by at most 0.04 dB with a tenfold tolerance or a step of 2 ns, so they are resolved to about 0.1 dB.

6 S/THD by form, VCM and code
=============================

The tables give S/THD in dB at 0.6 Vpp differential input, from ``make study-compensation``. The output is code/16 of the input, so code 1 gives 37.5 mVpp and code 15 gives 0.5625 Vpp. The first table is at tt.

======== ==== ====== ====== ====== ====== =======
Form     VCM  code 1 code 2 code 4 code 8 code 15
======== ==== ====== ====== ====== ====== =======
series   0.55 55.82  55.91  56.36  58.14  73.45
series   0.60 60.96  61.06  61.50  63.36  78.84
series   0.65 65.32  65.42  65.83  67.75  83.35
series   0.70 69.09  69.19  69.60  71.48  87.20
series   0.75 72.40  72.50  72.91  74.81  90.52
parallel 0.55 44.53  44.61  44.93  46.47  60.89
parallel 0.60 49.44  49.52  49.87  51.50  66.24
parallel 0.65 53.70  53.79  54.16  55.86  70.86
parallel 0.70 57.41  57.49  57.87  59.63  74.82
parallel 0.75 60.65  60.75  61.13  62.92  78.25
single   0.55 44.45  44.46  44.65  45.92  59.73
single   0.60 49.38  49.43  49.70  51.18  65.59
single   0.65 53.66  53.72  54.04  55.65  70.47
single   0.70 57.37  57.44  57.79  59.49  74.57
single   0.75 60.62  60.70  61.06  62.82  78.08
======== ==== ====== ====== ====== ====== =======

The second table is at VCM 0.6 V and the three corners.

======== ======= ====== ====== ====== ====== =======
Form     Corner  code 1 code 2 code 4 code 8 code 15
======== ======= ====== ====== ====== ====== =======
series   tt      60.96  61.06  61.50  63.36  78.84
series   ss_hot  58.94  59.04  59.50  61.34  76.81
series   ff_cold 64.36  64.45  64.85  66.77  82.28
parallel tt      49.44  49.52  49.87  51.50  66.24
parallel ss_hot  48.03  48.11  48.47  50.13  64.97
parallel ff_cold 52.23  52.32  52.66  54.28  68.97
single   tt      49.38  49.43  49.70  51.18  65.59
single   ss_hot  47.98  48.02  48.28  49.76  64.23
single   ff_cold 52.17  52.23  52.52  54.03  68.48
======== ======= ====== ====== ====== ====== =======

The series form is 10.9 to 13.8 dB better than the other two at every code, VCM and corner. The parallel pair at VCM and the single device read within 1.2 dB of each other, because the pair cancels only the odd part of C(V) and a held output common mode already removes most of the odd part's effect (section 7). S/THD rises by 3.2 to 5.9 dB for every 50 mV of VCM in every form, the most at the low end. In the series form ss_hot reads 2.0 dB below tt and ff_cold 3.4 dB above at every code.

Every run's fitted gain was negative and within 1.7 % of code/16. The largest difference, -1.65 %, is the single form at code 1 and VCM 0.55 V, where the large-signal capacitance of the input device falls below its value at the operating point. The output common mode stayed within 3.3e-10 V of VCM.

7 Second methods
================

Every run of sections 6, 8 and 9 was compared with a charge-balance prediction from the moscap swept from -0.4 to 1.4 V at its corner (``sauce.design.compensation.predicted_record``). Each unit's charge into the summing node follows from the swept Q(V), with node A of the series unit solved from its held charge, and each half's output from the balance of its input and feedback units. The op-amp holds OUTP + OUTN at 2 VCM, so the summing nodes move together by the shift that makes the two halves' outputs opposite. The prediction agrees with ngspice within 0.19 dB at every one of the 119 points, the full tables being in doc/compensation_results.txt.

Two hand formulas cover the trends. At code 1 the feedback units hardly swing, so S/THD is the third harmonic of the input unit's charge. With C(v) = C0 (1 + b v^2) and the bench's even part e = b (0.15 V)^2, an amplitude of 0.15 V per side gives HD3 = e / 12, so S/THD = 20 log10(12 / abs(e)). The series unit's -1.0748 % at tt gives 60.96 dB, equal to the run, and the moscap's -4.2753 % gives 48.97 dB against 49.38 dB (single) and 49.44 dB (parallel). For other codes the feedback units take back part of the input units' third-order charge, which gives S/THD(w) = S/THD(0) - 20 log10(1 - w^2) for w = code/16. From code 1 of the series form at tt and VCM 0.6 V this predicts 63.49 dB at code 8 and 79.33 dB at code 15, against 63.36 and 78.84 dB.

With a held output common mode, a C(V) that is linear in V gives no distortion at all, because the difference of the halves' charge balances reduces to code (2 v) + 16 (2 o) = 0 (tests/test_stage_model.py). Only the curvature of C(V) then counts, so the odd part of a form matters far less than its even part in this stage.

8 Comparison with the estimates
===============================

The table compares the study with the estimate of *sauce architecture*, section 3, at code 15 (w = 15/16) and 0.64 Vpp differential input, from ``make study-compensation``. The prediction of section 7 is given twice, with the output common mode held as in the stage and with each summing node held at VCM.

.. list-table:: Code 15, 0.64 Vpp, tt
   :header-rows: 1
   :widths: 18 10 18 18 18 18

   * - Form
     - VCM
     - Section 3
     - Study
     - Predicted, common mode held
     - Predicted, summing nodes at VCM
   * - series
     - 0.60 V
     - 77.5 dB
     - 77.58 dB
     - 77.58 dB
     - 77.58 dB
   * - series
     - 0.70 V
     - 85.9 dB
     - 86.01 dB
     - 85.98 dB
     - 85.98 dB
   * - single
     - 0.60 V
     - 56.5 dB
     - 63.92 dB
     - 63.91 dB
     - 56.66 dB
   * - single
     - 0.70 V
     - 75.3 dB
     - 73.14 dB
     - 73.07 dB
     - 75.65 dB
   * - parallel
     - 0.60 V
     - not given
     - 64.69 dB
     - 64.64 dB
     - 64.64 dB
   * - parallel
     - 0.70 V
     - not given
     - 73.43 dB
     - 73.32 dB
     - 73.32 dB

The series figures agree with section 3 within 0.11 dB. The single biased capacitor does not. The study reads 7.4 dB better at VCM 0.6 V and 2.2 dB worse at 0.7 V. The prediction with each summing node held at VCM reproduces section 3 within 0.35 dB, so section 3's estimate evidently treated the two halves apart. In the stage the op-amp holds only the output common mode, and the summing nodes move together, which changes the single device's result because its C(V) has a large odd part. The series unit and the pair at VCM have no odd part and read the same either way. Section 3's row for node A reset to VCM (93.7 dB) agrees with the study's 93.99 dB (section 9).

The trends of the thesis hold. Table 8-5 of the thesis (a smaller bias gives more distortion) matches the VCM sweep, since VCM is the bias here. S/THD rises with VCM in every form and at every code, by 16.6 to 17.1 dB for the series form from 0.55 to 0.75 V. The thesis's slope is steeper (51 to 78 dB at unity gain from 0.5 to 1.0 V of bias), because its capacitors move into accumulation where these stay in strong inversion. The stage never has a gain above one, so table 8-1 (larger gain, more distortion) is matched only in its sense, that distortion grows as the capacitor ratio leaves unity. The closer analogue is the thesis's attenuator, table 8-2, where a constant input and a smaller gain give a lower S/THD, 75 to 52 dB from loss 1 to 1/15 at 2 Vpp. The study falls 17.9 dB from code 15 to code 1 (series, tt, VCM 0.6 V). It differs in shape, because here S/THD is flat within 0.6 dB from code 1 to code 4 and rises mostly between codes 8 and 15, following 1 - w^2, while the thesis's figures rise at every step. The thesis's small-loss figures were near its noise level, which an ideal simulation has not. At full-scale code the input and feedback units swing alike and cancel (thesis section 8.4.2), which gives the series form 17.9 dB over code 1 and makes code 15 the best code of every form.

9 Planted faults
================

The two capacitor faults of *sauce architecture*, section 8, were planted in the series stage at code 15, VCM 0.6 V and 0.64 Vpp differential input (0.6 Vpp output at the nominal weight). For series cancellation broken, the outer (output-side) device of every feedback unit of the P half is drawn at W = 1.5 um. For bias lost, every node-A reset switch returns to VCM instead of VSS. Row 1 requires at least 60 dB. The figures come from ``make study-compensation``.

.. list-table:: Faults at code 15, VCM 0.6 V, 0.64 Vpp
   :header-rows: 1
   :widths: 24 12 14 14 16 20

   * - Fault
     - Corner
     - S/THD
     - Predicted
     - Design review
     - Row 1
   * - none
     - tt
     - 77.58 dB
     - 77.58 dB
     -
     - passes
   * - none
     - ss_hot
     - 75.55 dB
     - 75.55 dB
     -
     - passes
   * - none
     - ff_cold
     - 81.02 dB
     - 81.02 dB
     -
     - passes
   * - series cancellation broken
     - tt
     - 47.44 dB
     - 47.53 dB
     - 47.0 dB (R6)
     - fails, caught
   * - series cancellation broken
     - ss_hot
     - 45.33 dB
     - 45.44 dB
     - 44.9 dB (R6)
     - fails, caught
   * - series cancellation broken
     - ff_cold
     - 50.94 dB
     - 51.07 dB
     - 50.5 dB (R6)
     - fails, caught
   * - bias lost
     - tt
     - 93.99 dB
     - 94.01 dB
     - 74.9 dB (R7)
     - passes, a miss
   * - bias lost
     - ss_hot
     - 90.21 dB
     - 90.25 dB
     - 75.0 dB (R7)
     - passes, a miss
   * - bias lost
     - ff_cold
     - 97.13 dB
     - 97.08 dB
     - 74.5 dB (R7)
     - passes, a miss

The halved devices raise the P half's gain by half (0.7366 Vpp output at tt), and the even-order error that they create no longer cancels between the halves. Row 1 catches the fault at every corner by 9 to 15 dB, and the study agrees with design-review R6 within 0.5 dB.

Bias lost is an expected miss, as design-review R7 states. The study reads it 15 to 23 dB better than R7's schematic transient and 15 to 16 dB better than the unfaulted stage. Without bias, node A rests at VCM, so each device sits at 0 V in depletion. There the moscap's C(0) is 23 fF instead of 104 fF, and its even part at 0.15 V is +1.5 % instead of -4.3 % (tt, from the swept C(V)), so the series unit is more linear, though far smaller. Section 3's row for node A reset to VCM gave 93.7 dB, which the study matches. R7's 74.9 dB came from a transient that this study did not repeat, and the difference is unexplained here. The elements left ideal in this study (the node-A switch's charge, the op-amp and the wells) are the likely place to look. Either way the fault passes row 1, so it stays a listed miss.

10 Operating point
==================

VCM is 0.6 V, fixed by the op-amp's headroom (*sauce architecture*, section 3), and the study does not move it. It adds the following. With ideal op-amp and switches, the series stage meets row 1 at full-scale code with 15.6 dB to spare at ss_hot (75.55 dB), and each 50 mV of VCM would add about 4.5 dB. The smaller codes are limited by the series unit's own even part, 58.9 to 64.4 dB at code 1 over the corners, and would fall below 60 dB at ss_hot, which the datasheet must show even though row 1 is read at full-scale code only. Both other forms lose 10.9 to 13.8 dB against the series form at every point, so series compensation stays the stage's form.

11 Chosen unit
==============

*Density and unit size of the capacitors* chose W = L = 4 um for the unit. The series stage was run again at that size, at VCM 0.6 V and the three corners, with its faults and its linear floor. The table gives S/THD in dB at 0.6 Vpp differential input, from ``make study-compensation``.

======== ======= ====== ====== ====== ====== =======
Form     Corner  code 1 code 2 code 4 code 8 code 15
======== ======= ====== ====== ====== ====== =======
series   tt      60.95  61.05  61.52  63.35  78.83
series   ss_hot  58.94  59.09  59.50  61.33  76.80
series   ff_cold 64.33  64.43  64.90  66.75  82.26
======== ======= ====== ====== ====== ====== =======

Every figure lies within 0.05 dB of the 3 um unit's, because the curvature of C(V) per unit of gate area hardly depends on the size. At code 15 and 0.64 Vpp the stage reads 77.57, 75.54 and 81.00 dB at tt, ss_hot and ff_cold. Series cancellation broken reads 47.44, 45.36 and 50.90 dB (caught by row 1) and bias lost 93.97, 90.06 and 97.19 dB (an expected miss). The linear floor is 190.53 dB at code 1 and 203.03 dB at code 15.

12 What was not run
===================

Every device of sections 4 to 10 was W = L = 3 um, and only the series form was run at 4 um (section 11). The study used an ideal op-amp and ideal switches and no parasitics. Node-A switch charge (which froze node A at -1.35 mV in cv_series), well junctions, node A's capacitance to VSS, the real op-amp's gain, bandwidth and output range, and mismatch are all absent. The half unit and the trim units were drawn as whole units, and unselected bits were left out. The corners ss_hot and ff_cold were run at VCM 0.6 V only, and the crossings were not run. The parallel form was simulated with both devices at VCM, not with the cell's bias at vdd, and no stage run used the cell moscap_parallel itself. Section 3's row with one capacitor halved in the feedback units of both halves was not repeated, because the planted fault halves the P half only.
