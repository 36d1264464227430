.. ============================================================================
.. doc/switch_clock.rst            transmission gate and clock generator
.. ============================================================================

===============================================
sauce switch and clock generator: tgate, clkgen
===============================================

1 Design
========

tgate is the weight stage's plate switch: an sg13_lv_nmos and an
sg13_lv_pmos in parallel from A to B, with its own inverter, so that one
control input EN closes the switch when high. The nmos fingers sit below the
pmos fingers in one n-well on VDD, the gate bars of each row form the EN and
ENB lines, and A and B alternate from finger to finger on two Metal2 tracks.
The inverter is one nmos and one pmos finger at 0.13 um with the switch's own
finger widths. The cell sits in the p+ substrate ring of guard_ring on VSS.

clkgen makes the stage's two non-overlapping phases from CLK. Each phase is a
NAND of the clock (CLK for phase 1, its complement for phase 2) and the other
phase's feedback, followed by an inverter to an early phase E, four long
inverters (L = 0.9 um) to a late phase L, and the output drivers. The
feedback of each phase is an inverter on its loaded output P1 or P2, so a
phase starts only after the other phase's output has fallen. P1E, the early
phase 1 for the node-A reset switches, is L1 AND E1: it rises with P1 and
falls four delay stages before P1, so node A is frozen before any phase-1
plate opens. The complements P1B, P1EB and P2B come from their own drivers.
The 27 gates are drawn by the project's generator (sauce/primitives/logic.py)
as one row with a continuous p-tap VSS rail below and n-tap VDD rail above,
every net rising on Metal2 to a Metal3 track above the row, and the row sits
in the substrate ring.

The table lists clkgen's gates by kind, each finger one kit device of one
gate.

.. list-table::
   :header-rows: 1

   * - Kind
     - nmos W / L (um)
     - pmos W / L (um)
     - Fingers per device
     - Used for
   * - inv
     - 0.5 / 0.13
     - 1.0 / 0.13
     - 1
     - CLK's complement, E, pre-drivers, feedback
   * - nand
     - 1.0 / 0.13, two in series
     - 1.0 / 0.13, two in parallel
     - 1
     - phase gates, P1E
   * - delay
     - 0.5 / 0.9
     - 1.0 / 0.9
     - 1
     - four a phase, E to L
   * - drive
     - 1.0 / 0.13
     - 2.0 / 0.13
     - 2
     - the six outputs

2 Ports and parameters
======================

The ports are listed below. tgate labels A, B and EN on Metal2, clkgen its
clock and phases on Metal3, and both label VDD on the n-tap and VSS on the
substrate ring.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
   * - tgate
     - A, B, EN, VDD, VSS
   * - clkgen
     - CLK, P1, P1B, P1E, P1EB, P2, P2B, VDD, VSS

tgate takes the parameters below, and clkgen none but the transistor body. A
value outside its range raises ValueError naming the parameter, its value and
the range, and no file is written. Equal parameters give equal GDS bytes.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Allowed
   * - ``wn``, ``wp``, the nmos and pmos width of one finger
     - 0.5 um, 1.0 um
     - 0.5 to 10 um, on the 5 nm grid
   * - ``l``, both switch devices
     - 0.13 um
     - 0.13 to 1.0 um
   * - ``fingers`` of each device
     - 1
     - 1 to 8
   * - ``body``
     - auto
     - auto, pcell, gdstk

3 Catalogue
===========

The unit switch and the 8-unit bit's switch are sized for one time constant
per bit. tgate_x8 is eight unit switches, so its resistance is an eighth of
the unit's and its charge eight times, and every bit settles alike and sees
the same voltage step from its switch. The default switch drives no unit of
the stage. Areas are signoff's ``CELL.area_um2`` of ``signoff run
signoff/primitives.toml``, equal for both bodies.

.. list-table::
   :header-rows: 1

   * - Cell
     - nmos / pmos finger W (um), fingers
     - Outline (um)
     - Area (um2)
   * - tgate
     - 0.5 / 1.0, 1
     - 4.29 x 5.69
     - 24.4
   * - tgate_unit
     - 1.0 / 2.0, 1
     - 4.29 x 7.19
     - 30.8
   * - tgate_x8
     - 2.0 / 4.0, 4
     - 7.62 x 10.19
     - 77.6
   * - clkgen
     - 27 gates
     - 48.06 x 11.00
     - 528.4

4 Checks
========

All four cells pass signoff's DRC, LVS and pex on both bodies, the kit's
KLayout LVS (``make kit-lvs``) and the guard-ring check (``make
check-rings``), from ``signoff run signoff/primitives.toml`` with and without
``-D body=gdstk``. The benches below run on the project extraction, which
holds Magic's capacitances and the well junctions but no wiring resistance,
so the on-resistance is that of the devices alone.

5 Switch bench
==============

The switch bench (``benches/switch.sp``, post script ``python3 -m
sauce.measure.switch``) holds the three switches in three set-ups. A DC sweep
of A from VSS to vdd with B 1 mV above it and EN at vdd gives the
on-resistance. With EN at VSS, A and B are held at 0.8 and 0.4 V and then the
other way, and the greater current leaving B is the leakage. A transient
opens every switch at 20 ns and closes it at 40 ns, with EN's edges of
0.2 ns, while A is driven and B carries a capacitor. The capacitors are the
3 um unit (52 fF), eight of them, the stage's 4 um unit (92 fF) and eight of
those.

The table gives the on-resistance in kohm, the greatest over A = 0.4 to
0.8 V and at each rail, from the signoff run on the PCell body.

.. list-table::
   :header-rows: 1

   * - Switch
     - Over 0.4 to 0.8 V, tt / ss_hot / ff_cold
     - At VSS, tt / ss_hot / ff_cold
     - At vdd, tt / ss_hot / ff_cold
   * - tgate
     - 11.04 / 37.73 / 4.79
     - 1.48 / 2.14 / 1.14
     - 1.91 / 2.73 / 1.27
   * - tgate_unit
     - 5.10 / 16.55 / 2.28
     - 0.70 / 0.99 / 0.55
     - 0.98 / 1.40 / 0.66
   * - tgate_x8
     - 0.591 / 1.839 / 0.270
     - 0.083 / 0.116 / 0.066
     - 0.125 / 0.178 / 0.084

The resistance peaks between the rails, where both devices are near
threshold: for tgate_unit at 0.53 V at ss_hot, 0.60 V at tt and 0.66 V at
ff_cold. The unit's on-resistance at A = 0.6 V and tt (schematic) reads 1.29
times 1 / (gm_n + gm_p), each gm from a copy of the device in saturation at
the gate-source voltage the switch sees. Near threshold the saturated copies
gain current from drain-induced barrier lowering, which the closed switch
does not see (``tests/test_switch_bench.py``, band 0.8 to 1.6).

The table gives the leakage with the switch open, the turn-off time (EN
falling through vdd/2 to the inverter's output rising through vdd/2), and
the charge each rising EN edge draws, given as a capacitance.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - leakage, tgate / tgate_unit / tgate_x8 (pA)
     - 0.25 / 0.51 / 4.1
     - 3.4 / 7.0 / 56.3
     - 0.64 / 1.29 / 10.4
   * - turn-off, tgate / tgate_unit / tgate_x8 (ps)
     - 44.5 / 41.1 / 60.1
     - 66.0 / 61.7 / 83.1
     - 29.8 / 26.8 / 42.3
   * - EN of tgate_x8 (fF)
     - 19.2
     - 18.4
     - 20.1
   * - gate of one node-A reset switch, nmos 0.5 / 0.13 um (fF)
     - 0.85
     - 0.79
     - 0.91

The table gives the injected charge in fC with A at 0.6 V unless named. The
opening edge leaves qoff on the capacitor, positive when B rises, and the
closing edge draws qon from A's source beyond the charge that recharges the
capacitor.

.. list-table::
   :header-rows: 1

   * - Switch and capacitor
     - qoff, tt / ss_hot / ff_cold
     - qon, tt / ss_hot / ff_cold
   * - tgate, 52 fF
     - 0.165 / 0.153 / 0.170
     - 0.451 / 0.415 / 0.469
   * - tgate_unit, 52 fF
     - 0.307 / 0.284 / 0.319
     - 0.863 / 0.793 / 0.900
   * - tgate_unit, 92 fF
     - 0.301 / 0.279 / 0.310
     - 0.869 / 0.799 / 0.906
   * - tgate_unit, 52 fF, A at 0.45 V
     - 0.216 / 0.211 / 0.225
     - 0.725 / 0.697 / 0.727
   * - tgate_unit, 52 fF, A at 0.75 V
     - 0.427 / 0.391 / 0.467
     - 1.006 / 0.897 / 1.095
   * - tgate_x8, 416 fF
     - 2.378 / 2.206 / 2.472
     - 4.772 / 4.415 / 4.824
   * - tgate_x8, 736 fF
     - 2.308 / 2.142 / 2.370
     - 4.816 / 4.458 / 4.868
   * - tgate_x8, 416 fF, A at 0.45 V
     - 1.614 / 1.573 / 1.692
     - 3.641 / 3.633 / 3.464
   * - tgate_x8, 416 fF, A at 0.75 V
     - 3.441 / 3.153 / 3.753
     - 5.918 / 5.257 / 6.388

The pmos, twice the nmos's width, carries the larger channel and its gate
moves later, through the inverter, so B rises when the switch opens: 5.9 mV
on the unit's 52 fF and 5.7 mV on the x8's 416 fF at tt. The charge hardly
depends on the capacitor, and it grows with A, where the nmos carries less of
the channel. Over 40 fixed-seed mismatch samples at tt the spread is small:
sigma of qoff 0.0047 fC (unit, 52 fF) and 0.0097 fC (x8, 416 fF), of qon
0.0095 and 0.0242 fC. The samples draw each device of the deck in its order,
so these figures move when the deck's devices are reordered. In the stage every plate is driven again by its next
switch before a phase ends, so a plate switch's charge leaves no error in the
sampled output. Node A is the node that floats, and its reset switch opens on
P1E first (section 6).

6 Timing bench
==============

The timing bench (``benches/clock_timing.sp``, post script ``python3 -m
sauce.measure.clock``) drives CLK at 0.25, 1 or 2 MHz with 1 ns edges and a
50 % duty cycle and loads every output with 300 fF, above P1E's load in the
stage (126 node-A gates at 0.85 fF, section 5, and their RST wiring). It runs
three periods and a quarter and reads the second period at half the clock's
high level. gap21 runs from P2 falling to the earlier of P1 and P1E rising,
gap12 from the later of P1 and P1E falling to P2 rising, and the lead from
P1E falling to P1 falling.

The table gives the figures of the signoff run on the PCell body. The gaps and
the lead change by under 0.04 ns between 0.25, 1 and 2 MHz, so one value is
given for the three rates, the 1 MHz one.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - gap12 (ns)
     - 2.24
     - 3.39
     - 1.42
   * - gap21 (ns)
     - 2.57
     - 4.00
     - 1.69
   * - lead of P1E (ns)
     - 1.83
     - 2.61
     - 1.25
   * - P1 / P2 high time at 2 MHz (ns)
     - 247.6 / 247.6
     - 246.0 / 246.4
     - 248.4 / 248.5
   * - P1E high time at 2 MHz (ns)
     - 245.8
     - 243.5
     - 247.2
   * - P1 / P1E fall time, 10 to 90 % (ps)
     - 649 / 550
     - 893 / 851
     - 444 / 419
   * - greatest complement skew (ps)
     - 83
     - 221
     - 72
   * - supply current at 0.25 / 1 / 2 MHz (uA)
     - 0.69 / 2.73 / 5.46
     - 0.61 / 2.43 / 4.86
     - 0.77 / 3.04 / 6.07

gap21 is 0.3 to 0.6 ns longer than gap12 in the extracted cell and 0.08 ns
longer in the schematic at tt. The one difference between the two paths is
that E1 and L1 also drive P1E's NAND. Most of the current is the charge of
the loads, six outputs of 300 fF charged to vdd once a period, 2.16 uA at
1.2 V and 1 MHz against 2.73 uA in all. The schematic at tt reads 1.22 times
the loads' charge (``tests/test_clock_bench.py``, band 1.0 to 1.5).

The gap was compared at tt and 1 MHz on the schematic with a count of its
stages, the feedback inverter, the NAND, the early inverter, four delay
inverters, the pre-driver and the output driver, each at the delay of its
kind measured alone in a chain of like gates (27.7, 37.6, 419.5 and 279.9 ps
for inv, nand, delay and drive into 300 fF). The count gives 2.08 ns against
1.89 ns from the bench, a ratio of 0.91 (``tests/test_clock_bench.py``, band
0.8 to 1.25).

7 Rows
======

The rows below are derived from the weight stage's needs, with the
derivation beside each in signoff/primitives.toml. The switch rows hold at
every corner; the gap and lead rows at every corner and at 0.25, 1 and
2 MHz. The table gives the worst value of the signoff run on the PCell body
and its margin. The run with ``-D body=gdstk`` gave the same values, because
the two bodies give the same GDS bytes at these sizes.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - At
     - Margin
   * - switch_ron_unit
     - at most 30 kohm
     - 16.55 kohm
     - ss_hot
     - 13.45 kohm
   * - switch_ron_x8
     - at most 3.7 kohm
     - 1.839 kohm
     - ss_hot
     - 1.861 kohm
   * - clock_gap12
     - 0.8 to 5 ns
     - 1.42 ns, 3.43 ns
     - ff_cold, ss_hot at 2 MHz
     - 0.62 ns, 1.57 ns
   * - clock_gap21
     - 0.8 to 5 ns
     - 1.69 ns, 4.01 ns
     - ff_cold, ss_hot at 2 MHz
     - 0.89 ns, 0.99 ns
   * - clock_lead
     - at least 0.6 ns
     - 1.25 ns
     - ff_cold
     - 0.65 ns
   * - clock_high1
     - at least 200 ns
     - 246.0 ns
     - ss_hot, 2 MHz
     - 46.0 ns
   * - clock_high2
     - at least 200 ns
     - 246.4 ns
     - ss_hot, 2 MHz
     - 46.4 ns
   * - clock_idd
     - at most 4 uA
     - 3.04 uA
     - ff_cold, 1 MHz
     - 0.96 uA

The remaining figures of sections 5 and 6 are recorded as goals without a
bound.

8 Open items
============

The loads of the benches stand for the weight stage, which is built in steps
6 and 7: the phase lines' skew across the stage (0.1 ns in the gap and lead
derivations) and the code logic ahead of the bit switches (a NAND and a
drive-sized inverter, 0.51 ns at ss_hot) are estimates until then. The
extraction holds no wiring resistance. The timing bench runs at the corners
only, not over mismatch samples. The node-A reset switch measured for its
gate charge is a kit device of the bench, which signoff notes as a device in
no layout.
