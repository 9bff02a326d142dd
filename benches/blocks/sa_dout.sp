* sa_dout: tr_sa + tr_dout, one bit of the read path
* Reads 0, 1, 0, 1 10 ns apart (2-4 measured, DOUT and Q toggling); a cell current gives ~100 mV
* at SAE 50 % on 30 fF data lines. Prints decision and Q delays, hold error, DL kick, energy per
* read and standby current.
.param idis = 6.6u

VSA  vsa  0 {vdd}
VQ   vq   0 {vdd}
* SAE and PRE_B of the four reads (100 ps edges); nothing moves after 33 ns
VSAE sae  0 pwl(0 0 1.15n 0 1.25n {vdd} 2.45n {vdd} 2.55n 0 11.15n 0 11.25n {vdd} 12.45n {vdd} 12.55n 0
+ 21.15n 0 21.25n {vdd} 22.45n {vdd} 22.55n 0 31.15n 0 31.25n {vdd} 32.45n {vdd} 32.55n 0)
VPRE preb 0 pwl(0 0 0.45n 0 0.55n {vdd} 2.9n {vdd} 3.0n 0 10.45n 0 10.55n {vdd} 12.9n {vdd} 13.0n 0
+ 20.45n 0 20.55n {vdd} 22.9n {vdd} 23.0n 0 30.45n 0 30.55n {vdd} 32.9n {vdd} 33.0n 0)
* cell current of the read: on DL for reads 1 and 3 (reading 0), on DLB for reads 2 and 4 (1)
IDL  dl  0 pwl(0 0 0.65n 0 0.66n {idis} 1.2n {idis} 1.21n 0 20.65n 0 20.66n {idis} 21.2n {idis} 21.21n 0)
IDLB dlb 0 pwl(0 0 10.65n 0 10.66n {idis} 11.2n {idis} 11.21n 0 30.65n 0 30.66n {idis} 31.2n {idis} 31.21n 0)
CDL  dl  0 30f
CDLB dlb 0 30f

* the column's precharge, which reaches DL/DLB through the selected leg
XPC dl dlb preb vsa tr_precharge
XSA dl dlb sae dout doutb vsa 0 tr_sa
XQ  dout doutb q vq 0 tr_dout
CQ  q 0 {cq}

.tran 2p 200n
.save v(dl) v(dlb) v(sae) v(dout) v(q) i(vsa) i(vq)

.control
set num_threads=1
run
let vh = @vsa[dc] / 2
* data-line differential at SAE 50 % (SAE crosses 50 % at 1.2 ns of each read)
meas tran a2 find v(dl) at=11.2n
meas tran b2 find v(dlb) at=11.2n
meas tran a3 find v(dl) at=21.2n
meas tran b3 find v(dlb) at=21.2n
meas tran a4 find v(dl) at=31.2n
meas tran b4 find v(dlb) at=31.2n
* decision: SAE 50 % to DOUT 50 %; Q: DOUT 50 % to Q 50 % and SAE 50 % to Q 50 %
meas tran td2 trig v(sae) val=$&vh rise=1 td=10n targ v(dout) val=$&vh rise=1 td=10n
meas tran td3 trig v(sae) val=$&vh rise=1 td=20n targ v(dout) val=$&vh fall=1 td=20n
meas tran td4 trig v(sae) val=$&vh rise=1 td=30n targ v(dout) val=$&vh rise=1 td=30n
meas tran tq2 trig v(dout) val=$&vh rise=1 td=10n targ v(q) val=$&vh rise=1 td=10n
meas tran tq3 trig v(dout) val=$&vh fall=1 td=20n targ v(q) val=$&vh fall=1 td=20n
meas tran tq4 trig v(dout) val=$&vh rise=1 td=30n targ v(q) val=$&vh rise=1 td=30n
meas tran ts2 trig v(sae) val=$&vh rise=1 td=10n targ v(q) val=$&vh rise=1 td=10n
meas tran ts3 trig v(sae) val=$&vh rise=1 td=20n targ v(q) val=$&vh fall=1 td=20n
meas tran ts4 trig v(sae) val=$&vh rise=1 td=30n targ v(q) val=$&vh rise=1 td=30n
* hold: from SAE falling to the next SAE rising (PRE_B precharging in between)
meas tran h2 min v(dout) from=12.5n to=21.1n
meas tran h3 max v(dout) from=22.5n to=31.1n
meas tran h4 min v(dout) from=32.5n to=200n
* kick: the data line that stays high (DL in read 2), from SAE 50 % to 0.5 ns later
meas tran k2a find v(dl) at=11.2n
meas tran k2b min v(dl) from=11.2n to=11.7n
* energy of reads 2-4 (10 ns each, precharge recovery included); standby after the last read
meas tran qsa integ i(vsa) from=10n to=40n
meas tran qq integ i(vq) from=10n to=40n
meas tran isa avg i(vsa) from=180n to=200n
meas tran isq avg i(vq) from=180n to=200n
* two-argument min and max from abs()
define mn(a, b) (a + b - abs(a - b)) / 2
define mx(a, b) (a + b + abs(a - b)) / 2
let vd = 2 * vh
let dv = mn(mn(a2 - b2, b3 - a3), a4 - b4) * 1000
let tdec = mx(mx(td2, td3), td4) * 1e9
let tq = mx(mx(tq2, tq3), tq4) * 1e9
let ts = mx(mx(ts2, ts3), ts4) * 1e9
let he = mx(mx(vd - h2, h3), vd - h4) * 1000
let kick = (k2a - k2b) * 1000
let esa = -qsa * vd / 3 * 1e15
let eq = -qq * vd / 3 * 1e15
let isbn = -(isa + isq) * 1e9
echo dv_sae_mv = $&dv
echo t_dec_ns = $&tdec
echo t_q_ns = $&tq
echo t_sae_q_ns = $&ts
echo hold_err_mv = $&he
echo dl_kick_mv = $&kick
echo e_sa_fj = $&esa
echo e_dout_fj = $&eq
echo i_standby_na = $&isbn
.endc
.end
