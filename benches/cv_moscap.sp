cv_moscap: incremental capacitance of moscap against VCM and signal
* ==============================================================================
* benches/cv_moscap.sp             moscap C(V), gate held, well swept
* ==============================================================================

* one device per VCM, TOP (gate) held at 0 V, BOT (well) at VCM + signal
Xdut055 top055 bot055 0 moscap
Xdut060 top060 bot060 0 moscap
Xdut075 top075 bot075 0 moscap
Vbot055 bot055 0 dc 0.55 ac 1
Vbot060 bot060 0 dc 0.60 ac 1
Vbot075 bot075 0 dc 0.75 ac 1

* meters on the held plate: the current into TOP is the plate-to-plate
* capacitance that a switched-capacitor stage transfers. The driven well's
* junction to VSS draws its current from Vbot and stays out of the figure.
Vtop055 top055 0 dc 0
Vtop060 top060 0 dc 0
Vtop075 top075 0 dc 0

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

* C = Im(I)/(2 pi f) into TOP for 1 V of drive, in fF
let scale = 1e15 / (2 * pi * 1e6)
let c055_low_ff  = imag({$low}.vtop055#branch) * scale
let c060_low_ff  = imag({$low}.vtop060#branch) * scale
let c075_low_ff  = imag({$low}.vtop075#branch) * scale
let c055_ff      = imag({$middle}.vtop055#branch) * scale
let c060_ff      = imag({$middle}.vtop060#branch) * scale
let c075_ff      = imag({$middle}.vtop075#branch) * scale
let c055_high_ff = imag({$high}.vtop055#branch) * scale
let c060_high_ff = imag({$high}.vtop060#branch) * scale
let c075_high_ff = imag({$high}.vtop075#branch) * scale
print c055_low_ff c055_ff c055_high_ff
print c060_low_ff c060_ff c060_high_ff
print c075_low_ff c075_ff c075_high_ff
.endc

.end
