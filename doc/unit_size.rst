.. ============================================================================
.. doc/unit_size.rst               density and unit size of the series unit
.. ============================================================================

=======================================
Density and unit size of the capacitors
=======================================

1 Design
========

A slot of cap_array holds one series unit: the plate-side capacitor P, a lane
and the summing-side capacitor S. Each capacitor is an sg13_lv_pmos whose gate
sits below its n-well. The well is a plate, so every capacitor needs its own
well with an n-well tap ring inside it, and wells of different nets must be
NW.b1 (1.8 um) apart. The lane between P and S holds the substrate-tap strip
and the nmos reset switch of node A, and every slot keeps NW.b1 to the next
one. The gate area is therefore a small part of the slot. At W = L = 3 um two
gates of 9 um2 each fill 17.5 % of the 102.8 um2 slot, and the rest is fixed
overhead of about 2.5 um on each side of a core plus the lane.

The table gives the hand count of the slot at W = L = 3 um, term by term from
the rule values of sauce/tech/rules.py and the drawing constants of
sauce/primitives/moscap.py. tests/test_unit_size.py checks it against the
tiler's Frame and against the drawn array, whose B0 well measures 5.48 um by
5.19 um and whose substrate ring measures 102.37 um by 62.31 um.

.. list-table:: Slot of the series unit at W = L = 3 um
   :header-rows: 1
   :widths: 40 30 30

   * - Term
     - Across (um)
     - Up (um)
   * - gate (L across, W up)
     - 3.00
     - 3.00
   * - source and drain ends, 2 x (Cnt.c + Cnt.a + Cnt.f)
     - 0.68
     -
   * - ring gaps (0.36 each side, 0.75 above the gate head)
     - 0.72
     - 1.11
   * - n-well tap ring, 2 x (Cnt.a + 2 Cnt.c)
     - 0.60
     - 0.60
   * - NW.e beyond the ring, 2 x 0.24
     - 0.48
     - 0.48
   * - one well
     - 5.48
     - 5.19
   * - second well
     - 5.48
     -
   * - lane: NW.f, tap strip, Act.b, switch Activ, Metal1 jog clearance
     - 1.95
     -
   * - NW.b1 to the next slot
     - 1.80
     - 1.80
   * - slot
     - 14.71
     - 6.99

The lane is the same at every size, so only the two wells grow with W and L.

The parallel pair has no tiler, and its slot is derived from the same rules,
not drawn. Its two wells lie on different nets (the plate X and the bias node
BP), so NW.b1 separates them. The gap holds the substrate-tap strip, which
needs NW.f + 0.30 um + NW.f = 0.78 um, so the lane is NW.b1 wide. The slot is
therefore 0.15 um narrower than the series unit's, 14.56 um by 6.99 um at
3 um. The pair's reset switches for BN and BP are not counted. A merge across
slots is not counted either, because the tiler keeps the NW.b1 pitch where it
merges wells of one net.

2 Density
=========

The capacitance C of one device at its bias VCM = 0.6 V, gate below well, tt,
comes from one ngspice deck that holds every size (AC current into the held
gate at 1 MHz, as in benches/cv_moscap.sp). The series unit transfers
C1 C2 / (C1 + C2 + CA) and the pair C(VCM) + C(VDD - VCM), which is 2 C at tt.
CA is node A's capacitance to VSS: the off switch's share from the same deck
(0.52 fF) plus 0.92 fF of wiring, taken from Magic's moscap_series at 3 um and
scaled by the length of node A's Metal2 run.

The cap_cmim unit has the series unit's capacitance (equal kT/C) at each size.
Its capacitance is 1.5 fF/um2 times the area plus 0.04 fF/um times the
perimeter (cmim_core in the kit's capacitors_mod.lib, cap_carea of section
cap_typ in cornerCAP.lib). The units stand MIM.b (0.60 um) apart on one
Metal5 plate, the summing node, so MIM.c (0.60 um Metal5 enclosure) applies at
the array's edge only and is not counted. MIM.a (1.14 um), MIM.f (1.3 um2) and
MIM.g (5625 um2) bound the side. The rule values are those of the kit's
KLayout DRC deck (sg13g2_tech_default.json). An AC run of the kit's cap_cmim
of 5.835 um square gave 52.004 fF, the formula's value. Top-plate routing on TopMetal1
is not counted, so the cap_cmim figure is an upper bound of its density.

The table gives the densities at each size, from ``python3 -m
sauce.design.unit_size`` (``make study-unit-size``).

========== ============= ========== =============== ====== ======= =========== ========= =============== ============= ============== =============
W = L (um) Slot (um)     Slot (um2) Pair slot (um2) C (fF) CA (fF) Series (fF) Pair (fF) Series (fF/um2) Pair (fF/um2) cmim side (um) cmim (fF/um2)
========== ============= ========== =============== ====== ======= =========== ========= =============== ============= ============== =============
2          12.71 x 5.99  76.1       75.2            46.34  1.32    22.85       92.69     0.300           1.232         3.850          1.154
3          14.71 x 6.99  102.8      101.8           104.03 1.44    51.66       208.06    0.502           2.044         5.815          1.255
4          16.71 x 7.99  133.5      132.3           184.71 1.56    91.96       369.42    0.689           2.792         7.777          1.311
5          18.71 x 8.99  168.2      166.9           288.37 1.69    143.77      576.75    0.855           3.457         9.737          1.345
6          20.71 x 9.99  206.9      205.4           415.03 1.81    207.06      830.05    1.001           4.041         11.696         1.370
7          22.71 x 10.99 249.6      247.9           564.66 1.94    281.85      1129.33   1.129           4.555         13.654         1.387
8          24.71 x 11.99 296.3      294.5           737.29 2.06    368.13      1474.58   1.243           5.008         15.613         1.401
========== ============= ========== =============== ====== ======= =========== ========= =============== ============= ============== =============

The device gives 11.5 to 11.6 fF/um2 of gate at every size, so the density
follows the share of the slot that the gates fill. The series unit reaches
0.50 fF/um2 at 3 um, below the 0.57 fF/um2 of design review R5, because the
drawn slot (102.8 um2) is larger than R5's estimate of 92 um2. It rises to
1.24 fF/um2 at 8 um. cap_cmim at equal capacitance stays denser at every
size: 2.5 times the series unit's density at 3 um, 1.9 times at 4 um and
1.13 times at 8 um. The pair transfers four times the series unit's
capacitance from the same gates. At 3 um it reaches 2.04 fF/um2, 1.5 times a
cap_cmim of its own 208 fF (1.37 fF/um2, the 6 um row's cap_cmim). The
paper's table 1 gives 0.43 and 0.49 fF/um2 for the serial form and 1.60 and
1.97 fF/um2 for the parallel form in processes of 0.25 um and 0.18 um, close
to the 3 um unit's figures here. Its MIM capacitor gives 0.70 fF/um2, half
the kit's cap_cmim.

Equal capacitance is not equal noise between the two forms. For equal sampled
noise the series unit needs four times the pair's gate area (``sauce.design.ktc.series_to_parallel_area``).

3 Stage at each unit size
=========================

3.1 Array
---------

The weight stage's array of one half, cap_array(WEIGHT_STAGE) with gdstk
bodies, is built at each size into build/unit_size and measured there. Its
merged wells are traced by the project extraction's ``sauce.extract.wells``
and each gets the ddnwpsub junction at 0.6 V (``sauce.design.wells``). At
2 um the tiler refuses T0, because 1/8 of the unit is 0.25 um against its
floor of 0.3 um, and the 2 um row is drawn with T0 at 0.35 um (fraction
0.175) on the same grid. The area and junctions of that row are therefore
those of a stand-in.

3.2 Phase-2 network
-------------------

At full-scale code every input bit and the feedback capacitor of 16 units
(CF, CFH and T2 at trim 4) are active. The hand count of design review R3
is made per half as follows.

- SUM carries C2 (C1 + CA) / (C1 + C2 + CA) of every active unit (the idle
  trims T0 and T1 included) and the junctions of its merged S wells.
- beta is the feedback capacitor's transferred capacitance over everything on
  SUM.
- The load per output is the feedback network seen from the output,
  CF (1 - beta), the junctions of the feedback capacitor's P wells, and one
  more full-scale input array, 15 units of C1 (C2 + CA) / (C1 + C2 + CA) with
  the junctions of its P wells (B0 to B3).

The op-amp's input capacitance is not counted. The coupling of node A to SUM
that Magic extracts in the array (1.6 to 2.5 fF per unit) is not counted
either.

3.3 Output noise
----------------

The output noise is rms differential at the end of phase 2, twice the
variance of one half. The sampled terms come from ``sauce.design.ktc``:

- two plate events per input bit and period, one when the bit's VCM switch
  opens at the end of phase 1 and one when the input settles at the end of
  phase 2, each ``series_plate`` of the bit's units with the junction of its P
  wells,
- one reset of the feedback capacitor at the end of phase 1, a
  ``series_plate`` of 16 units with no junction, because the output holds its
  plate.

The charge variance on SUM is divided by the square of the feedback
capacitance. Node A's own term is left out, because node A opens on P1E before
P1 releases SUM, so its charge on SUM stays constant and cancels (the ktc
docstring). The op-amp adds n kT / (beta C_load) per half with n = 2.5. The
factor is gamma (1 + gm_load / gm_in) = 4/3 (gamma = 2/3, gm_load = gm_in)
times C_load / Cc = 1 / 0.55, because a two-stage Miller op-amp's noise
bandwidth is set by Cc, not by the load.

3.4 Op-amp current
------------------

The current comes from a two-stage Miller model of one half circuit, with
these values.

.. list-table:: Op-amp model
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - crossover (beta x UGF)
     - wc = beta gm1 / Cc
   * - second pole
     - p2 = gm2 / C_load = wc / tan(25 deg), for 65 deg of phase margin
   * - Miller capacitor
     - Cc = 0.55 C_load, the share of the probe of *sauce architecture*, section 3 (0.9 pF for 1.65 pF)
   * - gm/Id
     - 15 /V in the first stage (nmos input pair in moderate inversion), 10 /V in the second (pmos common source)
   * - slew rate
     - SR = min(2 I1 / Cc, I2 / (C_load + Cc)), where I1 and I2 are the currents of one side
   * - settling
     - (V - SR tau) / SR + tau ln(SR tau / (0.001 V)) with tau = 1 / wc while slewing, else tau ln(1000). V = 0.3 V, one side of a 0.6 V differential step
   * - time allowed
     - 190 ns: row 5's 200 ns less two non-overlap gaps of 5 ns ahead of phase 2's plates
   * - current
     - 2 (I1 + I2), least over a second-stage current of 1 to 5 times its pole's need, plus 27 uA of bias and CMFB (the probe's 136 uA less its two stages) and 5 uA for the clock generator and code logic (estimate)

The first stage's output node and the right-half-plane zero are left out. The
source follower of the thesis's section 7.3 removes the zero.

The model was compared once with the architecture's probe at its own load
(1.65 pF), beta (0.4) and Miller capacitor (0.9 pF), by ``python3 -m
sauce.design.unit_size``. The table gives the comparison.

.. list-table:: Model against the probe at tt
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Model
     - Probe
     - Ratio
   * - beta x UGF at the probe's currents (9.5 uA per side, 45 uA per side)
     - 10.08 MHz
     - 9.5 MHz
     - 1.06
   * - settling to 0.1 % at the probe's currents
     - 109.1 ns
     - 89 ns
     - 1.23
   * - current of the two stages to settle in 89 ns
     - 82.9 uA
     - 109 uA
     - 0.76
   * - with bias and CMFB
     - 109.9 uA
     - 136 uA
     - 0.81

The model is 20 to 25 % optimistic against the probe and well within a factor
of two. Part of the gap is the probe's phase margin of 75 deg against the
model's 65 deg.

3.5 Results
-----------

The table gives the stage at each unit size, from ``python3 -m
sauce.design.unit_size``. The array density is the transferred capacitance of
every active unit over the array's outline, dummies and buses included. The
current of the stage holds the op-amp's two stages, bias and CMFB, and the
clock generator and code logic, against the 200 uA of row 6. The noise limit
is the stretch row output_noise, 200 uV rms differential.

========== ======== =========== ============== ============== ============== ====== ========= ========== ================= =============== ==========
W = L (um) Grid     Array (um2) Per unit (um2) Array (fF/um2) SUM wells (fF) beta   Load (fF) Noise (uV) Both arrays (um2) Two stages (uA) Stage (uA)
========== ======== =========== ============== ============== ============== ====== ========= ========== ================= =============== ==========
2          9 x 7 \* 5376.5      158.1          0.133          179.25         0.3989 931.1     324.7      10753.1           21.9            53.9
3          9 x 7    7149.6      210.3          0.227          219.22         0.4438 1664.5    229.5      14299.2           38.0            70.0
4          7 x 9    9413.6      276.9          0.307          264.35         0.4636 2670.0    176.7      18827.2           60.2            92.2
5          9 x 7    11451.8     336.8          0.394          308.70         0.4747 3925.9    143.8      22903.5           88.0            120.0
6          9 x 7    13980.8     411.2          0.465          358.21         0.4813 5455.3    121.0      27961.6           121.9           153.9
7          9 x 7    16761.9     493.0          0.528          410.91         0.4857 7250.8    104.4      33523.8           161.6           193.6
8          9 x 7    19795.0     582.2          0.583          466.79         0.4888 9312.5    91.8       39589.9           207.2           239.2
========== ======== =========== ============== ============== ============== ====== ========= ========== ================= =============== ==========

The row marked * is the stand-in of section 3.1. The grid is given as rows by
columns, rings included. The tiler turns the grid at 4 um, because that
outline is the smaller one there.

The table gives the op-amp model's design and the two parts of the noise of
one half at each size, from the same command.

========== ======= ======= ======= ================ ===== ============ ===========
W = L (um) I1 (uA) I2 (uA) Cc (fF) beta x UGF (MHz) Slews Sampled (uV) Op-amp (uV)
========== ======= ======= ======= ================ ===== ============ ===========
2          3.29    7.67    512.1   6.12             yes   157.6        167.0
3          5.29    13.72   915.5   6.12             yes   110.9        118.4
4          8.12    22.01   1468.5  6.12             yes   85.1         91.5
5          11.65   32.36   2159.3  6.12             yes   69.1         74.6
6          15.97   44.96   3000.4  6.12             yes   58.1         62.8
7          21.04   59.76   3988.0  6.12             yes   50.1         54.2
8          26.85   76.75   5121.9  6.12             yes   44.0         47.7
========== ======= ======= ======= ================ ===== ============ ===========

Every size settles in exactly the 190 ns allowed, at the same crossover,
because the load, the Miller capacitor and the currents scale together. The
current therefore grows in proportion to the load, and the noise falls as its
square root. The array's figures at 3 um agree with the cap_array datasheet
(7149.6 um2, 210.3 um2 per unit, 219.22 fF on SUM), and its density of
0.227 fF/um2 with the array charge bench's 0.228 fF/um2. The load of
1664.5 fF and beta of 0.444 at 3 um compare with the architecture's 1.65 pF
and 0.4. beta lies above R3's 0.39 to 0.42, because the merged S wells carry
219 fF instead of about 450 fF.

4 Choice
========

The unit is W = L = 4 um. It is the smallest size whose noise estimate stays
within 90 % of the 200 uV stretch limit and whose stage stays within the
200 uA budget.

.. list-table:: Chosen unit
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - 4 um
     - 3 um (plan)
   * - series unit, transferred at tt
     - 91.96 fF
     - 51.66 fF
   * - density of the slot
     - 0.689 fF/um2
     - 0.502 fF/um2
   * - density of the stage's array
     - 0.307 fF/um2
     - 0.227 fF/um2
   * - output noise, rms differential
     - 176.7 uV
     - 229.5 uV
   * - both halves' arrays
     - 18827 um2
     - 14299 um2
   * - load per output, beta
     - 2670 fF, 0.464
     - 1664.5 fF, 0.444
   * - op-amp's two stages, model
     - 60.2 uA
     - 38.0 uA
   * - stage current, model with allowances
     - 92.2 uA
     - 70.0 uA

The sampled terms alone give 157 uV at 3 um, so the plan's unit misses the
stretch limit with any op-amp excess factor above about 1.4. At 4 um the
estimate meets the limit for n up to about 3.8, which covers the
uncertainty of the assumed 2.5. The settling current stays under half the
budget at 4 um, and even scaled up by the probe's 24 % the stage takes about
114 uA. Area grows by 32 %. Sizes of 5 um and more cost more area and current
for noise margin the stretch row does not ask for, and 8 um breaks the
budget.

A finer run, ``python3 -m sauce.design.unit_size --sizes 3.2 3.6``, gave
216.7 uV at 3.2 um and 194.6 uV at 3.6 um (17124 um2 for both arrays,
82.7 uA). The 3.6 um unit meets the limit by 2.7 % only, which the assumed
excess factor cannot support. Note that the trim unit T0 is 1/8 of W and
must lie on the 5 nm grid, so W must be a multiple of 0.04 um (3.5 um is
refused).

The op-amp is sized next for the 4 um unit: 2.67 pF per output and beta
0.46 in phase 2. The load of one following input array grows from about
1 pF to about 1.6 pF per output. The generators keep their range of 1 to
10 um.

5 Checks
========

Every figure of the study was compared once with a hand count or a second
simulation by ``pytest tests/test_unit_size.py``, as the table gives.

.. list-table:: Second methods
   :header-rows: 1
   :widths: 30 20 50

   * - Figure
     - Study
     - Second method
   * - slot at 3 um
     - 14.71 um x 6.99 um
     - hand count of section 1 from the rule values, and the drawn B0 well and substrate ring of the built array
   * - pair slot at 3 um
     - 14.56 um x 6.99 um
     - hand count of section 1
   * - device C at 3 um
     - 104.03 fF
     - cv_moscap c060_ff at tt, 104.03 fF (*C(V) bench of the MOS capacitor cells*, section 5)
   * - device C at 6 um
     - 415.03 fF
     - W L times 11.52 fF/um2 of the architecture's operating-point table, 414.7 fF
   * - series unit at 3 um
     - 51.66 fF
     - cv_series c060_ff at tt, 51.91 fF with 0.5 fF on node A against 1.44 fF here
   * - pair at 3 um
     - 208.06 fF
     - cv_parallel c060_ff at tt, 208.06 fF
   * - cap_cmim formula
     - 5.835 um for 52.004 fF
     - AC run of the kit's cap_cmim of 5.835 um square, 52.004 fF
   * - array at 3 um
     - 7149.6 um2, 219.22 fF on SUM
     - cap_array datasheet, section 5 and R3 of the design review table
   * - array density at 3 um
     - 0.227 fF/um2
     - array charge bench, 1632.6 fF in 7149.6 um2, 0.228 fF/um2
   * - beta and load at 3 um
     - 0.444, 1664.5 fF
     - architecture section 5 and design review R3: about 0.4 and 1.65 pF
   * - output noise
     - closed forms
     - a hand count with equal capacitors and no parasitics, where every term is kT over a multiple of the unit
   * - op-amp current
     - model
     - the architecture's probe, section 3.4

6 What was not run
==================

The study is an estimate. The points below were not run or are assumed.

- Only tt was simulated. The corners move the device capacitance by about
  6 % (C(V) bench datasheet) and do not change the ranking of the sizes.
- The output noise is a hand count. The op-amp's excess factor 2.5 is assumed,
  not taken from a .noise run, and no trnoise study was run.
- The op-amp current is a model. The phase-1 loop (unity feedback into the
  summing nodes with node A at VSS, design review C5), the recovery from
  phase 1, the gain and the headroom are not in it. Their loads scale with
  the unit like the phase-2 load, so the ratios between sizes carry over.
- The 27 uA of bias and CMFB are taken from the probe, and the 5 uA for the
  clock generator and code logic are an estimate.
- The non-overlap gaps of 5 ns are assumed, because the clock generator is
  not built.
- The pair's slot is derived, not drawn, and the cap_cmim array is neither
  drawn nor routed.
- The 2 um array is a stand-in with T0 at 0.35 um.
- Node A's wiring is scaled from one extraction at 3 um, and no array was
  extracted at another size.
