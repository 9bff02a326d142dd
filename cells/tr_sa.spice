* tr_sa: StrongARM sense amplifier, untrimmed, with DL/DLB precharge and an SR output latch
* SN falls when DL > DLB and sets DOUT = 1.
* Offset is Vt only: the latch NMOS are seen ~1:1 at the input (triode pair at VDD - 0.1 V), so
* they are sized by area like the pair; the latch PMOS at 0.07, the resets at <= 0.01.
.subckt tr_sa DL DLB SAE PRE_B DOUT DOUTB VDD VSS

* --- DL/DLB precharge and equalize ---
* tops up 30 fF each after the bitline precharge
XPPL  DL  PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPPR  DLB PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPEQ  DL  PRE_B DLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* --- StrongARM core ---
* tail: speed over offset (0.6/0.3: latch NMOS seen at 0.70, +0.25 ns at ss_hot)
XTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* input pair: 1.2 um2, sigma(dVt) 5.5 mV; larger kicks DL/DLB harder
XIN1  X1 DL  TAIL VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XIN2  X2 DLB TAIL VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* latch NMOS: 0.9 um2, sigma(dVt) 6.7 mV seen ~1:1; short L for speed
XLN1  SN SP X1 VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLN2  SP SN X2 VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* latch PMOS: seen at 0.07, minimum L
XLP1  SN SP VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP2  SP SN VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* resets: SN/SP and X1/X2 to VDD within 1 ns. X1/X2 resets are needed: without them
* the offset sensitivity of the pair and latch rose three-fold.
XRS1  SN SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRS2  SP SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRX1  X1 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRX2  X2 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* --- SR latch: DOUT = NAND(SN, DOUTB), DOUTB = NAND(SP, DOUT) ---
* PMOS L 0.2: off in standby; input PMOS 1.5, the edge Q waits for; feedback 0.5, hold only
* SN/SP at the bottom of each stack: on top, the load followed the held data (26 mV offset
* at ss_hot).
XSP1  DOUT  SN    VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSP2  DOUT  DOUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSN1  DOUT  DOUTB NS1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN2  NS1   SN    VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP1  DOUTB SP    VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRP2  DOUTB DOUT  VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRN1  DOUTB DOUT  NR1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN2  NR1   SP    VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tr_sa
