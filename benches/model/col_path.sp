* model_match, stage 2: the column path of a read (the drawn slice, the odd column's leg, tr_dout)
* Reads of row 14 (0), row 15 (1), row 14 (0) at 10, 20, 30 ns, with WL, PRE_B and SAE placed
* as stage 1 measured them (times from the CLK edge in ns: the .param lines before this file).
* Reads 2 and 3 toggle DOUT and Q and are measured.
.include $ROOT/cells/levels/tr_column.spice
VDD  vdd  0 {vdd}
VDDA vdda 0 {vdda}
VSEL sel  0 {vdd}
VSELB selb 0 0
.param e1=10n e2=20n e3=30n
.param w1='t_wl*1n - 0.4*wl_slew*1n' w9='t_wl*1n + 0.4*wl_slew*1n' wf='t_wlf*1n'
.param s1='t_sae*1n - 0.4*sae_slew*1n' s9='t_sae*1n + 0.4*sae_slew*1n' sf='t_saef*1n'
.param p0='t_pre*1n' pf='t_pref*1n'
VW14 wl14 0 PWL(0 0 {e1+w1} 0 {e1+w9} {vdd} {e1+wf-50p} {vdd} {e1+wf+50p} 0
+ {e3+w1} 0 {e3+w9} {vdd} {e3+wf-50p} {vdd} {e3+wf+50p} 0)
VW15 wl15 0 PWL(0 0 {e2+w1} 0 {e2+w9} {vdd} {e2+wf-50p} {vdd} {e2+wf+50p} 0)
VSAE sae 0 PWL(0 0 {e1+s1} 0 {e1+s9} {vdd} {e1+sf-50p} {vdd} {e1+sf+50p} 0
+ {e2+s1} 0 {e2+s9} {vdd} {e2+sf-50p} {vdd} {e2+sf+50p} 0
+ {e3+s1} 0 {e3+s9} {vdd} {e3+sf-50p} {vdd} {e3+sf+50p} 0)
VPRE preb 0 PWL(0 0 {e1+p0-50p} 0 {e1+p0+50p} {vdd} {e1+pf-50p} {vdd} {e1+pf+50p} 0
+ {e2+p0-50p} 0 {e2+p0+50p} {vdd} {e2+pf-50p} {vdd} {e2+pf+50p} 0
+ {e3+p0-50p} 0 {e3+p0+50p} {vdd} {e3+pf-50p} {vdd} {e3+pf+50p} 0)

XEV 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl14 wl15 ble blbe dl dlb sel selb preb 0 0 sae dout doutb
+ vdd vdda 0 tr_colslice
XOD blo blbo dl dlb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl14 wl15 preb selb sel vdd vdda 0 tr_column
XQ  dout doutb q vdd 0 tr_dout
CQ  q 0 {cq}
.ic v({c14q})=0 v({c14qb})={vdda} v({c15q})={vdda} v({c15qb})=0
.ic v(xod.xc14.q)={vdda} v(xod.xc14.qb)=0 v(xod.xc15.q)=0 v(xod.xc15.qb)={vdda}

.control
save v(vdd) v(sae) v(dout) v(q) v(dl) v(dlb)
* largest step 2.5 ps: on 5 ps steps the last one, at 40 ns, shrank to 6e-24 s and ngspice stopped
tran 5p 40n 0 2.5p uic
let vh = v(vdd)[0] / 2
meas tran ts2 when v(sae)=$&vh rise=2
meas tran ts3 when v(sae)=$&vh rise=3
meas tran td2 when v(dout)=$&vh rise=1 td=20n
meas tran td3 when v(dout)=$&vh fall=1 td=30n
meas tran tq2 when v(q)=$&vh rise=1 td=20n
meas tran tq3 when v(q)=$&vh fall=1 td=30n
meas tran a2 find v(dl) at=$&ts2
meas tran b2 find v(dlb) at=$&ts2
meas tran a3 find v(dl) at=$&ts3
meas tran b3 find v(dlb) at=$&ts3
let ns = 1e9
let sae_dout = ns * ((td2 - ts2) + (td3 - ts3) + abs((td2 - ts2) - (td3 - ts3))) / 2
let dout_q = ns * ((tq2 - td2) + (tq3 - td3) + abs((tq2 - td2) - (tq3 - td3))) / 2
let dv = 1000 * ((a2 - b2) + (b3 - a3) - abs((a2 - b2) - (b3 - a3))) / 2
echo sae_dout_ns = $&sae_dout
echo dout_q_ns = $&dout_q
echo dv_sae_mv = $&dv
.endc
.end
