* tr_colarray: two bits side by side at the column pitch (the R9 abutment check), the last
* plain column mirrored
* each bit an even slice and an odd plain column; abutment joins SEL, SELB, PRE_B, VDD and VSS
* a layout test structure for DRC and LVS, not a level of the macro: the odd columns' DL and
* SEL are not the macro's
.subckt tr_colarray WL0_0 WL1_0 WL2_0 WL3_0 WL4_0 WL5_0 WL6_0 WL7_0 WL8_0 WL9_0 WL10_0 WL11_0
+ WL12_0 WL13_0 WL14_0 WL15_0 BL_0 BLB_0 DL_0 DLB_0 WEN_0 DIN_0 SAE_0 DOUT_0 DOUTB_0 VDDA_0 WL0_1
+ WL1_1 WL2_1 WL3_1 WL4_1 WL5_1 WL6_1 WL7_1 WL8_1 WL9_1 WL10_1 WL11_1 WL12_1 WL13_1 WL14_1 WL15_1
+ BL_1 BLB_1 DL_1 DLB_1 VDDA_1 WL0_2 WL1_2 WL2_2 WL3_2 WL4_2 WL5_2 WL6_2 WL7_2 WL8_2 WL9_2 WL10_2
+ WL11_2 WL12_2 WL13_2 WL14_2 WL15_2 BL_2 BLB_2 DL_2 DLB_2 WEN_2 DIN_2 SAE_2 DOUT_2 DOUTB_2 VDDA_2
+ WL0_3 WL1_3 WL2_3 WL3_3 WL4_3 WL5_3 WL6_3 WL7_3 WL8_3 WL9_3 WL10_3 WL11_3 WL12_3 WL13_3 WL14_3
+ WL15_3 BL_3 BLB_3 DL_3 DLB_3 VDDA_3 SEL SELB PRE_B VDD VSS
XS0 WL0_0 WL1_0 WL2_0 WL3_0 WL4_0 WL5_0 WL6_0 WL7_0 WL8_0 WL9_0 WL10_0 WL11_0 WL12_0 WL13_0 WL14_0 WL15_0
+ BL_0 BLB_0 DL_0 DLB_0 SEL SELB PRE_B WEN_0 DIN_0 SAE_0 DOUT_0 DOUTB_0 VDD VDDA_0 VSS
+ tr_colslice
* plain column 1
XC1_0 BL_1 BLB_1 WL0_1 VDDA_1 VSS tr_cell
XC1_1 BL_1 BLB_1 WL1_1 VDDA_1 VSS tr_cell
XC1_2 BL_1 BLB_1 WL2_1 VDDA_1 VSS tr_cell
XC1_3 BL_1 BLB_1 WL3_1 VDDA_1 VSS tr_cell
XC1_4 BL_1 BLB_1 WL4_1 VDDA_1 VSS tr_cell
XC1_5 BL_1 BLB_1 WL5_1 VDDA_1 VSS tr_cell
XC1_6 BL_1 BLB_1 WL6_1 VDDA_1 VSS tr_cell
XC1_7 BL_1 BLB_1 WL7_1 VDDA_1 VSS tr_cell
XC1_8 BL_1 BLB_1 WL8_1 VDDA_1 VSS tr_cell
XC1_9 BL_1 BLB_1 WL9_1 VDDA_1 VSS tr_cell
XC1_10 BL_1 BLB_1 WL10_1 VDDA_1 VSS tr_cell
XC1_11 BL_1 BLB_1 WL11_1 VDDA_1 VSS tr_cell
XC1_12 BL_1 BLB_1 WL12_1 VDDA_1 VSS tr_cell
XC1_13 BL_1 BLB_1 WL13_1 VDDA_1 VSS tr_cell
XC1_14 BL_1 BLB_1 WL14_1 VDDA_1 VSS tr_cell
XC1_15 BL_1 BLB_1 WL15_1 VDDA_1 VSS tr_cell
XPRE1 BL_1 BLB_1 PRE_B VDD tr_precharge
XMUX1 BL_1 BLB_1 DL_1 DLB_1 SEL SELB VDD VSS tr_muxleg
XS2 WL0_2 WL1_2 WL2_2 WL3_2 WL4_2 WL5_2 WL6_2 WL7_2 WL8_2 WL9_2 WL10_2 WL11_2 WL12_2 WL13_2 WL14_2 WL15_2
+ BL_2 BLB_2 DL_2 DLB_2 SEL SELB PRE_B WEN_2 DIN_2 SAE_2 DOUT_2 DOUTB_2 VDD VDDA_2 VSS
+ tr_colslice
* plain column 3
XC3_0 BL_3 BLB_3 WL0_3 VDDA_3 VSS tr_cell
XC3_1 BL_3 BLB_3 WL1_3 VDDA_3 VSS tr_cell
XC3_2 BL_3 BLB_3 WL2_3 VDDA_3 VSS tr_cell
XC3_3 BL_3 BLB_3 WL3_3 VDDA_3 VSS tr_cell
XC3_4 BL_3 BLB_3 WL4_3 VDDA_3 VSS tr_cell
XC3_5 BL_3 BLB_3 WL5_3 VDDA_3 VSS tr_cell
XC3_6 BL_3 BLB_3 WL6_3 VDDA_3 VSS tr_cell
XC3_7 BL_3 BLB_3 WL7_3 VDDA_3 VSS tr_cell
XC3_8 BL_3 BLB_3 WL8_3 VDDA_3 VSS tr_cell
XC3_9 BL_3 BLB_3 WL9_3 VDDA_3 VSS tr_cell
XC3_10 BL_3 BLB_3 WL10_3 VDDA_3 VSS tr_cell
XC3_11 BL_3 BLB_3 WL11_3 VDDA_3 VSS tr_cell
XC3_12 BL_3 BLB_3 WL12_3 VDDA_3 VSS tr_cell
XC3_13 BL_3 BLB_3 WL13_3 VDDA_3 VSS tr_cell
XC3_14 BL_3 BLB_3 WL14_3 VDDA_3 VSS tr_cell
XC3_15 BL_3 BLB_3 WL15_3 VDDA_3 VSS tr_cell
XPRE3 BL_3 BLB_3 PRE_B VDD tr_precharge
XMUX3 BL_3 BLB_3 DL_3 DLB_3 SEL SELB VDD VSS tr_muxleg
.ends tr_colarray
