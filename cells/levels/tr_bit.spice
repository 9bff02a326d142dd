* tr_bit: one bit, the drawn even column (A0 = 0) and a plain odd column on its data lines
* SEL = registered A0: odd leg on SEL, even leg on SELB
* the even slice is simulated extracted, with its own wire loads
.subckt tr_bit WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SEL SELB WEN DIN SAE DOUT DOUTB VDD VDDA VSS
XEV WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLE BLBE DL DLB SELB SEL PRE_B WEN DIN SAE DOUT DOUTB VDD VDDA VSS tr_colslice
XOD BLO BLBO DL DLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SEL SELB VDD VDDA VSS tr_column wire=1
.ends tr_bit
