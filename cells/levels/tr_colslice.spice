* tr_colslice: the drawn column slice: one tr_column with the write driver and the sense
* amplifier on its data lines. Netlist of a level (included by the decks, never a listed cell).
* wire = 0 drops the estimated wire loads (the drawn slice is simulated from its extraction).
.subckt tr_colslice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL BLB DL DLB SEL SELB PRE_B WEN DIN SAE DOUT DOUTB VDD VDDA VSS wire=1
XCOL BL BLB DL DLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SEL SELB VDD VDDA VSS tr_column wire={wire}
XWD  DL DLB DIN WEN VDD VSS tr_wdrv
XSA  DL DLB SAE PRE_B DOUT DOUTB VDD VSS tr_sa
* data-line wire: between the two mux legs, the write driver and the SA (~20 um)
CDL  DL  VSS {wire*0.2f*20}
CDLB DLB VSS {wire*0.2f*20}
.ends tr_colslice
