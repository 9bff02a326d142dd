* tr_precharge: bitline precharge and equalize, one per column
* On in standby with no Vds, so minimum L: a light PRE_B.
.subckt tr_precharge BL BLB PRE_B VDD
* ~150 uA at ss_hot: 30 fF in ~0.4 ns, 7x on 3 ns
XPL  BL  PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPR  BLB PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* equalizer, half size: charge sharing only
XEQ  BL  PRE_B BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends tr_precharge
