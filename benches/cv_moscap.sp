cv_moscap: incremental capacitance of moscap against VCM and signal
* ==============================================================================
* benches/cv_moscap.sp             moscap C(V), gate grounded, well swept
* ==============================================================================

* one device per VCM, TOP (gate) at 0 V, BOT (well) at VCM + signal
Xdut055 0 bot055 0 moscap
Xdut060 0 bot060 0 moscap
Xdut075 0 bot075 0 moscap
Vbot055 bot055 0 dc 0.55 ac 1
Vbot060 bot060 0 dc 0.60 ac 1
Vbot075 bot075 0 dc 0.75 ac 1

.control
* signal -0.15 V
alter vbot055 dc = 0.40
alter vbot060 dc = 0.45
alter vbot075 dc = 0.60
ac lin 1 1meg 1meg
set low = $curplot

* signal 0 V
alter vbot055 dc = 0.55
alter vbot060 dc = 0.60
alter vbot075 dc = 0.75
ac lin 1 1meg 1meg
set middle = $curplot

* signal +0.15 V
alter vbot055 dc = 0.70
alter vbot060 dc = 0.75
alter vbot075 dc = 0.90
ac lin 1 1meg 1meg
set high = $curplot

* C = -Im(I)/(2 pi f) for 1 V of drive, in fF
let scale = 1e15 / (2 * pi * 1e6)
let c055_low  = -imag({$low}.vbot055#branch) * scale
let c060_low  = -imag({$low}.vbot060#branch) * scale
let c075_low  = -imag({$low}.vbot075#branch) * scale
let c055_ff   = -imag({$middle}.vbot055#branch) * scale
let c060_ff   = -imag({$middle}.vbot060#branch) * scale
let c075_ff   = -imag({$middle}.vbot075#branch) * scale
let c055_high = -imag({$high}.vbot055#branch) * scale
let c060_high = -imag({$high}.vbot060#branch) * scale
let c075_high = -imag({$high}.vbot075#branch) * scale
let dc055_pct = 100 * (c055_high - c055_low) / c055_ff
let dc060_pct = 100 * (c060_high - c060_low) / c060_ff
let dc075_pct = 100 * (c075_high - c075_low) / c075_ff
print c055_ff c060_ff c075_ff
print dc055_pct dc060_pct dc075_pct
.endc

.end
