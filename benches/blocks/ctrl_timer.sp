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
.include $ROOT/benches/blocks/inc/ctrl_timer.stim.inc
Vspd spd_s 0 PWL(0 {vdd} 34.95n {vdd} 35.05n 0 57.95n 0 58.05n {vdd})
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
* reads, an ammeter at the driver's output), so fan-out, wire and coupling are all in; the lean
* column with the slice extracted: PRE_B 72, SAE 103, SEL 69, RA 13 fF
Cpre pre_b 0 85f                        $ 16 precharges, wire; 72 fF measured, margin for cap-high wire
Cwl  wlen 0 69f                         $ 4 gating NAND2 in the decoder, wire
Csae sae 0 100f                         $ 8 SA tails and resets, wire
Cwen wen 0 40f
Csel sel 0 69f                          $ 8 mux legs' gates (one TG pair each side), wire
Cselb selb 0 69f
Cra0 ra0 0 15f                         $ two predecoder NAND2, wire
Cra1 ra1 0 15f
Cra2 ra2 0 15f
Cra3 ra3 0 15f
Crb0 rab0 0 15f
Crb1 rab1 0 15f
Crb2 rab2 0 15f
Crb3 rab3 0 15f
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
* windows: four whole CLK periods, and 200..248 ns; SPEED moves at 35 and 58 ns only
.meas tran go_sleep_max_v max v(go) from=60n to=269n
.meas tran wlen_sleep_max_v max v(wlen) from=60n to=269n
.meas tran i_clk_run_c avg i(vdd) from=102.5n to=142.5n
.meas tran i_clk_run_t avg i(vddt) from=102.5n to=142.5n
.meas tran i_clk_stop_c avg i(vdd) from=200n to=248n
.meas tran i_clk_stop_t avg i(vddt) from=200n to=248n
.meas tran i_clk_run_avg param='i_clk_run_c+i_clk_run_t'
.meas tran i_clk_stop_avg param='i_clk_stop_c+i_clk_stop_t'
.meas tran i_pin_sleep avg i(vib) from=200n to=248n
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
.include $ROOT/benches/blocks/inc/ctrl_timer.capture.inc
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
* the array's loads charged in that read: PRE_B, WLEN, SAE, and 129 fF of RA/RAB/SEL/SELB rising
.meas tran e_read_loads_pj param='(85f+69f+100f+129f)*vdd*vdd*1e12'
.end
