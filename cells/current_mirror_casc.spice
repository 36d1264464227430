* current_mirror_casc: cascode current mirror
* Written by sauce.netlist from the circuit's topology; do not edit.
.subckt current_mirror_casc IN OUT CASC VSS
XD1 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XDC1 VSS VSS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
XM1_1 N1 IN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XC1_1 OUT CASC N1 VSS sg13_lv_nmos w=4u l=0.5u ng=1
XMR_1 NR IN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XCR_1 IN CASC NR VSS sg13_lv_nmos w=4u l=0.5u ng=1
XD2 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XDC2 VSS VSS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
.ends
