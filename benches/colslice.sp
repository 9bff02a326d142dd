* colslice: the drawn column slice alone, from its extraction
* Write 1 into cell 5 through the write driver, read it, write 0, read it; 10 ns cycles with
* ideal PRE_B, WL, WEN, DIN and SAE pulses (100 ps edges) and the leg selected throughout.
* read_errors: reads whose latched DOUT or DOUTB is wrong; dv_sae_mv: least DL - DLB of the
* stored value's sign as SAE starts to rise. A write that does not take reads back wrong.

VDD  vdd  0 {vdd}
VDDA vdda 0 {vdda}
VSEL sel  0 {vdd}
VSELB selb 0 0
VOFF off  0 0
VPRE preb 0 pwl(0 0 0.95n 0 1.05n {vdd} 3.95n {vdd} 4.05n 0 10.95n 0 11.05n {vdd} 13.95n {vdd} 14.05n 0
+ 20.95n 0 21.05n {vdd} 23.95n {vdd} 24.05n 0 30.95n 0 31.05n {vdd} 33.95n {vdd} 34.05n 0)
VWL  wl   0 pwl(0 0 1.35n 0 1.45n {vdda} 3.35n {vdda} 3.45n 0 11.2n 0 11.3n {vdda} 12.15n {vdda} 12.25n 0
+ 21.35n 0 21.45n {vdda} 23.35n {vdda} 23.45n 0 31.2n 0 31.3n {vdda} 32.15n {vdda} 32.25n 0)
VWEN wen  0 pwl(0 0 1.15n 0 1.25n {vdd} 3.55n {vdd} 3.65n 0 21.15n 0 21.25n {vdd} 23.55n {vdd} 23.65n 0)
VDIN din  0 pwl(0 {vdd} 19.95n {vdd} 20.05n 0)
VSAE sae  0 pwl(0 0 11.7n 0 11.8n {vdd} 13.45n {vdd} 13.55n 0 31.7n 0 31.8n {vdd} 33.45n {vdd} 33.55n 0)

XS off off off off off wl off off off off off off off off off off bl blb dl dlb sel selb preb wen din
+ sae dout doutb vdd vdda 0 tr_colslice

.tran 5p 40n
.save v(dl) v(dlb) v(dout) v(doutb)

.control
set num_threads=1
run
let vh = @vdd[dc] / 2
meas tran a1 find v(dl) at=11.7n
meas tran b1 find v(dlb) at=11.7n
meas tran a2 find v(dl) at=31.7n
meas tran b2 find v(dlb) at=31.7n
* latched outputs, SAE low and the precharge back on
meas tran d1 find v(dout) at=19.5n
meas tran e1 find v(doutb) at=19.5n
meas tran d2 find v(dout) at=39.5n
meas tran e2 find v(doutb) at=39.5n
let w1 = (d1 lt vh) or (e1 gt vh)
let w2 = (d2 gt vh) or (e2 lt vh)
let errs = w1 + w2
let dv1 = a1 - b1
let dv2 = b2 - a2
let dv = (dv1 + dv2 - abs(dv1 - dv2)) / 2 * 1000
echo read_errors = $&errs
echo dv_sae_mv = $&dv
.endc
.end
