* sa_offset: input-referred offset of the slice's SA on its real data-line load (one sample a run)
* 10-step bisection (0.2 mV) on DL - DLB around VDD - 0.1 V, the lines floating from 0.1 ns
* before SAE; run with the SR latch holding 1, then 0. Prints sa_offset_mv (mean), sa_memory_mv
* (half the difference) and sa_bound_hits (searches at the +-100 mV bound: a stuck SA).
.include $ROOT/cells/levels/tr_column.spice
.include $ROOT/cells/levels/tr_colslice.spice
.param vcm = {vdd - 0.1}

VDD  vdd  0 {vdd}
VDDA vdda 0 {vdda}
* precharge off, even leg selected, write driver idle, wordlines off
VPRE preb 0 {vdd}
VSEL sel  0 {vdd}
VSELB selb 0 0
VSAE sae  0 pwl(0 0 0.2n 0 0.3n {vdd})
VDL  dls  0 {vcm}
VDLB dlbs 0 {vcm}
VOPEN open 0 pwl(0 1 0.09n 1 0.1n 0)
SDL  dls  dl  open 0 swdl
SDLB dlbs dlb open 0 swdl
.model swdl sw(vt=0.5 vh=0 ron=100 roff=1e12)

XEV 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ble blbe dl dlb sel selb preb 0 0 sae dout doutb vdd vdda 0 tr_colslice
XOD blo blbo dl dlb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 preb selb sel vdd vdda 0 tr_column
XQ  dout doutb q vdd 0 tr_dout
CQ  q 0 {cq}
* sets the SR latch to the last read's data (lat = 1: DOUT = 1), open at 0.05 ns
.param lat = 1
VSET dset 0 {lat > 0 ? vdd : 0}
VSW  sw   0 pwl(0 1 0.04n 1 0.05n 0)
SSET dout dset sw 0 swset
.model swset sw(vt=0.5 vh=0 ron=100 roff=1e12)

.control
save v(xev.xsa_sn) v(xev.xsa_sp)
* lo, hi, mid live in the const plot; each tran makes its own plot, read, then destroyed
let vcm = @vdd[dc] - 0.1
let off1 = 0
let hits = 0
foreach held 1 -1
  alterparam lat = $held
  reset
  let lo = -0.1
  let hi = 0.1
  let k = 0
  while k < 10
    let mid = (lo + hi) / 2
    let vp = vcm + mid / 2
    let vn = vcm - mid / 2
    alter vdl dc = $&vp
    alter vdlb dc = $&vn
    tran 10p 1.6n
    let dec = v(xev.xsa_sp)[length(v(xev.xsa_sp)) - 1] - v(xev.xsa_sn)[length(v(xev.xsa_sn)) - 1]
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
  let off = 1000 * (lo + hi) / 2
  if abs(off) > 99
    let hits = hits + 1
  end
  if $held > 0
    let off1 = off
  else
    let off0 = off
  end
end
let off = (off1 + off0) / 2
let mem = (off1 - off0) / 2
echo sa_offset_mv = $&off
echo sa_memory_mv = $&mem
echo sa_bound_hits = $&hits
.endc
.end
