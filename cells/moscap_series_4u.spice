* moscap_series_4u: series-compensated unit
* Written by sauce.netlist from the circuit's topology; do not edit.
.subckt moscap_series_4u X Y RST VSS
XC1 X A X X sg13_lv_pmos w=4u l=4u ng=1
XC2 Y A Y Y sg13_lv_pmos w=4u l=4u ng=1
XS A RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
