* tr_muxleg: one column's leg of the 2:1 column mux, a transmission gate per line
* minimum L: no Vds across the off leg in standby
.subckt tr_muxleg BL BLB DL DLB SEL SELB VDD VSS
* NMOS: passes the write 0 from a 2 um driver; 0.6 keeps SEL light
XNL BL  SEL  DL  VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNR BLB SEL  DLB VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* PMOS: passes the read level and the precharge to DL, ~3 kohm near VDD vs ~80 kohm cell
XPL BL  SELB DL  VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPR BLB SELB DLB VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends tr_muxleg
