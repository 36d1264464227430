* current_mirror_x24: current mirror
* Written by sauce.netlist from the circuit's topology; do not edit.
.subckt current_mirror_x24 IN OUT1 OUT2 VSS
XD1 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XM2_1 OUT2 IN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XM2_2 OUT2 IN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XM1_1 OUT1 IN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMR_1 IN IN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XM1_2 OUT1 IN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XM2_3 OUT2 IN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XM2_4 OUT2 IN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XD2 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ng=1
.ends
