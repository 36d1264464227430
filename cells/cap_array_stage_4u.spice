* cap_array_stage_4u: common-centroid array of series units
* Written by sauce.netlist from the circuit's topology; do not edit.
.subckt cap_array_stage_4u B0 B1 B2 B3 CF CFH T0 T1 T2 SUM VCM RST VSS
XP0 VCM A0 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ0 VCM A0 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR0 A0 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1 VCM A1 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ1 VCM A1 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR1 A1 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2 VCM A2 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ2 VCM A2 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR2 A2 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP3 VCM A3 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ3 VCM A3 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR3 A3 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP4 VCM A4 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ4 VCM A4 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR4 A4 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP5 VCM A5 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ5 VCM A5 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR5 A5 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP6 VCM A6 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ6 VCM A6 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR6 A6 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP7 VCM A7 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ7 VCM A7 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR7 A7 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP8 VCM A8 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ8 VCM A8 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR8 A8 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP9 VCM A9 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ9 VCM A9 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR9 A9 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP10 B3 A10 B3 B3 sg13_lv_pmos w=4u l=4u ng=1
XQ10 SUM A10 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR10 A10 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP11 CF A11 CF CF sg13_lv_pmos w=4u l=4u ng=1
XQ11 SUM A11 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR11 A11 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP12 B2 A12 B2 B2 sg13_lv_pmos w=4u l=4u ng=1
XQ12 SUM A12 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR12 A12 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP13 CF A13 CF CF sg13_lv_pmos w=4u l=4u ng=1
XQ13 SUM A13 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR13 A13 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP14 B1 A14 B1 B1 sg13_lv_pmos w=4u l=4u ng=1
XQ14 SUM A14 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR14 A14 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP15 B3 A15 B3 B3 sg13_lv_pmos w=4u l=4u ng=1
XQ15 SUM A15 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR15 A15 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP16 CF A16 CF CF sg13_lv_pmos w=4u l=4u ng=1
XQ16 SUM A16 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR16 A16 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP17 VCM A17 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ17 VCM A17 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR17 A17 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP18 VCM A18 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ18 VCM A18 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR18 A18 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP19 CF A19 CF CF sg13_lv_pmos w=4u l=4u ng=1
XQ19 SUM A19 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR19 A19 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP20 B3 A20 B3 B3 sg13_lv_pmos w=4u l=4u ng=1
XQ20 SUM A20 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR20 A20 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP21 CF A21 CF CF sg13_lv_pmos w=4u l=4u ng=1
XQ21 SUM A21 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR21 A21 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP22 CFH A22 CFH CFH sg13_lv_pmos w=2u l=4u ng=1
XQ22 SUM A22 SUM SUM sg13_lv_pmos w=2u l=4u ng=1
XR22 A22 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP23 B3 A23 B3 B3 sg13_lv_pmos w=4u l=4u ng=1
XQ23 SUM A23 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR23 A23 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP24 CF A24 CF CF sg13_lv_pmos w=4u l=4u ng=1
XQ24 SUM A24 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR24 A24 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP25 CF A25 CF CF sg13_lv_pmos w=4u l=4u ng=1
XQ25 SUM A25 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR25 A25 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP26 VCM A26 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ26 VCM A26 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR26 A26 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP27 VCM A27 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ27 VCM A27 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR27 A27 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP28 B2 A28 B2 B2 sg13_lv_pmos w=4u l=4u ng=1
XQ28 SUM A28 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR28 A28 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP29 CF A29 CF CF sg13_lv_pmos w=4u l=4u ng=1
XQ29 SUM A29 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR29 A29 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP30 T1 A30 T1 T1 sg13_lv_pmos w=1u l=4u ng=1
XQ30 SUM A30 SUM SUM sg13_lv_pmos w=1u l=4u ng=1
XR30 A30 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP31 B0 A31 B0 B0 sg13_lv_pmos w=4u l=4u ng=1
XQ31 SUM A31 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR31 A31 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP32 T0 A32 T0 T0 sg13_lv_pmos w=0.5u l=4u ng=1
XQ32 SUM A32 SUM SUM sg13_lv_pmos w=0.5u l=4u ng=1
XR32 A32 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP33 CF A33 CF CF sg13_lv_pmos w=4u l=4u ng=1
XQ33 SUM A33 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR33 A33 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP34 B2 A34 B2 B2 sg13_lv_pmos w=4u l=4u ng=1
XQ34 SUM A34 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR34 A34 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP35 VCM A35 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ35 VCM A35 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR35 A35 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP36 VCM A36 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ36 VCM A36 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR36 A36 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP37 CF A37 CF CF sg13_lv_pmos w=4u l=4u ng=1
XQ37 SUM A37 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR37 A37 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP38 CF A38 CF CF sg13_lv_pmos w=4u l=4u ng=1
XQ38 SUM A38 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR38 A38 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP39 B3 A39 B3 B3 sg13_lv_pmos w=4u l=4u ng=1
XQ39 SUM A39 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR39 A39 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP40 T2 A40 T2 T2 sg13_lv_pmos w=2u l=4u ng=1
XQ40 SUM A40 SUM SUM sg13_lv_pmos w=2u l=4u ng=1
XR40 A40 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP41 CF A41 CF CF sg13_lv_pmos w=4u l=4u ng=1
XQ41 SUM A41 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR41 A41 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP42 B3 A42 B3 B3 sg13_lv_pmos w=4u l=4u ng=1
XQ42 SUM A42 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR42 A42 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP43 CF A43 CF CF sg13_lv_pmos w=4u l=4u ng=1
XQ43 SUM A43 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR43 A43 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP44 VCM A44 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ44 VCM A44 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR44 A44 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP45 VCM A45 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ45 VCM A45 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR45 A45 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP46 CF A46 CF CF sg13_lv_pmos w=4u l=4u ng=1
XQ46 SUM A46 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR46 A46 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP47 B3 A47 B3 B3 sg13_lv_pmos w=4u l=4u ng=1
XQ47 SUM A47 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR47 A47 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP48 B1 A48 B1 B1 sg13_lv_pmos w=4u l=4u ng=1
XQ48 SUM A48 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR48 A48 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP49 VCM A49 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ49 VCM A49 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR49 A49 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP50 B2 A50 B2 B2 sg13_lv_pmos w=4u l=4u ng=1
XQ50 SUM A50 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR50 A50 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP51 CF A51 CF CF sg13_lv_pmos w=4u l=4u ng=1
XQ51 SUM A51 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR51 A51 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP52 B3 A52 B3 B3 sg13_lv_pmos w=4u l=4u ng=1
XQ52 SUM A52 SUM SUM sg13_lv_pmos w=4u l=4u ng=1
XR52 A52 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP53 VCM A53 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ53 VCM A53 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR53 A53 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP54 VCM A54 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ54 VCM A54 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR54 A54 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP55 VCM A55 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ55 VCM A55 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR55 A55 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP56 VCM A56 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ56 VCM A56 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR56 A56 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP57 VCM A57 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ57 VCM A57 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR57 A57 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP58 VCM A58 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ58 VCM A58 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR58 A58 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP59 VCM A59 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ59 VCM A59 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR59 A59 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP60 VCM A60 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ60 VCM A60 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR60 A60 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP61 VCM A61 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ61 VCM A61 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR61 A61 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP62 VCM A62 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XQ62 VCM A62 VCM VCM sg13_lv_pmos w=4u l=4u ng=1
XR62 A62 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
