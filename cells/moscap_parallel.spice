* moscap_parallel: parallel-compensated pair
* Written by sauce.netlist from the circuit's topology; do not edit.
.subckt moscap_parallel SIG BN BP VSS
XC1 SIG BN SIG SIG sg13_lv_pmos w=3u l=3u ng=1
XC2 BP SIG BP BP sg13_lv_pmos w=3u l=3u ng=1
.ends
