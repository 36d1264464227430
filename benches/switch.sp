switch: tgate on-resistance, off leakage, turn-off delay and injected charge
* ==============================================================================
* benches/switch.sp                tgate resistance, leakage and charge
* ==============================================================================

Vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* on-resistance: EN at vdd, B 1 mV above A, A swept from VSS to vdd
* ------------------------------------------------------------------------------
* the sweep runs over a fraction of the supply, so one sweep serves every corner
Vfrac  frac   0   0.5
Bsig   sig    0   v = v(frac) * v(vdd)
Vrd    bd     sig 1m
Vru    bu     sig 1m
Vr8    b8     sig 1m
Xrd    sig bd vdd vdd 0 tgate
Xru    sig bu vdd vdd 0 tgate_unit
Xr8    sig b8 vdd vdd 0 tgate_x8

* ------------------------------------------------------------------------------
* off leakage: EN at VSS, A and B at the ends of the 0.4 to 0.8 V range
* ------------------------------------------------------------------------------
Vlo    lo     0   0.4
Vhi    hi     0   0.8
Vld    ld     lo  0
Vlu    lu     lo  0
Vl8    l8     lo  0
Xld    hi ld 0 vdd 0 tgate
Xlu    hi lu 0 vdd 0 tgate_unit
Xl8    hi l8 0 vdd 0 tgate_x8

* ------------------------------------------------------------------------------
* injected charge: A driven, B on the capacitor of the bit it drives
* ------------------------------------------------------------------------------
* EN opens every switch at 20 ns and closes it at 40 ns with 0.2 ns ramps,
* the clock generator's loaded edge. Capacitors: the primitives' 3 um unit of
* 52 fF and 8 of them, and the weight stage's 4 um unit, 92 fF and 8 of them.
Ven    en     0   pwl(0 {vdd} 20n {vdd} 20.2n 0 40n 0 40.2n {vdd})
Vmid   mid    0   0.6
Vlow   low    0   0.45
Vhigh  high   0   0.75
Vqd    qad    mid 0
Vqu    qau    mid 0
Vqu4   qau4   mid 0
Vq8    qa8    mid 0
Vq84   qa84   mid 0
Vqul   qaul   low 0
Vquh   qauh   high 0
Vq8l   qa8l   low 0
Vq8h   qa8h   high 0
Xqd    qad  qbd  en vdd 0 tgate
Xqu    qau  qbu  en vdd 0 tgate_unit
Xqu4   qau4 qbu4 en vdd 0 tgate_unit
Xq8    qa8  qb8  en8 vdd 0 tgate_x8
Xq84   qa84 qb84 en vdd 0 tgate_x8
Xqul   qaul qbul en vdd 0 tgate_unit
Xquh   qauh qbuh en vdd 0 tgate_unit
Xq8l   qa8l qb8l en vdd 0 tgate_x8
Xq8h   qa8h qb8h en vdd 0 tgate_x8

* EN of one x8 switch on its own source, and the gate of one node-A reset
* switch (the array's nmos, 0.5 um by 0.13 um, node A at VSS), to read the
* charge each edge takes from the clock generator
Ven8   en8    0   pwl(0 {vdd} 20n {vdd} 20.2n 0 40n 0 40.2n {vdd})
Vrst   rst    0   pwl(0 {vdd} 20n {vdd} 20.2n 0 40n 0 40.2n {vdd})
Xrst   0 rst 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

Cqd    qbd  0 52f
Cqu    qbu  0 52f
Cqu4   qbu4 0 92f
Cq8    qb8  0 416f
Cq84   qb84 0 736f
Cqul   qbul 0 52f
Cquh   qbuh 0 52f
Cq8l   qb8l 0 416f
Cq8h   qb8h 0 416f

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* each leakage meter reads the current that leaves B through it
op
let leak_default_a = i(vld)
let leak_unit_a    = i(vlu)
let leak_x8_a      = i(vl8)
print leak_default_a leak_unit_a leak_x8_a

* B's meter carries the current from B to A
dc vfrac 0 1 0.0025
let r_default = -1m / i(vrd)
let r_unit    = -1m / i(vru)
let r_x8      = -1m / i(vr8)
wrdata switch_ron.dat v(sig) r_default r_unit r_x8

* leakage the other way: A low, B high
alter vlo dc = 0.8
alter vhi dc = 0.4
op
let leak_back_default_a = -i(vld)
let leak_back_unit_a    = -i(vlu)
let leak_back_x8_a      = -i(vl8)
print leak_back_default_a leak_back_unit_a leak_back_x8_a

* A's meters read the current that A's source drives into the switch
tran 20p 70n
let ia_default = -i(vqd)
let ia_unit    = -i(vqu)
let ia_unit4   = -i(vqu4)
let ia_x8      = -i(vq8)
let ia_x84     = -i(vq84)
let ia_unitl   = -i(vqul)
let ia_unith   = -i(vquh)
let ia_x8l     = -i(vq8l)
let ia_x8h     = -i(vq8h)
let ien_x8  = -i(ven8)
let irst    = -i(vrst)
wrdata switch_charge.dat v(en) ien_x8 irst v(xqd.enb) v(xqu.enb) v(xq8.enb) v(qbd) v(qbu) v(qbu4) v(qb8) v(qb84) v(qbul) v(qbuh) v(qb8l) v(qb8h) ia_default ia_unit ia_unit4 ia_x8 ia_x84 ia_unitl ia_unith ia_x8l ia_x8h
.endc

.end
