* tr_colslice: the drawn even column of one bit, the layout's schematic (a listed cell)
* benches simulate its extraction, which brings its own wire loads
.subckt tr_colslice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL BLB DL DLB SEL SELB PRE_B WEN DIN SAE DOUT DOUTB VDD VDDA VSS
XC0 BL BLB WL0 VDDA VSS tr_cell
XC1 BL BLB WL1 VDDA VSS tr_cell
XC2 BL BLB WL2 VDDA VSS tr_cell
XC3 BL BLB WL3 VDDA VSS tr_cell
XC4 BL BLB WL4 VDDA VSS tr_cell
XC5 BL BLB WL5 VDDA VSS tr_cell
XC6 BL BLB WL6 VDDA VSS tr_cell
XC7 BL BLB WL7 VDDA VSS tr_cell
XC8 BL BLB WL8 VDDA VSS tr_cell
XC9 BL BLB WL9 VDDA VSS tr_cell
XC10 BL BLB WL10 VDDA VSS tr_cell
XC11 BL BLB WL11 VDDA VSS tr_cell
XC12 BL BLB WL12 VDDA VSS tr_cell
XC13 BL BLB WL13 VDDA VSS tr_cell
XC14 BL BLB WL14 VDDA VSS tr_cell
XC15 BL BLB WL15 VDDA VSS tr_cell
XPRE BL BLB PRE_B VDD tr_precharge
XMUX BL BLB DL DLB SEL SELB VDD VSS tr_muxleg
XWD  DL DLB DIN WEN VDD VSS tr_wdrv
XSA  DL DLB SAE DOUT DOUTB VDD VSS tr_sa
.ends tr_colslice
