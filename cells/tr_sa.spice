* tr_sa: untrimmed StrongARM latch sense amplifier with DL/DLB precharge-equalize and an SR
* (NAND) output latch.
*
* SAE low : X1, X2, SN, SP precharged to VDD, tail off; the SR latch sees 1/1 and holds DOUT.
* SAE high: the tail fires; the input of the higher data line pulls its X node down faster, the
*           latch regenerates; SN (DL side) falls when DL > DLB and sets DOUT = 1.
* PRE_B low: DL and DLB are pulled to VDD and equalized (three PMOS).
*
* Offset. Mismatch in this kit is on Vt only: sigma(Vt) = 3.36 mV*um / sqrt(W*L) for nfet_01v8
* times a small-device factor (1.2-1.7 below 1 um2). At the read common mode (VDD - 0.1 V) the
* input pair runs at a large overdrive and drops into triode early, so the cross-coupled NMOS
* are seen at the input almost 1:1 (measured dOffset/dVt = 0.99) and must be sized by area like
* the pair; the cross-coupled PMOS are seen at 0.07 and the reset devices at 0.01 or less.
* Predicted input-referred sigma: pair 5.5 mV, latch NMOS 6.6 mV, rest 1 mV: 8.7 mV in all;
* measured 8.4 mV at tt and 8.5 mV at ss_hot (sa_offset, 100 samples each).
*
* Standby is SAE = 0, PRE_B = 0: the StrongARM's PMOS are then on or have Vds = 0; only the SR
* latch has PMOS off with VDD across them. Those are drawn at L = 0.2 um: 1.2 nA/um off at ff_hot
* (against 206 nA/um at L = 0.15) and 88 uA/um on at ss_hot (against 55 uA/um at L = 0.3).
* Sizes in um. Diffusion 0.29 um per side: ad = as = 0.29*w, pd = ps = 2*(w + 0.29).
.subckt tr_sa DL DLB SAE PRE_B DOUT DOUTB VDD VSS

* --- DL/DLB precharge and equalize (on while PRE_B = 0) ---
* Squares DL/DLB up after the bitline precharge has done the bulk through the mux; 30 fF each.
XPPL  DL  PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPPR  DLB PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPEQ  DL  PRE_B DLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* --- StrongARM core ---
* Tail: a weaker tail lowers the pair's overdrive and the latch NMOS's share of the offset, but
* slows the decision (0.6/0.3: sensitivity 0.70, +0.25 ns at ss_hot); 1.5/0.15 gives SAE-to-Q
* 0.61 ns at ss_hot and sigma 8.5 mV (100 samples).
XTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Input pair: 1.2 um2 each, sigma(dVt) 5.5 mV; larger would kick DL/DLB harder (gate area).
XIN1  X1 DL  TAIL VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XIN2  X2 DLB TAIL VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Cross-coupled NMOS: 0.9 um2 each (sigma(dVt) 6.7 mV, seen ~1:1); short L keeps them fast.
XLN1  SN SP X1 VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLN2  SP SN X2 VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Cross-coupled PMOS: regenerate the high side; seen at 0.07 of their Vt, so minimum L.
XLP1  SN SP VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP2  SP SN VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Reset PMOS (on while SAE = 0): SN/SP and X1/X2 back to VDD within 1 ns. X1/X2 are reset too:
* without them the offset sensitivity of the pair and latch rose three-fold.
XRS1  SN SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRS2  SP SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRX1  X1 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRX2  X2 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* --- SR latch: DOUT = NAND(SN, DOUTB), DOUTB = NAND(SP, DOUT) ---
* SN falling sets DOUT = 1; SP falling resets it. With SN = SP = 1 (precharge) it holds.
* The input PMOS (gate SN/SP) make the edge that Q waits for: 1.5 um; the feedback PMOS only
* hold: 0.5 um. NMOS stacks 1.0 um with the SN/SP device at the bottom (source on VSS): its
* channel is then on at 0 V whichever state the latch holds, so SN and SP see the same load
* after a 1 as after a 0. With SN/SP on the top device the load followed the held data and
* gave a 26 mV data-dependent offset at ss_hot.
XSP1  DOUT  SN    VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSP2  DOUT  DOUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSN1  DOUT  DOUTB NS1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN2  NS1   SN    VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP1  DOUTB SP    VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRP2  DOUTB DOUT  VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRN1  DOUTB DOUT  NR1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN2  NR1   SP    VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tr_sa
