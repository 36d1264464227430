array_charge: capacitance of each capacitor of cap_array_stage into SUM
* ==============================================================================
* benches/array_charge.sp        cap_array_stage, charge per port into SUM
* ==============================================================================

* SUM and VCM held at 0.6 V, node A reset through RST, one port stepped at a time
Xdut b0 b1 b2 b3 cf cfh t0 t1 t2 sum vcm rst 0 cap_array_stage
Vsum sum 0 dc 0.6
Vvcm vcm 0 dc 0.6
Vrst rst 0 pwl(0 {vdd} 100n {vdd} 105n 0)

* 20 mV steps, 100 ns apart from 250 ns
Vb0  b0  0 pwl(0 0.6 250n 0.6 260n 0.62)
Vb1  b1  0 pwl(0 0.6 350n 0.6 360n 0.62)
Vb2  b2  0 pwl(0 0.6 450n 0.6 460n 0.62)
Vb3  b3  0 pwl(0 0.6 550n 0.6 560n 0.62)
Vcf  cf  0 pwl(0 0.6 650n 0.6 660n 0.62)
Vcfh cfh 0 pwl(0 0.6 750n 0.6 760n 0.62)
Vt0  t0  0 pwl(0 0.6 850n 0.6 860n 0.62)
Vt1  t1  0 pwl(0 0.6 950n 0.6 960n 0.62)
Vt2  t2  0 pwl(0 0.6 1050n 0.6 1060n 0.62)

* charge meter: v(q) in V is the charge that leaves SUM's source, in fC
* Measured at the held plate, so the stepped plate's well junction is not counted.
Fq 0 q vsum 1
Cq q 0 1f
.ic v(q)=0

.control
option reltol=1e-5 vntol=1e-9
tran 0.5n 1100n 0 2n
linearize v(q)

* step at t0 = index k / 2 ns; gate tunnelling's mean slope is removed
let q = v(q)
foreach start 250 350 450 550 650 750 850 950 1050
  let k = $start * 2
  let leak = (q[k - 4] - q[k - 24] + q[k + 44] - q[k + 24]) / 20
  let c{$start} = (q[k + 24] - q[k - 4] - leak * 14) / 0.02
end
let cb0_ff  = c250
let cb1_ff  = c350
let cb2_ff  = c450
let cb3_ff  = c550
let ccf_ff  = c650
let ccfh_ff = c750
let ct0_ff  = c850
let ct1_ff  = c950
let ct2_ff  = c1050
print cb0_ff cb1_ff cb2_ff cb3_ff ccf_ff ccfh_ff ct0_ff ct1_ff ct2_ff

* ratios to bit 0, and the weight at code 15 and trim 4 (15/16 nominal)
let b1_ratio = cb1_ff / cb0_ff
let b2_ratio = cb2_ff / cb0_ff
let b3_ratio = cb3_ff / cb0_ff
let cf_ratio = ccf_ff / cb0_ff
let weight15 = (cb0_ff + cb1_ff + cb2_ff + cb3_ff) / (ccf_ff + ccfh_ff + ct2_ff)
let csum_ff = cb0_ff + cb1_ff + cb2_ff + cb3_ff + ccf_ff + ccfh_ff + ct0_ff + ct1_ff + ct2_ff
print b1_ratio b2_ratio b3_ratio cf_ratio weight15 csum_ff

* capacitance per unit at every code 1 to 15, and its spread over the codes
let code = vector(15) + 1
let bit0 = code - 2 * floor(code / 2)
let bit1 = floor(code / 2) - 2 * floor(code / 4)
let bit2 = floor(code / 4) - 2 * floor(code / 8)
let bit3 = floor(code / 8)
let unit = (bit0 * cb0_ff + bit1 * cb1_ff + bit2 * cb2_ff + bit3 * cb3_ff) / code
let spread_pct = 100 * (vecmax(unit) - vecmin(unit)) / mean(unit)
print spread_pct
.endc

.end
