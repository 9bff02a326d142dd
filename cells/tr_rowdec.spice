* tr_rowdec: static row decoder, 16 wordline drivers and the DECRDY replica path
* WLEN is gated into the PA lines (PAG = PA.WLEN): four gates on WLEN, one PAG line moves.
* PMOS L 0.2 where off with VDD across in standby; NAND2 outputs high in standby keep 0.15.
* wire: PB and PAG lines ~70 um along 16 rows, 15 fF; PA stubs 1 fF

* B-side predecoder NAND2, ~6 fF load; NMOS 1.0: both inputs switch on 0 -> 15
.subckt tr_rowdec_nand2 A B Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.56 l=0.2 ad=0.1624 as=0.1624 pd=1.70 ps=1.70
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.56 l=0.2 ad=0.1624 as=0.1624 pd=1.70 ps=1.70
XN1 Y A N1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tr_rowdec_nand2

* A-side predecoder NAND2: one stub driver, ~3 fF
.subckt tr_rowdec_nand2a A B Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 Y A N1 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XN2 N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
.ends tr_rowdec_nand2a

* PB line driver: ~28 fF (one footer, 4 keepers, wire); settles before WLEN
.subckt tr_rowdec_lined A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.2 ad=0.522 as=0.522 pd=4.18 ps=4.18
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends tr_rowdec_lined

* PA stub driver: one gating NAND2, ~3 fF
.subckt tr_rowdec_stubd A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends tr_rowdec_stubd

* gating NAND2: PAGB = /(PA.WLEN), ~14 fF; WLEN on top (last)
* PMOS on WLEN as strong as the stack: both edges of a FAST wordline pulse take one path
* PMOS on PA minimum: PA moves with WLEN low
.subckt tr_rowdec_gate PA WLEN Y VDD VSS
XP1 Y PA   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 Y WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 Y WLEN N1 VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN1 N1 PA VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends tr_rowdec_gate

* PAG driver: ~50 fF (4 row NAND2, wire), on the WLEN path both ways
.subckt tr_rowdec_pagd A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends tr_rowdec_pagd

* PB footer: shared by the 4 rows of a PB line, one conducts
* 4 um: one row's current, 4 drains on NF
.subckt tr_rowdec_foot PB NF VSS
XN NF PB VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tr_rowdec_foot

* one row: NAND2 on PAG over its PB footer, and WL driver
* NMOS on PAG 2.5 over the 4 um footer: as the old 3 + 3 stack into ~35 fF
* PMOS on PAG 2.5: the WL fall ends a FAST pulse
* PMOS on PB: keeper, PAG high on a PB-low row
* driver PMOS 16, L 0.2: 10-90 % <= 0.15 ns into ~68 fF (14 um: 0.159 ns at sf_cold)
* driver NMOS 4: holds WL low against bitline coupling
.subckt tr_rowdec_row PAG PB NF WL VDD VSS
XP1 WLB PAG VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP2 WLB PB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 WLB PAG NF VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP WL WLB VDD VDD sky130_fd_pr__pfet_01v8 w=16.0 l=0.2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN WL WLB VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tr_rowdec_row

* quarter-scale replica copies of the PB path, a quarter of the energy
* NAND2 at minimum width, 0.42 of the predecoder's; line driver PMOS 0.5, wire 3 fF:
* with the margin NAND2 on PR, the race margin of the half-scale copy at ff_hot
* narrow devices run slow at ss and sf: DECRDY later there (sf_cold +50 ps), the safe side
.subckt tr_rowdec_nand2h A B Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 Y A N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tr_rowdec_nand2h
.subckt tr_rowdec_linedh A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tr_rowdec_linedh
* a quarter of a PB line's gates: a quarter footer, one keeper
.subckt tr_rowdec_pbh PB VDD VSS
XN VSS PB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 VDD PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tr_rowdec_pbh

* margin stage: ~0.10 ns at ff_hot, 0.20 at ss_hot (three inverters: 0.21 / 0.41 ns, late WLEN)
* inverter PMOS 2 um: DECRDY's edge times WLS and WLEN in the timer; L 0.2: off in standby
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
XNA0 RAB1 RAB0 NA0 VDD VSS tr_rowdec_nand2a
XNA1 RAB1 RA0  NA1 VDD VSS tr_rowdec_nand2a
XNA2 RA1  RAB0 NA2 VDD VSS tr_rowdec_nand2a
XNA3 RA1  RA0  NA3 VDD VSS tr_rowdec_nand2a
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
XF0 PB0 NF0 VSS tr_rowdec_foot
XF1 PB1 NF1 VSS tr_rowdec_foot
XF2 PB2 NF2 VSS tr_rowdec_foot
XF3 PB3 NF3 VSS tr_rowdec_foot
XR0  PAG0 PB0 NF0 WL0  VDD VSS tr_rowdec_row
XR1  PAG1 PB0 NF0 WL1  VDD VSS tr_rowdec_row
XR2  PAG2 PB0 NF0 WL2  VDD VSS tr_rowdec_row
XR3  PAG3 PB0 NF0 WL3  VDD VSS tr_rowdec_row
XR4  PAG0 PB1 NF1 WL4  VDD VSS tr_rowdec_row
XR5  PAG1 PB1 NF1 WL5  VDD VSS tr_rowdec_row
XR6  PAG2 PB1 NF1 WL6  VDD VSS tr_rowdec_row
XR7  PAG3 PB1 NF1 WL7  VDD VSS tr_rowdec_row
XR8  PAG0 PB2 NF2 WL8  VDD VSS tr_rowdec_row
XR9  PAG1 PB2 NF2 WL9  VDD VSS tr_rowdec_row
XR10 PAG2 PB2 NF2 WL10 VDD VSS tr_rowdec_row
XR11 PAG3 PB2 NF2 WL11 VDD VSS tr_rowdec_row
XR12 PAG0 PB3 NF3 WL12 VDD VSS tr_rowdec_row
XR13 PAG1 PB3 NF3 WL13 VDD VSS tr_rowdec_row
XR14 PAG2 PB3 NF3 WL14 VDD VSS tr_rowdec_row
XR15 PAG3 PB3 NF3 WL15 VDD VSS tr_rowdec_row

* --- DECRDY (DR7): quarter-scale replica of the slowest path, a PB line rising ---
* a quarter of a PB line: its gates and its wire
XNR GO GO NR VDD VSS tr_rowdec_nand2h
XDR NR PR VDD VSS tr_rowdec_linedh
CWR PR VSS 3f
XLR PR VDD VSS tr_rowdec_pbh
* margin: NAND2(PR, GO), so DECRDY falls right after GO
XNM PR GO NM VDD VSS tr_rowdec_nand2m
XM1 NM DECRDY VDD VSS tr_rowdec_invm

.ends tr_rowdec
