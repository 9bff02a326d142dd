* snm: read and hold static noise margin of one tr_cell (one mismatch sample a run)
* Breaks the loop at Q, then QB, with a swept ideal source (324 steps to VDDA) and records each
* half's transfer curve; meas/snm.py finds the largest square. Also prints i_read_ua.
* read: WL, BL, BLB at VDD (half-selected, the worst case); hold: WL at 0
* The unused breaker is altered to 1 teraohm: both sweeps see the same devices.
.include $ROOT/cells/tr_cell.spice

VDDA vdda 0 {vdda}
* wordline and bitlines come from the periphery supply, the cell from the array rail
VWL  wl   0 {vdd}
VBL  bl   0 {vdd}
VBLB blb  0 {vdd}
xc bl blb wl vdda 0 tr_cell

* loop breakers on the storage nodes (tr_cell's Q and QB)
VFQ  fq  0 0
RFQ  fq  xc.q  1e-3
VFQB fqb 0 0
RFQB fqb xc.qb 1e12

.control
set wr_singlescale
op
let vtop = v(vdda)
let vwl = v(wl)
let vstep = vtop/324
* the sweep runs 0.1 % past VDDA so that the last point is VDDA despite rounding
let vend = vtop*1.001
* keep the numbers as variables: vectors stay behind in the op plot once a sweep runs
set vtop = $&vtop
set vend = $&vend
set vstep = $&vstep
set vwl = $&vwl
* ---- read: WL on ----
dc VFQ 0 $vend $vstep
wrdata snm_read_r.dat v(xc.qb)
alter RFQ 1e12
alter RFQB 1e-3
dc VFQB 0 $vend $vstep
wrdata snm_read_l.dat v(xc.q)
* ---- hold: WL off ----
alter VWL dc=0
dc VFQB 0 $vend $vstep
wrdata snm_hold_l.dat v(xc.q)
alter RFQB 1e12
alter RFQ 1e-3
dc VFQ 0 $vend $vstep
wrdata snm_hold_r.dat v(xc.qb)
* ---- read current: WL = BL = BLB = VDD, Q the low side ----
* QB is held at VDDA by its breaker (as the cell's own pull-up holds it), Q is free: the
* current out of BL flows through the left access device and pull-down.
alter RFQ 1e12
alter RFQB 1e-3
alter VFQB dc=$vtop
alter VWL dc=$vwl
op
let iread = -1e6*i(VBL)
echo "i_read_ua = $&iread"
.endc
.end
