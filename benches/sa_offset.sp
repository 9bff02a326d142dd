* sa_offset: input-referred offset of one tr_sa (one mismatch sample a run)
* DL/DLB sit at the read common mode (VDD - 0.1 V) behind 2 kohm (the mux path) with their 30 fF
* each; PRE_B is high (precharge off) as during a read. A 12-step bisection on vd = DL - DLB,
* each step a transient that fires SAE once from the precharged state, finds the vd at which the
* decision flips. Decision = sign of SP - SN at the end of the step (SN falls when the DL side
* wins), read straight from the latch nodes, so a near-metastable step still gives its sign.
* The SR latch is set to the previous read's data first (a 1, then a 0: two searches), since a
* load on SN/SP that follows the held data would show as an offset that depends on it.
* Prints sa_offset_mv (signed: the DL - DLB that the amplifier needs to read a 1; mean of the
* two held states) and sa_memory_mv (half the difference: held 1 minus held 0).
.param vcm = {vdd - 0.1}

VDD  vdd  0 {vdd}
VPRE preb 0 {vdd}
VSAE sae  0 pulse(0 {vdd} 0.2n 0.1n 0.1n 1.5n 4n)
VDL  dls  0 {vcm}
VDLB dlbs 0 {vcm}
RDL  dls  dl  2k
RDLB dlbs dlb 2k
CDL  dl   0 30f
CDLB dlb  0 30f

XSA dl dlb sae preb dout doutb vdd 0 tr_sa
* the latch carries its load in the macro: the Q driver and cq
XQ  dout doutb q vdd 0 tr_dout
CQ  q 0 {cq}
* sets the SR latch to the last read's data (lat = 1: DOUT = 1) through a switch that opens at
* 0.05 ns, well before SAE starts to rise (0.2 ns)
.param lat = 1
VSET dset 0 {lat > 0 ? vdd : 0}
VSW  sw   0 pwl(0 1 0.04n 1 0.05n 0)
SSET dout dset sw 0 swset
.model swset sw(vt=0.5 vh=0 ron=100 roff=1e12)

.control
set num_threads=1
save v(xsa.sn) v(xsa.sp)
* lo, hi, mid live in the const plot; each tran makes its own plot, read, then destroyed.
* The search runs twice: the latch holding a 1, then a 0 (the data of the previous read).
let vcm = @vdd[dc] - 0.1
let off1 = 0
foreach held 1 -1
  alterparam lat = $held
  reset
  let lo = -0.1
  let hi = 0.1
  let k = 0
  while k < 12
    let mid = (lo + hi) / 2
    let vp = vcm + mid / 2
    let vn = vcm - mid / 2
    alter vdl dc = $&vp
    alter vdlb dc = $&vn
    tran 5p 1.5n
    let dec = v(xsa.sp)[length(v(xsa.sp)) - 1] - v(xsa.sn)[length(v(xsa.sn)) - 1]
    if dec > 0
      set one = 1
    else
      set one = 0
    end
    destroy all
    if $one > 0
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  if $held > 0
    let off1 = 1000 * (lo + hi) / 2
  else
    let off0 = 1000 * (lo + hi) / 2
  end
end
* offset: mean of the two held states; memory: half their difference (DOUT held 1 minus 0)
let off = (off1 + off0) / 2
let mem = (off1 - off0) / 2
echo sa_offset_mv = $&off
echo sa_memory_mv = $&mem
.endc
.end
