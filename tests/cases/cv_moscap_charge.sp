cv_moscap_charge: moscap C at 0.6 V from charge over a 20 mV step
* ==============================================================================
* tests/cases/cv_moscap_charge.sp   moscap C(0.6 V) by transient charge
* ==============================================================================

* TOP held at 0 V, BOT steps 0.59 to 0.61 V at 100 ns
Xdut060 top060 bot060 0 moscap
Vbot060 bot060 0 pwl(0 0.59 100n 0.59 110n 0.61)
Vtop060 top060 0 dc 0

* charge meter on the held plate, as in the bench: v(q060) in V is the charge into TOP in fC
Fq060 0 q060 vtop060 1
Cq060 q060 0 1f
.ic v(q060)=0

.control
option reltol=1e-5 vntol=1e-9
tran 0.5n 150n 0 2n
linearize v(q060)
let q = v(q060)
* holds 10 ns on each side of the step, as in the series bench
let leak = (q[196] - q[176] + q[264] - q[244]) / 20
let c060_ff = (q[244] - q[196] - leak * 24) / 0.02
print c060_ff
.endc

.end
