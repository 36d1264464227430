* diff_pair_p_x4: common-centroid differential pair
* Written by sauce.netlist from the circuit's topology; do not edit.
.subckt diff_pair_p_x4 INP INN DP DN S WELL VSS
XD1 WELL WELL WELL WELL sg13_lv_pmos w=2u l=0.5u ng=1
XA1 DP INP S WELL sg13_lv_pmos w=2u l=0.5u ng=1
XB1 DN INN S WELL sg13_lv_pmos w=2u l=0.5u ng=1
XB2 DN INN S WELL sg13_lv_pmos w=2u l=0.5u ng=1
XA2 DP INP S WELL sg13_lv_pmos w=2u l=0.5u ng=1
XD2 WELL WELL WELL WELL sg13_lv_pmos w=2u l=0.5u ng=1
XD3 WELL WELL WELL WELL sg13_lv_pmos w=2u l=0.5u ng=1
XB3 DN INN S WELL sg13_lv_pmos w=2u l=0.5u ng=1
XA3 DP INP S WELL sg13_lv_pmos w=2u l=0.5u ng=1
XA4 DP INP S WELL sg13_lv_pmos w=2u l=0.5u ng=1
XB4 DN INN S WELL sg13_lv_pmos w=2u l=0.5u ng=1
XD4 WELL WELL WELL WELL sg13_lv_pmos w=2u l=0.5u ng=1
.ends
