* current_mirror_tail: current mirror
* Written by sauce.netlist from the circuit's topology; do not edit.
.subckt current_mirror_tail IN OUT VSS
XD1 VSS VSS VSS VSS sg13_lv_nmos w=10u l=4u ng=1
XM1_1 OUT IN VSS VSS sg13_lv_nmos w=10u l=4u ng=1
XMR_1 IN IN VSS VSS sg13_lv_nmos w=10u l=4u ng=1
XM1_2 OUT IN VSS VSS sg13_lv_nmos w=10u l=4u ng=1
XD2 VSS VSS VSS VSS sg13_lv_nmos w=10u l=4u ng=1
.ends
