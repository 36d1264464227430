.. ============================================================================
.. doc/opamp.rst                   the weight stage's op-amp
.. ============================================================================

======================
sauce op-amp: opamp
======================

1 Design
========

opamp is the fully differential op-amp of the weight stage, sized for VCM
0.6 V at 1.08 to 1.32 V and for the phase-2 load of the 4 um unit. Its first
stage is a telescopic cascode: an nmos input pair (four fingers of 3 um by
1 um a side), nmos cascodes at L = 0.5 um and cascoded pmos loads, so one
stage gives about 51 dB at 10 uA a side. The second stage is a pmos common
source (16 fingers of 5 um by 0.5 um) into an nmos sink of about 40 uA a
side. A plain two-stage op-amp stays below 55 dB at 1.2 V, and the first
stage's cascodes are what take row 3 past 69 dB at ss_hot (*sauce
architecture*, section 3).

Each side is compensated by a pmos MOS capacitor of 200 um2 (two fingers of
10 um by 10 um) from the first-stage output O1 to F, the output of an nmos
source follower whose gate is the op-amp output. The gate sits on O1 and the
well, with source and drain, on F, so the capacitor is held with its gate
about 0.5 V above its well, in depletion, at 0.65 to 0.77 pF over the corners
(section 4). The follower keeps the capacitor's bias and turns the
right-half-plane zero of plain Miller compensation into a left-half-plane
zero near gmf / Cc, about 41 MHz at tt (thesis, section 7.3). Its sink
carries 10 uA, because it must also carry the capacitor's current while the
output slews. With 5 uA the follower's output lagged the output during a
full step, the compensation let go, and a 0.6 V step overshot by 26 % and
settled in 99 ns against 53 ns with 10 uA (schematic, tt, the same bench, before the holding capacitor joined the phase-2 load).

The bias comes from IBIAS, 10 uA into four nmos units of 2 um by 2 um. One
nmos unit feeds the pmos reference NREF, a unit of 5 um by 1 um, from which
the loads and the CMFB's tail are mirrored at 2.5 uA a unit. VCASP is a
diode-connected pmos of 1 um by 2 um from VDD, so the loads' drain voltage
follows the supply. VCASN is a diode-connected nmos of 0.6 um by 2.2 um
standing on the tail node S and fed from NREF, so the nmos cascodes follow
the input common mode and the input pair keeps its drain-source voltage
over the corners (section 5).

1.1 Common-mode feedback
------------------------

The CMFB is continuous and made of kit devices. Two nmos followers of their
own (2 um by 0.5 um at 2.5 uA) copy the outputs, two rhigh resistors of
0.5 um by 50 um (about 160 kOhm each at 27 C) average them on SENSE, and a
pmos pair (two fingers of 4 um by 0.5 um a side, 8.5 uA tail) compares
SENSE with FR, a replica follower whose gate is VCM. The pair's SENSE side
feeds the nmos diode TD, from which six fingers of 3 um by 1 um set the
CMFB's share of the tail beside a fixed share of five IBIAS units. The
reference side feeds the diode TR, from which five fingers a side set a
share of the second stage's sinks. A rise of the output common mode thus
takes current from the tail, which lifts O1 and lowers the outputs through
the second stage, and adds current to the sinks, which lowers the outputs
directly.

The table gives the reasons for each choice.

.. list-table:: CMFB choices
   :header-rows: 1
   :widths: 30 70

   * - Choice
     - Reason
   * - continuous, not switched-capacitor
     - The loop-gain and step benches see a linear phase-2 network with a defined operating point. A switched-capacitor CMFB would need the clock phases inside the op-amp and leaves its control node floating in an AC analysis.
   * - resistors averaging followers
     - The average is linear over the whole 0.3 V swing a side. A difference-difference pair sensing each follower directly was tried first. Its pairs switch fully at 0.13 V a side, so it loses its common-mode gain during a full step, and the output common mode moved by 273 mV in the step bench (schematic, tt).
   * - followers of their own
     - The Miller followers carry the capacitors' current. Sensing them, the average read up to 0.13 V high during a step, because one follower lagged its output, and the common mode moved by 319 mV. With followers of their own it moved by 78 mV (schematic, tt, with the Miller followers' sinks still at 5 uA).
   * - fixed and controlled tail shares
     - With the whole tail under the CMFB the common-mode loop crossed near 30 MHz, and a common-mode kick grew in a transient (schematic, tt, first design). The fixed share sets the loop's gain, and the 8.5 uA tail of the CMFB pair centres the error over the corners (section 6).
   * - a share of the second stage's sinks
     - It acts on the outputs without the first stage's delay, and it uses the reference side's current, which would otherwise be lost.

The op-amp in the phase-2 network has a second operating point with both
outputs at VSS and the tail starved. The benches hold the summing nodes at
VCM for the operating point (sections 7 and 8). In the clocked stage no
phase holds the summing nodes at DC. At power-up and when IBIAS returns the
op-amp comes up in this state, and the holding capacitor's refresh of the
summing nodes brings it out and to its settled operating point only over
many clock periods. Outputs taken before then are wrong, and how long this
takes has not been measured.

2 Ports and parameters
======================

The table lists the ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - INP, INN
     - inputs; OUTP rises with INP
   * - OUTP, OUTN
     - outputs
   * - VCM
     - common-mode reference, 0.6 V, drives the replica follower's gate only
   * - IBIAS
     - 10 uA into the op-amp from an outside source
   * - VDD, VSS
     - supply and ground

``sauce.blocks.opamp.opamp(name, vcm=0.6, unit=4.0)`` returns the netlist.
It accepts VCM 0.6 V and units of 3 and 4 um only and raises ValueError
naming the value otherwise, because the op-amp is sized for that VCM and
those loads (design review C7). ``python3 -m sauce.blocks.opamp`` writes
build/cells/opamp.spice and ``make cells`` the committed cells/opamp.spice,
which ``signoff run signoff/weight_stage.toml`` compares with the built one.
The op-amp has no layout yet.

3 Devices
=========

The table gives every device group a side or for the whole op-amp. Each
finger is one kit transistor. The input pair and the pmos loads are written
by the diff_pair and current_mirror generators of step 4, with their dummies.

.. list-table::
   :header-rows: 1

   * - Group
     - Device
     - Finger W / L (um)
     - Fingers
     - Current (uA, designed)
   * - IBIAS diode
     - nmos
     - 2 / 2
     - 4
     - 10
   * - input pair, a side
     - nmos
     - 3 / 1
     - 4
     - 10
   * - nmos cascode, a side
     - nmos
     - 3 / 0.5
     - 4
     - 10
   * - pmos load and its cascode, a side
     - pmos
     - 5 / 1 and 5 / 0.5
     - 4
     - 10
   * - tail, fixed share
     - nmos
     - 2 / 2
     - 5
     - 12.5
   * - tail, CMFB share
     - nmos
     - 3 / 1
     - 6
     - 10 (the tail carries the loads' 20 and VCASN's 2.5)
   * - second stage, a side
     - pmos
     - 5 / 0.5
     - 16
     - 40.6
   * - second-stage sink, fixed and CMFB share, a side
     - nmos
     - 2 / 2 and 3 / 1
     - 12 and 5
     - 30 and 10.6
   * - Miller follower and its sink, a side
     - nmos
     - 2 / 0.5 and 2 / 2
     - 2 and 4
     - 10
   * - Miller capacitor, a side
     - pmos
     - 10 / 10
     - 2
     - 0
   * - sense followers and replica
     - nmos
     - 2 / 0.5, sinks 2 / 2
     - 1 each
     - 2.5 each
   * - sense resistors
     - rhigh
     - 0.5 / 50
     - 1 a side
     - below 1
   * - CMFB pair, a side, and tail
     - pmos
     - 4 / 0.5 and 8.5 / 1
     - 2 and 2
     - 8.5
   * - diodes TD and TR
     - nmos
     - 3 / 1
     - 2 each
     - 4.25 each
   * - VCASP, VCASN
     - pmos 1 / 2, nmos 0.6 / 2.2
     -
     - 1 each
     - 2.5 each

The designed currents add up to 155 uA with IBIAS. The step bench reads
170.0 to 183.0 uA (section 6), because the fixed sinks and the tail sit at
higher drain voltages than their diodes. ``tests/test_loopgain_check.py``
compares the bench with this count (ratio 1.0 to 1.25).

4 Sizing from the equations
===========================

sauce/design/opamp.py derives the two-stage op-amp's transfer function from
its nodal equations, with plain Miller compensation and with the follower.
In the follower form the closed forms are p1 = -g1 g2 / (af gm2 Cc), p2 =
-af gm2 Cc / ((C1 + Cc) CL), z = -gmf / (Cc + Cf) and p3 = -(C1 + Cc) /
(Ro (C1 Cc + C1 Cf + Cc Cf)), and ``loop`` and ``settling`` give the phase
margin and the 0.1 % settling time for a feedback factor and a load. The
crossover is beta gm1 / Cc at first order. With beta 0.46 and the 4 um
load, the sizes follow from these steps:

- Cc of about 0.7 pF, the largest depletion capacitor that keeps the
  crossover near 20 MHz with a first-stage gm of about 200 uS at 10 uA a
  side, which weak inversion gives.
- gm2 of about 0.85 mS at 40 uA a side, so that p2, af gm2 Cc / ((C1 + Cc)
  CL), lies about twice above the crossover, and the follower's zero near
  gmf / Cc (40 MHz) recovers the phase the pair of non-dominant poles takes.
- 40 uA a side also slews the 2.67 pF load and Cc at about 12 V/us, which
  leaves most of the 190 ns for linear settling (sections 6 and 7).

``python3 -m sauce.design.opamp_point`` reads the small-signal values of one
side of cells/opamp.spice at an operating point with the 4 um load, builds
the follower model and fits the simulated open-loop gain. The table gives
them at the three corners.

.. list-table:: Small-signal values, one side (sauce.design.opamp_point)
   :header-rows: 1

   * - Value
     - tt
     - ss_hot
     - ff_cold
   * - gm1 (uS)
     - 209.1
     - 169.1
     - 270.9
   * - gm2 (uS)
     - 845.3
     - 720.0
     - 1036.7
   * - g1 (nS)
     - 593.5
     - 692.7
     - 509.4
   * - g2 (uS)
     - 25.19
     - 23.49
     - 28.44
   * - C1 (fF)
     - 326.8
     - 314.3
     - 344.2
   * - CL (fF)
     - 2785.7
     - 2789.3
     - 2783.1
   * - Cc (fF)
     - 700.0
     - 646.9
     - 773.1
   * - gmf (uS), af
     - 184.7, 0.854
     - 156.5, 0.842
     - 227.9, 0.866

The next table compares the model's poles and zero with the fit of the AC
response at tt. The exact model's roots agree with AC within 6 %. The
closed forms of p2 and p3 assume widely split poles, but p2 and p3 lie only
1.66 apart, so the closed forms straddle them. The test file keeps them as
listed misses (``tests/test_opamp_point.py``, strict xfail), and the exact
roots, which the bench figures follow, are held within 0.67 to 1.5 of AC.

.. list-table:: Poles and zero at tt, 4 um load, Hz
   :header-rows: 1

   * - Figure
     - Closed form
     - Exact model
     - AC fit
     - Closed / AC
     - Model / AC
   * - p1
     - 4707
     - 4465
     - 4203
     - 1.120
     - 1.062
   * - p2
     - 2.813e7
     - 4.690e7
     - 4.881e7
     - 0.576
     - 0.961
   * - z (left half plane)
     - 4.104e7
     - 4.104e7
     - 4.072e7
     - 1.008
     - 1.008
   * - p3
     - 1.229e8
     - 7.772e7
     - 7.832e7
     - 1.569
     - 0.992
   * - DC gain
     -
     - 11825
     - 11383
     -
     - 1.039

The model's p1 reads 6 % high because the second stage's gate-drain overlap
(37.6 fF) runs from O1 to the output and the model counts it to ground, and
its DC gain 3.9 % high because gm1 leaves out the pair's own output
conductance. At ss_hot the exact roots agree within 7 % and at ff_cold
within 6 %. The first-order crossover beta gm1 / Cc gives 21.5 MHz at tt
against 20.1 MHz in the loop-gain bench, whose load also holds the holding
capacitor (section 9) (``tests/test_loopgain_check.py``,
band 0.7 to 1.4).

5 Headroom
==========

The step bench prints every transistor's saturation margin, vds less PSP's
vdss, at the operating point in the phase-2 network, and names the device
with the least. The table gives it from ``signoff run
signoff/weight_stage.toml`` (bench opstep).

.. list-table:: Worst saturation margin
   :header-rows: 1

   * - Corner
     - Margin (mV)
     - Device
   * - tt
     - 40.5
     - input pair (XPAIR_A1)
   * - ss_hot
     - 36.2
     - pmos load cascode (XLOAD_C1_1)
   * - ff_cold
     - 36.7
     - input pair (XPAIR_A1)

The margin is about the 55 mV of the architecture's probe less the room the
CMFB's tail share takes. The margin over mismatch and at the ss, -40 C
crossing is not run yet and stands in signoff/pending
(sauce:check:opamp_headroom).

6 Rows and figures at the 4 um unit
===================================

``signoff run signoff/weight_stage.toml`` holds rows 3 and 4 on the
schematic (loop_gain/schematic, phase_margin/schematic) and the project's
common-mode and phase-1 rows likewise, at the three corners. Every row stands in
signoff/pending until the layout exists. The table gives each row's worst
value and margin from that run.

.. list-table:: Rows, schematic, 4 um unit
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Worst margin
   * - loop_gain (row 3)
     - at least 60 dB
     - 74.24
     - 70.34
     - 78.28
     - 10.34 dB at ss_hot
   * - phase_margin (row 4)
     - at least 55 deg
     - 72.75
     - 72.10
     - 74.53
     - 17.10 deg at ss_hot
   * - cm_phase_margin
     - at least 55 deg
     - 64.01
     - 63.49
     - 64.22
     - 8.49 deg at ss_hot
   * - cm_error
     - at most 20 mV
     - 3.53
     - 6.37
     - 0.26
     - 13.63 mV at ss_hot
   * - cm_settling
     - at most 190 ns
     - 65.2
     - 76.8
     - 43.5
     - 113.2 ns at ss_hot
   * - phase1_margin
     - at least 55 deg
     - 86.02
     - 82.35
     - 88.32
     - 27.35 deg at ss_hot
   * - cm_phase_margin_p1
     - at least 55 deg
     - 73.74
     - 73.80
     - 73.32
     - 18.32 deg at ff_cold
   * - cm_error_p1
     - at most 20 mV
     - 6.04
     - 10.14
     - 2.03
     - 9.86 mV at ss_hot

Each common-mode limit is derived beside its row in
signoff/weight_stage.toml from what the next stage needs: its input plates
move to these outputs, so 0.43 of the common-mode error reaches its input
pair, whose margin is 36 mV at ss, and the common mode must settle within
the 190 ns that row 5 leaves a phase.

The next table gives the figures of the same run that no row judges.

.. list-table:: Other figures, 4 um unit
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - crossover (MHz)
     - 20.06
     - 17.08
     - 24.49
   * - open-loop gain, 10 Hz (dB)
     - 81.12
     - 77.12
     - 85.45
   * - 0.6 V step, 0.1 % settling (ns)
     - 67.6
     - 71.6
     - 57.6
   * - common-mode excursion in the step (mV)
     - 33.1
     - 36.2
     - 30.3
   * - common-mode loop gain at TD, 10 Hz (dB)
     - 22.90
     - 22.01
     - 23.71
   * - common-mode crossover (MHz)
     - 10.08
     - 8.84
     - 11.61
   * - supply current, IBIAS included (uA)
     - 175.8
     - 170.0
     - 183.0

The supply current leaves 12 uA of row 6's 200 uA to the clock generator and
the code logic at ff_cold, against the 5 uA the unit-size study keeps for
them (3.04 uA for clkgen at 1 MHz, *sauce switch and clock generator*). At
the three corners the 0.6 V step settles in 58 to 72 ns in this network,
whose capacitors do not leak. In the switched stage at ff, 85 C the leakage
of node A's reset switches makes the output drift by more than 0.1 % within
phase 2, so row 5 fails there (signoff/pending). The settling model of
sauce/design/opamp.py gives 62.8 ns at tt from the bench's crossover and the
second stage's slew rate, against 67.6 ns (``tests/test_loopgain_check.py``,
band 0.6 to 1.6).

7 Figures at the 3 um unit
==========================

The same benches run in the 3 um unit's network (beta 0.444, 1664.5 fF a
output) print stretch rows. The table gives them from the same signoff run.

.. list-table:: 3 um unit
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - loop gain (dB)
     - 73.72
     - 69.90
     - 77.56
   * - phase margin (deg)
     - 83.02
     - 82.51
     - 84.87
   * - common-mode phase margin (deg)
     - 69.51
     - 69.20
     - 69.41
   * - 0.6 V step settling (ns)
     - 65.1
     - 61.2
     - 72.9
   * - common-mode error (mV)
     - 3.53
     - 6.38
     - 0.26
   * - common-mode settling (ns)
     - 61.7
     - 51.2
     - 67.2

The lighter load raises the margin by about 10 deg. The step settles in
about the same time, because slewing and the follower's zero, not the load,
set it.

8 Loop-gain bench
=================

``python3 -m sauce.measure.loopgain --unit 4`` is a signoff command bench.
It rebuilds the phase-2 network at full-scale code and trim 4 from the
unit-size study's hand count (benches/network_4u.inc, written by ``python3
-m sauce.design.network``): every input bit and the 16 feedback units as
series units of device capacitance, node A to VSS, the idle trim units, the
summing-side and feedback wells, and on each output a next stage's
full-scale input array with its wells (design review C1), and the holding
capacitor of section 9 from each output to VCM. Every capacitor is
linear at its operating-point value and is shunted by a resistor of one
time constant, 1 ms, and the wells' resistors go to VCM, so beta does not
depend on frequency and the inputs sit at VCM (design review C6). The
summing nodes reach VCM through 1e12 H for the operating point.

Three AC runs are made, each from 10 Hz to 1 GHz:

- the differential loop, broken at the outputs by Tian's double injection,
  in opposite senses on the two sides, which prints loop_gain_db (10 Hz),
  pm_deg, ugf_mhz, and the deck's beta at 10 Hz and at the crossover;
- the op-amp's open-loop gain with the same load and its beta from the same
  run, whose product at 10 Hz (product_db) is the second, separate reading
  of row 3;
- the common-mode loop, broken by Tian's probe between TD and the tail's
  CMFB share (the bench splits the net in a copy of the netlist).

The table compares the deck's beta with the hand count at tt, from the
signoff run.

.. list-table:: Feedback factor, tt
   :header-rows: 1

   * - Unit
     - Hand count
     - Deck, 10 Hz
     - Deck, crossover
     - Tian loop gain (dB)
     - Open loop x beta (dB)
   * - 4 um
     - 0.46356
     - 0.45276
     - 0.45199
     - 74.24
     - 74.44
   * - 3 um
     - 0.44379
     - 0.42644
     - 0.42523
     - 73.72
     - 74.06

The deck's beta is 2.3 % below the hand count at 4 um, because the op-amp's
input capacitance sits on the summing node. Over the corners the crossover
beta stays within 0.3 % while the 10 Hz beta moves from 0.4383 (ff_cold) to
0.4582 (ss_hot), which points at a conductance on the op-amp's inputs; its
source was not looked into. ``tests/test_loopgain_check.py`` holds both
betas within 0.95 to 1.02 of the hand count and the two readings of row 3
within 1 dB at tt.

Opened at TD, the common-mode loop also holds the network's own common-mode
path, from the outputs through the capacitors to the inputs and the tail's
drain. With the CMFB held, that path alone is a positive loop of 55 dB at
DC, crossing 235 kHz (schematic, tt, an early design, in a probe run outside the committed benches). The common-mode loop
gain at TD therefore starts at -180 deg, and the bench reads the margin as
180 deg less the magnitude of the phase at the crossover, with the phase
taken in (-270, 90] deg at 10 Hz and unwrapped. The step bench's
common-mode settling and excursion (section 6) show the closed loop itself.

9 Phase 1 and the holding capacitor
===================================

In phase 1 the input and feedback units reset, node A goes to VSS and every
summing-side device hangs on the summing node: 31.375 units of 184.71 fF and
264.35 fF of wells, 6059 fF a side at the 4 um unit. The op-amp stays in a
closed loop through the thesis's holding capacitor (its Cs, section 4.4), one
a side from the output that feeds the summing node, six moscap_6u cells in
parallel with their wells on the output. A tgate_unit closes its other plate
onto the summing node in phase 1 and a second one onto VCM in phase 2. Both
plates sit near VCM, so the capacitor works at 0 V, about 510 fF (2.36
fF/um2, the architecture's operating-point table), which gives a phase-1 beta
of 510 / (510 + 6059) = 0.0776. Its bias does not matter, because it only
closes the loop and, ideally, carries no charge (thesis, section 6.4.8). In
phase 2 it loads each output with about 0.5 pF more, which every phase-2
figure of this datasheet includes.

``python3 -m sauce.measure.loopgain --phase 1`` rebuilds the phase-1 network
(summing1_4u of benches/network_4u.inc: the units' summing-side devices, node
A's capacitance and each unit's reset nmos on VDD, with the next stage's
array on each output) and reads the loop as in phase 2. The table gives the
phase-1 figures of the signoff run (bench loopgain_p1).

.. list-table:: Phase 1, 4 um unit
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - phase margin (deg), row phase1_margin
     - 86.02
     - 82.35
     - 88.32
   * - loop bandwidth (MHz)
     - 3.74
     - 3.31
     - 4.33
   * - loop gain at 10 Hz (dB)
     - 59.20
     - 54.99
     - 63.83
   * - beta at the crossover
     - 0.0780
     - 0.0790
     - 0.0767
   * - common-mode margin (deg), row cm_phase_margin_p1
     - 73.74
     - 73.80
     - 73.32
   * - common-mode error (mV), row cm_error_p1
     - 6.04
     - 10.14
     - 2.03

The deck's beta at the crossover lies within 1 % of the hand count at tt
(``tests/test_loopgain_check.py``, band 0.9 to 1.1). The holding capacitor
was sized on the margin and the bandwidth: 510 fF keeps the margin above
80 deg at every corner and the loop at 3.3 to 4.3 MHz, and the capacitor takes
216 um2 of gate a side. The architecture's probe gave 80 to 87 deg and 1.5 to
6 MHz for 0.5 to 1.5 pF.

Tying each output to its own summing node through the same switch (bench
loopgain_tied, design review C14) gives 19.40, 13.23 and 26.92 deg at tt,
ss_hot and ff_cold, at 13.4, 9.3 and 20.0 MHz, below the 29 to 31 deg of the
architecture's probe, because this op-amp's first stage has more gm. The
self-tied phase 1 stays ruled out.

The phase-1 loop's 60 dB at 10 Hz is the op-amp's gain times 0.078.

``python3 -m sauce.measure.phase_change`` runs the op-amp through a phase
change in the switched schematic network of one stage: two
cap_array_stage_4u halves whose node A resets on P1E, tgate switches on
every input bit's and feedback net's plates (tgate_x8 for B2, B3 and CF,
tgate_unit otherwise), the holding capacitors, and a next stage's array held
on each output in both phases. The clock runs at 1 MHz with 5 ns gaps and
P1E falling 2 ns ahead of P1, and the input holds +0.32 V differential. The
second period is read. Resetting the input and feedback units returns the
charge that phase 2 moved, so the output ideally holds its phase-2 value
through phase 1 (thesis, section 6.4.8). The table gives the signoff run's
figures (bench phase_change).

.. list-table:: Phase change, 4 um unit
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - output at the end of phase 2, code 15 (V)
     - 0.2999
     - 0.2999
     - 0.3000
   * - excursion through phase 1, code 15 (mV)
     - 19.3
     - 19.5
     - 29.7
   * - excursion through phase 1, code 1 (mV)
     - 0.21
     - 0.19
     - 0.26
   * - recovery into phase 2 to 0.6 mV, code 15 (ns)
     - 35.1
     - 39.7
     - 47.2
   * - recovery into phase 2 to 0.6 mV, code 1 (ns)
     - 23.9
     - 28.0
     - 19.4
   * - common-mode settling in phase 1, code 15 (ns), row cm_settling_p1
     - 10.1
     - 11.2
     - 10.4

At code 15 the output leaves its value by about 20 mV at the edge of
phase 1, while the plates and node A switch, and returns within the phase.
A following stage that switches its array onto the output at the start of
phase 1, as neighbouring stages on opposite phases do, kicks the output far
more. At the 4 um unit that kick does not settle to 0.1 % within 200 ns at
ss, 1.08 V, -40 C or at ff, 85 C, 1.32 V. At code 1 the output moves by
0.2 mV. Recovery into phase 2 takes 19 to 47 ns, well inside the 190 ns of
row 5. The common mode settles within 1 mV in about 11 ns, against the
row's 190 ns. ``tests/test_phase_change_bench.py`` checks the switch wiring
of codes 1 and 15, the clock's gaps and the reading of a synthetic record
against hand values.

10 Step bench
=============

``python3 -m sauce.measure.opstep --unit 4`` runs the op-amp in the same
network. Switches hold the summing nodes at VCM for the operating point
and open 2 ns in. The input plates then step to a differential -0.32 V at
10 ns and to +0.32 V at 260 ns, which the stage's 15/16 turns into an
output step from -0.3 to +0.3 V. The second step is read for 500 ns, with
reltol 1e-4. settle_ns is the time until the differential output stays
within 0.6 mV of its end value, cm_error_mv the distance of the output common
mode from VCM at the end, cm_settle_ns the time until the common mode stays
within 1 mV of its end value, and cm_peak_mv its greatest excursion. The
operating point gives idd_ua and headroom_mv (section 5).

11 Miller capacitor
===================

The thesis holds its MOS capacitors in accumulation. This one cannot be.
Its plates are O1 (0.65 to 0.91 V over the corners) and the follower's
output F (about 0.25 V), and a pmos capacitor reaches accumulation only
near 1.1 V gate above well, which would put F about 0.45 V below VSS at
ss_hot. ``python3 -m sauce.measure.miller`` (bench miller of ``signoff run
signoff/weight_stage.toml``) reads the capacitor's two fingers at their
bias, the same fingers at 1.2 V gate above well, and three attempts. The
project row miller_accumulation asks for 90 % of the accumulated value and
carries the three attempts as out_of_reach records. It stands unmet in
signoff/pending (sauce:study:miller_accumulation) with its best figure.
The table gives the bench's figures.

.. list-table:: Miller capacitor, one side, from the signoff run
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - gate above well, O1 - F (V)
     - 0.527
     - 0.409
     - 0.655
   * - capacitance at the bias (fF)
     - 700.4
     - 647.3
     - 773.5
   * - attempt 1, this design: over the accumulated value
     - 0.298
     - 0.286
     - 0.316
   * - attempt 2, F at the sink's floor of 0.1 V: gate above well (V)
     - 0.677
     - 0.545
     - 0.814
   * - attempt 2: over the accumulated value
     - 0.382
     - 0.341
     - 0.451
   * - attempt 3, turned round (gate on F below the well on O1): at F - 0.15 V and F + 0.15 V (fF)
     - 2361 and 1613
     - 2113 and 618
     - 2532 and 2357
   * - conductance at 10 Hz (nS)
     - 0.021
     - 0.007
     - 0.056
   * - open-loop gain, MOS capacitor (dB)
     - 81.12
     - 77.12
     - 85.45
   * - open-loop gain, ideal capacitor of equal value (dB)
     - 81.13
     - 77.12
     - 85.48
   * - gain lost to the MOS capacitor (dB)
     - 0.009
     - 0.002
     - 0.031

Turned round, the capacitor sits in strong inversion, not accumulation, and
changes by a factor of 3.4 over the swing at ss_hot, where the depletion
capacitor changes by the 502 to 633 fF of the architecture's probe. The
held-in-depletion form stays.

The architecture's probe lost 4 to 9 dB of DC gain at ff to its MOS Miller
capacitor, with gate tunnelling suspected. This op-amp does not: with an
ideal capacitor of the same value in a copy of the netlist, the open-loop
gain rises by at most 0.031 dB, at ff_cold. The capacitor's conductance at
10 Hz, which holds its gate current's slope, is 0.056 nS at ff_cold against
a first-stage output conductance g1 of 509 nS (section 4), four orders of
magnitude below it. Gate tunnelling through 200 um2 of gate therefore does
not set the gain here. The probe's netlist is not part of the project and
was not rerun, so its loss stays unexplained. ``tests/test_miller_bench.py``
compares the bench's capacitance with the model point's Cc (within 5 %) and
its MOS-capacitor gain with the loop-gain bench's open-loop gain (within
0.1 dB).

12 Noise
========

``python3 -m sauce.measure.opnoise`` runs ngspice .noise in both networks
with every network resistor noiseless and every switch a noiseless resistor,
so only the op-amp's devices count. The phase-2 figure is the differential
output noise from 10 kHz to 1 GHz. The phase-1 figure is the summing nodes'
difference over the same band, which the capacitors hold at the end of phase
1 and phase 2 carries to the output by 1/beta - 1 (1.157 at 4 um). The
sampled terms are those of sauce.design.ktc in the unit-size study (120.4 uV
at 4 um, 156.8 uV at 3 um, differential). The table gives the signoff run's
figures (benches opnoise and opnoise_3u), in uV rms differential at the
output.

.. list-table:: Output noise
   :header-rows: 1

   * - Term
     - 4 um tt
     - 4 um ss_hot
     - 4 um ff_cold
     - 3 um tt
     - 3 um ss_hot
     - 3 um ff_cold
   * - op-amp, phase 2
     - 257.5
     - 292.7
     - 217.7
     - 289.5
     - 325.9
     - 247.7
   * - op-amp, phase 1, at the output
     - 55.5
     - 64.8
     - 45.3
     - 77.4
     - 90.3
     - 63.2
   * - sampled terms
     - 120.4
     - 120.4
     - 120.4
     - 156.8
     - 156.8
     - 156.8
   * - total
     - 289.6
     - 323.0
     - 252.9
     - 338.2
     - 372.8
     - 299.9
   * - 2 gamma n kT / (beta Cc), phase 2
     - 173.0
     - 198.7
     - 143.2
     - 176.8
     - 203.1
     - 146.4

The bench reads 1.49 times the hand count in phase 2 and 1.46 times in
phase 1 at tt (n = 1.76 from the pair's and the loads' gm, gamma = 2/3,
Cc = 700 fF), because the hand count leaves out the second stage, the
cascodes and the followers (``tests/test_opnoise_bench.py``, band 1 to 2).
The op-amp's phase-2 noise is most of the total, as design review C15 feared.
At 4 um the total is 253 to 323 uV against the 200 uV stretch limit of the
output noise, and at 3 um 300 to 373 uV. The larger unit lowers the total by
about 14 % and the op-amp sets the rest, through its Miller capacitor and the
first stage's excess factor. Step 6 chooses the unit from this table.
A switch's noise was checked once: the holding capacitor's two kit switches
in place of noiseless resistors add 0.5 % to the phase-2 figure at tt (a
probe run outside the benches).

13 Open items
=============

The op-amp has a schematic only. Its layout, extraction and the rows after
extraction and its headroom over mismatch and at the corner crossings come
in later issues, and each stands in signoff/pending. The phase-change bench
runs the schematic cells of the array and the switches; the stage's layout
replaces them in step 7. The resistors of
the CMFB run at the typical resistor corner, because no corner of the
specification sets one; their value sets only the sense node's pole.
