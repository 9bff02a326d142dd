* write_margin: bitline write margin of one tr_cell (one mismatch sample a run)
*
* Definition (locked): the bitline voltage, rising from 0 V, at which the cell no longer flips.
* The cell holds a 1 (Q = VDDA, QB = 0), WL and BLB sit at VDD and BL is forced to a level V.
* A level "flips" when Q ends below VDDA/2. meas/write_margin.py takes the margin as the midpoint
* between the first level, counted up from 0 V, that no longer flips and the level just below
* it.
*
* Method: one short transient per level. .ic holds Q and QB at the written-1 state while the
* operating point is found with BL already at V, and releases them at t = 0, so every level
* starts again from the held state (DR6), never from the end of the previous level. A flip
* slows down near the boundary (fs_hot, nominal: Q crosses VDDA/2 after 1.6 ns 9 mV below it,
* 4.8 ns 1 mV below, 6.4 ns 0.3 mV below), so the 10 ns window gives the static margin to
* within about 0.3 mV (a write pulse of 1.5 ns would see about 10 mV less). The time step is
* left to ngspice's error control with a 100 ps ceiling (a 5 ps ceiling gave the same levels
* to 0.1 mV at ten times the cost).
* Levels:
*   coarse: 0 V, 20 mV, 40 mV, ... up to VDD, all of them (the levels above the boundary
*           show that the cell still holds there),
*   fine  : 9 more levels 2 mV apart inside the coarse step where it stops flipping.
* Each level appends one line "V Q_end" to wm_levels.dat in the run folder; the post script
* finds the margin. About 90-110 short transients of six devices: a second or two a run.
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
