* tr_wdrv: write driver. While WEN = 1 it pulls the data line of the written 0 to VSS:
* DIN = 1 pulls DLB (the cell's QB side, so Q is written 1); DIN = 0 pulls DL.
* Budget: BL < 0.1 V within 0.5 ns of WEN at sf_cold, through the selected mux leg, from a
* precharged BL + DL of ~45 fF. With WEN = 0 both stacks are off and the SA precharge owns DL.
.subckt tr_wdrv DL DLB DIN WEN VDD VSS
* data inverter: DINB. PMOS at L = 0.35 since it is off in standby whenever DIN = 1
XIP  DINB DIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN  DINB DIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pull-down stacks, 2.0/0.15 each: ~1 kohm per stack at sf_cold, 1 kohm more through the leg
XNLE DL  WEN  NL  VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNLD NL  DINB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNRE DLB WEN  NR  VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNRD NR  DIN  VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tr_wdrv
