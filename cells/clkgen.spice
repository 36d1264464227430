* clkgen: non-overlapping two-phase clock generator
* Written by sauce.netlist from the circuit's topology; do not edit.
.subckt clkgen CLK P1 P1B P1E P1EB P2 P2B VDD VSS
XCLOCKB_N1 CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCLOCKB_P1 CLKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNAND1_NA N1 F2 NAND1_S VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNAND1_NB NAND1_S CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNAND1_PA N1 F2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNAND1_PB N1 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XEARLY1_N1 E1 N1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XEARLY1_P1 E1 N1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDELAY1A_N1 D1A E1 VSS VSS sg13_lv_nmos w=0.5u l=0.9u ng=1
XDELAY1A_P1 D1A E1 VDD VDD sg13_lv_pmos w=1u l=0.9u ng=1
XDELAY1B_N1 D1B D1A VSS VSS sg13_lv_nmos w=0.5u l=0.9u ng=1
XDELAY1B_P1 D1B D1A VDD VDD sg13_lv_pmos w=1u l=0.9u ng=1
XDELAY1C_N1 D1C D1B VSS VSS sg13_lv_nmos w=0.5u l=0.9u ng=1
XDELAY1C_P1 D1C D1B VDD VDD sg13_lv_pmos w=1u l=0.9u ng=1
XDELAY1D_N1 L1 D1C VSS VSS sg13_lv_nmos w=0.5u l=0.9u ng=1
XDELAY1D_P1 L1 D1C VDD VDD sg13_lv_pmos w=1u l=0.9u ng=1
XPRE1_N1 M1 L1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPRE1_P1 M1 L1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XOUT1_N1 P1 M1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOUT1_N2 P1 M1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOUT1_P1 P1 M1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XOUT1_P2 P1 M1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XPRE1B_N1 K1 M1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPRE1B_P1 K1 M1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XOUT1B_N1 P1B K1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOUT1B_N2 P1B K1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOUT1B_P1 P1B K1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XOUT1B_P2 P1B K1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XSENSE1_N1 F1 P1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSENSE1_P1 F1 P1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNAND1E_NA Q1E L1 NAND1E_S VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNAND1E_NB NAND1E_S E1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNAND1E_PA Q1E L1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNAND1E_PB Q1E E1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XOUT1E_N1 P1E Q1E VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOUT1E_N2 P1E Q1E VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOUT1E_P1 P1E Q1E VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XOUT1E_P2 P1E Q1E VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XPRE1E_N1 R1E Q1E VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPRE1E_P1 R1E Q1E VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XOUT1EB_N1 P1EB R1E VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOUT1EB_N2 P1EB R1E VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOUT1EB_P1 P1EB R1E VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XOUT1EB_P2 P1EB R1E VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNAND2_NA N2 F1 NAND2_S VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNAND2_NB NAND2_S CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNAND2_PA N2 F1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNAND2_PB N2 CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XEARLY2_N1 E2 N2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XEARLY2_P1 E2 N2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDELAY2A_N1 D2A E2 VSS VSS sg13_lv_nmos w=0.5u l=0.9u ng=1
XDELAY2A_P1 D2A E2 VDD VDD sg13_lv_pmos w=1u l=0.9u ng=1
XDELAY2B_N1 D2B D2A VSS VSS sg13_lv_nmos w=0.5u l=0.9u ng=1
XDELAY2B_P1 D2B D2A VDD VDD sg13_lv_pmos w=1u l=0.9u ng=1
XDELAY2C_N1 D2C D2B VSS VSS sg13_lv_nmos w=0.5u l=0.9u ng=1
XDELAY2C_P1 D2C D2B VDD VDD sg13_lv_pmos w=1u l=0.9u ng=1
XDELAY2D_N1 L2 D2C VSS VSS sg13_lv_nmos w=0.5u l=0.9u ng=1
XDELAY2D_P1 L2 D2C VDD VDD sg13_lv_pmos w=1u l=0.9u ng=1
XPRE2_N1 M2 L2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPRE2_P1 M2 L2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XOUT2_N1 P2 M2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOUT2_N2 P2 M2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOUT2_P1 P2 M2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XOUT2_P2 P2 M2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XPRE2B_N1 K2 M2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPRE2B_P1 K2 M2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XOUT2B_N1 P2B K2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOUT2B_N2 P2B K2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOUT2B_P1 P2B K2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XOUT2B_P2 P2B K2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XSENSE2_N1 F2 P2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSENSE2_P1 F2 P2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends
