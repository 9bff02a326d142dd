* tr_ctrl: input flops, gated clock, access sequencing and sleep entry of tittle-ram
* static TG master-slave flops, no dynamic node; CKB = NAND(CLK, /SLPI) (DR11)
* GO leaves its flop four stages after the slave node, RA two, RAB one: GO never leads
* the row address.
* PMOS L 0.2: flops hold any data, so any output may be low in standby (1.15 nA/um off
* at ff_hot)

* ---- gates ----
.subckt tr_ctrl_inv A Y VDD VSS wn=0.42 wp=0.84
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tr_ctrl_inv

.subckt tr_ctrl_nand2 A B Y VDD VSS wn=0.84 wp=0.84 lp=0.2
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tr_ctrl_nand2

.subckt tr_ctrl_nand3 A B C Y VDD VSS wn=1.26 wp=0.84 lp=0.2
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB n1 B n2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNC n2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tr_ctrl_nand3

.subckt tr_ctrl_nor2 A B Y VDD VSS wn=0.42 wp=1.12
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA p1 A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B p1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tr_ctrl_nor2

* Sleep latch: Y = /((EN + S).(SLI + CLK.S)), S = /Y fed back; the CLK.S branch holds S high
* through a CLK-high phase in which SLEEP falls (R6)
.subckt tr_ctrl_slpl EN SLI CLK S Y VDD VSS wn=0.84 wp=0.84
XNE  Y  EN  n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNS  Y  S   n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNL  n1 SLI VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNH  n1 S   n2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNC  n2 CLK VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPE  p1 EN  VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPS  Y  S   p1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPL  Y  SLI p2 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPH  p2 S   VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPC  p2 CLK VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tr_ctrl_slpl

* Clocked inverter: Y = /A while EN = 1 (ENB = 0); minimum devices (a keeper).
.subckt tr_ctrl_cinv A Y EN ENB VDD VSS
XP1 p1 A   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 Y  ENB p1  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2 Y  EN  n1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN1 n1 A   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends tr_ctrl_cinv

* Transmission gate, on while EN = 1 (ENB = 0).
.subckt tr_ctrl_tg A Y EN ENB VDD VSS w=0.42
XN A EN  Y VSS sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
XP A ENB Y VDD sky130_fd_pr__pfet_01v8 w={w} l=0.2 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends tr_ctrl_tg

* ---- flops ----
* Static master-slave flop, positive edge; wo: output NMOS (PMOS 1.7 wo), wi: slave inverter.
* input inverter: isolates the 1 kohm pin, ~30 ps of the 0.5 ns setup
* node names are case-blind: qi, not q
* MB: D as captured, or as arriving while CK = 0
.subckt tr_ctrl_dff D CK CKB Q QB MB VDD VSS wo=0.42 wi=0.84
XI  D  dn VDD VSS tr_ctrl_inv
XT1 dn m  CKB CK VDD VSS tr_ctrl_tg
XM  m  MB VDD VSS tr_ctrl_inv wn=0.84 wp=1.4 $ drives the slave through TG2
XF1 MB m  CK CKB VDD VSS tr_ctrl_cinv
XT2 MB s  CK CKB VDD VSS tr_ctrl_tg w=0.84
XS  s  qi VDD VSS tr_ctrl_inv wn={wi} wp={1.7*wi}
XF2 qi s  CKB CK VDD VSS tr_ctrl_cinv
XQ  qi Q  VDD VSS tr_ctrl_inv wn={wo} wp={1.7*wo}
XQB s  QB VDD VSS tr_ctrl_inv wn={wo} wp={1.7*wo}
.ends tr_ctrl_dff

* The flop with both latches cleared by R: mb = 0, s = 0, QN = 1 in either clock phase.
* MB: D as captured, or as arriving while CK = 0
.subckt tr_ctrl_dffr D CK CKB R RB QN MB VDD VSS
XI  D  dn VDD VSS tr_ctrl_inv
XT1 dn m  CKB CK VDD VSS tr_ctrl_tg
XM  m  R  MB VDD VSS tr_ctrl_nor2 wn=0.84 wp=1.68
XF1 MB m  CK CKB VDD VSS tr_ctrl_cinv
XT2 MB s  CK CKB VDD VSS tr_ctrl_tg w=0.84
XS  s  RB QN VDD VSS tr_ctrl_nand2 wn=0.84 wp=0.84
XF2 QN s  CKB CK VDD VSS tr_ctrl_cinv
.ends tr_ctrl_dffr

.subckt tr_ctrl CLK CE WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 SLEEP WLEN DONE
+ RA0 RA1 RA2 RA3 RAB0 RAB1 RAB2 RAB3 SEL SELB WR WEN DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7
+ PRE_B GO SLPI VDD VSS kck=0.5 kpre=0.65 wsel=1.2 wra=0.84 wrai=1.26
* kck: clock drivers, 7 flops on CK (15 before the D clock)
* kpre: PRE_B chain, 72 fF per rise measured (was 134: precharge PMOS 0.42, no DL precharge)
* wsel: SEL/SELB, 8 mux legs of 0.6 um and wire, 69 fF per rise
* wra, wrai: RA/RAB, two predecoder NAND2 and wire, 13 fF per rise
* ---- sleep: SLPI = (EN + SLPI).(SLEEP + CLK.SLPI), EN = /(mb + GO) ----
* an access that captured CE = 1 finishes before SLPI rises; SLPI falls only with CLK low,
* so SLEEP falling in a CLK-high phase cannot raise CK mid-phase (R6)
XSL1 SLEEP sl1 VDD VSS tr_ctrl_inv
XSL2 sl1 sli VDD VSS tr_ctrl_inv
XEN  mbgo GO en VDD VSS tr_ctrl_nor2
XSLA en sli CLK SLPI slpb VDD VSS tr_ctrl_slpl
XSLB slpb SLPI VDD VSS tr_ctrl_inv wn=0.84 wp=1.4 $ to the timer and back into the loop
* ---- clock: CKB = /(CLK.SLPB), CK = /CKB; address, WE and CE flops ----
* CKB high in standby: NAND PMOS L 0.15
XCG  CLK slpb CKB VDD VSS tr_ctrl_nand2 wn={4*kck} wp={3*kck} lp=0.15
XCK  CKB CK VDD VSS tr_ctrl_inv wn={3*kck} wp={5.4*kck}
* ---- D clock: CKDB = /(CLK.WE.SLPB), WE from the WE flop's master: a read clocks no D flop ----
* the master is transparent while CK is low and holds WE through the high phase: no glitch
XCDG CLK wem slpb CKDB VDD VSS tr_ctrl_nand3 wn=3 wp=1.5 lp=0.15 $ 8 flops, ~30 fF
XCDK CKDB CKD VDD VSS tr_ctrl_inv wn=1.5 wp=2.7
* ---- flops ----
XFA0 A0 CK CKB SEL SELB ma0 VDD VSS tr_ctrl_dff wo={wsel}
XFA1 A1 CK CKB RA0 RAB0 ma1 VDD VSS tr_ctrl_dff wo={wra} wi={wrai}
XFA2 A2 CK CKB RA1 RAB1 ma2 VDD VSS tr_ctrl_dff wo={wra} wi={wrai}
XFA3 A3 CK CKB RA2 RAB2 ma3 VDD VSS tr_ctrl_dff wo={wra} wi={wrai}
XFA4 A4 CK CKB RA3 RAB3 ma4 VDD VSS tr_ctrl_dff wo={wra} wi={wrai}
XFWE WE CK CKB WR wrb wem VDD VSS tr_ctrl_dff wo=0.42
XFD0 D0 CKD CKDB DIN0 db0 md0 VDD VSS tr_ctrl_dff wo=0.42 $ DIN: one write driver, ~5 fF
XFD1 D1 CKD CKDB DIN1 db1 md1 VDD VSS tr_ctrl_dff wo=0.42
XFD2 D2 CKD CKDB DIN2 db2 md2 VDD VSS tr_ctrl_dff wo=0.42
XFD3 D3 CKD CKDB DIN3 db3 md3 VDD VSS tr_ctrl_dff wo=0.42
XFD4 D4 CKD CKDB DIN4 db4 md4 VDD VSS tr_ctrl_dff wo=0.42
XFD5 D5 CKD CKDB DIN5 db5 md5 VDD VSS tr_ctrl_dff wo=0.42
XFD6 D6 CKD CKDB DIN6 db6 md6 VDD VSS tr_ctrl_dff wo=0.42
XFD7 D7 CKD CKDB DIN7 db7 md7 VDD VSS tr_ctrl_dff wo=0.42
* ---- GO: CE flop cleared by DONE; no second rise before the next edge ----
XRB  DONE rb VDD VSS tr_ctrl_inv
XFCE CE CK CKB DONE rb gon mbgo VDD VSS tr_ctrl_dffr
XG1  gon g1 VDD VSS tr_ctrl_inv wn=0.42 wp=0.7 $ weak on purpose: GO trails the last RA edge
XG2  g1 g2 VDD VSS tr_ctrl_inv wn=1.26 wp=2.1
XG3  g2 GO VDD VSS tr_ctrl_inv wn=1.26 wp=2.1 $ timer, DECRDY replica (~15 fF)
* ---- PRE_B = GO buffered (DR5): edges <= 0.15 ns at ss_hot; three stages, as GO ----
XPB0 gon pb0 VDD VSS tr_ctrl_inv wn={1.68*kpre} wp={3.4*kpre}
XPB1 pb0 pb1 VDD VSS tr_ctrl_inv wn={10*kpre} wp={5.4*kpre} $ fast fall into the last stage's gate at sf_cold
XPB2 pb1 PRE_B VDD VSS tr_ctrl_inv wn={6*kpre} wp={27*kpre} $ rise ~0.148 ns at sf_cold into 85 fF; PRE_B low in standby
* ---- WEN = WR.WLEN: 40 fF; falls with WLEN, before PRE_B ----
XWE1 WR WLEN wenb VDD VSS tr_ctrl_nand2 wn=0.84 wp=0.84
XWE2 wenb WEN VDD VSS tr_ctrl_inv wn=2 wp=3.4
.ends tr_ctrl
