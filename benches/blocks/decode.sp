* decode: tr_rowdec through all 16 row addresses, counting wrong wordlines
* one access every 10 ns; WLEN = TAP AND DECRDY behind 500 ohm; each WL on 4 RC segments, 68 fF
* decode_errors: addressed row's far end below 90 % of VDD, or any other WL above 50 %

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
* flop outputs are inverted: the bit's input is its complement; address k from 10k + 10 ns
Va0 ab0 0 pulse({vdd} 0 19.9n 0.1n 0.1n 9.9n 20n)
Va1 ab1 0 pulse({vdd} 0 29.9n 0.1n 0.1n 19.9n 40n)
Va2 ab2 0 pulse({vdd} 0 49.9n 0.1n 0.1n 39.9n 80n)
Va3 ab3 0 pulse({vdd} 0 89.9n 0.1n 0.1n 79.9n 160n)
Vgo  gob 0 pulse({vdd} 0 9.9n 0.1n 0.1n 2.4n 10n)
Vtap tap 0 pulse(0 {vdd} 9.95n 0.1n 0.1n 1.4n 10n)
XF0 ab0 ra0 vdrv 0 flopout
XF1 ab1 ra1 vdrv 0 flopout
XF2 ab2 ra2 vdrv 0 flopout
XF3 ab3 ra3 vdrv 0 flopout
XF4 ra0 rab0 vdrv 0 flopout
XF5 ra1 rab1 vdrv 0 flopout
XF6 ra2 rab2 vdrv 0 flopout
XF7 ra3 rab3 vdrv 0 flopout
XF8 gob go vdrv 0 flopout
Bwlen wleni 0 v = {vdd} / (1 + exp(-(v(tap) - {vdd} / 2) / 0.02)) / (1 + exp(-(v(decrdy) - {vdd} / 2) / 0.02))
Rwlen wleni wlen 500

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

.control
set num_threads=1
save v(vdec) v(wf0) v(wf1) v(wf2) v(wf3) v(wf4) v(wf5) v(wf6) v(wf7) v(wf8) v(wf9) v(wf10)
+ v(wf11) v(wf12) v(wf13) v(wf14) v(wf15)
tran 10p 170n
let vd = v(vdec)[0]
let errs = 0
let k = 0
while k < 16
  let ta = 10n * k + 10n
  let tb = ta + 4n
  let j = 0
  while j < 16
    meas tran w max v(wf$&j) from=$&ta to=$&tb
    if j = k
      let errs = errs + (w lt 0.9 * vd)
    else
      let errs = errs + (w gt 0.5 * vd)
    end
    let j = j + 1
  end
  let k = k + 1
end
echo decode_errors = $&errs
.endc
.end
