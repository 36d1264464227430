* moscap_series_6u: series-compensated unit
* Written by sauce.netlist from the circuit's topology; do not edit.
.subckt moscap_series_6u X Y RST VSS
XC1 X A X X sg13_lv_pmos w=6u l=6u ng=1
XC2 Y A Y Y sg13_lv_pmos w=6u l=6u ng=1
XS A RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
