* tr_dout: Q driver of one bit.
* Q = not DOUTB: one inverting stage from the latch side that moves second (two gate delays to Q
* either way) rather than two stages from DOUT (three to four), and Q holds with the SR latch in
* tr_sa. DOUT is not loaded here: a dummy gate on it for symmetry cost energy each read and
* bought nothing that a read needs. DOUT-to-Q 0.26 ns, SAE-to-Q 0.61 ns at ss_hot (sa_dout).
* Q drives cq = 20 fF plus the route; DOUT-to-Q <= 0.35 ns at ss_hot.
* Standby: Q is held at 0 or 1, so one device is off with VDD across it. The PMOS is at
* L = 0.2 um: 1.2 nA/um off at ff_hot (206 nA/um at L = 0.15), 60 % more drive at ss_hot than
* L = 0.3; 8 copies leak ~15 nA. The NMOS (0.21 nA/um at L = 0.15) stays short.
* Sizes in um. Diffusion 0.29 um per side: ad = as = 0.29*w, pd = ps = 2*(w + 0.29).
.subckt tr_dout DOUT DOUTB Q VDD VSS
* Q driver: 20 fF in ~0.1 ns at ss_hot; PMOS twice the NMOS for the weaker hole mobility.
XQP Q DOUTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XQN Q DOUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
.ends tr_dout
