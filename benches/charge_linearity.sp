charge_linearity: charge that moscap_series transfers against plate voltage
* ==============================================================================
* benches/charge_linearity.sp     moscap_series Q(v) into a held plate
* ==============================================================================

* one unit per VCM, Y held at VCM, node A reset through RST only
Xdut055 x055 y055 rst 0 moscap_series
Xdut060 x060 y060 rst 0 moscap_series
Xdut075 x075 y075 rst 0 moscap_series
Vy055 y055 0 dc 0.55
Vy060 y060 0 dc 0.60
Vy075 y075 0 dc 0.75

* reset until 100 ns, then node A floats
Vrst rst 0 pwl(0 {vdd} 100n {vdd} 105n 0)

* X: VCM at 200 ns, then -0.15, -0.075, +0.075 and +0.15 V, 50 ns a level
Vx055 x055 0 pwl(0 0.55 250n 0.55 260n 0.40 300n 0.40 310n 0.475 350n 0.475
+ 360n 0.625 400n 0.625 410n 0.70)
Vx060 x060 0 pwl(0 0.60 250n 0.60 260n 0.45 300n 0.45 310n 0.525 350n 0.525
+ 360n 0.675 400n 0.675 410n 0.75)
Vx075 x075 0 pwl(0 0.75 250n 0.75 260n 0.60 300n 0.60 310n 0.675 350n 0.675
+ 360n 0.825 400n 0.825 410n 0.90)

* charge meters: v(q) in V is the charge that X pushes into Y, in fC
Fq055 0 q055 vy055 1
Fq060 0 q060 vy060 1
Fq075 0 q075 vy075 1
Cq055 q055 0 1f
Cq060 q060 0 1f
Cq075 q075 0 1f
.ic v(q055)=0 v(q060)=0 v(q075)=0

.control
option reltol=1e-5 vntol=1e-9
tran 0.5n 460n 0 2n
linearize v(q055) v(q060) v(q075)

* levels read at the end of each hold, index k / 2 ns
* Gate tunnelling charges the meter at a nearly constant rate, so the slope of
* the hold at VCM (200 to 245 ns) is removed from every reading.
foreach unit 055 060 075
  let q = v(q{$unit})
  let leak = (q[490] - q[400]) / 90
  let q{$unit}_m2_fc = q[590] - q[490] - leak * 100
  let q{$unit}_m1_fc = q[690] - q[490] - leak * 200
  let q{$unit}_p1_fc = q[790] - q[490] - leak * 300
  let q{$unit}_p2_fc = q[910] - q[490] - leak * 420
end
print q055_m2_fc q055_m1_fc q055_p1_fc q055_p2_fc
print q060_m2_fc q060_m1_fc q060_p1_fc q060_p2_fc
print q075_m2_fc q075_m1_fc q075_p1_fc q075_p2_fc
.endc

.end
