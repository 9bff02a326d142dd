* tittle_ram: the 32 x 8 6T SRAM macro, 16 rows x 16 columns, 2:1 column mux
* top level: included by the decks, never a listed cell
* split supplies, for energy by block: VDDC ctrl, VDDT timer, VDDR decoder and wordlines,
* VDDB columns, VDDQ Q drivers; tittle_ram joins them into VDD
* wire loads at 0.2 fF/um; the array is ~100 um wide
.subckt tittle_ram_split CLK CE WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 SPEED SLEEP IBIAS VDDC VDDT VDDR VDDB VDDQ VDDA VSS
XCTRL CLK CE WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 SLEEP WLEN DONE RA0 RA1 RA2 RA3 RAB0 RAB1 RAB2 RAB3 SEL SELB WR WEN DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 PRE_B GO SLPI VDDC VSS tr_ctrl
XTIM IBIAS SLPI GO DECRDY SPEED WR WLEN SAE DONE VDDT VSS tr_timer
XROW RA0 RA1 RA2 RA3 RAB0 RAB1 RAB2 RAB3 GO WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DECRDY VDDR VSS tr_rowdec
XB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SEL SELB WEN DIN0 SAE DOUT0 DOUTB0 VDDB VDDA VSS tr_bit
XB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SEL SELB WEN DIN1 SAE DOUT1 DOUTB1 VDDB VDDA VSS tr_bit
XB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SEL SELB WEN DIN2 SAE DOUT2 DOUTB2 VDDB VDDA VSS tr_bit
XB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SEL SELB WEN DIN3 SAE DOUT3 DOUTB3 VDDB VDDA VSS tr_bit
XB4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SEL SELB WEN DIN4 SAE DOUT4 DOUTB4 VDDB VDDA VSS tr_bit
XB5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SEL SELB WEN DIN5 SAE DOUT5 DOUTB5 VDDB VDDA VSS tr_bit
XB6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SEL SELB WEN DIN6 SAE DOUT6 DOUTB6 VDDB VDDA VSS tr_bit
XB7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SEL SELB WEN DIN7 SAE DOUT7 DOUTB7 VDDB VDDA VSS tr_bit
XQ0 DOUT0 DOUTB0 Q0 VDDQ VSS tr_dout
XQ1 DOUT1 DOUTB1 Q1 VDDQ VSS tr_dout
XQ2 DOUT2 DOUTB2 Q2 VDDQ VSS tr_dout
XQ3 DOUT3 DOUTB3 Q3 VDDQ VSS tr_dout
XQ4 DOUT4 DOUTB4 Q4 VDDQ VSS tr_dout
XQ5 DOUT5 DOUTB5 Q5 VDDQ VSS tr_dout
XQ6 DOUT6 DOUTB6 Q6 VDDQ VSS tr_dout
XQ7 DOUT7 DOUTB7 Q7 VDDQ VSS tr_dout
* global lines across the array (~100 um each)
CPRE  PRE_B VSS 20f
CSEL  SEL   VSS 20f
CSELB SELB  VSS 20f
CWEN  WEN   VSS 20f
CSAE  SAE   VSS 20f
* WLEN along the decoder's 16 AND gates (~90 um), GO to the replica path (~20 um)
CWLEN WLEN  VSS 18f
CGO   GO    VSS 4f
* row address lines to the predecoders (~30 um), data lines to each bit's driver (~40 um)
CRA0 RA0 VSS 6f
CRAB0 RAB0 VSS 6f
CRA1 RA1 VSS 6f
CRAB1 RAB1 VSS 6f
CRA2 RA2 VSS 6f
CRAB2 RAB2 VSS 6f
CRA3 RA3 VSS 6f
CRAB3 RAB3 VSS 6f
CDIN0 DIN0 VSS 8f
CDIN1 DIN1 VSS 8f
CDIN2 DIN2 VSS 8f
CDIN3 DIN3 VSS 8f
CDIN4 DIN4 VSS 8f
CDIN5 DIN5 VSS 8f
CDIN6 DIN6 VSS 8f
CDIN7 DIN7 VSS 8f
.ends tittle_ram_split

* the macro: one periphery supply VDD
.subckt tittle_ram CLK CE WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 SPEED SLEEP IBIAS VDD VDDA VSS
XS CLK CE WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 SPEED SLEEP IBIAS VDD VDD VDD VDD VDD VDDA VSS tittle_ram_split
.ends tittle_ram
