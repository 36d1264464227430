* tgate_x8: transmission gate with its own inverter
* Written by sauce.netlist from the circuit's topology; do not edit.
.subckt tgate_x8 A B EN VDD VSS
XN1 A EN B VSS sg13_lv_nmos w=2u l=0.13u ng=1
XN2 A EN B VSS sg13_lv_nmos w=2u l=0.13u ng=1
XN3 A EN B VSS sg13_lv_nmos w=2u l=0.13u ng=1
XN4 A EN B VSS sg13_lv_nmos w=2u l=0.13u ng=1
XP1 A ENB B VDD sg13_lv_pmos w=4u l=0.13u ng=1
XP2 A ENB B VDD sg13_lv_pmos w=4u l=0.13u ng=1
XP3 A ENB B VDD sg13_lv_pmos w=4u l=0.13u ng=1
XP4 A ENB B VDD sg13_lv_pmos w=4u l=0.13u ng=1
XIN ENB EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XIP ENB EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
.ends
