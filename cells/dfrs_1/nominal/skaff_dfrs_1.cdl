************************************************************************
* Library Name: skaff_sg13g2
* Cell Name:    skaff_dfrs_1
* View Name:    schematic
* Written by skaff from the sizing model: profile nominal, VDD 1.20 V, alpha N 0.8774 P 1.1534
************************************************************************

.SUBCKT skaff_dfrs_1 Q CLK D RESET_B SET_B VDD VSS
*.PININFO CLK:I D:I RESET_B:I SET_B:I Q:O VDD:B VSS:B
MN_SN sn SET_B VSS VSS sg13_lv_nmos m=1 w=380.00n l=130.00n ng=1
MP_SN sn SET_B VDD VDD sg13_lv_pmos m=1 w=685.00n l=130.00n ng=1
MN_CK0 clkn CLK VSS VSS sg13_lv_nmos m=1 w=760.00n l=130.00n ng=1
MP_CK0 clkn CLK VDD VDD sg13_lv_pmos m=1 w=1.370u l=130.00n ng=2
MN_CK1 clkp clkn VSS VSS sg13_lv_nmos m=1 w=760.00n l=130.00n ng=1
MP_CK1 clkp clkn VDD VDD sg13_lv_pmos m=1 w=1.370u l=130.00n ng=2
MN_TG1 n1 clkn D VSS sg13_lv_nmos m=1 w=380.00n l=130.00n ng=1
MP_TG1 n1 clkp D VDD sg13_lv_pmos m=1 w=685.00n l=130.00n ng=1
MN_FB0 n1 clkp fbn VSS sg13_lv_nmos m=1 w=760.00n l=130.00n ng=1
MN_FB1 fbn n2 VSS VSS sg13_lv_nmos m=1 w=760.00n l=130.00n ng=1
MP_FB0 n1 clkn fbp VDD sg13_lv_pmos m=1 w=1.370u l=130.00n ng=2
MP_FB1 fbp n2 VDD VDD sg13_lv_pmos m=1 w=1.370u l=130.00n ng=2
MN_TG2 n3 clkp n2 VSS sg13_lv_nmos m=1 w=760.00n l=130.00n ng=1
MP_TG2 n3 clkn n2 VDD sg13_lv_pmos m=1 w=1.370u l=130.00n ng=2
MN_SL n4 n3 VSS VSS sg13_lv_nmos m=1 w=380.00n l=130.00n ng=1
MP_SL n4 n3 VDD VDD sg13_lv_pmos m=1 w=685.00n l=130.00n ng=1
MN_TG3 n3 clkn n5 VSS sg13_lv_nmos m=1 w=380.00n l=130.00n ng=1
MP_TG3 n3 clkp n5 VDD sg13_lv_pmos m=1 w=685.00n l=130.00n ng=1
MN_Q Q n3 VSS VSS sg13_lv_nmos m=1 w=760.00n l=130.00n ng=1
MP_Q Q n3 VDD VDD sg13_lv_pmos m=1 w=1.370u l=130.00n ng=2
MN_NA0 n2 n1 nax VSS sg13_lv_nmos m=1 w=760.00n l=130.00n ng=1
MN_NA1 nax RESET_B VSS VSS sg13_lv_nmos m=1 w=760.00n l=130.00n ng=1
MN_NAS n2 sn VSS VSS sg13_lv_nmos m=1 w=380.00n l=130.00n ng=1
MP_NAS0 nap sn VDD VDD sg13_lv_pmos m=1 w=1.370u l=130.00n ng=2
MP_NA0 n2 n1 nap VDD sg13_lv_pmos m=1 w=1.370u l=130.00n ng=2
MP_NAS1 naq sn VDD VDD sg13_lv_pmos m=1 w=1.370u l=130.00n ng=2
MP_NA1 n2 RESET_B naq VDD sg13_lv_pmos m=1 w=1.370u l=130.00n ng=2
MN_NB0 n5 n4 nbx VSS sg13_lv_nmos m=1 w=760.00n l=130.00n ng=1
MN_NB1 nbx RESET_B VSS VSS sg13_lv_nmos m=1 w=760.00n l=130.00n ng=1
MN_NBS n5 sn VSS VSS sg13_lv_nmos m=1 w=380.00n l=130.00n ng=1
MP_NBS0 nbp sn VDD VDD sg13_lv_pmos m=1 w=1.370u l=130.00n ng=2
MP_NB0 n5 n4 nbp VDD sg13_lv_pmos m=1 w=1.370u l=130.00n ng=2
MP_NBS1 nbq sn VDD VDD sg13_lv_pmos m=1 w=1.370u l=130.00n ng=2
MP_NB1 n5 RESET_B nbq VDD sg13_lv_pmos m=1 w=1.370u l=130.00n ng=2
.ENDS
