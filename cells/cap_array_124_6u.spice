* cap_array_124_6u: common-centroid array of series units
* Written by sauce.netlist from the circuit's topology; do not edit.
.subckt cap_array_124_6u B0 B1 B2 SUM VCM RST VSS
XP0 VCM A0 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XQ0 VCM A0 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XR0 A0 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1 VCM A1 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XQ1 VCM A1 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XR1 A1 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2 VCM A2 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XQ2 VCM A2 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XR2 A2 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP3 VCM A3 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XQ3 VCM A3 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XR3 A3 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP4 VCM A4 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XQ4 VCM A4 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XR4 A4 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP5 VCM A5 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XQ5 VCM A5 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XR5 A5 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP6 B2 A6 B2 B2 sg13_lv_pmos w=6u l=6u ng=1
XQ6 SUM A6 SUM SUM sg13_lv_pmos w=6u l=6u ng=1
XR6 A6 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP7 B2 A7 B2 B2 sg13_lv_pmos w=6u l=6u ng=1
XQ7 SUM A7 SUM SUM sg13_lv_pmos w=6u l=6u ng=1
XR7 A7 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP8 VCM A8 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XQ8 VCM A8 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XR8 A8 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP9 VCM A9 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XQ9 VCM A9 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XR9 A9 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP10 VCM A10 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XQ10 VCM A10 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XR10 A10 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP11 B1 A11 B1 B1 sg13_lv_pmos w=6u l=6u ng=1
XQ11 SUM A11 SUM SUM sg13_lv_pmos w=6u l=6u ng=1
XR11 A11 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP12 B0 A12 B0 B0 sg13_lv_pmos w=6u l=6u ng=1
XQ12 SUM A12 SUM SUM sg13_lv_pmos w=6u l=6u ng=1
XR12 A12 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP13 B1 A13 B1 B1 sg13_lv_pmos w=6u l=6u ng=1
XQ13 SUM A13 SUM SUM sg13_lv_pmos w=6u l=6u ng=1
XR13 A13 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP14 VCM A14 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XQ14 VCM A14 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XR14 A14 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP15 VCM A15 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XQ15 VCM A15 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XR15 A15 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP16 VCM A16 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XQ16 VCM A16 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XR16 A16 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP17 B2 A17 B2 B2 sg13_lv_pmos w=6u l=6u ng=1
XQ17 SUM A17 SUM SUM sg13_lv_pmos w=6u l=6u ng=1
XR17 A17 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP18 B2 A18 B2 B2 sg13_lv_pmos w=6u l=6u ng=1
XQ18 SUM A18 SUM SUM sg13_lv_pmos w=6u l=6u ng=1
XR18 A18 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP19 VCM A19 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XQ19 VCM A19 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XR19 A19 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP20 VCM A20 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XQ20 VCM A20 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XR20 A20 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP21 VCM A21 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XQ21 VCM A21 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XR21 A21 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP22 VCM A22 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XQ22 VCM A22 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XR22 A22 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP23 VCM A23 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XQ23 VCM A23 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XR23 A23 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP24 VCM A24 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XQ24 VCM A24 VCM VCM sg13_lv_pmos w=6u l=6u ng=1
XR24 A24 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
