* tr_ctrl: input flops, gated clock, access sequencing and sleep entry of tittle-ram.
*
* Every sampled input goes to a static transmission-gate master-slave flop (no
* dynamic node: both latches close their loop with a clocked inverter) on one
* internal clock CK/CKB; CKB is the NAND of CLK and /SLPI itself (DR11).
* A1..A4 -> RA/RAB, A0 -> SEL/SELB, WE -> WR, D -> DIN; CE -> GO through a flop
* whose master and slave are both cleared by DONE, so GO rises after an edge
* that captured CE = 1 and falls at DONE, and cannot rise again before the
* next edge, whatever the phase of CLK. GO leaves its flop four stages after
* the slave node, RA two and RAB one: GO never leads the row address.
* PRE_B = GO buffered (rises at GO, falls at DONE, DR5). WEN = WR.WLEN falls
* with WLEN, before DONE and so before PRE_B.
*
* SLPI = SLEEP.(EN + SLPI), EN = /(mb + GO): SLPI rises only while no access is
* in flight (mb, the GO flop's master, is CE as captured or, with CLK low, as
* it is coming; GO covers the rest until DONE) and falls at once with SLEEP.
* An access whose edge has captured CE = 1 therefore finishes before standby.
*
* Standby: every PMOS in this block has L = 0.2 um, since flops hold arbitrary
* data and every output may be low; only the clock NAND's PMOS are 0.15, as its
* output CKB is high in standby (no Vds). A 0.2 um pfet leaks 1.15 nA/um off at
* ff_hot (206 at L = 0.15, 0.007 at 0.3), so this block and the timer together
* draw 0.2 uA at ff_hot (ctrl_timer). Against L = 0.3 it needs 2/3 of the width
* for the same drive, which cut this block's share of a read from 2.32 to 1.86 pJ.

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

.subckt tr_ctrl_nor2 A B Y VDD VSS wn=0.42 wp=1.12
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA p1 A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B p1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tr_ctrl_nor2

* OAI21: Y = /((A1 + A2).B)
.subckt tr_ctrl_oai21 A1 A2 B Y VDD VSS wn=0.84 wp=0.84
XNA1 Y A1 n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNA2 Y A2 n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB  n1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA1 p1 A1 VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPA2 Y A2 p1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB  Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tr_ctrl_oai21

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
* Positive-edge static master-slave flop. The input inverter isolates the pin
* (1 kohm source) from the master node and adds ~30 ps to the data path, which
* the 0.5 ns setup affords and the hold welcomes. Master transparent while
* CK = 0, slave while CK = 1. Q = D, QB = /D, each through an output inverter
* of NMOS width wo (PMOS 1.7 x wo, L = 0.2); wi sizes the slave inverter that drives Q. (Node names are case-blind: qi, not q.)
.subckt tr_ctrl_dff D CK CKB Q QB VDD VSS wo=0.42 wi=0.84
XI  D  dn VDD VSS tr_ctrl_inv
XT1 dn m  CKB CK VDD VSS tr_ctrl_tg
XM  m  mb VDD VSS tr_ctrl_inv wn=0.84 wp=1.4 $ drives the slave through TG2
XF1 mb m  CK CKB VDD VSS tr_ctrl_cinv
XT2 mb s  CK CKB VDD VSS tr_ctrl_tg w=0.84
XS  s  qi VDD VSS tr_ctrl_inv wn={wi} wp={1.7*wi}
XF2 qi s  CKB CK VDD VSS tr_ctrl_cinv
XQ  qi Q  VDD VSS tr_ctrl_inv wn={wo} wp={1.7*wo}
XQB s  QB VDD VSS tr_ctrl_inv wn={wo} wp={1.7*wo}
.ends tr_ctrl_dff

* The same flop with both latches cleared by R (RB = /R): the master's
* forward gate is NOR(m, R), the slave's NAND(s, RB), so R = 1 forces mb = 0,
* s = 0, q = 1 in either clock phase, and the loops hold it after R falls.
* MB (= D as captured, or as arriving while CK = 0) and QN = /Q are outputs.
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
+ PRE_B GO SLPI VDD VSS
* ---- sleep entry: SLPI = SLEEP.(EN + SLPI), EN = /(mb + GO) ----
XSL1 SLEEP sl1 VDD VSS tr_ctrl_inv
XSL2 sl1 sli VDD VSS tr_ctrl_inv
XEN  mbgo GO en VDD VSS tr_ctrl_nor2
XSLA en SLPI sli slpb VDD VSS tr_ctrl_oai21
XSLB slpb SLPI VDD VSS tr_ctrl_inv wn=0.84 wp=1.4 $ to the timer and back into the loop
* ---- clock: CKB = /(CLK.SLPB) straight from the gating NAND, CK = /CKB; 15 flops
* load each with ~60 fF. CKB is high in standby, so its PMOS may be L = 0.15.
XCG  CLK slpb CKB VDD VSS tr_ctrl_nand2 wn=4 wp=3 lp=0.15
XCK  CKB CK VDD VSS tr_ctrl_inv wn=3 wp=5.4
* ---- flops ----
XFA0 A0 CK CKB SEL SELB VDD VSS tr_ctrl_dff wo=2 $ SEL/SELB: ~72 fF each (8 mux legs + wire)
XFA1 A1 CK CKB RA0 RAB0 VDD VSS tr_ctrl_dff wo=1.26 wi=1.68 $ RA/RAB: ~18 fF each (two predecoder NAND2 + wire)
XFA2 A2 CK CKB RA1 RAB1 VDD VSS tr_ctrl_dff wo=1.26 wi=1.68
XFA3 A3 CK CKB RA2 RAB2 VDD VSS tr_ctrl_dff wo=1.26 wi=1.68
XFA4 A4 CK CKB RA3 RAB3 VDD VSS tr_ctrl_dff wo=1.26 wi=1.68
XFWE WE CK CKB WR wrb VDD VSS tr_ctrl_dff wo=0.42
XFD0 D0 CK CKB DIN0 db0 VDD VSS tr_ctrl_dff wo=0.42 $ DIN: one write driver, ~5 fF
XFD1 D1 CK CKB DIN1 db1 VDD VSS tr_ctrl_dff wo=0.42
XFD2 D2 CK CKB DIN2 db2 VDD VSS tr_ctrl_dff wo=0.42
XFD3 D3 CK CKB DIN3 db3 VDD VSS tr_ctrl_dff wo=0.42
XFD4 D4 CK CKB DIN4 db4 VDD VSS tr_ctrl_dff wo=0.42
XFD5 D5 CK CKB DIN5 db5 VDD VSS tr_ctrl_dff wo=0.42
XFD6 D6 CK CKB DIN6 db6 VDD VSS tr_ctrl_dff wo=0.42
XFD7 D7 CK CKB DIN7 db7 VDD VSS tr_ctrl_dff wo=0.42
* ---- GO: CE flop cleared by DONE ----
XRB  DONE rb VDD VSS tr_ctrl_inv
XFCE CE CK CKB DONE rb gon mbgo VDD VSS tr_ctrl_dffr
XG1  gon g1 VDD VSS tr_ctrl_inv wn=0.42 wp=0.7 $ weak on purpose: GO trails the last RA edge
XG2  g1 g2 VDD VSS tr_ctrl_inv wn=1.26 wp=2.1
XG3  g2 GO VDD VSS tr_ctrl_inv wn=1.26 wp=2.1 $ timer, DECRDY replica (~15 fF)
* ---- PRE_B: 134 fF, edges <= 0.15 ns at ss_hot; three stages from gon, as GO ----
XPB0 gon pb0 VDD VSS tr_ctrl_inv wn=1.68 wp=3.4
XPB1 pb0 pb1 VDD VSS tr_ctrl_inv wn=10 wp=5.4 $ a fast fall into the 27 um PMOS gate (~50 fF), slow NMOS at sf_cold
XPB2 pb1 PRE_B VDD VSS tr_ctrl_inv wn=6 wp=27 $ 134 fF measured in the macro; 23 um gave 0.165 ns at ss, -40 C (crossing); PRE_B = 0 in standby: L = 0.2 leaks ~30 nA at ff_hot
* ---- WEN = WR.WLEN: 40 fF ----
XWE1 WR WLEN wenb VDD VSS tr_ctrl_nand2 wn=0.84 wp=0.84
XWE2 wenb WEN VDD VSS tr_ctrl_inv wn=2 wp=3.4
.ends tr_ctrl
