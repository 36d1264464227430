* moscap_6u: pmos capacitor, gate over n-well
* Written by sauce.netlist from the circuit's topology; do not edit.
.subckt moscap_6u TOP BOT VSS
XC BOT TOP BOT BOT sg13_lv_pmos w=6u l=6u ng=1
.ends
