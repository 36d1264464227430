* guard_ring: substrate-tap guard ring
* Written by sauce.netlist from the circuit's topology; do not edit.
.subckt guard_ring VSS
.ends
