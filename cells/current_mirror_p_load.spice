* current_mirror_p_load: cascode current mirror
* Written by sauce.netlist from the circuit's topology; do not edit.
.subckt current_mirror_p_load IN OUT CASC VDD VSS
XD1 VDD VDD VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XDC1 VDD VDD VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1
XM1_1 N1 IN VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XC1_1 OUT CASC N1 VDD sg13_lv_pmos w=10u l=0.5u ng=1
XMR_1 NR IN VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XCR_1 IN CASC NR VDD sg13_lv_pmos w=10u l=0.5u ng=1
XD2 VDD VDD VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XDC2 VDD VDD VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1
.ends
