* tr_column: one column of the array, 16 tr_cell, the precharge and one mux leg
* a level: included by the decks, never a listed cell
* wire loads at 0.2 fF/um; wire = 0 drops them (an extracted slice brings its own)
* cellw x cellh: the drawn tr_cell pitch, 8.2 um2
.subckt tr_column BL BLB DL DLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SEL SELB VDD VDDA VSS wire=1 cellw=5.84 cellh=1.4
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
* bitline wire: 16 cell heights plus ~10 um to the mux
CBL  BL  VSS {wire*0.2f*(16*cellh+10)}
CBLB BLB VSS {wire*0.2f*(16*cellh+10)}
* wordline segment over this column
CWL0 WL0 VSS {wire*0.2f*cellw}
CWL1 WL1 VSS {wire*0.2f*cellw}
CWL2 WL2 VSS {wire*0.2f*cellw}
CWL3 WL3 VSS {wire*0.2f*cellw}
CWL4 WL4 VSS {wire*0.2f*cellw}
CWL5 WL5 VSS {wire*0.2f*cellw}
CWL6 WL6 VSS {wire*0.2f*cellw}
CWL7 WL7 VSS {wire*0.2f*cellw}
CWL8 WL8 VSS {wire*0.2f*cellw}
CWL9 WL9 VSS {wire*0.2f*cellw}
CWL10 WL10 VSS {wire*0.2f*cellw}
CWL11 WL11 VSS {wire*0.2f*cellw}
CWL12 WL12 VSS {wire*0.2f*cellw}
CWL13 WL13 VSS {wire*0.2f*cellw}
CWL14 WL14 VSS {wire*0.2f*cellw}
CWL15 WL15 VSS {wire*0.2f*cellw}
.ends tr_column
