* diff_pair: common-centroid differential pair
* Written by sauce.netlist from the circuit's topology; do not edit.
.subckt diff_pair INP INN DP DN S VSS
XD1 VSS VSS VSS VSS sg13_lv_nmos w=3u l=1u ng=1
XA1 DP INP S VSS sg13_lv_nmos w=3u l=1u ng=1
XB1 DN INN S VSS sg13_lv_nmos w=3u l=1u ng=1
XB2 DN INN S VSS sg13_lv_nmos w=3u l=1u ng=1
XA2 DP INP S VSS sg13_lv_nmos w=3u l=1u ng=1
XD2 VSS VSS VSS VSS sg13_lv_nmos w=3u l=1u ng=1
.ends
