* rowdec: block bench of tr_rowdec (address race, WL edge, runt on the old row, standby)
* Address 15 -> 0 at 2 ns, 0 -> 15 at 12 ns, from flop-like inverters with GO. TAP rises 50 ps
* after the edge, so WLEN = TAP AND DECRDY (ideal, behind 500 ohm) waits on DECRDY alone: the
* worst race. Each WL: 4 RC segments, 68 fF (charge per rise in the macro at tt). Standby from 25 ns.

.subckt flopout A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
.ends flopout

.subckt wlrc NEAR FAR
R1 NEAR n1 50
C1 n1 0 17f
R2 n1 n2 50
C2 n2 0 17f
R3 n2 n3 50
C3 n3 0 17f
R4 n3 FAR 50
C4 FAR 0 17f
.ends wlrc

VDEC vdec 0 {vdd}
VDRV vdrv 0 {vdd}

* flop inputs, inverted; ahi: RA bits, alo: RAB bits
.param t1 = 2n t2 = 12n tr = 0.1n
Vahi ahi 0 pwl(0 0 {t1} 0 {t1 + tr} {vdd} {t2} {vdd} {t2 + tr} 0)
Valo alo 0 pwl(0 {vdd} {t1} {vdd} {t1 + tr} 0 {t2} 0 {t2 + tr} {vdd})
Vgo  gob 0 pwl(0 {vdd} {t1} {vdd} {t1 + tr} 0 {t1 + 2.5n} 0 {t1 + 2.5n + tr} {vdd}
+ {t2} {vdd} {t2 + tr} 0 {t2 + 2.5n} 0 {t2 + 2.5n + tr} {vdd})
Vtap tap 0 pwl(0 0 {t1 + 0.05n} 0 {t1 + 0.05n + tr} {vdd} {t1 + 1.5n} {vdd} {t1 + 1.5n + tr} 0
+ {t2 + 0.05n} 0 {t2 + 0.05n + tr} {vdd} {t2 + 1.5n} {vdd} {t2 + 1.5n + tr} 0)
XF0 ahi ra0 vdrv 0 flopout
XF1 ahi ra1 vdrv 0 flopout
XF2 ahi ra2 vdrv 0 flopout
XF3 ahi ra3 vdrv 0 flopout
XF4 alo rab0 vdrv 0 flopout
XF5 alo rab1 vdrv 0 flopout
XF6 alo rab2 vdrv 0 flopout
XF7 alo rab3 vdrv 0 flopout
XF8 gob go vdrv 0 flopout

* WLEN = TAP AND DECRDY (smooth ideal gate) behind 500 ohm
Bwlen wleni 0 v = {vdd} / (1 + exp(-(v(tap) - {vdd} / 2) / 0.02)) / (1 + exp(-(v(decrdy) - {vdd} / 2) / 0.02))
Rwlen wleni wlenm 500
VWLEN wlenm wlen 0

XDEC ra0 ra1 ra2 ra3 rab0 rab1 rab2 rab3 go wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 decrdy vdec 0 tr_rowdec
CDR decrdy 0 5f
XW0  wl0  wf0  wlrc
XW1  wl1  wf1  wlrc
XW2  wl2  wf2  wlrc
XW3  wl3  wf3  wlrc
XW4  wl4  wf4  wlrc
XW5  wl5  wf5  wlrc
XW6  wl6  wf6  wlrc
XW7  wl7  wf7  wlrc
XW8  wl8  wf8  wlrc
XW9  wl9  wf9  wlrc
XW10 wl10 wf10 wlrc
XW11 wl11 wf11 wlrc
XW12 wl12 wf12 wlrc
XW13 wl13 wf13 wlrc
XW14 wl14 wf14 wlrc
XW15 wl15 wf15 wlrc

.tran 2p 60n
.save v(go) v(wlen) v(decrdy) v(xdec.pa0) v(xdec.pa3) v(xdec.pb0) v(xdec.pb3)
+ v(wl0) v(wf0) v(wl15) v(wf15) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9)
+ v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) i(vdec) i(vwlen)

.control
set num_threads=1
run
let vd = @vdec[dc]
let vh = vd / 2
let v10 = 0.1 * vd
let v90 = 0.9 * vd
* change 1 (15 -> 0, from 2 ns): PA3, PB3 fall; PA0, PB0 rise
meas tran c1a when v(xdec.pa3)=$&vh fall=1 td=2n
meas tran c1b when v(xdec.pb3)=$&vh fall=1 td=2n
meas tran c1c when v(xdec.pa0)=$&vh rise=1 td=2n
meas tran c1d when v(xdec.pb0)=$&vh rise=1 td=2n
meas tran c1r when v(decrdy)=$&vh rise=1 td=2n
meas tran c1g when v(go)=$&vh rise=1 td=2n
* change 2 (0 -> 15, from 12 ns)
meas tran c2a when v(xdec.pa0)=$&vh fall=1 td=12n
meas tran c2b when v(xdec.pb0)=$&vh fall=1 td=12n
meas tran c2c when v(xdec.pa3)=$&vh rise=1 td=12n
meas tran c2d when v(xdec.pb3)=$&vh rise=1 td=12n
meas tran c2r when v(decrdy)=$&vh rise=1 td=12n
meas tran c2g when v(go)=$&vh rise=1 td=12n
* DECRDY fall after GO fall (access 2)
meas tran fg when v(go)=$&vh fall=1 td=14n
meas tran fr when v(decrdy)=$&vh fall=1 td=14n
* new row's far-end WL edge and WLEN-to-WL delay
meas tran r1a when v(wf0)=$&v10 rise=1 td=2n
meas tran r1b when v(wf0)=$&v90 rise=1 td=2n
meas tran r2a when v(wf15)=$&v10 rise=1 td=12n
meas tran r2b when v(wf15)=$&v90 rise=1 td=12n
meas tran e1a when v(wlen)=$&vh rise=1 td=2n
meas tran e1b when v(wf0)=$&vh rise=1 td=2n
meas tran e2a when v(wlen)=$&vh rise=1 td=12n
meas tran e2b when v(wf15)=$&vh rise=1 td=12n
* old row during the change (either end), and every unselected row in both accesses
meas tran o1n max v(wl15) from=2n to=6n
meas tran o1f max v(wf15) from=2n to=6n
meas tran o2n max v(wl0) from=12n to=16n
meas tran o2f max v(wf0) from=12n to=16n
let oth = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  meas tran ow max v(wl$k) from=1n to=25n
  if ow > oth
    let oth = ow
  end
end
meas tran isb avg i(vdec) from=40n to=60n
* charge into WLEN over its rise in access 2: its input capacitance, Miller included
meas tran qwl integ i(vwlen) from=12n to=13.4n
define mn(a, b) (a + b - abs(a - b)) / 2
define mx(a, b) (a + b + abs(a - b)) / 2
let last1 = mx(mx(c1a, c1b), mx(c1c, c1d))
let last2 = mx(mx(c2a, c2b), mx(c2c, c2d))
let race = mn(c1r - last1, c2r - last2) * 1e9
let rise = mx(r1b - r1a, r2b - r2a) * 1e9
let oldmax = mx(mx(o1n, o1f), mx(o2n, o2f)) * 1000
let othmax = oth * 1000
let tgo = mx(c1r - c1g, c2r - c2g) * 1e9
let tpa = mx(last1 - c1g, last2 - c2g) * 1e9
let tfall = (fr - fg) * 1e9
let twl = mx(e1b - e1a, e2b - e2a) * 1e9
let isbu = -isb * 1e6
let cwl = qwl / vd * 1e15
echo wl_race_ns = $&race
echo wl_rise_ns = $&rise
echo old_wl_max_mv = $&oldmax
echo other_wl_max_mv = $&othmax
echo t_go_pa_ns = $&tpa
echo t_go_decrdy_ns = $&tgo
echo t_decrdy_fall_ns = $&tfall
echo t_wlen_wl_ns = $&twl
echo i_standby_ua = $&isbu
echo c_wlen_ff = $&cwl
.endc
.end
