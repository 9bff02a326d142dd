* tr_rowdec: static row decoder, 16 wordline drivers and the DECRDY replica path
* WLEN is gated into the PA lines (PAG = PA.WLEN): four gates on WLEN, one PAG line moves.
* PMOS L 0.2 where off with VDD across in standby; NAND2 outputs high in standby keep 0.15.
* wire: PB and PAG lines ~70 um along 16 rows, 15 fF; PA stubs 1 fF

* predecoder NAND2, ~8 fF load; NMOS 1.5: both inputs switch on 0 -> 15
.subckt tr_rowdec_nand2 A B Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 Y A N1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN2 N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends tr_rowdec_nand2

* PB line driver: ~40 fF (4 row NAND2, wire); settles before WLEN
.subckt tr_rowdec_lined A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.2 ad=0.783 as=0.783 pd=5.98 ps=5.98
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tr_rowdec_lined

* PA stub driver: one gating NAND2, ~3 fF
.subckt tr_rowdec_stubd A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends tr_rowdec_stubd

* gating NAND2: PAGB = /(PA.WLEN), ~14 fF; WLEN on top (last)
* PMOS on WLEN as strong as the stack: both edges of a FAST wordline pulse take one path
.subckt tr_rowdec_gate PA WLEN Y VDD VSS
XP1 Y PA   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 Y WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 Y WLEN N1 VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN1 N1 PA VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends tr_rowdec_gate

* PAG driver: ~50 fF (4 row NAND2, wire), on the WLEN path both ways
.subckt tr_rowdec_pagd A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends tr_rowdec_pagd

* row NAND2: PB at the bottom (early), PAG on top (timed)
* NMOS 3: ~35 fF driver gate (4 um bought 1 ps at sf_cold)
* PMOS on PAG 2.5: the WL fall ends a FAST pulse
.subckt tr_rowdec_nand2r PAG PB Y VDD VSS
XP1 Y PAG VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP2 Y PB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XN2 Y PAG N1 VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN1 N1 PB VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends tr_rowdec_nand2r

* one row: NAND2 and WL driver
* PMOS 16, L 0.2: 10-90 % <= 0.15 ns into ~68 fF (14 um: 0.159 ns at sf_cold)
* NMOS 4: holds WL low against bitline coupling
.subckt tr_rowdec_row PAG PB WL VDD VSS
XG PAG PB WLB VDD VSS tr_rowdec_nand2r
XP WL WLB VDD VDD sky130_fd_pr__pfet_01v8 w=16.0 l=0.2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN WL WLB VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tr_rowdec_row

* half-scale replica copies: same delay, half the energy
.subckt tr_rowdec_nand2h A B Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 Y A N1 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XN2 N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
.ends tr_rowdec_nand2h
.subckt tr_rowdec_linedh A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.35 l=0.2 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tr_rowdec_linedh

* margin stage: ~0.13 ns at ff_hot, 0.25 at ss_hot (three inverters: 0.21 / 0.41 ns, late WLEN)
* inverter PMOS 2 um into the timer's AND; L 0.2: off in standby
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

* --- predecoder A: RA1:RA0 -> PA0..PA3 (stubs), gated with WLEN -> PAG0..PAG3 (lines) ---
XNA0 RAB1 RAB0 NA0 VDD VSS tr_rowdec_nand2
XNA1 RAB1 RA0  NA1 VDD VSS tr_rowdec_nand2
XNA2 RA1  RAB0 NA2 VDD VSS tr_rowdec_nand2
XNA3 RA1  RA0  NA3 VDD VSS tr_rowdec_nand2
XDA0 NA0 PA0 VDD VSS tr_rowdec_stubd
XDA1 NA1 PA1 VDD VSS tr_rowdec_stubd
XDA2 NA2 PA2 VDD VSS tr_rowdec_stubd
XDA3 NA3 PA3 VDD VSS tr_rowdec_stubd
CWA0 PA0 VSS 1f
CWA1 PA1 VSS 1f
CWA2 PA2 VSS 1f
CWA3 PA3 VSS 1f
XGA0 PA0 WLEN PGB0 VDD VSS tr_rowdec_gate
XGA1 PA1 WLEN PGB1 VDD VSS tr_rowdec_gate
XGA2 PA2 WLEN PGB2 VDD VSS tr_rowdec_gate
XGA3 PA3 WLEN PGB3 VDD VSS tr_rowdec_gate
XDG0 PGB0 PAG0 VDD VSS tr_rowdec_pagd
XDG1 PGB1 PAG1 VDD VSS tr_rowdec_pagd
XDG2 PGB2 PAG2 VDD VSS tr_rowdec_pagd
XDG3 PGB3 PAG3 VDD VSS tr_rowdec_pagd
CWG0 PAG0 VSS 15f
CWG1 PAG1 VSS 15f
CWG2 PAG2 VSS 15f
CWG3 PAG3 VSS 15f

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

* --- 16 rows: row 4*j + i on PAG(i), PB(j) ---
XR0  PAG0 PB0 WL0  VDD VSS tr_rowdec_row
XR1  PAG1 PB0 WL1  VDD VSS tr_rowdec_row
XR2  PAG2 PB0 WL2  VDD VSS tr_rowdec_row
XR3  PAG3 PB0 WL3  VDD VSS tr_rowdec_row
XR4  PAG0 PB1 WL4  VDD VSS tr_rowdec_row
XR5  PAG1 PB1 WL5  VDD VSS tr_rowdec_row
XR6  PAG2 PB1 WL6  VDD VSS tr_rowdec_row
XR7  PAG3 PB1 WL7  VDD VSS tr_rowdec_row
XR8  PAG0 PB2 WL8  VDD VSS tr_rowdec_row
XR9  PAG1 PB2 WL9  VDD VSS tr_rowdec_row
XR10 PAG2 PB2 WL10 VDD VSS tr_rowdec_row
XR11 PAG3 PB2 WL11 VDD VSS tr_rowdec_row
XR12 PAG0 PB3 WL12 VDD VSS tr_rowdec_row
XR13 PAG1 PB3 WL13 VDD VSS tr_rowdec_row
XR14 PAG2 PB3 WL14 VDD VSS tr_rowdec_row
XR15 PAG3 PB3 WL15 VDD VSS tr_rowdec_row

* --- DECRDY (DR7): half-scale replica of the slowest path, a PB line rising ---
* two of four row-gate loads, PAG low as a rising line meets them; half the wire
XNR GO GO NR VDD VSS tr_rowdec_nand2h
XDR NR PR VDD VSS tr_rowdec_linedh
CWR PR VSS 7.5f
XLR0 VSS PR LR0 VDD VSS tr_rowdec_nand2r
XLR1 VSS PR LR1 VDD VSS tr_rowdec_nand2r
* margin: NAND2(PR, GO), so DECRDY falls right after GO
XNM PR GO NM VDD VSS tr_rowdec_nand2m
XM1 NM DECRDY VDD VSS tr_rowdec_invm

.ends tr_rowdec
