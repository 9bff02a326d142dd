* tr_sa: StrongARM sense amplifier, untrimmed, with an SR output latch
* SN falls when DL > DLB and sets DOUT = 1.
* Offset is Vt only: the latch NMOS are seen ~1:1 at the input (triode pair at VDD - 0.1 V), so
* they are sized by area like the pair; the latch PMOS at 0.07, the resets at <= 0.01.
* No DL/DLB precharge of its own: the selected leg brings the bitlines' level (lean column).
.subckt tr_sa DL DLB SAE DOUT DOUTB VDD VSS

* --- StrongARM core, 2/3 of the first area (lean column, energy) ---
* tail: speed over offset
XTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair: 0.8 um2, sigma(dVt) 6.7 mV
XIN1  X1 DL  TAIL VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN2  X2 DLB TAIL VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* latch NMOS: 0.6 um2, sigma(dVt) 8.2 mV seen ~1:1; short L for speed
XLN1  SN SP X1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN2  SP SN X2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* latch PMOS: seen at 0.07, minimum L
XLP1  SN SP VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XLP2  SP SN VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* resets: SN/SP and X1/X2 to VDD within 1 ns. X1/X2 resets are needed: without them
* the offset sensitivity of the pair and latch rose three-fold.
XRS1  SN SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRS2  SP SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRX1  X1 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRX2  X2 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- SR latch: DOUT = NAND(SN, DOUTB), DOUTB = NAND(SP, DOUT) ---
* PMOS L 0.2: off in standby; input PMOS 1.0, the edge Q waits for; feedback 0.42, hold only
* SN/SP at the bottom of each stack: on top, the load followed the held data (26 mV offset
* at ss_hot).
XSP1  DOUT  SN    VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP2  DOUT  DOUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN1  DOUT  DOUTB NS1 VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XSN2  NS1   SN    VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XRP1  DOUTB SP    VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP2  DOUTB DOUT  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN1  DOUTB DOUT  NR1 VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XRN2  NR1   SP    VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

.ends tr_sa
