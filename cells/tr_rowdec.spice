* tr_rowdec: static row decoder, 16 wordline drivers and the DECRDY replica path.
* Ports: RA0..RA3 RAB0..RAB3 GO WLEN WL0..WL15 DECRDY VDD VSS
*
* Row r is selected when {RA3,RA2,RA1,RA0} = r. Two 2:4 predecoders (NAND2 + line driver) make
* PA0..PA3 from RA1:RA0 and PB0..PB3 from RA3:RA2 (active high). Row r = 4*j + i has
* WL(r) = PA(i) AND PB(j) AND WLEN: a NAND3 and an inverting WL driver.
* DECRDY (DR7): GO, launched by the same clock edge as RA/RAB, runs through a copy of the slowest
* predecode path (the same NAND2 with both inputs switching, the same line driver, the same four
* NAND3 gate loads and wire), then NAND2(PR, GO) and an inverter of margin. DECRDY so rises after
* every PA/PB line has settled, tracking corner and supply, and falls two gates after GO.
*
* Standby (WLEN = 0, all WL = 0, GO = 0, RA/RAB held): every PMOS that is then off with VDD across
* it is at L = 0.2 um (predecoder NAND2 and line drivers hold any address; WL drivers; the
* DECRDY inverter): 1.15 nA/um off at ff_hot (206 at L = 0.15, 0.007 at 0.3), 2/3 of the
* width of an L = 0.3 device for the same drive and less than half its gate load. The NAND3
* outputs are all high in standby, so their PMOS see Vds = 0 and
* stay short. Wire estimates: a predecoded line runs along 16 rows (~70 um at 0.2 fF/um): 15 fF,
* written here as a capacitor on each line and on the replica line alike.
* Sizes in um. Diffusion 0.29 um per side: ad = as = 0.29*w, pd = ps = 2*(w + 0.29).

* Predecoder NAND2, driving the line driver's gate (~20 fF). Both inputs switch together on
* 0 -> 15: the 2-stack gets 3 um for that edge; PMOS 1.34/0.2 make the other edge (PA falling)
* faster than the rising one that the replica copies. A flop output sees two of these: ~18 fF.
.subckt tr_rowdec_nand2 A B Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.34 l=0.2 ad=0.389 as=0.389 pd=3.26 ps=3.26
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.34 l=0.2 ad=0.389 as=0.389 pd=3.26 ps=3.26
XN1 Y A N1 VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN2 N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends tr_rowdec_nand2

* Predecoded-line driver: 4 NAND3 inputs (~9 fF each) + 15 fF wire = ~50 fF.
.subckt tr_rowdec_lined A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends tr_rowdec_lined

* Row gate NAND3: PA at the bottom (settles first), WLEN at the top (arrives last, fastest input).
* NMOS 3 um each to pull the driver gate (~25 fF) down in ~50 ps at ss_hot; PMOS 1.0 um (the WL
* falling edge, at SAE). WLEN sees 16 of these: ~80 fF.
.subckt tr_rowdec_nand3 PA PB WLEN Y VDD VSS
XP1 Y PA   VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 Y PB   VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 Y WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 Y WLEN N2 VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN2 N2 PB  N1 VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN1 N1 PA VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends tr_rowdec_nand3

* One row: NAND3 and the WL driver. The driver PMOS is off in standby (WL = 0): L = 0.2 um, and
* 11 um of it for a 10-90 % rise <= 0.15 ns into 40 fF + 200 ohm at ss_hot (0.118 ns; at L = 0.3,
* 8 um gave 0.20 ns and 16 um 0.126 ns). NMOS 4 um holds WL low against the bitlines' coupling
* and pulls it off at SAE.
.subckt tr_rowdec_row PA PB WLEN WL VDD VSS
XG PA PB WLEN WLB VDD VSS tr_rowdec_nand3
XP WL WLB VDD VDD sky130_fd_pr__pfet_01v8 w=11.0 l=0.2 ad=3.19 as=3.19 pd=22.58 ps=22.58
XN WL WLB VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tr_rowdec_row

* Margin stage (DECRDY): a small NAND2 and one inverter, about 0.13 ns at ff_hot and 0.25 ns at
* ss_hot (three inverters gave 0.21 / 0.41 ns: more than the >= 0.1 ns needs, and late WLEN).
* In standby (GO = 0) NAND2 out = 1 and DECRDY = 0: the inverter's PMOS is off with VDD across it
* (L = 0.2, 2 um to drive DECRDY into the timer's AND); the NAND2's PMOS are both on.
.subckt tr_rowdec_nand2m A B Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 Y A N1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tr_rowdec_nand2m
.subckt tr_rowdec_invm A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends tr_rowdec_invm

.subckt tr_rowdec RA0 RA1 RA2 RA3 RAB0 RAB1 RAB2 RAB3 GO WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DECRDY VDD VSS

* --- predecoder A: RA1:RA0 -> PA0..PA3 ---
XNA0 RAB1 RAB0 NA0 VDD VSS tr_rowdec_nand2
XNA1 RAB1 RA0  NA1 VDD VSS tr_rowdec_nand2
XNA2 RA1  RAB0 NA2 VDD VSS tr_rowdec_nand2
XNA3 RA1  RA0  NA3 VDD VSS tr_rowdec_nand2
XDA0 NA0 PA0 VDD VSS tr_rowdec_lined
XDA1 NA1 PA1 VDD VSS tr_rowdec_lined
XDA2 NA2 PA2 VDD VSS tr_rowdec_lined
XDA3 NA3 PA3 VDD VSS tr_rowdec_lined
CWA0 PA0 VSS 15f
CWA1 PA1 VSS 15f
CWA2 PA2 VSS 15f
CWA3 PA3 VSS 15f

* --- predecoder B: RA3:RA2 -> PB0..PB3 ---
XNB0 RAB3 RAB2 NB0 VDD VSS tr_rowdec_nand2
XNB1 RAB3 RA2  NB1 VDD VSS tr_rowdec_nand2
XNB2 RA3  RAB2 NB2 VDD VSS tr_rowdec_nand2
XNB3 RA3  RA2  NB3 VDD VSS tr_rowdec_nand2
XDB0 NB0 PB0 VDD VSS tr_rowdec_lined
XDB1 NB1 PB1 VDD VSS tr_rowdec_lined
XDB2 NB2 PB2 VDD VSS tr_rowdec_lined
XDB3 NB3 PB3 VDD VSS tr_rowdec_lined
CWB0 PB0 VSS 15f
CWB1 PB1 VSS 15f
CWB2 PB2 VSS 15f
CWB3 PB3 VSS 15f

* --- 16 rows: row 4*j + i on PA(i), PB(j) ---
XR0  PA0 PB0 WLEN WL0  VDD VSS tr_rowdec_row
XR1  PA1 PB0 WLEN WL1  VDD VSS tr_rowdec_row
XR2  PA2 PB0 WLEN WL2  VDD VSS tr_rowdec_row
XR3  PA3 PB0 WLEN WL3  VDD VSS tr_rowdec_row
XR4  PA0 PB1 WLEN WL4  VDD VSS tr_rowdec_row
XR5  PA1 PB1 WLEN WL5  VDD VSS tr_rowdec_row
XR6  PA2 PB1 WLEN WL6  VDD VSS tr_rowdec_row
XR7  PA3 PB1 WLEN WL7  VDD VSS tr_rowdec_row
XR8  PA0 PB2 WLEN WL8  VDD VSS tr_rowdec_row
XR9  PA1 PB2 WLEN WL9  VDD VSS tr_rowdec_row
XR10 PA2 PB2 WLEN WL10 VDD VSS tr_rowdec_row
XR11 PA3 PB2 WLEN WL11 VDD VSS tr_rowdec_row
XR12 PA0 PB3 WLEN WL12 VDD VSS tr_rowdec_row
XR13 PA1 PB3 WLEN WL13 VDD VSS tr_rowdec_row
XR14 PA2 PB3 WLEN WL14 VDD VSS tr_rowdec_row
XR15 PA3 PB3 WLEN WL15 VDD VSS tr_rowdec_row

* --- DECRDY: replica of the slowest predecode path (PA/PB rising, both NAND2 inputs moving) ---
XNR GO GO NR VDD VSS tr_rowdec_nand2
XDR NR PR VDD VSS tr_rowdec_lined
CWR PR VSS 15f
* the four NAND3 loads of a line, in the states a rising line meets (WLEN = 0; one of the four
* rows has its other line selected); outputs stay high
XLR0 PR VDD VSS LR0 VDD VSS tr_rowdec_nand3
XLR1 PR VSS VSS LR1 VDD VSS tr_rowdec_nand3
XLR2 PR VSS VSS LR2 VDD VSS tr_rowdec_nand3
XLR3 PR VSS VSS LR3 VDD VSS tr_rowdec_nand3
* margin: NAND2(PR, GO) so that DECRDY also falls straight after GO, then one inverter
XNM PR GO NM VDD VSS tr_rowdec_nand2m
XM1 NM DECRDY VDD VSS tr_rowdec_invm

.ends tr_rowdec
