* tgate_unit: transmission gate with its own inverter
* Written by sauce.netlist from the circuit's topology; do not edit.
.subckt tgate_unit A B EN VDD VSS
XN1 A EN B VSS sg13_lv_nmos w=1u l=0.13u ng=1
XP1 A ENB B VDD sg13_lv_pmos w=2u l=0.13u ng=1
XIN ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XIP ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends
