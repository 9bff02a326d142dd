* model_match, stage 1: the control path of a read (tr_ctrl, tr_timer, tr_rowdec)
* A CE = 0 edge at 2 ns sets the flops; a read of word 30 (row 15, A0 = 0) at 10 ns.
* The array-facing nets carry the macro's loads (charge per rise over VDD at tt, read_energy's
* reads); nets inside the periphery carry tittle_ram's own wire estimates.
VDD vdd 0 {vdd}
VBSUP vbsup 0 {vdd}
IREF bref 0 {ibias}
XBPD bref bref vbsup vbsup sky130_fd_pr__pfet_01v8 w=4 l=1
XBPM ibias bref vbsup vbsup sky130_fd_pr__pfet_01v8 w=4 l=1

VCLK clk_s 0 PWL(0 0 1.95n 0 2.05n {vdd} 6.95n {vdd} 7.05n 0 9.95n 0 10.05n {vdd} 14.95n {vdd} 15.05n 0)
RCLK clk_s clk {rsrc}
VCE ce_s 0 PWL(0 0 5.95n 0 6.05n {vdd})
RCE ce_s ce {rsrc}
VA ah_s 0 PWL(0 0 5.95n 0 6.05n {vdd})
RA1 ah_s a1 {rsrc}
RA2 ah_s a2 {rsrc}
RA3 ah_s a3 {rsrc}
RA4 ah_s a4 {rsrc}
RLO 0 lo {rsrc}
VSPD spd 0 {speed*vdd}

XCTL clk ce lo lo a1 a2 a3 a4 lo lo lo lo lo lo lo lo lo wlen done
+ ra0 ra1 ra2 ra3 rab0 rab1 rab2 rab3 sel selb wr wen din0 din1 din2 din3 din4 din5 din6 din7
+ pre_b go slpi vdd 0 tr_ctrl
XTIM ibias slpi go decrdy spd wr wlen sae done vdd 0 tr_timer
XROW ra0 ra1 ra2 ra3 rab0 rab1 rab2 rab3 go wlen w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12
+ w13 w14 wl decrdy vdd 0 tr_rowdec
.ic v(xctl.xfce.s)=0 v(xctl.gon)={vdd}

* array loads (R4): 16 cells and wire a wordline, 16 precharges and 8 SA a PRE_B, 8 SA a SAE
CWL wl 0 68f
CW14 w14 0 68f
CPRE pre_b 0 134f
CSAE sae 0 70f
CSEL sel 0 72f
CSELB selb 0 72f
CWEN wen 0 40f
* tittle_ram's wire on nets inside the periphery
CWLEN wlen 0 18f
CGO go 0 4f
CR0 ra0 0 6f
CR1 ra1 0 6f
CR2 ra2 0 6f
CR3 ra3 0 6f
CB0 rab0 0 6f
CB1 rab1 0 6f
CB2 rab2 0 6f
CB3 rab3 0 6f

.control
save v(vdd) v(clk) v(go) v(wlen) v(wl) v(sae) v(pre_b) v(done)
tran 5p 20n
let vh = v(vdd)[0] / 2
let v1 = v(vdd)[0] * 0.1
let v9 = v(vdd)[0] * 0.9
meas tran tclk when v(clk)=$&vh rise=2
meas tran tgo when v(go)=$&vh rise=1 td=9n
meas tran twlen when v(wlen)=$&vh rise=1 td=9n
meas tran tsae when v(sae)=$&vh rise=1 td=9n
meas tran tsaef when v(sae)=$&vh fall=1 td=9n
meas tran tsae1 when v(sae)=$&v1 rise=1 td=9n
meas tran tsae9 when v(sae)=$&v9 rise=1 td=9n
meas tran twl when v(wl)=$&vh rise=1 td=9n
meas tran twlf when v(wl)=$&vh fall=1 td=9n
meas tran twl1 when v(wl)=$&v1 rise=1 td=9n
meas tran twl9 when v(wl)=$&v9 rise=1 td=9n
meas tran tpre when v(pre_b)=$&vh rise=1 td=9n
meas tran tpref when v(pre_b)=$&vh fall=1 td=9n
let ns = 1e9
let clk_go = (tgo - tclk) * ns
let go_wlen = (twlen - tgo) * ns
let wlen_sae = (tsae - twlen) * ns
let wlen_wl = (twl - twlen) * ns
let wl_fall = (twlf - tclk) * ns
let wl_slew = (twl9 - twl1) * ns
let sae_slew = (tsae9 - tsae1) * ns
let sae_fall = (tsaef - tclk) * ns
let pre_rise = (tpre - tclk) * ns
let pre_fall = (tpref - tclk) * ns
echo clk_go_ns = $&clk_go
echo go_wlen_ns = $&go_wlen
echo wlen_sae_ns = $&wlen_sae
echo wlen_wl_ns = $&wlen_wl
echo wl_fall_ns = $&wl_fall
echo wl_slew_ns = $&wl_slew
echo sae_slew_ns = $&sae_slew
echo sae_fall_ns = $&sae_fall
echo pre_rise_ns = $&pre_rise
echo pre_fall_ns = $&pre_fall
.endc
.end
