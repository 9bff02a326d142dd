* tr_bit: one bit of the word: the even column (2b, A0 = 0) is the drawn slice with the write
* driver and the SA, the odd column (2b+1, A0 = 1) a plain tr_column on the same data lines.
* Netlist of a level. SEL = registered A0: the odd leg takes SEL, the even leg SELB.
* The slice is simulated from its extraction, which brings its own wire loads.
.subckt tr_bit WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SEL SELB WEN DIN SAE DOUT DOUTB VDD VDDA VSS
XEV WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLE BLBE DL DLB SELB SEL PRE_B WEN DIN SAE DOUT DOUTB VDD VDDA VSS tr_colslice
XOD BLO BLBO DL DLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SEL SELB VDD VDDA VSS tr_column wire=1
.ends tr_bit
