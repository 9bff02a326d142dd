* tr_wdrv: write driver; while WEN = 1 it pulls the data line of the written 0 to VSS
* DIN = 1 pulls DLB: Q written 1
.subckt tr_wdrv DL DLB DIN WEN VDD VSS
* data inverter; PMOS L 0.35: off in standby when DIN = 1
XIP  DINB DIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN  DINB DIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pull-down stacks: ~1 kohm each at sf_cold; BL < 0.1 V in 0.5 ns on ~45 fF
XNLE DL  WEN  NL  VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNLD NL  DINB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNRE DLB WEN  NR  VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNRD NR  DIN  VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tr_wdrv
