* ctrl_timer: block bench of tr_ctrl + tr_timer with the array's loads
* Edges: FAST read 10 ns, write 20, idle 30, SAFE read 40, write then SLEEP 50; standby with
* CLK running (60..150) and stopped (155..250); wake at 250, access at 270.
* Inputs are valid only 0.5 ns either side of an edge: a setup or hold failure captures a
* wrong value. Times in ns from the CLK pin's 50 % crossing.

Vdd vdd 0 {vdd}                         $ tr_ctrl
Vddt vddt 0 {vdd}                       $ tr_timer (split only to tell the energy apart)
Vbn vbn 0 {vdd}                         $ bench gates, out of the energy

* 20 uA reference from a bench PMOS mirror on its own supply, mirrored 1:1 into IBIAS
Vbsup vbsup 0 {vdd}
Iref  bref 0 {ibias}
XPD   bref bref vbsup vbsup sky130_fd_pr__pfet_01v8 w=4 l=1
XPM   ibm bref vbsup vbsup sky130_fd_pr__pfet_01v8 w=4 l=1
Vib   ibm ibias 0                       $ ammeter: current into the IBIAS pin

* digital inputs: 100 ps edges through rsrc
Vce ce_s 0 PWL(0 0 9.45n 0 9.55n {vdd} 10.45n {vdd} 10.55n 0 19.45n 0 19.55n {vdd} 20.45n {vdd} 20.55n 0 24.95n 0 25.05n {vdd} 29.45n {vdd} 29.55n 0 30.45n 0 30.55n {vdd} 34.95n {vdd} 35.05n 0 39.45n 0 39.55n {vdd} 40.45n {vdd} 40.55n 0 49.45n 0 49.55n {vdd} 50.45n {vdd} 50.55n 0 269.45n 0 269.55n {vdd} 270.45n {vdd} 270.55n 0 274.95n 0 275.05n {vdd} 284.95n {vdd} 285.05n 0)
Rce ce_s ce {rsrc}
Vwe we_s 0 PWL(0 {vdd} 9.45n {vdd} 9.55n 0 10.45n 0 10.55n {vdd} 14.95n {vdd} 15.05n 0 19.45n 0 19.55n {vdd} 20.45n {vdd} 20.55n 0 29.45n 0 29.55n {vdd} 30.45n {vdd} 30.55n 0 34.95n 0 35.05n {vdd} 39.45n {vdd} 39.55n 0 40.45n 0 40.55n {vdd} 44.95n {vdd} 45.05n 0 49.45n 0 49.55n {vdd} 50.45n {vdd} 50.55n 0 264.95n 0 265.05n {vdd} 269.45n {vdd} 269.55n 0 270.45n 0 270.55n {vdd} 274.95n {vdd} 275.05n 0)
Rwe we_s we {rsrc}
Va0 a0_s 0 PWL(0 {vdd} 9.45n {vdd} 9.55n 0 10.45n 0 10.55n {vdd} 14.95n {vdd} 15.05n 0 19.45n 0 19.55n {vdd} 20.45n {vdd} 20.55n 0 29.45n 0 29.55n {vdd} 30.45n {vdd} 30.55n 0 34.95n 0 35.05n {vdd} 39.45n {vdd} 39.55n 0 40.45n 0 40.55n {vdd} 49.45n {vdd} 49.55n 0 50.45n 0 50.55n {vdd} 54.95n {vdd} 55.05n 0 269.45n 0 269.55n {vdd} 270.45n {vdd} 270.55n 0)
Ra0 a0_s a0 {rsrc}
Va1 a1_s 0 PWL(0 0 9.45n 0 9.55n {vdd} 10.45n {vdd} 10.55n 0 14.95n 0 15.05n {vdd} 19.45n {vdd} 19.55n 0 20.45n 0 20.55n {vdd} 24.95n {vdd} 25.05n 0 29.45n 0 29.55n {vdd} 30.45n {vdd} 30.55n 0 39.45n 0 39.55n {vdd} 40.45n {vdd} 40.55n 0 49.45n 0 49.55n {vdd} 50.45n {vdd} 50.55n 0 264.95n 0 265.05n {vdd} 269.45n {vdd} 269.55n 0 270.45n 0 270.55n {vdd})
Ra1 a1_s a1 {rsrc}
Va2 a2_s 0 PWL(0 0 9.45n 0 9.55n {vdd} 10.45n {vdd} 10.55n 0 14.95n 0 15.05n {vdd} 19.45n {vdd} 19.55n 0 20.45n 0 20.55n {vdd} 24.95n {vdd} 25.05n 0 29.45n 0 29.55n {vdd} 30.45n {vdd} 30.55n 0 39.45n 0 39.55n {vdd} 40.45n {vdd} 40.55n 0 44.95n 0 45.05n {vdd} 49.45n {vdd} 49.55n 0 50.45n 0 50.55n {vdd} 54.95n {vdd} 55.05n 0 264.95n 0 265.05n {vdd} 269.45n {vdd} 269.55n 0 270.45n 0 270.55n {vdd})
Ra2 a2_s a2 {rsrc}
Va3 a3_s 0 PWL(0 {vdd} 9.45n {vdd} 9.55n 0 10.45n 0 10.55n {vdd} 14.95n {vdd} 15.05n 0 19.45n 0 19.55n {vdd} 20.45n {vdd} 20.55n 0 29.45n 0 29.55n {vdd} 30.45n {vdd} 30.55n 0 34.95n 0 35.05n {vdd} 39.45n {vdd} 39.55n 0 40.45n 0 40.55n {vdd} 44.95n {vdd} 45.05n 0 49.45n 0 49.55n {vdd} 50.45n {vdd} 50.55n 0 269.45n 0 269.55n {vdd} 270.45n {vdd} 270.55n 0)
Ra3 a3_s a3 {rsrc}
Va4 a4_s 0 PWL(0 0 9.45n 0 9.55n {vdd} 10.45n {vdd} 10.55n 0 14.95n 0 15.05n {vdd} 19.45n {vdd} 19.55n 0 20.45n 0 20.55n {vdd} 24.95n {vdd} 25.05n 0 29.45n 0 29.55n {vdd} 30.45n {vdd} 30.55n 0 34.95n 0 35.05n {vdd} 39.45n {vdd} 39.55n 0 40.45n 0 40.55n {vdd} 44.95n {vdd} 45.05n 0 49.45n 0 49.55n {vdd} 50.45n {vdd} 50.55n 0 264.95n 0 265.05n {vdd} 269.45n {vdd} 269.55n 0 270.45n 0 270.55n {vdd})
Ra4 a4_s a4 {rsrc}
Vd0 d0_s 0 PWL(0 {vdd} 9.45n {vdd} 9.55n 0 10.45n 0 10.55n {vdd} 14.95n {vdd} 15.05n 0 19.45n 0 19.55n {vdd} 20.45n {vdd} 20.55n 0 24.95n 0 25.05n {vdd} 29.45n {vdd} 29.55n 0 30.45n 0 30.55n {vdd} 34.95n {vdd} 35.05n 0 39.45n 0 39.55n {vdd} 40.45n {vdd} 40.55n 0 49.45n 0 49.55n {vdd} 50.45n {vdd} 50.55n 0 264.95n 0 265.05n {vdd} 269.45n {vdd} 269.55n 0 270.45n 0 270.55n {vdd})
Rd0 d0_s d0 {rsrc}
Vd1 d1_s 0 PWL(0 {vdd} 9.45n {vdd} 9.55n 0 10.45n 0 10.55n {vdd} 19.45n {vdd} 19.55n 0 20.45n 0 20.55n {vdd} 24.95n {vdd} 25.05n 0 29.45n 0 29.55n {vdd} 30.45n {vdd} 30.55n 0 39.45n 0 39.55n {vdd} 40.45n {vdd} 40.55n 0 49.45n 0 49.55n {vdd} 50.45n {vdd} 50.55n 0 269.45n 0 269.55n {vdd} 270.45n {vdd} 270.55n 0)
Rd1 d1_s d1 {rsrc}
Vd2 d2_s 0 PWL(0 0 9.45n 0 9.55n {vdd} 10.45n {vdd} 10.55n 0 19.45n 0 19.55n {vdd} 20.45n {vdd} 20.55n 0 24.95n 0 25.05n {vdd} 29.45n {vdd} 29.55n 0 30.45n 0 30.55n {vdd} 34.95n {vdd} 35.05n 0 39.45n 0 39.55n {vdd} 40.45n {vdd} 40.55n 0 44.95n 0 45.05n {vdd} 49.45n {vdd} 49.55n 0 50.45n 0 50.55n {vdd} 54.95n {vdd} 55.05n 0 269.45n 0 269.55n {vdd} 270.45n {vdd} 270.55n 0)
Rd2 d2_s d2 {rsrc}
Vd3 d3_s 0 PWL(0 0 9.45n 0 9.55n {vdd} 10.45n {vdd} 10.55n 0 14.95n 0 15.05n {vdd} 19.45n {vdd} 19.55n 0 20.45n 0 20.55n {vdd} 24.95n {vdd} 25.05n 0 29.45n 0 29.55n {vdd} 30.45n {vdd} 30.55n 0 39.45n 0 39.55n {vdd} 40.45n {vdd} 40.55n 0 44.95n 0 45.05n {vdd} 49.45n {vdd} 49.55n 0 50.45n 0 50.55n {vdd} 54.95n {vdd} 55.05n 0 264.95n 0 265.05n {vdd} 269.45n {vdd} 269.55n 0 270.45n 0 270.55n {vdd})
Rd3 d3_s d3 {rsrc}
Vd4 d4_s 0 PWL(0 0 9.45n 0 9.55n {vdd} 10.45n {vdd} 10.55n 0 14.95n 0 15.05n {vdd} 19.45n {vdd} 19.55n 0 20.45n 0 20.55n {vdd} 24.95n {vdd} 25.05n 0 29.45n 0 29.55n {vdd} 30.45n {vdd} 30.55n 0 34.95n 0 35.05n {vdd} 39.45n {vdd} 39.55n 0 40.45n 0 40.55n {vdd} 49.45n {vdd} 49.55n 0 50.45n 0 50.55n {vdd} 54.95n {vdd} 55.05n 0 269.45n 0 269.55n {vdd} 270.45n {vdd} 270.55n 0)
Rd4 d4_s d4 {rsrc}
Vd5 d5_s 0 PWL(0 0 9.45n 0 9.55n {vdd} 10.45n {vdd} 10.55n 0 19.45n 0 19.55n {vdd} 20.45n {vdd} 20.55n 0 24.95n 0 25.05n {vdd} 29.45n {vdd} 29.55n 0 30.45n 0 30.55n {vdd} 39.45n {vdd} 39.55n 0 40.45n 0 40.55n {vdd} 49.45n {vdd} 49.55n 0 50.45n 0 50.55n {vdd} 54.95n {vdd} 55.05n 0 264.95n 0 265.05n {vdd} 269.45n {vdd} 269.55n 0 270.45n 0 270.55n {vdd})
Rd5 d5_s d5 {rsrc}
Vd6 d6_s 0 PWL(0 {vdd} 9.45n {vdd} 9.55n 0 10.45n 0 10.55n {vdd} 19.45n {vdd} 19.55n 0 20.45n 0 20.55n {vdd} 24.95n {vdd} 25.05n 0 29.45n 0 29.55n {vdd} 30.45n {vdd} 30.55n 0 34.95n 0 35.05n {vdd} 39.45n {vdd} 39.55n 0 40.45n 0 40.55n {vdd} 44.95n {vdd} 45.05n 0 49.45n 0 49.55n {vdd} 50.45n {vdd} 50.55n 0 264.95n 0 265.05n {vdd} 269.45n {vdd} 269.55n 0 270.45n 0 270.55n {vdd})
Rd6 d6_s d6 {rsrc}
Vd7 d7_s 0 PWL(0 {vdd} 9.45n {vdd} 9.55n 0 10.45n 0 10.55n {vdd} 14.95n {vdd} 15.05n 0 19.45n 0 19.55n {vdd} 20.45n {vdd} 20.55n 0 24.95n 0 25.05n {vdd} 29.45n {vdd} 29.55n 0 30.45n 0 30.55n {vdd} 39.45n {vdd} 39.55n 0 40.45n 0 40.55n {vdd} 44.95n {vdd} 45.05n 0 49.45n 0 49.55n {vdd} 50.45n {vdd} 50.55n 0 269.45n 0 269.55n {vdd} 270.45n {vdd} 270.55n 0)
Rd7 d7_s d7 {rsrc}
Vclk clk_s 0 PWL(0 0 1.95n 0 2.05n {vdd} 6.95n {vdd} 7.05n 0 9.95n 0 10.05n {vdd} 14.95n {vdd} 15.05n 0 19.95n 0 20.05n {vdd} 24.95n {vdd} 25.05n 0 29.95n 0 30.05n {vdd} 34.95n {vdd} 35.05n 0 39.95n 0 40.05n {vdd} 44.95n {vdd} 45.05n 0 49.95n 0 50.05n {vdd} 54.95n {vdd} 55.05n 0 59.95n 0 60.05n {vdd} 64.95n {vdd} 65.05n 0 69.95n 0 70.05n {vdd} 74.95n {vdd} 75.05n 0 79.95n 0 80.05n {vdd} 84.95n {vdd} 85.05n 0 89.95n 0 90.05n {vdd} 94.95n {vdd} 95.05n 0 99.95n 0 100.05n {vdd} 104.95n {vdd} 105.05n 0 109.95n 0 110.05n {vdd} 114.95n {vdd} 115.05n 0 119.95n 0 120.05n {vdd} 124.95n {vdd} 125.05n 0 129.95n 0 130.05n {vdd} 134.95n {vdd} 135.05n 0 139.95n 0 140.05n {vdd} 144.95n {vdd} 145.05n 0 149.95n 0 150.05n {vdd} 154.95n {vdd} 155.05n 0 269.95n 0 270.05n {vdd} 274.95n {vdd} 275.05n 0 279.95n 0 280.05n {vdd} 284.95n {vdd} 285.05n 0 289.95n 0 290.05n {vdd} 294.95n {vdd} 295.05n 0)
Rclk clk_s clk {rsrc}
Vspd spd_s 0 PWL(0 {vdd} 34.95n {vdd} 35.05n 0 199.95n 0 200.05n {vdd})
Rspd spd_s speed {rsrc}
Vslp slp_s 0 PWL(0 0 50.45n 0 50.55n {vdd} 249.95n {vdd} 250.05n 0)
Rslp slp_s sleep {rsrc}

XCTL clk ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 sleep wlen done
+ ra0 ra1 ra2 ra3 rab0 rab1 rab2 rab3 sel selb wr wen din0 din1 din2 din3 din4 din5 din6 din7
+ pre_b go slpi vdd 0 tr_ctrl
XTIM ibias slpi go decrdy speed wr wlen sae done vddt 0 tr_timer

* DECRDY stand-in: GO through an inverter pair and 25 fF, ~0.35 ns at tt
XB1 gob go vbn vbn sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB2 gob go 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cb1 gob 0 25f
XB3 decrdy gob vbn vbn sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB4 decrdy gob 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ic v(xctl.xfce.s)=0 v(xctl.gon)={vdd}

* the array's loads: charge per rise over VDD into each net of the macro at tt (read_energy's
* reads, an ammeter at the driver's output), so fan-out, wire and coupling are all in
Cpre pre_b 0 134f                       $ 16 precharges, 8 SA data-line precharges, wire
Cwl  wlen 0 64f                         $ 4 gating NAND2 in the decoder, wire
Csae sae 0 70f                          $ 8 SA tails and resets, wire
Cwen wen 0 40f
Csel sel 0 72f                          $ 8 mux legs' gates (one TG pair each side), wire
Cselb selb 0 72f
Cra0 ra0 0 18f                         $ two predecoder NAND2, wire
Cra1 ra1 0 18f
Cra2 ra2 0 18f
Cra3 ra3 0 18f
Crb0 rab0 0 18f
Crb1 rab1 0 18f
Crb2 rab2 0 18f
Crb3 rab3 0 18f
Cd0 din0 0 5f
Cd1 din1 0 5f
Cd2 din2 0 5f
Cd3 din3 0 5f
Cd4 din4 0 5f
Cd5 din5 0 5f
Cd6 din6 0 5f
Cd7 din7 0 5f

.tran 10p 300n
* ---- CLK edges (pin, 50 %) ----
.meas tran tc1 when v(clk)='vdd/2' rise=2
.meas tran tc2 when v(clk)='vdd/2' rise=3
.meas tran tc3 when v(clk)='vdd/2' rise=4
.meas tran tc4 when v(clk)='vdd/2' rise=5
.meas tran tc5 when v(clk)='vdd/2' rise=6
.meas tran tc6 when v(clk)='vdd/2' rise=17
.meas tran tc7 when v(clk)='vdd/2' rise=18
.meas tran tc8 when v(clk)='vdd/2' rise=19
* ---- read, FAST (edge 10 ns) ----
.meas tran t_go_abs when v(go)='vdd/2' rise=1
.meas tran t_go param='(t_go_abs-tc1)*1e9'
.meas tran t_decrdy_abs when v(decrdy)='vdd/2' rise=1
.meas tran t_decrdy param='(t_decrdy_abs-tc1)*1e9'
.meas tran t_preb_abs when v(pre_b)='vdd/2' rise=1
.meas tran t_preb param='(t_preb_abs-tc1)*1e9'
.meas tran t_wlen_rise_abs when v(wlen)='vdd/2' rise=1
.meas tran t_wlen_rise param='(t_wlen_rise_abs-tc1)*1e9'
.meas tran t_sae_abs when v(sae)='vdd/2' rise=1
.meas tran t_sae param='(t_sae_abs-tc1)*1e9'
.meas tran t_wlen_fall_rd_abs when v(wlen)='vdd/2' fall=1
.meas tran t_wlen_fall_rd param='(t_wlen_fall_rd_abs-tc1)*1e9'
.meas tran t_done_abs when v(done)='vdd/2' rise=1
.meas tran t_done param='(t_done_abs-tc1)*1e9'
.meas tran t_go_fall_abs when v(go)='vdd/2' fall=1
.meas tran t_go_fall param='(t_go_fall_abs-tc1)*1e9'
.meas tran t_preb_fall_abs when v(pre_b)='vdd/2' fall=1
.meas tran t_preb_fall param='(t_preb_fall_abs-tc1)*1e9'
.meas tran t_sae_reset_abs when v(sae)='vdd/2' fall=1
.meas tran t_sae_reset param='(t_sae_reset_abs-tc1)*1e9'
.meas tran t_done_reset_abs when v(done)='vdd/2' fall=1
.meas tran t_done_reset param='(t_done_reset_abs-tc1)*1e9'
.meas tran t_wlen_reset_abs when v(wlen)='vdd/2' fall=1
.meas tran t_wlen_reset param='(t_wlen_reset_abs-tc1)*1e9'
.meas tran sae_after_wlen param='t_sae-t_wlen_rise'
.meas tran wlen_fall_after_sae param='t_wlen_fall_rd-t_sae'
.meas tran done_after_sae param='t_done-t_sae'
.meas tran preb_fall_after_done param='t_preb_fall-t_done'
.meas tran reset_after_go_fall param='max(t_sae_reset,t_done_reset)-t_go_fall'
.meas tran preb_rise_s trig v(pre_b) val='0.1*vdd' rise=1 targ v(pre_b) val='0.9*vdd' rise=1
.meas tran preb_fall_s trig v(pre_b) val='0.9*vdd' fall=1 targ v(pre_b) val='0.1*vdd' fall=1
.meas tran preb_rise_ns param='preb_rise_s*1e9'
.meas tran preb_fall_ns param='preb_fall_s*1e9'
* ---- write (edge 20 ns) ----
.meas tran t_go_wr_abs when v(go)='vdd/2' rise=2
.meas tran t_go_wr param='(t_go_wr_abs-tc2)*1e9'
.meas tran t_wlen_rise_wr_abs when v(wlen)='vdd/2' rise=2
.meas tran t_wlen_rise_wr param='(t_wlen_rise_wr_abs-tc2)*1e9'
.meas tran t_wlen_fall_wr_abs when v(wlen)='vdd/2' fall=2
.meas tran t_wlen_fall_wr param='(t_wlen_fall_wr_abs-tc2)*1e9'
.meas tran t_wen_rise_abs when v(wen)='vdd/2' rise=1
.meas tran t_wen_rise param='(t_wen_rise_abs-tc2)*1e9'
.meas tran t_wen_fall_abs when v(wen)='vdd/2' fall=1
.meas tran t_wen_fall param='(t_wen_fall_abs-tc2)*1e9'
.meas tran t_done_wr_abs when v(done)='vdd/2' rise=2
.meas tran t_done_wr param='(t_done_wr_abs-tc2)*1e9'
.meas tran t_preb_fall_wr_abs when v(pre_b)='vdd/2' fall=2
.meas tran t_preb_fall_wr param='(t_preb_fall_wr_abs-tc2)*1e9'
.meas tran wlen_pulse_wr param='t_wlen_fall_wr-t_wlen_rise_wr'
* every RA, RAB, SEL, SELB flips at the 20 ns edge: GO must not lead the last of them
.meas tran x_ra0 when v(ra0)='vdd/2' td=20n cross=1
.meas tran x_ra1 when v(ra1)='vdd/2' td=20n cross=1
.meas tran x_ra2 when v(ra2)='vdd/2' td=20n cross=1
.meas tran x_ra3 when v(ra3)='vdd/2' td=20n cross=1
.meas tran x_rab0 when v(rab0)='vdd/2' td=20n cross=1
.meas tran x_rab1 when v(rab1)='vdd/2' td=20n cross=1
.meas tran x_rab2 when v(rab2)='vdd/2' td=20n cross=1
.meas tran x_rab3 when v(rab3)='vdd/2' td=20n cross=1
.meas tran x_sel when v(sel)='vdd/2' td=20n cross=1
.meas tran x_selb when v(selb)='vdd/2' td=20n cross=1
.meas tran t_ra_last param='(max(max(max(x_ra0,x_ra1),max(x_ra2,x_ra3)),max(max(x_rab0,x_rab1),max(x_rab2,x_rab3)))-tc2)*1e9'
.meas tran t_sel_last param='(max(x_sel,x_selb)-tc2)*1e9'
.meas tran go_after_ra param='t_go_wr-t_ra_last'
.meas tran done_after_wlen_wr param='t_done_wr-t_wlen_fall_wr'
.meas tran preb_after_wen param='t_preb_fall_wr-t_wen_fall'
* ---- idle cycle, CE = 0 (edge 30 ns): nothing may move ----
.meas tran go_idle_max_v max v(go) from=30n to=39.9n
.meas tran preb_idle_max_v max v(pre_b) from=30n to=39.9n
.meas tran wlen_idle_max_v max v(wlen) from=30n to=39.9n
.meas tran sae_idle_max_v max v(sae) from=30n to=39.9n
.meas tran wen_idle_max_v max v(wen) from=30n to=39.9n
.meas tran done_idle_max_v max v(done) from=30n to=39.9n
* ---- read, SAFE (edge 40 ns) ----
.meas tran t_wlen_rise_s_abs when v(wlen)='vdd/2' rise=3
.meas tran t_wlen_rise_s param='(t_wlen_rise_s_abs-tc4)*1e9'
.meas tran t_sae_safe_abs when v(sae)='vdd/2' rise=2
.meas tran t_sae_safe param='(t_sae_safe_abs-tc4)*1e9'
.meas tran t_wlen_fall_s_abs when v(wlen)='vdd/2' fall=3
.meas tran t_wlen_fall_s param='(t_wlen_fall_s_abs-tc4)*1e9'
.meas tran t_done_safe_abs when v(done)='vdd/2' rise=3
.meas tran t_done_safe param='(t_done_safe_abs-tc4)*1e9'
.meas tran sae_after_wlen_safe param='t_sae_safe-t_wlen_rise_s'
.meas tran done_after_sae_safe param='t_done_safe-t_sae_safe'
* ---- write, then SLEEP 0.5 ns after the edge (50 ns): the write completes first ----
.meas tran t_wlen_fall_sl_abs when v(wlen)='vdd/2' fall=4
.meas tran t_wlen_fall_sl param='(t_wlen_fall_sl_abs-tc5)*1e9'
.meas tran t_wen_fall_sl_abs when v(wen)='vdd/2' fall=2
.meas tran t_wen_fall_sl param='(t_wen_fall_sl_abs-tc5)*1e9'
.meas tran t_done_sl_abs when v(done)='vdd/2' rise=4
.meas tran t_done_sl param='(t_done_sl_abs-tc5)*1e9'
.meas tran t_slpi_abs when v(slpi)='vdd/2' rise=1
.meas tran t_slpi param='(t_slpi_abs-tc5)*1e9'
.meas tran t_wlen_rise_sl_abs when v(wlen)='vdd/2' rise=4
.meas tran t_wlen_rise_sl param='(t_wlen_rise_sl_abs-tc5)*1e9'
.meas tran wlen_pulse_sl param='t_wlen_fall_sl-t_wlen_rise_sl'
.meas tran slpi_after_done param='t_slpi-t_done_sl'
.meas tran sae_wr1_max_v max v(sae) from=20n to=29.9n
.meas tran sae_wr2_max_v max v(sae) from=50n to=59.9n
* ---- standby: CLK running 60..150 ns, stopped from 155 ns; SLEEP until 250 ns ----
.meas tran go_sleep_max_v max v(go) from=60n to=269n
.meas tran wlen_sleep_max_v max v(wlen) from=60n to=269n
.meas tran i_clk_run_c avg i(vdd) from=100n to=150n
.meas tran i_clk_run_t avg i(vddt) from=100n to=150n
.meas tran i_clk_stop_c avg i(vdd) from=200n to=250n
.meas tran i_clk_stop_t avg i(vddt) from=200n to=250n
.meas tran i_clk_run_avg param='i_clk_run_c+i_clk_run_t'
.meas tran i_clk_stop_avg param='i_clk_stop_c+i_clk_stop_t'
.meas tran i_pin_sleep avg i(vib) from=200n to=250n
.meas tran i_sleep_clk_ua param='-i_clk_run_avg*1e6'
.meas tran i_sleep_ua param='(-i_clk_stop_avg+i_pin_sleep)*1e6'
.meas tran i_ibias_sleep_na param='i_pin_sleep*1e9'
.meas tran v_ibias_sleep find v(ibias) at=249n
.meas tran v_ibias find v(ibias) at=9n
.meas tran i_ibias_awake find i(vib) at=9n
.meas tran i_ibias_ua param='i_ibias_awake*1e6'
.meas tran v_ibias_headroom param='vdd-v_ibias'
* ---- wake: SLEEP falls at 250 ns, first access at 270 ns ----
.meas tran t_go_wake_abs when v(go)='vdd/2' rise=5
.meas tran t_go_wake param='(t_go_wake_abs-tc6)*1e9'
.meas tran t_wlen_rise_wake_abs when v(wlen)='vdd/2' rise=5
.meas tran t_wlen_rise_wake param='(t_wlen_rise_wake_abs-tc6)*1e9'
.meas tran t_sae_wake_abs when v(sae)='vdd/2' rise=3
.meas tran t_sae_wake param='(t_sae_wake_abs-tc6)*1e9'
.meas tran t_done_wake_abs when v(done)='vdd/2' rise=5
.meas tran t_done_wake param='(t_done_wake_abs-tc6)*1e9'
.meas tran sae_wake_shift param='t_sae_wake-t_sae'
.meas tran vnb_awake find v(xtim.nb) at=9n
.meas tran vpb_awake find v(xtim.pb) at=9n
.meas tran vnb_wake find v(xtim.nb) at=269.9n
.meas tran vpb_wake find v(xtim.pb) at=269.9n
.meas tran nb_wake_err_mv param='(vnb_wake-vnb_awake)*1e3'
.meas tran pb_wake_err_mv param='(vpb_wake-vpb_awake)*1e3'
* ---- read with quiet inputs (edge 280 ns), and a quiet idle cycle (290 ns) ----
.meas tran t_sae_q_abs when v(sae)='vdd/2' rise=4
.meas tran t_sae_q param='(t_sae_q_abs-tc7)*1e9'
* ---- captured values, 4 ns after each edge (1 = wrong) ----
.meas tran c0_sel find v(sel) at=14n
.meas tran c0_selb find v(selb) at=14n
.meas tran c0_ra0 find v(ra0) at=14n
.meas tran c0_ra1 find v(ra1) at=14n
.meas tran c0_ra2 find v(ra2) at=14n
.meas tran c0_ra3 find v(ra3) at=14n
.meas tran c0_rab0 find v(rab0) at=14n
.meas tran c0_rab1 find v(rab1) at=14n
.meas tran c0_rab2 find v(rab2) at=14n
.meas tran c0_rab3 find v(rab3) at=14n
.meas tran c0_wr find v(wr) at=14n
.meas tran c0_din0 find v(din0) at=14n
.meas tran c0_din1 find v(din1) at=14n
.meas tran c0_din2 find v(din2) at=14n
.meas tran c0_din3 find v(din3) at=14n
.meas tran c0_din4 find v(din4) at=14n
.meas tran c0_din5 find v(din5) at=14n
.meas tran c0_din6 find v(din6) at=14n
.meas tran c0_din7 find v(din7) at=14n
.meas tran c1_sel find v(sel) at=24n
.meas tran c1_selb find v(selb) at=24n
.meas tran c1_ra0 find v(ra0) at=24n
.meas tran c1_ra1 find v(ra1) at=24n
.meas tran c1_ra2 find v(ra2) at=24n
.meas tran c1_ra3 find v(ra3) at=24n
.meas tran c1_rab0 find v(rab0) at=24n
.meas tran c1_rab1 find v(rab1) at=24n
.meas tran c1_rab2 find v(rab2) at=24n
.meas tran c1_rab3 find v(rab3) at=24n
.meas tran c1_wr find v(wr) at=24n
.meas tran c1_din0 find v(din0) at=24n
.meas tran c1_din1 find v(din1) at=24n
.meas tran c1_din2 find v(din2) at=24n
.meas tran c1_din3 find v(din3) at=24n
.meas tran c1_din4 find v(din4) at=24n
.meas tran c1_din5 find v(din5) at=24n
.meas tran c1_din6 find v(din6) at=24n
.meas tran c1_din7 find v(din7) at=24n
.meas tran c2_sel find v(sel) at=34n
.meas tran c2_selb find v(selb) at=34n
.meas tran c2_ra0 find v(ra0) at=34n
.meas tran c2_ra1 find v(ra1) at=34n
.meas tran c2_ra2 find v(ra2) at=34n
.meas tran c2_ra3 find v(ra3) at=34n
.meas tran c2_rab0 find v(rab0) at=34n
.meas tran c2_rab1 find v(rab1) at=34n
.meas tran c2_rab2 find v(rab2) at=34n
.meas tran c2_rab3 find v(rab3) at=34n
.meas tran c2_wr find v(wr) at=34n
.meas tran c2_din0 find v(din0) at=34n
.meas tran c2_din1 find v(din1) at=34n
.meas tran c2_din2 find v(din2) at=34n
.meas tran c2_din3 find v(din3) at=34n
.meas tran c2_din4 find v(din4) at=34n
.meas tran c2_din5 find v(din5) at=34n
.meas tran c2_din6 find v(din6) at=34n
.meas tran c2_din7 find v(din7) at=34n
.meas tran c3_sel find v(sel) at=44n
.meas tran c3_selb find v(selb) at=44n
.meas tran c3_ra0 find v(ra0) at=44n
.meas tran c3_ra1 find v(ra1) at=44n
.meas tran c3_ra2 find v(ra2) at=44n
.meas tran c3_ra3 find v(ra3) at=44n
.meas tran c3_rab0 find v(rab0) at=44n
.meas tran c3_rab1 find v(rab1) at=44n
.meas tran c3_rab2 find v(rab2) at=44n
.meas tran c3_rab3 find v(rab3) at=44n
.meas tran c3_wr find v(wr) at=44n
.meas tran c3_din0 find v(din0) at=44n
.meas tran c3_din1 find v(din1) at=44n
.meas tran c3_din2 find v(din2) at=44n
.meas tran c3_din3 find v(din3) at=44n
.meas tran c3_din4 find v(din4) at=44n
.meas tran c3_din5 find v(din5) at=44n
.meas tran c3_din6 find v(din6) at=44n
.meas tran c3_din7 find v(din7) at=44n
.meas tran c4_sel find v(sel) at=54n
.meas tran c4_selb find v(selb) at=54n
.meas tran c4_ra0 find v(ra0) at=54n
.meas tran c4_ra1 find v(ra1) at=54n
.meas tran c4_ra2 find v(ra2) at=54n
.meas tran c4_ra3 find v(ra3) at=54n
.meas tran c4_rab0 find v(rab0) at=54n
.meas tran c4_rab1 find v(rab1) at=54n
.meas tran c4_rab2 find v(rab2) at=54n
.meas tran c4_rab3 find v(rab3) at=54n
.meas tran c4_wr find v(wr) at=54n
.meas tran c4_din0 find v(din0) at=54n
.meas tran c4_din1 find v(din1) at=54n
.meas tran c4_din2 find v(din2) at=54n
.meas tran c4_din3 find v(din3) at=54n
.meas tran c4_din4 find v(din4) at=54n
.meas tran c4_din5 find v(din5) at=54n
.meas tran c4_din6 find v(din6) at=54n
.meas tran c4_din7 find v(din7) at=54n
.meas tran c5_sel find v(sel) at=274n
.meas tran c5_selb find v(selb) at=274n
.meas tran c5_ra0 find v(ra0) at=274n
.meas tran c5_ra1 find v(ra1) at=274n
.meas tran c5_ra2 find v(ra2) at=274n
.meas tran c5_ra3 find v(ra3) at=274n
.meas tran c5_rab0 find v(rab0) at=274n
.meas tran c5_rab1 find v(rab1) at=274n
.meas tran c5_rab2 find v(rab2) at=274n
.meas tran c5_rab3 find v(rab3) at=274n
.meas tran c5_wr find v(wr) at=274n
.meas tran c5_din0 find v(din0) at=274n
.meas tran c5_din1 find v(din1) at=274n
.meas tran c5_din2 find v(din2) at=274n
.meas tran c5_din3 find v(din3) at=274n
.meas tran c5_din4 find v(din4) at=274n
.meas tran c5_din5 find v(din5) at=274n
.meas tran c5_din6 find v(din6) at=274n
.meas tran c5_din7 find v(din7) at=274n
.meas tran c6_sel find v(sel) at=284n
.meas tran c6_selb find v(selb) at=284n
.meas tran c6_ra0 find v(ra0) at=284n
.meas tran c6_ra1 find v(ra1) at=284n
.meas tran c6_ra2 find v(ra2) at=284n
.meas tran c6_ra3 find v(ra3) at=284n
.meas tran c6_rab0 find v(rab0) at=284n
.meas tran c6_rab1 find v(rab1) at=284n
.meas tran c6_rab2 find v(rab2) at=284n
.meas tran c6_rab3 find v(rab3) at=284n
.meas tran c6_wr find v(wr) at=284n
.meas tran c6_din0 find v(din0) at=284n
.meas tran c6_din1 find v(din1) at=284n
.meas tran c6_din2 find v(din2) at=284n
.meas tran c6_din3 find v(din3) at=284n
.meas tran c6_din4 find v(din4) at=284n
.meas tran c6_din5 find v(din5) at=284n
.meas tran c6_din6 find v(din6) at=284n
.meas tran c6_din7 find v(din7) at=284n
.meas tran c7_sel find v(sel) at=294n
.meas tran c7_selb find v(selb) at=294n
.meas tran c7_ra0 find v(ra0) at=294n
.meas tran c7_ra1 find v(ra1) at=294n
.meas tran c7_ra2 find v(ra2) at=294n
.meas tran c7_ra3 find v(ra3) at=294n
.meas tran c7_rab0 find v(rab0) at=294n
.meas tran c7_rab1 find v(rab1) at=294n
.meas tran c7_rab2 find v(rab2) at=294n
.meas tran c7_rab3 find v(rab3) at=294n
.meas tran c7_wr find v(wr) at=294n
.meas tran c7_din0 find v(din0) at=294n
.meas tran c7_din1 find v(din1) at=294n
.meas tran c7_din2 find v(din2) at=294n
.meas tran c7_din3 find v(din3) at=294n
.meas tran c7_din4 find v(din4) at=294n
.meas tran c7_din5 find v(din5) at=294n
.meas tran c7_din6 find v(din6) at=294n
.meas tran c7_din7 find v(din7) at=294n
.meas tran cap_err0 param='(c0_sel>vdd/2)+(c0_selb<vdd/2)+(c0_ra0<vdd/2)+(c0_ra1<vdd/2)+(c0_ra2>vdd/2)+(c0_ra3<vdd/2)+(c0_rab0>vdd/2)+(c0_rab1>vdd/2)+(c0_rab2<vdd/2)+(c0_rab3>vdd/2)+(c0_wr>vdd/2)+(c0_din0>vdd/2)+(c0_din1>vdd/2)+(c0_din2<vdd/2)+(c0_din3<vdd/2)+(c0_din4<vdd/2)+(c0_din5<vdd/2)+(c0_din6>vdd/2)+(c0_din7>vdd/2)'
.meas tran cap_err1 param='(c1_sel<vdd/2)+(c1_selb>vdd/2)+(c1_ra0>vdd/2)+(c1_ra1>vdd/2)+(c1_ra2<vdd/2)+(c1_ra3>vdd/2)+(c1_rab0<vdd/2)+(c1_rab1<vdd/2)+(c1_rab2>vdd/2)+(c1_rab3<vdd/2)+(c1_wr<vdd/2)+(c1_din0<vdd/2)+(c1_din1>vdd/2)+(c1_din2<vdd/2)+(c1_din3>vdd/2)+(c1_din4>vdd/2)+(c1_din5<vdd/2)+(c1_din6>vdd/2)+(c1_din7<vdd/2)'
.meas tran cap_err2 param='(c2_sel<vdd/2)+(c2_selb>vdd/2)+(c2_ra0<vdd/2)+(c2_ra1<vdd/2)+(c2_ra2<vdd/2)+(c2_ra3<vdd/2)+(c2_rab0>vdd/2)+(c2_rab1>vdd/2)+(c2_rab2>vdd/2)+(c2_rab3>vdd/2)+(c2_wr<vdd/2)+(c2_din0>vdd/2)+(c2_din1<vdd/2)+(c2_din2>vdd/2)+(c2_din3<vdd/2)+(c2_din4<vdd/2)+(c2_din5>vdd/2)+(c2_din6<vdd/2)+(c2_din7>vdd/2)'
.meas tran cap_err3 param='(c3_sel>vdd/2)+(c3_selb<vdd/2)+(c3_ra0<vdd/2)+(c3_ra1<vdd/2)+(c3_ra2>vdd/2)+(c3_ra3>vdd/2)+(c3_rab0>vdd/2)+(c3_rab1>vdd/2)+(c3_rab2<vdd/2)+(c3_rab3<vdd/2)+(c3_wr>vdd/2)+(c3_din0<vdd/2)+(c3_din1<vdd/2)+(c3_din2<vdd/2)+(c3_din3<vdd/2)+(c3_din4>vdd/2)+(c3_din5>vdd/2)+(c3_din6>vdd/2)+(c3_din7>vdd/2)'
.meas tran cap_err4 param='(c4_sel>vdd/2)+(c4_selb<vdd/2)+(c4_ra0<vdd/2)+(c4_ra1>vdd/2)+(c4_ra2<vdd/2)+(c4_ra3<vdd/2)+(c4_rab0>vdd/2)+(c4_rab1<vdd/2)+(c4_rab2>vdd/2)+(c4_rab3>vdd/2)+(c4_wr<vdd/2)+(c4_din0<vdd/2)+(c4_din1<vdd/2)+(c4_din2>vdd/2)+(c4_din3>vdd/2)+(c4_din4>vdd/2)+(c4_din5>vdd/2)+(c4_din6<vdd/2)+(c4_din7<vdd/2)'
.meas tran cap_err5 param='(c5_sel<vdd/2)+(c5_selb>vdd/2)+(c5_ra0>vdd/2)+(c5_ra1>vdd/2)+(c5_ra2<vdd/2)+(c5_ra3>vdd/2)+(c5_rab0<vdd/2)+(c5_rab1<vdd/2)+(c5_rab2>vdd/2)+(c5_rab3<vdd/2)+(c5_wr>vdd/2)+(c5_din0>vdd/2)+(c5_din1<vdd/2)+(c5_din2<vdd/2)+(c5_din3>vdd/2)+(c5_din4<vdd/2)+(c5_din5>vdd/2)+(c5_din6>vdd/2)+(c5_din7<vdd/2)'
.meas tran cap_err6 param='(c6_sel>vdd/2)+(c6_selb<vdd/2)+(c6_ra0<vdd/2)+(c6_ra1<vdd/2)+(c6_ra2>vdd/2)+(c6_ra3<vdd/2)+(c6_rab0>vdd/2)+(c6_rab1>vdd/2)+(c6_rab2<vdd/2)+(c6_rab3>vdd/2)+(c6_wr>vdd/2)+(c6_din0<vdd/2)+(c6_din1>vdd/2)+(c6_din2>vdd/2)+(c6_din3<vdd/2)+(c6_din4>vdd/2)+(c6_din5<vdd/2)+(c6_din6<vdd/2)+(c6_din7>vdd/2)'
.meas tran cap_err7 param='(c7_sel>vdd/2)+(c7_selb<vdd/2)+(c7_ra0<vdd/2)+(c7_ra1<vdd/2)+(c7_ra2>vdd/2)+(c7_ra3<vdd/2)+(c7_rab0>vdd/2)+(c7_rab1>vdd/2)+(c7_rab2<vdd/2)+(c7_rab3>vdd/2)+(c7_wr>vdd/2)+(c7_din0<vdd/2)+(c7_din1>vdd/2)+(c7_din2>vdd/2)+(c7_din3<vdd/2)+(c7_din4>vdd/2)+(c7_din5<vdd/2)+(c7_din6<vdd/2)+(c7_din7>vdd/2)'
.meas tran capture_errors param='cap_err0+cap_err1+cap_err2+cap_err3+cap_err4+cap_err5+cap_err6+cap_err7'
* ---- energy from VDD per 10 ns cycle (pJ), edge - 0.5 ns to the next edge - 0.5 ns ----
* (the windowed cycles toggle every input up to four times; the quiet ones are the real figures)
.meas tran q_e_cyc_read_fast_pj integ i(vdd) from=9.5n to=19.5n
.meas tran qt_e_cyc_read_fast_pj integ i(vddt) from=9.5n to=19.5n
.meas tran e_cyc_read_fast_pj param='-(q_e_cyc_read_fast_pj+qt_e_cyc_read_fast_pj)*vdd*1e12'
.meas tran q_e_cyc_write_pj integ i(vdd) from=19.5n to=29.5n
.meas tran qt_e_cyc_write_pj integ i(vddt) from=19.5n to=29.5n
.meas tran e_cyc_write_pj param='-(q_e_cyc_write_pj+qt_e_cyc_write_pj)*vdd*1e12'
.meas tran q_e_cyc_idle_pj integ i(vdd) from=29.5n to=39.5n
.meas tran qt_e_cyc_idle_pj integ i(vddt) from=29.5n to=39.5n
.meas tran e_cyc_idle_pj param='-(q_e_cyc_idle_pj+qt_e_cyc_idle_pj)*vdd*1e12'
.meas tran q_e_read_pj integ i(vdd) from=279.5n to=289.5n
.meas tran qt_e_read_pj integ i(vddt) from=279.5n to=289.5n
.meas tran e_read_pj param='-(q_e_read_pj+qt_e_read_pj)*vdd*1e12'
.meas tran q_e_idle_pj integ i(vdd) from=289.5n to=299.5n
.meas tran qt_e_idle_pj integ i(vddt) from=289.5n to=299.5n
.meas tran e_idle_pj param='-(q_e_idle_pj+qt_e_idle_pj)*vdd*1e12'
.meas tran e_read_ctrl_pj param='-q_e_read_pj*vdd*1e12'
.meas tran e_read_timer_pj param='-qt_e_read_pj*vdd*1e12'
* the array's loads charged in that read: PRE_B, WLEN, SAE, and 144 fF of RA/RAB/SEL/SELB and 20 fF of DIN rising
.meas tran e_read_loads_pj param='(134f+64f+70f+144f+20f)*vdd*vdd*1e12'
.end
