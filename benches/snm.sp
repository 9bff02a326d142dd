* snm: read and hold static noise margin of one tr_cell (one mismatch sample a run)
*
* Method: the loop of the cell is broken at a storage node by forcing that node from an ideal
* swept source; the other inverter then sees the swept node at its input with nothing else
* fighting its output, so the free node traces that half-cell's transfer curve with the cell's
* own devices and its own mismatch draw (the same instance serves both halves).
*   right half: force Q (source VFQ through RFQ = 1 milliohm), read QB  -> curve QB = fR(Q)
*   left half : force QB (source VFQB through RFQB = 1 milliohm), read Q -> curve Q = fL(QB)
* The unused forcing branch is opened by altering its resistor to 1 teraohm, so no device is
* added to or removed from the cell between the two sweeps.
* Read condition: WL at VDD with both bitlines at VDD (the half-selected cell, the worst
* case in the array: access devices pull the low node up). Hold: WL at 0 V, bitlines at VDD.
* Each forced node is swept from 0 to VDDA in 324 equal steps (5 mV at 1.62 V, 6.1 mV at
* 1.98 V); meas/snm.py interpolates the curves and finds the largest square in the smaller lobe.
* It also prints the cell read current i_read_ua (WL = BL = BLB = VDD, Q = 0 side).
* Files written into the run folder (two columns each: forced node, free node, volts):
*   snm_read_r.dat  (Q, QB)     snm_read_l.dat  (QB, Q)
*   snm_hold_r.dat  (Q, QB)     snm_hold_l.dat  (QB, Q)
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
