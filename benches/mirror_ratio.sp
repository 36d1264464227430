mirror_ratio: current_mirror ratio, output resistance and headroom
* ==============================================================================
* benches/mirror_ratio.sp          current_mirror ratio, rout and headroom
* ==============================================================================

* Each output is held at its headroom h, the voltage from its own rail, so
* one sweep of h serves both device types; each meter reads -I(OUT). Every
* form leaves saturation, by this bench's rule, at the largest h below its
* window's middle where dV/dI has fallen to a tenth of its value at the
* middle. Windows in h, the generic ones for the default size, the op-amp's
* own for the two cells sized for its first stage:
*   n      plain nmos, generic                   0.30 to 0.90 V
*   ncasc  cascode nmos, generic                 0.50 to 0.90 V
*   p      plain pmos, generic                   0.30 to 0.90 V
*   pcasc  cascode pmos, generic                 0.50 to 0.90 V
*   tail   current_mirror_tail, 2 units, the first stage's tail under S
*                                                0.20 to 0.30 V
*   load   current_mirror_p_load, the first stage's cascode pmos load
*                                                0.35 to 0.50 V

Vdd vdd 0 {vdd}

* unit current, into every IN and every CASC diode
.param unit=9.5u

* ------------------------------------------------------------------------------
* plain mirrors
* ------------------------------------------------------------------------------
Iinn  vdd  in_n  {unit}
Xn    in_n out_n 0 current_mirror
Voutn out_n 0 0.6

Iinp  in_p 0 {unit}
Xp    in_p out_p vdd 0 current_mirror_p
Voutp vdd out_p 0.6

* ------------------------------------------------------------------------------
* cascode mirrors
* ------------------------------------------------------------------------------
* CASC bias: one diode-connected kit device at the unit's length carrying the
* unit current. A quarter of the unit's W/L, the square-law choice, leaves the
* bottom devices below vdss in this moderate inversion (nmos 38 mV short, pmos
* 11 mV short at tt), so each diode takes the largest of 1/4, 1/8 and 1/16
* that keeps both bottom devices 50 mV above vdss at every corner: 1/16 for
* the nmos (1/8 leaves 15 mV at ff_cold) and 1/8 for the pmos. The least
* margins are 75 mV and 77 mV, both at ff_cold. The nmos reference's own
* cascode is then in triode (68 mV across it at tt, vdss 130 mV), which costs
* the nmos form 1 to 3 % of ratio. At ss_hot the bottom device's VGS (319 mV)
* leaves no CASC that saturates both.
Ibn        vdd    casc_n {unit}
Xbiasn     casc_n casc_n 0 0 sg13_lv_nmos w=0.25u l=1u ng=1
Iinncasc   vdd    in_ncasc {unit}
Xncasc     in_ncasc out_ncasc casc_n 0 current_mirror_casc
Voutncasc  out_ncasc 0 0.7

Ibp        casc_p 0 {unit}
Xbiasp     casc_p casc_p vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Iinpcasc   in_pcasc 0 {unit}
Xpcasc     in_pcasc out_pcasc casc_p vdd 0 current_mirror_p_casc
Voutpcasc  vdd out_pcasc 0.7

* ------------------------------------------------------------------------------
* the op-amp's first-stage cells
* ------------------------------------------------------------------------------
* The tail is 2 units, 19 uA, with its output at S's range. The load's CASC
* comes from one diode of 2 um by 1 um at the unit current, which keeps its
* least output resistance over the window within 10 % of the best fixed CASC
* at every corner.
Iintail   vdd     in_tail {unit}
Xtail     in_tail out_tail 0 current_mirror_tail
Vouttail  out_tail 0 0.25

Ibload    casc_load 0 {unit}
Xbiasload casc_load casc_load vdd vdd sg13_lv_pmos w=2u l=1u ng=1
Iinload   in_load 0 {unit}
Xload     in_load out_load casc_load vdd 0 current_mirror_p_load
Voutload  vdd out_load 0.425

* ------------------------------------------------------------------------------
* ratioed mirrors, outputs of 2 and 4 units held at their window's middle
* ------------------------------------------------------------------------------
Iinx24n   vdd in_x24n {unit}
Xx24n     in_x24n out1_x24n out2_x24n 0 current_mirror_x24
Vout1x24n out1_x24n 0 0.6
Vout2x24n out2_x24n 0 0.6

Iinx24p   in_x24p 0 {unit}
Xx24p     in_x24p out1_x24p out2_x24p vdd 0 current_mirror_p_x24
Vout1x24p vdd out1_x24p 0.6
Vout2x24p vdd out2_x24p 0.6

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

op
let unit_a = @iinn[dc]
print unit_a
let x24n_out1_a = -i(vout1x24n)
let x24n_out2_a = -i(vout2x24n)
let x24p_out1_a = -i(vout1x24p)
let x24p_out2_a = -i(vout2x24p)
print x24n_out1_a x24n_out2_a x24p_out1_a x24p_out2_a

* sweeps of h, 5 mV a step, past each window's far edge
dc voutn 0 0.95 0.005
let iout = -i(voutn)
wrdata mirror_n.dat iout

dc voutncasc 0 0.95 0.005
let iout = -i(voutncasc)
wrdata mirror_ncasc.dat iout

dc voutp 0 0.95 0.005
let iout = -i(voutp)
wrdata mirror_p.dat iout

dc voutpcasc 0 0.95 0.005
let iout = -i(voutpcasc)
wrdata mirror_pcasc.dat iout

dc vouttail 0 0.35 0.005
let iout = -i(vouttail)
wrdata mirror_tail.dat iout

dc voutload 0 0.55 0.005
let iout = -i(voutload)
wrdata mirror_load.dat iout
.endc

.end
