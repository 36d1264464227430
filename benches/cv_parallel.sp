cv_parallel: incremental capacitance of moscap_parallel against VCM and signal
* ==============================================================================
* benches/cv_parallel.sp          moscap_parallel C(V), BN at 0 V, BP at vdd
* ==============================================================================

* one pair per VCM, SIG at VCM + signal
Xdut055 sig055 bn055 bp055 0 moscap_parallel
Xdut060 sig060 bn060 bp060 0 moscap_parallel
Xdut075 sig075 bn075 bp075 0 moscap_parallel

* meters on the held plates: the currents into BN and BP together are the
* plate-to-plate capacitance that a switched-capacitor stage transfers. The
* junction of SIG's well to VSS draws its current from Vsig and stays out.
Vbn055 bn055 0 dc 0
Vbn060 bn060 0 dc 0
Vbn075 bn075 0 dc 0
Vbp055 bp055 0 {vdd}
Vbp060 bp060 0 {vdd}
Vbp075 bp075 0 {vdd}
Vsig055 sig055 0 dc 0.55 ac 1
Vsig060 sig060 0 dc 0.60 ac 1
Vsig075 sig075 0 dc 0.75 ac 1

.control
* signal -0.15 V
alter vsig055 dc = 0.40
alter vsig060 dc = 0.45
alter vsig075 dc = 0.60
ac lin 1 1meg 1meg
set low = $curplot

* signal 0 V
alter vsig055 dc = 0.55
alter vsig060 dc = 0.60
alter vsig075 dc = 0.75
ac lin 1 1meg 1meg
set middle = $curplot

* signal +0.15 V
alter vsig055 dc = 0.70
alter vsig060 dc = 0.75
alter vsig075 dc = 0.90
ac lin 1 1meg 1meg
set high = $curplot

* C = Im(I)/(2 pi f) into BN and BP together for 1 V of drive, in fF
let scale = 1e15 / (2 * pi * 1e6)
let c055_low_ff  = imag({$low}.vbn055#branch + {$low}.vbp055#branch) * scale
let c060_low_ff  = imag({$low}.vbn060#branch + {$low}.vbp060#branch) * scale
let c075_low_ff  = imag({$low}.vbn075#branch + {$low}.vbp075#branch) * scale
let c055_ff      = imag({$middle}.vbn055#branch + {$middle}.vbp055#branch) * scale
let c060_ff      = imag({$middle}.vbn060#branch + {$middle}.vbp060#branch) * scale
let c075_ff      = imag({$middle}.vbn075#branch + {$middle}.vbp075#branch) * scale
let c055_high_ff = imag({$high}.vbn055#branch + {$high}.vbp055#branch) * scale
let c060_high_ff = imag({$high}.vbn060#branch + {$high}.vbp060#branch) * scale
let c075_high_ff = imag({$high}.vbn075#branch + {$high}.vbp075#branch) * scale
print c055_low_ff c055_ff c055_high_ff
print c060_low_ff c060_ff c060_high_ff
print c075_low_ff c075_ff c075_high_ff
.endc

.end
