.. ============================================================================
.. doc/ktc.rst                     kT/C rule of the capacitor forms
.. ============================================================================

================================
kT/C rule of the capacitor forms
================================

1 Rule
======

For equal sampled noise, the series unit needs four times the gate area of
the parallel pair. Both forms are built from two equal devices of capacitance
C. The series unit transfers C/2 into the summing node and its input plate
sees C/2 with node A floating, so each plate event refers kT/(C/2) to the
input. The parallel pair transfers 2C and refers kT/(2C). The ratio is 4, and
the series unit's devices must be four times larger to match the pair.

Node A's own reset noise does not add to this. Node A's switch opens on P1E,
before P1 releases the summing node, and the charge it leaves on Y stays
constant for as long as node A floats. Every charge transferred after the
release is a difference of two charges on Y, so node A's term cancels from it.
If node A opened after the release, or in a stage that samples its input, the
term would add as much again as the plate term for equal halves, and the
ratio would be 8. The weight stage opens node A first, so the rule is 4.

``sauce.design.ktc`` holds the closed forms and the rule
(``series_to_parallel_area``). With the moscap's 104.03 fF at VCM 0.6 V and tt
and 2 fF on node A, one event gives the figures below, from ``python
benches/run_ktc.py``.

.. list-table:: Noise of one event at tt, 27 C
   :header-rows: 1
   :widths: 34 22 22 22

   * - Form
     - Transferred
     - Charge on Y, rms
     - Referred to the input, rms
   * - series unit, node A first
     - 51.52 fF
     - 14.47 aC
     - 280.92 uV
   * - series unit, node A after the release
     - 51.52 fF
     - 20.57 aC
     - 399.19 uV
   * - single capacitor
     - 104.03 fF
     - 20.76 aC
     - 199.59 uV
   * - parallel pair
     - 208.06 fF
     - 29.36 aC
     - 141.13 uV

The input-referred power of the series unit is 3.96 times that of the pair
here, slightly under 4 because node A's 2 fF takes a little of the plate's
capacitance to ground.

2 Closed forms
==============

A plate event is a switch on the input plate X opening, or closing onto a new
source and settling, while the summing plate Y is held by the virtual ground.
X then carries kT/CX, where CX is the capacitance X sees with node A floating,
and Y receives CS times that level. The charge variance is kT CS^2 / CX, and
referred to the input it is kT / CX. The table gives CS and CX of each form,
where C1 is the capacitor from X to node A, C2 from node A to Y, CA from node A
to VSS and CJ the junction of X's own well.

.. list-table:: Transferred and plate capacitance
   :header-rows: 1
   :widths: 20 40 40

   * - Form
     - CS
     - CX
   * - single
     - C
     - C + CJ
   * - series unit
     - C1 C2 / (C1 + C2 + CA)
     - C1 (C2 + CA) / (C1 + C2 + CA) + CJ
   * - parallel pair
     - C1 + C2
     - C1 + C2 + CJ

CJ lowers the noise on X but does not change the transferred capacitance.
When node A's switch opens with X and Y held, node A keeps a level of variance
kT / (C1 + C2 + CA), and Y a charge of C2 times that level, kT C2^2 /
(C1 + C2 + CA). For equal halves and CA = 0 this equals the plate term.

A cycle holds two events, one where the summing node is released at the fall
of P1 and one at the end of phase 2, and the charge transferred in a cycle
carries twice the variance of one event. When node A is still held at the
release, the charge on Y at that moment carries the plate term and node A's
term together. The plate term is the spread left once node A's charge is
known, and node A's term is the spread of that charge. Both events of such a
cycle therefore count ``series(node_a_first=False)``.

The functions raise ValueError for a capacitance outside 0.01 fF to 1e6 fF (CA
and CJ may also be 0), for a temperature outside -40 to 125 C, for a value that
is not a finite number (NaN, infinity, text, a bool) and for a
``node_a_first`` that is not True or False. ``tests/test_ktc.py`` compares the
forms with hand values, among them 64.374 uV rms for 1 pF at 27 C.

3 Transient-noise bench
=======================

Each form is clocked through a cycle of the stage in ngspice, with linear
capacitors at the moscap's small-signal value and ideal switches. The runner
``benches/run_ktc.py`` takes C1 and C2 from c060_ff of ``benches/cv_moscap.sp``
at tt (104.03 fF) and writes one deck per form. CA is 2 fF, for node A's
switch junction and wiring. CJ is 0 except in series_cj, where X carries
14.1 fF to ground, the junction of its well at 0.6 V in the project extraction
(*sauce project extraction*, section 4). Y is held at VCM by an ideal source, and
the current of that source is integrated by a current-controlled source into
1 fF, as in cv_series, so the meter reads the charge on Y in fC.

Every switch is an ideal switch (an S element, noiseless in a transient run)
in series with an explicit resistor and a noise voltage source that supplies
the resistor's thermal noise. The source draws a Gaussian value of rms NA
every step of TS = 8 ps, which gives the one-sided density 2 NA^2 TS at low
frequency. NA is set to sqrt(4kTR / (2 TS)) at the corner's temperature, so
the density is 4kTR. The resistors and the resulting time constants are given
below. The shortest time constant is 39 noise steps long, and every interval
that must forget the cycle before lasts at least 8 of its longest time
constants. The runner checks both before it runs.

.. list-table:: Switch resistors
   :header-rows: 1
   :widths: 20 20 20 40

   * - Form
     - X's switches
     - Node A's switch
     - Time constants
   * - series
     - 10 kohm
     - 5 kohm
     - 0.310 and 1.781 ns with both switches on, 0.525 ns with node A floating, 0.530 ns with X floating
   * - series_cj
     - 10 kohm
     - 5 kohm
     - 0.377 and 1.854 ns with both switches on, 0.666 ns with node A floating
   * - single
     - 5 kohm
     - none
     - 0.520 ns
   * - parallel
     - 2.5 kohm
     - none
     - 0.520 ns

The noise value changes in steps. Behind an RC of time constant tau, such a
source gives 2 tanh(h/2) / h of the variance of ideal white noise of the same
density, where h = TS / tau, which is 0.99998 at 0.525 ns.

The cycle lasts 42 ns and is sampled twice, at its start and at 21 ns, by
interpolating the output onto multiples of 21 ns. Every clock edge starts on
the noise grid and takes 1 ps. The events of one cycle are listed below.

.. list-table:: One cycle
   :header-rows: 1
   :widths: 18 82

   * - Time
     - Event
   * - 0
     - sample: end of the previous phase 2, X and node A floating
   * - 1 ns
     - phase 1: X on VCM and node A on VSS, each through its own switch
   * - 18 ns
     - P1E: node A's switch opens (series_late: 28 ns)
   * - 20.992 ns
     - P1: X's switch opens, which is where the stage releases the summing node
   * - 21 ns
     - sample: after P1
   * - 22 ns
     - phase 2: X on VCM + 0.15 V through its own switch (series_late: 29 ns)
   * - 41 ns
     - end of phase 2: X's switch opens

The charge transferred in a cycle is the metered charge at the end of phase 2
minus that after P1. The first cycle starts from the operating point and is
dropped. The variance over n cycles has a relative standard deviation of
sqrt(2 / (n - 1)), 2.95 % for the 2300 cycles of the long run. Node A's
frozen level is taken after P1 as v(A) - C1 (v(X) - VCM) / (C1 + C2 + CA),
the level node A would settle to with X and Y at VCM, and compared with
kT / (C1 + C2 + CA).

The benches are series (node A first, as in the stage), series_late (node A's
switch opens 7 ns after P1), series_cj (as series, with X's well junction),
single and parallel (two capacitors from X, one to a plate held at VCM and one
to a plate held at vdd, both metered). Each has its own fixed seed, and a
second run of series gave the same figures to every printed digit. For
series_late the closed form predicts two events of
``series(node_a_first=False)``, plate term and node A's term each time, because
node A is still held at the release.

4 Results
=========

The table compares the variance of the charge transferred per cycle with two
events of the closed form, from ``python benches/run_ktc.py`` (``make
study-ktc``), 2300 cycles per form at tt.

.. list-table:: Charge transferred per cycle, 2300 cycles, trrandom sources
   :header-rows: 1
   :widths: 22 20 20 20 18

   * - Bench
     - Closed form, rms
     - Transient, rms
     - Variance ratio
     - Spread
   * - series
     - 20.47 aC
     - 20.54 aC
     - 1.0071
     - 2.95 %
   * - series_late
     - 29.09 aC
     - 28.98 aC
     - 0.9928
     - 2.95 %
   * - series_cj
     - 18.17 aC
     - 18.28 aC
     - 1.0118
     - 2.95 %
   * - single
     - 29.36 aC
     - 29.18 aC
     - 0.9879
     - 2.95 %
   * - parallel
     - 41.53 aC
     - 40.82 aC
     - 0.9663
     - 2.95 %

Every bench lies within 1.2 spreads of its closed form. X's well junction
lowered the series unit's variance to 0.79 of that without it, as CX / (CX +
CJ) predicts, so the junction lowers the plate's noise and leaves the
transferred capacitance alone. Referred to the input,
the runs give the series unit 4.13 times the noise power of the parallel pair,
against 3.96 from the closed forms, with a spread of 4.2 % for a ratio of two
such estimates. Opening node A after the release raised the series unit's
variance by a factor of 1.99, against 2.02 from the closed forms, so node A's
term appears where the closed form puts it and is absent when node A opens
first.

Node A's frozen level in the series bench read 139.44 uV rms against
kT / (C1 + C2 + CA) = 140.45 uV, a variance ratio of 0.9856 with the same
spread of 2.95 %. In series_cj it read 140.79 uV, a ratio of 1.0048. The
series and series_cj figures are from ``python benches/run_ktc.py series
series_cj --no-noise --blocks 0``, the others from ``python
benches/run_ktc.py``, which printed the same series figures.

5 Noise sources of ngspice
==========================

The benches use ``trrandom`` (type 2, Gaussian), which holds each value for
its step. ngspice's ``trnoise`` source, which interpolates linearly between
its values, was tried first and fails two requirements in ngspice 45. Two runs
of one deck give different values, whatever ``.option seed`` and ``setseed``
say, because trnoise draws from a Gaussian generator that neither reaches.
The variance of its values also wanders. The source check of the runner
(three sources of unit rms value, eight blocks of 250000 values each) gives
the mean squares below, each block with a spread of 0.28 %.

.. list-table:: Mean square over rms^2 of three sources, blocks of 250000 values
   :header-rows: 1
   :widths: 20 40 40

   * - Block
     - trrandom
     - trnoise
   * - 0
     - 0.9984 to 1.0029
     - 0.9843 to 0.9899
   * - 1
     - 0.9960 to 1.0013
     - 0.9429 to 0.9475
   * - 2
     - 0.9976 to 1.0010
     - 0.9422 to 0.9442
   * - 3
     - 0.9913 to 1.0003
     - 0.9482 to 0.9547
   * - 4
     - 0.9974 to 1.0023
     - 0.9359 to 0.9410
   * - 5
     - 0.9982 to 0.9989
     - 0.9291 to 0.9303
   * - 6
     - 0.9939 to 1.0000
     - 0.9151 to 0.9197
   * - 7
     - 0.9938 to 1.0004
     - 0.9031 to 0.9089

The trrandom figures come from ``python benches/run_ktc.py`` and the trnoise
figures from ``python benches/run_ktc.py --source trnoise --no-noise``. The
three trnoise sources move together, so the wander belongs to the generator
they share. The 24 trrandom values average 0.998 and scatter by 0.28 %, as
the spread of a block predicts, with no trend over the run.

The same command ran the four benches with trnoise. The variance ratios were
1.0899, 0.9156, 0.9867 and 0.8554 for series, series_late, single and
parallel, up to 4.9 spreads from the closed form. A first run with trnoise,
before the clock edges were moved onto the noise grid, gave 1.2167, 1.1370,
1.0105 and 1.1819. Its series bench read 0.95 over the first 230 cycles and
1.08 to 1.46 over each of the nine blocks of 230 cycles after them. Neither
run can be repeated. ``tests/test_ktc_bench.py`` keeps the repeat test of
trnoise as a listed miss (``test_trnoise_repeats_with_its_seed``).

6 .noise check
==============

``.noise`` integrates the output noise density of a static node over 1 Hz to
10 THz, which holds the whole of the node's pole (150 MHz with the resistor,
510 MHz with the switch). Node A is loaded with
C1 + C2 + CA (210.06 fF) and held either by a 5 kohm resistor or by
moscap_series' own reset switch, sg13_lv_nmos of W = 0.5 um and L = 0.13 um,
on with its gate at vdd and its source at VSS, at tt. Unlike a transient run,
``.noise`` includes the device's own noise. The results are from ``python
benches/run_ktc.py``.

.. list-table:: .noise of node A against kT/(C1 + C2 + CA) = 140.455 uV rms
   :header-rows: 1
   :widths: 30 20 20 30

   * - Case
     - rms
     - Variance ratio
     - Accepted
   * - resistor, 5 kohm
     - 140.448 uV
     - 0.99990
     - within 1 %
   * - reset switch
     - 142.046 uV
     - 1.02279
     - within 5 %

The switch reads 2.3 % above kT/C in variance, for two reasons that were
measured in the same deck. Its channel noise at zero drain bias is 1.0250
times 4kT Re(Z) of the node at 1 MHz, where Re(Z) is 1476.5 ohm, so the
model's thermal noise is 2.5 % above that of a resistor of the same value. The
switch also adds its own capacitance, and node A reads 210.734 fF at 100 GHz
instead of 210.06 fF. The excess times kT over that capacitance agrees with
the integrated noise within 0.11 %, which is why 5 % is accepted for the rule
itself.

7 Transient noise leaves out device noise
=========================================

ngspice adds noise in a transient run only through its noise sources
(``trnoise``, ``trrandom``). Resistors and devices are noiseless there, so an
on lv nmos switch read 1.5e-9 V rms against 2 mV for kT/C (*Design review
of the sauce plan*, R2). A transient-noise bench on the extracted stage would
read near zero, so the benches of this study build each switch as an ideal
switch, a resistor and an explicit noise source. The stage's output noise is to be
computed from the sampled-noise terms of section 2 with the extracted
capacitances, plus the op-amp's ``.noise``.

8 Running
=========

The runner works in build/ktc, one folder per run with the kit's .spiceinit.

.. code-block:: text

   python benches/run_ktc.py [BENCH ...] [--cycles N] [--source trrandom|trnoise]
                             [--blocks N] [-j JOBS] [--no-noise]
   make study-ktc

``make study-ktc`` runs the five benches at 2300 cycles on two cores, the
source check and the ``.noise`` deck. It is not part of CI. CI runs
``tests/test_ktc.py`` and ``tests/test_ktc_bench.py``. The slow tests of the
latter run the series bench for 250 cycles (spread 9.0 %, accepted within
30 %), the ``.noise`` deck, one block of 125000 values of trrandom (within
1.5 %), and the same short series bench twice, which must agree exactly and
transfer CS times 0.15 V within 0.1 % on average. The trnoise repeat test is a
listed miss (section 5).

The long run took 243.5, 243.1, 251.5, 206.8 and 218.8 CPU seconds of ngspice
for series, series_late, series_cj, single and parallel, 32.1 s for the
source check and under 1 s for ``.noise``, about 10 minutes on two cores in
all. The short series bench of the CI test took 24.8 and 27.7 s in two runs
of ``pytest --durations``.
