* tr_cell: 6T SRAM bit cell; a stored 1 is Q high
* junctions, one contact row: ad/as = 0.29 w, pd/ps = 2 (w + 0.29)
.subckt tr_cell BL BLB WL VDDA VSS
* pull-downs, strongest: CR 4.6 vs 0.42/0.3 access
XPDL Q  QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.2 ad=0.377 as=0.377 pd=3.18 ps=3.18
XPDR QB Q  VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.2 ad=0.377 as=0.377 pd=3.18 ps=3.18
* access: 0.42/0.3, ~60 uA read current: the half-selected bitlines' swing is
* most of the read energy (lean column); area 0.126 um2 keeps Vt sigma near 32 mV
XAL  BL  WL Q  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAR  BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-ups, weakest: PR 0.75; L 0.4: off leakage at ff_hot
XPUL Q  QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPUR QB Q  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tr_cell
