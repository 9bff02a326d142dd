* tr_cell: 6T SRAM bit cell of tittle-ram.
* Q is driven onto BL through XAL, QB onto BLB through XAR; a stored 1 is V(Q) high.
* Strength order: pull-down > access > pull-up.
*   cell ratio    (W/L)PD / (W/L)AX = 6.5 / 2.75 = 2.36  (>= 2: read SNM with WL on, BL = BLB = VDD)
*   pull-up ratio (W/L)PU / (W/L)AX = 1.05 / 2.75 = 0.38 (<= 0.5: write margin)
* Sized from the snm and write_margin benches, 100 mismatch samples at each of the five corners:
* read SNM lowest mean 325 mV (sf_cold), highest sigma 10 mV: mean - 4 sigma 284 mV (goal 60);
* write margin lowest mean 611 mV (fs_hot), highest sigma 25 mV: 512 mV (goal 100);
* read current 103 uA mean, 92 uA least at ss_hot (the array needs about 10 uA).
* Footprint estimate under logic rules: 5.4 um (two 1.3 um n-strips, two 0.42 um p-strips, n-well
* spacings, two poly contacts between the p-strips) x about 1.7 um = about 9 um2.
* Mismatch in this kit is a threshold shift of sigma ~ 3.4 mV um / sqrt(WL) on nfets, raised
* by small-width and small-area factors (x3.4 at 0.42/0.2), and 5.9 mV um / sqrt(WL) on pfets:
* the access devices carry most of the write-margin spread, so they are kept off the
* narrowest width.
* Junctions: ad/as = 0.29 um x w, pd/ps = 2 (w + 0.29 um), the diffusion of one contact row.
.subckt tr_cell BL BLB WL VDDA VSS
* pull-downs: the strongest; 1.3/0.2 gives CR 2.36 against the 0.55/0.2 access device
XPDL Q  QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.2 ad=0.377 as=0.377 pd=3.18 ps=3.18
XPDR QB Q  VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.2 ad=0.377 as=0.377 pd=3.18 ps=3.18
* access: L = 0.2 um (DR8, energy); 0.55 um wide cuts its threshold sigma from 39 to 28 mV
* against 0.42 um, which is most of the write-margin spread, and gives the read current
XAL  BL  WL Q  VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XAR  BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
* pull-ups: the weakest; L = 0.4 um keeps the off PMOS leakage low at ff_hot (>= 0.3 um) and
* the ratio at 0.38, so that the access device overpowers it when BL is pulled low
XPUL Q  QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPUR QB Q  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tr_cell
