* tr_precharge: bitline precharge and equalize, one per column.
* PRE_B low (precharge on) pulls BL and BLB to VDD and shorts them together.
* Budget: BL back within 20 mV of VDD in <= 3 ns after PRE_B falls at ss_hot, from a full
* write swing on ~30 fF. These PMOS are on in standby (PRE_B = 0), so their length does not
* set leakage: minimum L keeps the gate load on PRE_B small.
.subckt tr_precharge BL BLB PRE_B VDD
* 0.84/0.15: ~150 uA at ss_hot from a 0 V bitline -> 30 fF restored in ~0.4 ns, 7x margin on 3 ns
XPL  BL  PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPR  BLB PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* equalizer: ends the last millivolts of imbalance after a read; half size, it only shares charge
XEQ  BL  PRE_B BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends tr_precharge
