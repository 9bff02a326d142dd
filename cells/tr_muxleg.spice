* tr_muxleg: one column's leg of the 2:1 column mux, a transmission gate per line
* minimum L: no Vds across the off leg in standby
.subckt tr_muxleg BL BLB DL DLB SEL SELB VDD VSS
* NMOS: passes the write 0, ~45 fF below 0.1 V in < 0.5 ns at sf_cold
XNL BL  SEL  DL  VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR BLB SEL  DLB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS: passes the read level, ~2 kohm near VDD vs ~50 kohm cell
XPL BL  SELB DL  VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR BLB SELB DLB VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tr_muxleg
