* tr_precharge: bitline precharge and equalize, one per column
* On in standby with no Vds, so minimum L: a light PRE_B.
.subckt tr_precharge BL BLB PRE_B VDD
* least width: ~0.5 V of swing back in ~1 ns, 5 ns between accesses
XPL  BL  PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR  BLB PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* equalizer: charge sharing only
XEQ  BL  PRE_B BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tr_precharge
