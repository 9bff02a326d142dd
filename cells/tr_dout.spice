* tr_dout: Q driver of one bit
* Q = not DOUTB, one stage from the latch side that moves second. DOUT is left unloaded:
* a dummy gate for symmetry cost energy each read.
.subckt tr_dout DOUT DOUTB Q VDD VSS
* cq 20 fF plus route in ~0.1 ns at ss_hot
XQP Q DOUTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ L 0.2: off in standby, 1.2 nA/um at ff_hot
XQN Q DOUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
.ends tr_dout
