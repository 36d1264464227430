offset_gm: operating-point gm of one side of diff_pair at balance
* ==============================================================================
* tests/cases/offset_gm.sp         gm of diff_pair's A side, from the model
* ==============================================================================

* the offset bench's nmos pair at Vid = 0
Xnmos inp inn dp dn s 0 diff_pair
Vinp  inp 0 dc 0.6
Vinn  inn 0 dc 0.6
Vdp   dp  0 dc 0.45
Vdn   dn  0 dc 0.45
Itail s   0 dc 19u

.control
op
let gm_side_us = (@n.xnmos.xa1.nsg13_lv_nmos[gm] + @n.xnmos.xa2.nsg13_lv_nmos[gm]) * 1e6
let gm_id_side = gm_side_us * 1e-6 / -i(vdp)
print gm_side_us gm_id_side
.endc

.end
