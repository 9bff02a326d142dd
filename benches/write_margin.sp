* write_margin: bitline write margin of one tr_cell (one mismatch sample a run)
* margin (locked): the BL level, rising from 0 V, at which the cell no longer flips (Q ends
* below VDDA/2); meas/write_margin.py takes the midpoint around it from wm_levels.dat.
* One 10 ns transient a level, each from the held 1 (DR6), WL and BLB at VDD; 20 mV steps to
* VDD, then 9 of 2 mV inside the step that stops flipping.
* 10 ns: a flip slows near the boundary (6.4 ns at 0.3 mV below it, fs_hot); static to ~0.3 mV.
* 100 ps step ceiling: 5 ps gave the same levels to 0.1 mV.
.include $ROOT/cells/tr_cell.spice

VDDA vdda 0 {vdda}
* wordline and bitlines come from the periphery supply, the cell from the array rail
VWL  wl   0 {vdd}
VBLB blb  0 {vdd}
VBL  bl   0 0
xc bl blb wl vdda 0 tr_cell

* the held state: a stored 1
.ic v(xc.q)={vdda} v(xc.qb)=0

.control
op
let vtop = v(wl)
let vhalf = v(vdda)/2
let ncoarse = floor(vtop/0.02 + 1e-6)
set vhalf = $&vhalf
set ncoarse = $&ncoarse
echo "* V(BL) V(Q) at 10 ns, each level from the held state" > wm_levels.dat
* ---- coarse levels, 20 mV apart ----
set k = 0
set vfirst = -1
while $k <= $ncoarse
  let vb = $k*0.02
  set vb = $&vb
  alter VBL dc = $vb
  tran 100p 10n
  let qend = v(xc.q)[length(v(xc.q))-1]
  echo "$vb $&qend" >> wm_levels.dat
  if $vfirst < 0
    if $&qend > $vhalf
      set vfirst = $vb
    end
  end
  destroy all
  let kk = $k + 1
  set k = $&kk
end
* ---- fine levels, 2 mV apart, inside the coarse step that stopped flipping ----
if $vfirst > 0
  set j = 1
  while $j <= 9
    let vb = $vfirst - 0.02 + $j*0.002
    set vb = $&vb
    alter VBL dc = $vb
    tran 100p 10n
    let qend = v(xc.q)[length(v(xc.q))-1]
    echo "$vb $&qend" >> wm_levels.dat
    destroy all
    let jj = $j + 1
    set j = $&jj
  end
end
.endc
.end
