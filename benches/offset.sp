offset: input offset, gm and source node of diff_pair and diff_pair_p
* ==============================================================================
* benches/offset.sp                input offset and source node of both pairs
* ==============================================================================

* nmos pair at the op-amp's first-stage bias: 19 uA tail, 9.5 uA a side, VCM 0.6 V,
* drains held at 0.45 V where the nmos cascodes' sources would hold them
Xnmos inpn innn dpn dnn sn 0 diff_pair
Vcmn   cmn   0     dc 0.6
Vidn   vidn  0     dc 0
Epn    inpn  cmn   vidn 0   0.5
Enn    innn  cmn   vidn 0  -0.5
Vdpn   dpn   0     dc 0.45
Vdnn   dnn   0     dc 0.45
Itailn sn    0     dc 19u

* pmos pair, same tail and VCM, drains 0.15 V above VCM as the nmos drains
* are 0.15 V below it. The well is tied to S, so the pair has no body effect
* and its source-well junction is never forward biased, even at ss_hot where
* S rises above the 1.08 V supply. Against a well at VDD this also lowers S
* by 10 mV at tt and 32 mV at ff_cold, room that the tail needs.
Xpmos inpp innp dpp dnp sp sp 0 diff_pair_p
Vdd    vdd   0     dc {vdd}
Vcmp   cmp   0     dc 0.6
Vidp   vidp  0     dc 0
Epp    inpp  cmp   vidp 0   0.5
Enp    innp  cmp   vidp 0  -0.5
Vdpp   dpp   0     dc 0.75
Vdnp   dnp   0     dc 0.75
Itailp vdd   sp    dc 19u

.control
set wr_singlescale
set wr_vecnames

* input difference swept at each input common mode of the op-amp's range
dc vidn -30m 30m 0.2m vcmn 0.55 0.65 10m
let vcm = v(cmn)
let idp = -i(vdpn)
let idn = -i(vdnn)
let vs = v(sn)
wrdata offset_n.txt vcm idp idn vs

* pmos drain currents flow out of the pair into the meters
dc vidp -30m 30m 0.2m vcmp 0.55 0.65 10m
let vcm = v(cmp)
let idp = i(vdpp)
let idn = i(vdnp)
let vs = v(sp)
let vsupply = v(vdd)
wrdata offset_p.txt vcm idp idn vs vsupply
.endc

.end
