* current_mirror_p: current mirror
* Written by sauce.netlist from the circuit's topology; do not edit.
.subckt current_mirror_p IN OUT VDD VSS
XD1 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XM1_1 OUT IN VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XMR_1 IN IN VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XD2 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ng=1
.ends
