* tr_muxleg: one column's leg of the 2:1 column mux, a transmission gate per line.
* SEL = 1 (SELB = 0) joins BL to DL and BLB to DLB. The PMOS passes the read level near VDD
* (a read only pulls a line ~0.1-0.4 V below VDD, where the NMOS is nearly off); the NMOS passes
* the write 0 from the write driver. The off leg's lines sit at VDD on both sides in standby
* (precharge on), so its devices see no Vds and short L costs no leakage.
.subckt tr_muxleg BL BLB DL DLB SEL SELB VDD VSS
* NMOS 1.0/0.15: in series with the driver it pulls ~45 fF of BL+DL below 0.1 V in < 0.5 ns at sf_cold
XNL BL  SEL  DL  VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR BLB SEL  DLB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS 1.0/0.15: on-resistance ~2 kohm near VDD, small next to the cell's ~50 kohm read path,
* so the DL differential follows the BL differential within a few percent
XPL BL  SELB DL  VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR BLB SELB DLB VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tr_muxleg
