* moscap: pmos capacitor, gate over n-well
* Written by sauce.netlist from the circuit's topology; do not edit.
.subckt moscap TOP BOT VSS
XC BOT TOP BOT BOT sg13_lv_pmos w=3u l=3u ng=1
.ends
