* diff_pair_p: common-centroid differential pair
* Written by sauce.netlist from the circuit's topology; do not edit.
.subckt diff_pair_p INP INN DP DN S WELL VSS
XD1 WELL WELL WELL WELL sg13_lv_pmos w=3u l=1u ng=1
XA1 DP INP S WELL sg13_lv_pmos w=3u l=1u ng=1
XB1 DN INN S WELL sg13_lv_pmos w=3u l=1u ng=1
XB2 DN INN S WELL sg13_lv_pmos w=3u l=1u ng=1
XA2 DP INP S WELL sg13_lv_pmos w=3u l=1u ng=1
XD2 WELL WELL WELL WELL sg13_lv_pmos w=3u l=1u ng=1
.ends
