* tr_timer: bias mirror and current-starved delay chain of tittle-ram.
*
* IBIAS takes 20 uA from the bench mirror into an NMOS diode (NB). An NMOS leg
* of a quarter of it (5 uA, DR8) feeds a PMOS diode (PB). NB starves the
* pull-downs, PB the pull-ups of the chain. A chain half is a starved inverter
* and a static inverter; only the edge that times is starved, the reset edge
* is fast. Halves alternate: an N half (starved fall, discharges its node to
* the next inverter's trip point Vm) and, after a polarity inverter, a P half
* (starved rise, charges its node from 0 to Vm). With equal C/I in the two
* halves a pair takes C*VDD/I, whatever Vm the skewed corners give.
*
* Bias units: every NMOS mirror device is a 0.5/0.5 unit (diode 4 units, leg 1,
* starvers mu units, 5 uA each); every PMOS mirror device a 0.84/0.3 unit (diode
* 1 unit at 5 uA, starvers mu units). Equal units keep the ratios at every
* corner (a 0.5 um leg against a 2 um diode moved 4.2..5.7 uA over the corners).
*
* Timing (tt, block bench ctrl_timer): tap1 = GO + one N half (6 units, ~0.2 ns);
* WLS = WLEN = tap1.DECRDY; from WLS: pair A (12+12 units) -> T_F, SAE FAST
* ~0.4 ns after WLEN; pair B (1+1) -> T_S, SAE SAFE ~1.55 ns; pair C (3+3) ->
* T_W, end of a write pulse ~2.0 ns. Pairs B and C start from T_F only when the
* access is not a FAST read, so a FAST read runs pair A and pair D alone.
* WLEN = tap1.DECRDY./kill. kill in a FAST read is WLS behind two inverters:
* a wordline pulse of a few gate delays (~0.28 ns at the WL at tt), which
* tracks the decoder and the cell over the corners as the reference-timed
* chain does not; in a SAFE read kill = T_S (the wordline stays on until SAE,
* trading access time for margin), in a write T_W. SAE = the selected tap,
* enabled by SPEED./WR.GO (no SAE in a write). DONE = (SAE + WR.T_W) + pair D
* (2+2) (~0.8 ns after SAE), cleared by GO. GO falling clears SAE and DONE
* within 0.7 ns (the enables and DONE carry GO) and WLEN at once (tap1).
* A shorter FAST pulse is not to be had: two inverters less left WLEN a runt
* of 1.2 V that never raised a wordline (the decoder's six stages filter it),
* and the cell's ~100 uA discharges a bitline at ~5 V/ns, so even this pulse
* swings the unselected columns fully.

* SLEEP = 1 (DR2): NB's diode is opened (gate cut from drain and pulled to
* VSS), so no current flows into IBIAS; the 5 uA leg is then off and cut by a
* series switch; PB goes to VDD through a PMOS of L = 0.3 um. GO is held low by
* tr_ctrl in SLEEP, so every stage rests at its idle level, held by its fast
* (unstarved) device. PMOS that block VDD from a node low in SLEEP have
* L = 0.2 (1.15 nA/um off at ff_hot; 206 at L = 0.15, 0.007 at 0.3); PMOS whose
* drain is high in SLEEP (no Vds) may be 0.15. The mirror, starving and SLEEP-switch PMOS keep 0.3.
* Mirror lines (gate area estimate): NB 29 units, ~65 fF; PB 19 units, ~50 fF
* (< 100 fF, DR3).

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

* N half: IN rising is timed. Node a falls through the switch and the starving
* NMOS below it (gate NB; mu units of 0.5/0.5 as the diode, 5 uA each). The
* switch grows with mu (0.07 um a unit, 0.42 at least), so that it drops no
* more than ~0.1 V at mu x 5 uA and the starvers stay saturated. The
* starver's source sits on VSS, so switching kicks NB only through its small
* gate-drain overlap (a starver at the output would kick NB through Cgs each
* time its source drops). The reset PMOS (on when idle, so L = 0.15) restores
* a at once. The static inverter is the whole load of a. Idle: IN = 0, a = 1.
.subckt tr_timer_nhalf IN OUT NB VDD VSS mu=2 wni=0.42 wpi=0.42
XPR  a  IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNS  a  IN x   VSS sky130_fd_pr__nfet_01v8 w={max(0.42,0.07*mu)} l=0.15 ad={0.29*max(0.42,0.07*mu)} as={0.29*max(0.42,0.07*mu)} pd={2*(max(0.42,0.07*mu)+0.29)} ps={2*(max(0.42,0.07*mu)+0.29)}
XNST x  NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m={mu} ad=0.0725 as=0.0725 pd=0.79 ps=0.79 $ fingers share diffusions
XI a OUT VDD VSS tr_timer_inv wn={wni} wp={wpi} lp=0.2
.ends tr_timer_nhalf

* P half: IN falling is timed. Node a rises through the switch and the starving
* PMOS above it (gate PB; mu units of 0.84/0.3 as the PMOS diode, 5 uA each),
* source on VDD; the reset NMOS restores a at once. Idle: IN = 1, a = 0.
* The switch is 0.42/0.15 a unit: one 0.84/0.3 switch under 12 units dropped
* most of VDD - Vm, pushed the starvers into triode and let the tap follow the
* PMOS corner (sf_cold) instead of the mirror.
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

.subckt tr_timer IBIAS SLEEP GO DECRDY SPEED WR WLEN SAE DONE VDD VSS
* ---- sleep ----
XISL SLEEP slb VDD VSS tr_timer_inv wn=0.42 wp=0.84 lp=0.3
* ---- bias: the 4-unit NMOS diode sits at 0.76..0.85 V for 20 uA over the corners
XND1  IBIAS NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reference diode: 4 units of 0.5/0.5 (5 uA each),
XND2  IBIAS NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ Vgs 0.76..0.85 V over the corners; every NMOS
XND3  IBIAS NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror device is this unit, so the ratios hold
XND4  IBIAS NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ at every corner (narrow-width effects cancel)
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
XPC ts  tw NB PB VDD VSS tr_timer_pair mn=3 mp=3 $ T_W
* ---- SAE (read only) and the end of the WLEN pulse ----
XSA  enf tf ens ts saeb VDD VSS tr_timer_aoi22 wn=2 wp=2
XSAI saeb SAE VDD VSS tr_timer_inv wn=2.5 wp=6.4 lp=0.2 $ 8 sense amplifiers and wire, ~73 fF (charge per rise in the macro)
XKD1 wls kd1 VDD VSS tr_timer_inv wn=0.42 wp=0.84 lp=0.15 $ FAST wordline pulse: two gate delays
XKD2 kd1 wlsd VDD VSS tr_timer_inv wn=0.42 wp=0.84 lp=0.2
XKL  enf wlsd ens ts WR tw kb VDD VSS tr_timer_aoi222 wn=2 wp=2 $ kill: FAST pulse, SAFE T_S, write T_W
* ---- DONE: END = SAE + WR.T_W, then pair D, cleared by GO ----
XEN1 WR tw SAE endb VDD VSS tr_timer_aoi21
XEN2 endb end VDD VSS tr_timer_inv lp=0.2
XPD2 end dr NB PB VDD VSS tr_timer_pair mn=2 mp=2
XDN  dr GO doneb VDD VSS tr_timer_nand2
XDNI doneb DONE VDD VSS tr_timer_inv wn=0.84 wp=1.12 lp=0.2
.ends tr_timer
