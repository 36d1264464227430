* current_mirror_p_x24: current mirror
* Written by sauce.netlist from the circuit's topology; do not edit.
.subckt current_mirror_p_x24 IN OUT1 OUT2 VDD VSS
XD1 VDD VDD VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XM2_1 OUT2 IN VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XM2_2 OUT2 IN VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XM1_1 OUT1 IN VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMR_1 IN IN VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XM1_2 OUT1 IN VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XM2_3 OUT2 IN VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XM2_4 OUT2 IN VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XD2 VDD VDD VDD VDD sg13_lv_pmos w=2u l=2u ng=1
.ends
