* tr_timer: bias mirror and current-starved delay chain of tittle-ram
* A chain half is a starved inverter and a static one; only the timed edge is starved.
* N and P halves alternate: with equal C/I a pair takes C*VDD/I, whatever Vm the corner gives.
* mirror units: NMOS 0.5/0.5, PMOS 0.84/0.3, 5 uA each; equal units hold the ratios at every corner
* A FAST read's wordline pulse is WLS behind two inverters: it tracks the decoder and the cell
* over the corners, as the reference-timed chain does not.
* PMOS L 0.2 where they block VDD from a node low in SLEEP; mirror, starving and SLEEP-switch
* PMOS keep 0.3.
* mirror lines: NB 29 units ~65 fF, PB 19 units ~50 fF (< 100 fF, DR3)

* ---- gates (PMOS length lp: 0.2 where the PMOS blocks VDD from a node low in SLEEP) ----
.subckt tr_timer_inv A Y VDD VSS wn=0.42 wp=0.84 lp=0.2
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tr_timer_inv

.subckt tr_timer_nand2 A B Y VDD VSS wn=0.84 wp=0.84 lp=0.2
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tr_timer_nand2

.subckt tr_timer_nand3 A B C Y VDD VSS wn=1.26 wp=0.84 lp=0.2
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB n1 B n2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNC n2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tr_timer_nand3

* N half: IN rising timed; a falls through the switch and the starver (gate NB, mu units)
* switch 0.07 um a unit (0.42 least): ~0.1 V at mu x 5 uA, starvers stay saturated
* starver's source on VSS: it kicks NB only through its gate-drain overlap
* idle: IN = 0, a = 1; reset PMOS on when idle, L 0.15
.subckt tr_timer_nhalf IN OUT NB VDD VSS mu=2 wni=0.42 wpi=0.42
XPR  a  IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNS  a  IN x   VSS sky130_fd_pr__nfet_01v8 w={max(0.42,0.07*mu)} l=0.15 ad={0.29*max(0.42,0.07*mu)} as={0.29*max(0.42,0.07*mu)} pd={2*(max(0.42,0.07*mu)+0.29)} ps={2*(max(0.42,0.07*mu)+0.29)}
XNST x  NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m={mu} ad=0.0725 as=0.0725 pd=0.79 ps=0.79 $ fingers share diffusions
XI a OUT VDD VSS tr_timer_inv wn={wni} wp={wpi} lp=0.2
.ends tr_timer_nhalf

* P half: IN falling timed; a rises through the switch and the starver (gate PB, mu units)
* switch 0.42/0.15 a unit: one 0.84/0.3 switch under 12 units pushed the starvers into
* triode and let the tap follow sf_cold instead of the mirror.
* idle: IN = 1, a = 0
.subckt tr_timer_phalf IN OUT PB VDD VSS mu=2
XPST y  PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 m={mu} ad=0.12 as=0.12 pd=1.13 ps=1.13 $ fingers share diffusions
XPS  a  IN y   VDD sky130_fd_pr__pfet_01v8 w={0.42*mu} l=0.15 ad={0.29*0.42*mu} as={0.29*0.42*mu} pd={2*(0.42*mu+0.29)} ps={2*(0.42*mu+0.29)}
XNR  a  IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI a OUT VDD VSS tr_timer_inv wn=0.42 wp=0.42 lp=0.15
.ends tr_timer_phalf

* a pair: N half, polarity inverter, P half, polarity inverter (non-inverting)
.subckt tr_timer_pair IN OUT NB PB VDD VSS mn=2 mp=2
XH1 IN  o1  NB VDD VSS tr_timer_nhalf mu={mn}
XI1 o1  o1b VDD VSS tr_timer_inv wn=0.42 wp=0.84 lp=0.15
XH2 o1b o2b PB VDD VSS tr_timer_phalf mu={mp}
XI2 o2b OUT VDD VSS tr_timer_inv wn=0.84 wp=1.68 lp=0.2 $ a tap: drives the next pair and the tap gates
.ends tr_timer_pair

* AOI22: Y = not(A1.A2 + B1.B2). Output idle high, so its PMOS never block VDD
* in SLEEP and may be L = 0.15.
.subckt tr_timer_aoi22 A1 A2 B1 B2 Y VDD VSS wn=0.84 wp=1.68
XNA1 Y A1 na VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNA2 na A2 VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB1 Y B1 nb VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB2 nb B2 VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA1 pm A1 VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPA2 pm A2 VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB1 Y B1 pm VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB2 Y B2 pm VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tr_timer_aoi22

* AOI21: Y = not(A1.A2 + B), output idle high (PMOS L = 0.15); minimum devices.
.subckt tr_timer_aoi21 A1 A2 B Y VDD VSS wn=0.42 wp=0.84
XNA1 Y A1 na VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNA2 na A2 VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB  Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA1 pm A1 VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPA2 pm A2 VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB  Y B pm VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tr_timer_aoi21

* AOI222: Y = not(A1.A2 + B1.B2 + C1.C2), output idle high (PMOS L = 0.15).
.subckt tr_timer_aoi222 A1 A2 B1 B2 C1 C2 Y VDD VSS wn=0.84 wp=1.68
XNA1 Y A1 na VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNA2 na A2 VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB1 Y B1 nb VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB2 nb B2 VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNC1 Y C1 nc VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNC2 nc C2 VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA1 p1 A1 VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPA2 p1 A2 VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB1 p2 B1 p1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB2 p2 B2 p1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPC1 Y C1 p2 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPC2 Y C2 p2 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tr_timer_aoi222

.subckt tr_timer IBIAS SLEEP GO DECRDY SPEED WR WLEN SAE DONE VDD VSS ksae=0.8
* ksae: SAE driver; SAE takes ~100 fF per rise (8 SA tails, resets, extracted strap)
* ---- sleep (DR2): GO held low, every stage idle ----
XISL SLEEP slb VDD VSS tr_timer_inv wn=0.42 wp=0.84 lp=0.3
* ---- bias: 20 uA into a 4-unit NMOS diode, 0.76..0.85 V over the corners ----
XND1  IBIAS NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reference diode, 4 units
XND2  IBIAS NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XND3  IBIAS NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XND4  IBIAS NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNDS  IBIAS slb NB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ diode closure, NMOS side (carries no DC)
XPDS  IBIAS SLEEP NB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ diode closure, PMOS side (hot corners)
XNBZ  NB SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SLEEP: NB line to VSS, diode off, pin opens
XNL   nl NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1:4 leg, one unit: 5 uA into the PMOS diode (DR8)
XNLS  PB slb nl VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ SLEEP: opens the PMOS diode branch
XPD   PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ PMOS diode, one unit of 0.84/0.3: PB 0.37 V at sf_cold
XPBZ  PB slb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SLEEP: PB line to VDD (L = 0.3, off when awake)
* ---- enables: WR and SPEED settle long before the taps; GO clears them ----
XSPI SPEED spb VDD VSS tr_timer_inv
XWRI WR wrb VDD VSS tr_timer_inv
XENF SPEED wrb GO enfb VDD VSS tr_timer_nand3 lp=0.15 $ enables carry GO, so SAE falls within two gates of GO
XENFI enfb enf VDD VSS tr_timer_inv wn=0.84 wp=1.68
XENS spb wrb GO ensb VDD VSS tr_timer_nand3 lp=0.15
XENSI ensb ens VDD VSS tr_timer_inv wn=0.84 wp=1.68
* ---- tap1: one N half from GO ----
XT1  GO t1 NB VDD VSS tr_timer_nhalf mu=6 wni=0.42 wpi=1.12 $ drives the WLS and WLEN gates
* ---- WLS (chain start) and WLEN: the same gate depth from tap1 and DECRDY ----
XWS  t1 DECRDY wlsb VDD VSS tr_timer_nand2
XWSI wlsb wls VDD VSS tr_timer_inv wn=0.84 wp=1.68 lp=0.2 $ a sharp edge: it starts the FAST wordline pulse
XWL  t1 DECRDY kb wlenb VDD VSS tr_timer_nand3 wn=1.5 wp=2 lp=0.15 $ idle high: L = 0.15
XWLI wlenb WLEN VDD VSS tr_timer_inv wn=2 wp=4.5 lp=0.2 $ WLEN: four gating NAND2 in the decoder and wire, 51..64 fF
* ---- chain ----
XPA wls tf NB PB VDD VSS tr_timer_pair mn=12 mp=12 $ T_F: SAE FAST, as the FAST wordline falls
XBG  tf enfb tfgb VDD VSS tr_timer_nand2 lp=0.15 $ no SAFE or write pairs in a FAST read
XBGI tfgb tfg VDD VSS tr_timer_inv lp=0.2
XPB tfg ts NB PB VDD VSS tr_timer_pair mn=1 mp=1 $ T_S: SAFE ~1.55 ns after WLEN at tt
XPC ts  tw NB PB VDD VSS tr_timer_pair mn=3 mp=3 $ T_W: end of a write pulse, ~2.0 ns at tt
* ---- SAE (read only) and the end of the WLEN pulse ----
XSA  enf tf ens ts saeb VDD VSS tr_timer_aoi22 wn={2*ksae} wp={2*ksae}
XSAI saeb SAE VDD VSS tr_timer_inv wn={2.5*ksae} wp={6.4*ksae} lp=0.2 $ 8 sense amplifiers and wire
* two inverters fewer left WLEN a 1.2 V runt that raised no wordline
XKD1 wls kd1 VDD VSS tr_timer_inv wn=0.42 wp=0.84 lp=0.15 $ FAST wordline pulse: two gate delays
XKD2 kd1 wlsd VDD VSS tr_timer_inv wn=0.42 wp=0.84 lp=0.2
XKL  enf wlsd ens ts WR tw kb VDD VSS tr_timer_aoi222 wn=2 wp=2 $ kill: FAST pulse, SAFE T_S, write T_W
* ---- DONE: END = SAE + WR.T_W, then pair D, cleared by GO ----
XEN1 WR tw SAE endb VDD VSS tr_timer_aoi21
XEN2 endb end VDD VSS tr_timer_inv lp=0.2
XPD2 end dr NB PB VDD VSS tr_timer_pair mn=2 mp=2 $ DONE ~0.8 ns after SAE at tt
XDN  dr GO doneb VDD VSS tr_timer_nand2
XDNI doneb DONE VDD VSS tr_timer_inv wn=0.84 wp=1.12 lp=0.2
.ends tr_timer
