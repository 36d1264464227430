* diff_pair_x4: common-centroid differential pair
* Written by sauce.netlist from the circuit's topology; do not edit.
.subckt diff_pair_x4 INP INN DP DN S VSS
XD1 VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XA1 DP INP S VSS sg13_lv_nmos w=2u l=0.5u ng=1
XB1 DN INN S VSS sg13_lv_nmos w=2u l=0.5u ng=1
XB2 DN INN S VSS sg13_lv_nmos w=2u l=0.5u ng=1
XA2 DP INP S VSS sg13_lv_nmos w=2u l=0.5u ng=1
XD2 VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XD3 VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XB3 DN INN S VSS sg13_lv_nmos w=2u l=0.5u ng=1
XA3 DP INP S VSS sg13_lv_nmos w=2u l=0.5u ng=1
XA4 DP INP S VSS sg13_lv_nmos w=2u l=0.5u ng=1
XB4 DN INN S VSS sg13_lv_nmos w=2u l=0.5u ng=1
XD4 VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
.ends
