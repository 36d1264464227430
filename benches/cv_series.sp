cv_series: incremental capacitance of moscap_series with node A floating
* ==============================================================================
* benches/cv_series.sp            moscap_series C(V) from charge into Y
* ==============================================================================

* one unit per VCM, Y held at VCM, X stepped, node A reset through RST only
Xdut055 x055 y055 rst 0 moscap_series
Xdut060 x060 y060 rst 0 moscap_series
Xdut075 x075 y075 rst 0 moscap_series
Vy055 y055 0 dc 0.55
Vy060 y060 0 dc 0.60
Vy075 y075 0 dc 0.75

* reset until 100 ns, then node A floats
Vrst rst 0 pwl(0 {vdd} 100n {vdd} 105n 0)

* X: 20 mV steps at 250, 400 and 550 ns around signal -0.15, 0 and +0.15 V
Vx055 x055 0 pwl(0 0.55 150n 0.55 200n 0.39 250n 0.39 260n 0.41 300n 0.41
+ 350n 0.54 400n 0.54 410n 0.56 450n 0.56 500n 0.69 550n 0.69 560n 0.71)
Vx060 x060 0 pwl(0 0.60 150n 0.60 200n 0.44 250n 0.44 260n 0.46 300n 0.46
+ 350n 0.59 400n 0.59 410n 0.61 450n 0.61 500n 0.74 550n 0.74 560n 0.76)
Vx075 x075 0 pwl(0 0.75 150n 0.75 200n 0.59 250n 0.59 260n 0.61 300n 0.61
+ 350n 0.74 400n 0.74 410n 0.76 450n 0.76 500n 0.89 550n 0.89 560n 0.91)

* charge meters: v(q) in V is the charge that X's step pushes into Y, in fC
* Metered on the held plate, the figure is the plate-to-plate capacitance that
* a switched-capacitor stage transfers. X's well junction to VSS draws its
* charge from Vx and stays out. The simulator integrates the meter and the
* devices alike, so the charge balances exactly even across the breakpoints,
* where a summed current does not.
Fq055 0 q055 vy055 1
Fq060 0 q060 vy060 1
Fq075 0 q075 vy075 1
Cq055 q055 0 1f
Cq060 q060 0 1f
Cq075 q075 0 1f
.ic v(q055)=0 v(q060)=0 v(q075)=0

.control
* the 20 mV steps need the tighter tolerance to resolve 0.01 % of C
option reltol=1e-5 vntol=1e-9
tran 0.5n 600n 0 2n
linearize v(q055) v(q060) v(q075) v(xdut055.a) v(xdut060.a) v(xdut075.a)

* step at t0 = index k / 2 ns, holds 10 ns long on each side
* gate tunnelling charges the meter in the holds, so its mean slope is removed
foreach unit 055 060 075
  let q = v(q{$unit})
  foreach start 250 400 550
    let k = $start * 2
    let leak = (q[k - 4] - q[k - 24] + q[k + 44] - q[k + 24]) / 20
    let c{$unit}_at{$start} = (q[k + 24] - q[k - 4] - leak * 14) / 0.02
  end
end

let c055_low_ff  = c055_at250
let c060_low_ff  = c060_at250
let c075_low_ff  = c075_at250
let c055_ff      = c055_at400
let c060_ff      = c060_at400
let c075_ff      = c075_at400
let c055_high_ff = c055_at550
let c060_high_ff = c060_at550
let c075_high_ff = c075_at550
print c055_low_ff c055_ff c055_high_ff
print c060_low_ff c060_ff c060_high_ff
print c075_low_ff c075_ff c075_high_ff

* node A after its reset, at 145 ns, before X moves
* The reset switch's turn-off leaves its charge on node A, so A freezes a little
* below VSS and every capacitor sees that much more bias than VCM.
let a055_mv = 1000 * v(xdut055.a)[290]
let a060_mv = 1000 * v(xdut060.a)[290]
let a075_mv = 1000 * v(xdut075.a)[290]
print a055_mv a060_mv a075_mv
.endc

.end
