cv_series_ac: moscap_series C at VCM 0.6 V from AC admittance
* ==============================================================================
* tests/cases/cv_series_ac.sp      moscap_series C(0.6 V) by AC at 100 MHz
* ==============================================================================

* RST low, node A held at VSS only through 10 Mohm
* At 100 MHz the 10 Mohm is under 1e-3 of node A's 0.2 pF admittance and
* moves the capacitance by under 1e-6, while gate tunnelling drops under 1 mV.
Xdut060 x060 y060 0 0 moscap_series
Rbias xdut060.a 0 10meg
Vy060 y060 0 dc 0.60
Vx060 x060 0 dc 0.60 ac 1

.control
ac lin 1 100meg 100meg
* current into the held plate Y, as in the bench
let c060_ff = imag(vy060#branch) / (2 * pi * 1e8) * 1e15
print c060_ff
.endc

.end
