# Design failures

Each failure met while designing, with its cause and its fix, block by block.

## tr_cell and its benches (snm, write_margin)
- **A deck that never used {vdd} was refused by signoff.** Cause: the cell runs from VDDA and the
  first decks fed everything from {vdda}. Fix: WL and the bitlines come from {vdd} (the
  periphery's levels), the cell from {vdda}.
- **The SNM sweep came back truncated.** Cause: control-section vectors vanish once a second `dc`
  makes a new current plot. Fix: the deck keeps the numbers it needs in `set` variables.
- **The write-margin run took 11 s.** Cause: a 5 ps ceiling on the time step. Fix: a 100 ps
  ceiling with error control gives the same levels to 0.1 mV in about 1 s.
- **A comment claimed that a flip near the boundary ends within 3 ns.** Cause: a guess. Fix: it
  was measured (4.8 ns at 1 mV below the boundary, fs_hot, nominal) and the comment gives that.

## tr_sa, tr_dout, tr_rowdec and their benches
- **The SA's offset depended on the data it held (+-35 mV at tt).** Cause: SN/SP drove the top
  NMOS of the SR latch's NAND stacks, so their load followed the held data; the first offset bench
  hid it because its operating point left the latch metastable. Fix: SN/SP on the bottom NMOS;
  the bench sets the latch to each state first and prints sa_memory_mv (now <= 1.8 mV).
- **SA offset sigma 19 mV with latch NMOS of 1/0.3.** Cause: at a common mode near VDD the input
  pair is in triode, so the latch NMOS count almost 1:1 at the input. Fix: latch NMOS sized by area
  like the pair (3/0.3): sigma 8.4 mV.
- **Wrong offsets at ss_hot from the sa_offset search.** Cause: the bisection bounds lived in each
  transient's plot and vanished at `destroy all`. Fix: bounds in the const plot, the decision in a
  `set` variable.
- **WL rise 0.20 ns at ss_hot.** Cause: an 8/0.3 driver PMOS. Fix: a stronger driver (now 11/0.2,
  0.118 ns).
- **GO to DECRDY 0.65 ns at ss_hot.** Cause: a margin stage of three inverters. Fix: a NAND2 and
  one inverter, still >= 0.13 ns of margin at ff_hot.
- **A slow charging transient was read as standby leakage in the SA bench.** Cause: the current
  was taken at 46 ns while the tail node still charged. Fix: measured from 180 to 200 ns.
- **sa_offset's 1.6 ns transient a bisection step could not be cut for CI's time.** SAE is up
  at 0.3 ns, so the step looked long. A copy of the deck printed, over the 20 steps of each run,
  the last time SP - SN had the other sign than at the end and the last time it was under VDD/2:
  at ss_hot the sign settled as late as 1.135 ns and the split stayed under VDD/2 to 1.6 ns in
  one sample of ten (tt: 0.785 and 1.335 ns; build/tdec/run, 10 samples each). Cause: the late
  steps are the near-metastable ones, 0.1 to 0.2 mV from the offset, which the search needs.
  Fix: none; the step stays at 1.6 ns, 0.47 ns past the latest sign seen.

## tr_ctrl, tr_timer and their bench (ctrl_timer)
- **A flop output sat mid-rail and drew 900 uA.** Cause: an internal node `q` and the port `Q`
  are one node, since SPICE names ignore case. Fix: the node is `qi`.
- **The P halves of the chain ran 40 % slow.** Cause: the starving PMOS sat at the output, and its
  source kicked PB through Cgs at every switch. Fix: starvers on the rail, switch at the output.
- **A 1:4 mirror leg gave 4.2 to 5.7 uA over the corners.** Cause: a 0.5 um leg against a 2 um
  diode (narrow-width effect). Fix: one unit device for every mirror device, ratios by count.
- **SAE fell 1.03 ns after GO.** Cause: SAE waited for the whole chain to reset. Fix: the SAE
  enables and DONE carry GO; now <= 0.68 ns.
- **GO led the last RA edge by up to 0.24 ns at ss_hot** (the decoder's replica would then start
  early). Cause: the address flops' slave nodes carry their output inverters. Fix: GO leaves its
  flop through four stages, the first weak: it trails RA by 68 to 153 ps.
- **PRE_B rose in 0.255 ns at ss_hot.** Cause: a 16 um PMOS at L = 0.3. Fix: a larger last stage
  with a strong pre-driver (now 20 um at L = 0.2: 0.129 ns).
- **The preb_rise row could not be judged.** Cause: the block bench's `preb_rise_ns` was a
  trig/targ measure, printed in seconds. Fix: the measure is `preb_rise_s` and `preb_rise_ns`
  converts it (0.129 ns at ss_hot).
- **A spurious access at 5 ns in the block bench.** Cause: the operating point failed at fs_hot
  and the GO latch resolved at random. Fix: `.ic` on the GO flop and a first CE = 0 edge.
- **SLEEP falling in a CLK-high phase wrote a word (R6).** Cause: the sleep latch cleared SLPI as
  soon as SLEEP fell, so CK = CLK./SLPI rose mid-phase, the flops took the pins and a write ran on
  a bias still waking. The wake bench's R6 case (SLEEP falls 2 ns into the high phase, CE = WE =
  1, 0xFF on D for word 7, which holds 0x00) read word 7 as 0xFF with the old cell (8 bits, tt,
  schematic). Fix: a CLK.SLPI branch holds SLPI until CLK is low; 0 bits.
- **A shorter SLEEP stretch in ctrl_timer, for CI's time, moved its standby currents.** Two tries
  (build/ctl/after-v1: 300 to 200 ns; after-v2: 300 to 240 ns, the settling before each window
  as before, windows of 20 ns for 50) left every row's figure and the wake and energy figures
  equal and cut the analysis by 18 to 47 %, but i_sleep_ua went from 0.094 to 0.159 and 0.222 uA
  at tt (build/ctl/before). Cause: SPEED rises at the start of the CLK-stopped window (200 ns),
  and its switching charge, about 4.3 fC, is averaged into the window: the three windows give
  9 nA of leakage plus 4.3 fC over the window's length, so i_sleep_ua is nine tenths that
  charge. i_sleep_clk_ua (0.046 to 0.083 uA) still falls through its window. Fix: SPEED now
  rises at 58 ns, after the last access before SLEEP; the CLK-running window spans four whole
  periods (102.5 to 142.5 ns) and the stopped one ends 2 ns before SLEEP falls (200 to 248 ns).
  At tt i_sleep_ua is 0.009 uA (the leakage) and i_sleep_clk_ua 0.026; at ff_hot 0.115 and
  0.155 (build/ct2, 300 ns as before; every row's figure unchanged). The shorter stretch was not
  tried again. No row reads these figures (standby's rows judge the macro's currents).

## The macro and its benches
- **read_timing's first run showed no SAE in the first reads.** Cause: it ran while tr_ctrl was
  half edited. Fix: none needed in the design; rerun once the block was whole (SAE at 1.85 ns, tt).
- **A 64-cycle array run would take about 17 minutes.** Cause: the operating point of the whole
  macro needs dynamic gmin stepping (about 100 s), and the default sparse solver. Fix: the decks
  start from their `.ic` state with `uic` (every cell and every SA latch has one, and a dummy CLK
  edge settles the flops first) and use KLU, which gives the same waveforms; a 4-cycle run went
  from 184 s to 81 s. Looser vntol and abstol made it slower (more rejected steps) and were dropped.
- **standby_clk_running read 48 uA.** Cause: the bench's window for CLK running in SLEEP ran past
  SLEEP falling, so it held an awake clock edge; the internal clock was gated all along. Fix: each
  window ends 1 ns before its stretch does.
- **read_energy gave no total.** Cause: the bench named the array rail's source `VVDDA`; it is
  `VDDA`, and the node v(vdda) was not saved. Fix in the generator.
- **Read energy 8.2 pJ against 5 pJ (unmet, attempt 1 of 3).** Cause: the periphery was sized for
  the slow corner with L = 0.3 PMOS everywhere (control 2.32 pJ, timer 1.88, decoder 1.25), and the
  bitlines swing fully, since the cell gives 0.9 to 1.1 V at SAE where FAST needs 100 mV. Change:
  periphery PMOS at L = 0.2 with 2/3 of the width (standby went from 0.06 to 0.245 uA, limit 15), decoder
  NAND3 and WL driver halved, FAST pair of the chain three times the current. Result: 7.10 pJ
  (control 1.86, timer 1.57, decoder 0.91, columns 2.48, Q 0.29), still unmet; access at ss_hot
  went from 3.26 to 2.66 ns as a side effect. Next: end the wordline before SAE, smaller SA.
- **Read energy 7.10 pJ, attempt 2 of 3: 6.51 pJ, unmet.** Cause found by splitting the shares
  further (a scratch copy of read_energy with a supply a group, tt, FAST): the columns' 2.48 pJ are
  1.06 in the SA core, 0.20 in its SR latch, 0.37 in its data-line precharge and 0.86 in the
  bitline precharge, because every bitline swings fully: WL fell 0.28 ns after WLEN and 0.4 ns
  after SAE, and the cell (~100 uA) pulls ~18 fF of bitline at ~5 V/ns. Change: WLEN gated into
  the four PA lines (PAG = PA.WLEN) and rows on NAND2(PAG, PB), so that WLEN drives 4 gates, not
  16, and the WL falls through the same stages it rose by; a FAST read ends WLEN at WLS behind two
  inverters (a wordline pulse of a few gate delays, apart from SAE), a SAFE read still at SAE;
  DONE from SAE + WR.T_W; pairs B and C idle in a FAST read; switches sized with their starvers
  (review R3). Result (scratch split, tt, FAST, same stimulus): 6.51 pJ: control 1.78, timer 1.32,
  decoder 0.92, columns 2.22 (bitline precharge 0.72, SA 1.06, DL precharge 0.24, latch 0.19),
  Q 0.29; dv at SAE 315 mV tt, 354 ss_hot, 417 ff_hot, 461 sf_cold, 284 fs_hot. What moved: WLEN
  0.38 -> 0.20, pairs B and C 0.15 -> 0.03, the address flops 0.82 -> 0.75 (lighter predecoder
  inputs), bitlines and DL 1.22 -> 0.96. What did not: the unselected columns still swing fully.
- **The gated decoder first made the wordline late (dv 81 mV at tt, 38 mV at 1.45 V).** Cause:
  the gating NAND2 and PAG driver were sized for the old 1.5 um stubs: WLEN to WL took 0.38 ns
  against 0.14, and SAE fired before the WL had risen. Fix: gating NAND2 3 um stack, PAG driver
  6/3 um, row NAND2 3 um (WLEN to WL 0.25 ns).
- **A FAST pulse from WLS without delay never raised a wordline (dv 0 at ss_hot).** Cause: WLEN
  peaked at 1.2 V, PAG at 0.96 V: the decoder's six stages filter a pulse of ~0.1 ns. Fix: two
  inverters between WLS and the kill gate (WL pulse ~0.28 ns at tt). Between a runt and a pulse
  that swings the unselected bitlines fully there is no usable width: 100 to 150 mV would need a
  ~25 ps wordline.
- **Read energy, attempt 3 of 3: 6.52 pJ, unmet.** Change: the DECRDY replica at half scale
  (half NAND2, half line driver, two row loads, half the wire: 0.22 -> 0.14 pJ), a lighter SAE
  driver (0.33 -> 0.30); then the loads of review R4, measured in the macro (charge per rise over
  VDD), made two drivers grow: WL driver 11 -> 16 um (68 fF, not 40; 14 um gave 0.159 ns at
  sf_cold) and PRE_B's last stage 20 -> 23 um (134 fF, not 110; 20 um gave 0.152 ns at ss_hot).
  Result: read_energy, tt, FAST: 6.52 pJ, read_errors 0: control 1.80, timer 1.28, decoder 0.85,
  columns 2.30, Q 0.29. Split (scratch): SA core 1.05 and latch 0.20 (tr_sa), bitline precharge
  0.77, DL precharge 0.28, PRE_B 0.61, flops 0.75, clock 0.29, SAE 0.30, WL rows 0.29, WLEN 0.21,
  gating 0.21, predecode 0.21, replica 0.14, IBIAS pin and mirror 0.25. What is left: tr_sa
  (1.25 pJ, frozen) and the full bitline swing set by tr_cell's read current (1.05 pJ, frozen)
  are 2.3 pJ; the fixed loads (PRE_B 134 fF, SEL 72 fF, SAE 70 fF, WL, Q) another 1.5 pJ; 5 pJ
  needs both frozen cells to change (see the pending list).
- **Read energy, lean column attempt 1 (slice redrawn): 5.99 pJ extracted, unmet
  (target 4.5).** Change: precharge PMOS 0.84 -> 0.42 um, no DL precharge in tr_sa, no PRE_B
  strap, mux legs 1.0 -> 0.6 um, access 0.42/0.3, the StrongARM compact with no tail dummies;
  control, timer and decoder as before. Result (read_energy, tt, FAST, slice extracted,
  build/runs/esplit3 at f898bfb, whose cells are c351ec6's; both commits of an earlier history
  that was not kept, doc/long_runs.md): 5.987 pJ, read_errors 0: control
  1.77, timer 1.38, decoder 0.87, columns 1.66, Q 0.29; the columns' split from the run itself:
  bitline precharge 0.70, SA core 0.73, SR latch 0.24, the rest 0.00; PRE_B chain 0.55 (in the
  control's share). On the schematic 5.41 pJ. Cause of the miss: the periphery was still sized
  for the old loads (PRE_B 134 fF now ~40, SEL 72 fF now ~55), and the bitlines still swing
  fully: a wordline of 0.23 to 0.27 ns takes the low bitline to 0.07 V on the schematic, and a
  longer access device (L 0.45, tried) cut the precharge share only 0.60 -> 0.52 pJ.
- **Read energy, lean column attempt 2 (control, timer and decoder trimmed to their loads, merged):
  5.47 pJ extracted, unmet.** Change: the control and timer trims and the decoder trims above,
  together (in 5a6edaa). Result (read_energy, tt, FAST, slice extracted, build/re_base): 5.473
  pJ, read_errors 0: control 1.39, timer 1.36, decoder 0.76, columns 1.67, Q 0.29; columns' split
  from the run: bitline precharge 0.72, SA core 0.71, SR latch 0.24, the rest 0.00; PRE_B chain
  0.42. Cause of the miss: the periphery now drives its loads with little to spare (SAE 103 fF,
  PRE_B 72, WLEN ~70, SEL 69, RA 13 x 8, Q) and the bias flows all cycle; 0.5 pJ more must come
  from the column's bitline swing and SA nodes, which are drawn. Not tried in that attempt: the
  bias held between accesses (about 0.17 pJ), bitlines precharged lower or a read wordline
  below VDD, a lighter SA tail (these three with the slice redrawn).
- **Read energy, lean column attempt 3 (scratch, not landed): no route under 5 pJ on the present
  architecture.** Copies of read_energy's deck (tt, build/re_base) and read_timing's (FAST,
  build/rt_base and build/rt_all) at 5a6edaa, each with one change in its cells, 2026-12-26
  (ngspice run directly, outside the repository):
  the kill inverters twice as wide, 5.446 pJ (bitline precharge 0.725 -> 0.695); with the WL
  driver's NMOS 4 -> 8 um too, 5.456 (0.658, decoder +0.023): the pulse cannot end much earlier
  without the runt above. The WL drivers' PMOS on an ideal rail below VDD, its charge counted as
  drawn from VDD: 1.3 V 4.80 pJ (bitline precharge 0.075, SA core 0.83), 1.4 V 4.99; but at
  ss_hot 1.25 V leaves 109 mV at SAE and 1.12 V 7 to 8 mV, so a level one threshold below VDD
  (about 1.1 V there) loses the slow corner. The bitline precharge on an ideal rail: 1.0 V 4.97
  pJ (SA core 0.71 -> 0.52 at the lower common mode), 1.2 V 5.09, 1.4 V 5.19; from an NMOS
  follower (10 um, gate and drain on VDD) 5.01 at tt, but its rail runs 0.84 to 1.13 V at ss_hot
  and 0.95 to 1.12 V at sf_cold, where the StrongARM reads 16 and 24 bits wrong (24 at 1.45 V)
  and FAST access is 3.6 ns. Cause of the miss: the FAST wordline is a few gate delays wide (the
  decoder filters a shorter pulse), so the bitlines' swing is the cell's current over that
  pulse, which the slow corner needs whole; each way left to cut it needs a level held over the
  corners (a regulated precharge or wordline rail) and an SA sized for the lower common mode,
  with the slice redrawn. The row stays pending at 5.47 pJ.
- **PRE_B rose in 0.165 ns at the slow corner and -40 C (budget 0.15 ns).** Cause: found by the
  crossings run (ctrl_timer, ss at -40 C, 1.62 V): a cold slow PMOS at 1.62 V has less drive than
  at 125 C, and the last stage had been sized at ss_hot only. Fix: 23 -> 27 um; 0.143 ns there,
  0.118 ns at ss_hot (ctrl_timer); the case is the own row preb_rise_cold.
- **read_energy read every word right with bit 3's even mux leg held off (the planted fault
  even_leg_off).** Cause: the off transmission gate couples part of the full bitline swing into
  the floating data lines: DL - DLB at SAE was +-24 mV of the right sign (read_energy, tt, the
  fault applied), and a nominal SA with no offset reads that. No read-error bench with nominal
  devices can see a dead leg. Fix: none in the design; the case stays as a listed miss, and the
  same fault is aimed at bl_diff_fast too (18 mV at ss_hot, FAST), which catches it.
- **wake read one word wrong at sf_cold in CI (8 bits: word 25 read 0x00 for 0xFF).** Cause: the
  loosened step control (trtol 14, device bypass) that the bit-error decks had taken to save CI
  time; the same deck with the default step control reads every word right (wake, sf_cold, run
  directly on CI's deck). Fix: wake keeps the defaults; array_rw and half_select keep the looser
  control, which read right in all their CI runs (26 and 14), but they rest on it.
- **Read energy of the lean column, control and timer: 5.99 to 5.58 pJ, unmet (goal about 1 pJ off the
  two).** Change: the D flops on a clock of their own, CKD = CLK.WE.SLPB, with WE from the WE
  flop's master (transparent while CK is low, closed through the high phase: no glitch), so a read
  clocks 7 flops, not 15; clock drivers halved; PRE_B chain at 0.65 for its present load (72 fF
  a rise, was 134); SEL flop output 2 to 1.2 um, RA flops 1.26/1.68 to 0.84/1.26; SAE driver at
  0.8. Result (read_energy at tt, FAST, slice extracted; `signoff sim`, 2026-12-26): 5.580 pJ, read_errors 0:
  control 1.42 (was 1.77), timer 1.36 with the pin (was 1.38), decoder 0.86, columns 1.66, Q 0.29.
  Split (scratch copy of that deck, a supply a group): control: RA flops 0.38 (every address bit
  toggles), PRE_B 0.43 (last stage 0.24, pre-drivers 0.19), SEL flop 0.23, clock 0.14, CE flop
  0.11, GO 0.12, sleep 0.02, D flops and their clock 0.00; timer: SAE driver 0.32 and its AOI
  0.06, WLEN 0.20, DONE 0.12, kill gate 0.11, pair A 0.10, PB leg 0.09, enables 0.08, WLS 0.04,
  tap 1 0.03, the IBIAS pin 0.16. Cause of the shortfall: most of the timer is loads the array
  sets (SAE 100 fF, WLEN ~70 fF: 0.52 pJ) and the bias that flows all cycle (0.25 pJ); its gates
  off the timed path are 0.3 pJ in all. What it cost: GO trails the last RA edge by 6 ps at
  sf_cold and 28 ps at ss, -40 C (was 68 to 153 ps; wl_race keeps 0.34 ns, ff_hot), SEL settles
  0.34 ns after GO at sf_cold (dv at SAE, FAST, 324 mV least, ss_hot), and FAST access at ss_hot
  is 2.97 ns. Next: the bias held between accesses, a lighter SA tail.
- **ctrl_timer's SAE load was 57 fF; the macro's SAE takes 100 fF a rise.** Cause: the first
  trim for the lean column scaled the old 70 fF by the SA's area instead of measuring it. An ammeter at
  each driver's output in read_energy's deck (tt, slice extracted) gives PRE_B 72, SAE 103, SEL
  69 and RA 13 fF a rise. Fix: the bench carries SAE 100 fF and SEL 69 fF; PRE_B keeps 85 fF, a
  margin for the wiring at cap-high. Ammeters on nets held low while their neighbours fall (GO,
  CK, WLEN) read more than their drivers' supplies give (GO 70 against 40 fC); the excess can only come from VSS through the driver's
  NMOS (an undershoot, not examined), so their loads are taken from the supply split.
- **Read energy, decoder share (lean column): 0.871 -> 0.763 pJ, short of the 0.2 pJ cut.**
  Change: off-path gates at minimum width (gating NAND2's PMOS on PA, row NAND2's PMOS on PB),
  A-side predecoder NAND2 halved, the four row NAND2 of a PB line on one shared 4 um footer,
  PB driver and B-side NAND2 scaled to the lighter line, row NMOS on PAG 3 -> 2.5 um, replica
  at quarter scale. Runs (read_energy, tt, FAST, slice extracted; total = control, timer,
  decoder, columns, Q): main 5.987 = 1.773, 1.383, 0.871, 1.664, 0.290 (build/e0); sizing and
  footer 5.844, decoder 0.787 (e1); lighter margin stage 5.839, decoder 0.764 (e2); quarter
  replica 5.819, decoder 0.743 (e3); kept 5.814 = 1.720, 1.378, 0.763, 1.664, 0.288 (e4).
  Cause of the shortfall: the rest is load (a scratch rowdec bench, a supply a group, tt): WL
  and its driver ~0.27, WL driver gate ~0.11 (set by wl_rise, 0.143 ns at sf_cold), PAG and PB
  lines with 15 fF of wire each ~0.24, replica ~0.09, PGB ~0.075. The footer gives back +0.024
  of its -0.037: a PAG-high row on a PB-low line shares WLB with the floating footer node.
- **The lighter replica made the read 90 ps slower at tt (e3).** Cause: DECRDY, not the
  timer's tap, sets WLEN in the macro (main, tt: tap 50.66 ns, DECRDY 50.84, WLEN 51.04), and
  the quarter copy carried the margin NAND2 on a quarter line while the smaller margin stage
  slowed DECRDY's edge into the timer: WLEN +82 ps, SAE +90 ps. Fix: margin stage as before,
  quarter copy trimmed (line PMOS 0.5 um, wire 3 fF) to the old race margin at ff_hot (rowdec
  0.104 ns, 0.1035 before); DECRDY +9 ps at tt, +15 at ss_hot, +51 at sf_cold (narrow devices
  slow there), -7 at ff_hot. read_timing FAST, kept against main's decoder on the same decks
  (build/rt4, build/rt0): access 2.087 / 2.074 ns at tt, 2.934 / 2.935 at ss_hot, 2.871 /
  2.822 at sf_cold; dv at SAE 342 / 405, 286 / 292, 519 / 542 mV.

## The drawn slice
- **The bit cell did not fit the first 5.6 um pitch.** Cause: the two centre gate contacts of
  the cross-couple need 0.34 um between their li, and the p strips, n-well and n strips stack
  from the centre outwards, which left the inverter gates' end caps 0.115 um from the cell's
  side, where a mirrored neighbour column's would touch them. Fix: pitch 5.84 um (end cap 0.13
  plus half a poly space); the periphery blocks stay 5.6 um wide, centred.
- **Magic: poly contact spacing to P-diffusion < 0.235 um (licon.9 + psdm.5a).** Cause: the centre
  gate contacts were placed 0.19 um (licon to diffusion) from the p strips, but psdm must clear a
  poly contact by 0.11 um and enclose the p strip by 0.125 um. Fix: each contact sits 0.1 um
  past its gate line, away from the p strip's end, so the corner distance is 0.24 um.
- **KLayout poly.2 (0.20 < 0.21 um) between the two gate lines.** Cause: the pull-up's L = 0.4 um
  was carried along the whole gate line to the centre contact. Fix: 0.4 um only over the p strip
  and 0.13 um either side (Magic's poly.8 wants that much of the wide part past the diffusion).
- **nsdm/psdm width and spacing at the array's ends.** Cause: the implant over the half contacts
  of the last cell (n outside the well, p inside) met the tap row's opposite implants corner to
  corner. Fix: a 0.38 um band with no implant between them.
- **N-well spacing 0.95 < 1.27 um.** Cause: the precharge's VDD well sat too close to the tap
  row's VDDA well. Fix: 2.75 um from the array's edge to the precharge.
- **A half mcon at the array's end lacked met1 (met1.4).** Cause: the bitlines' met1 stopped at
  the last cell's edge while its shared contact hangs half outside. Fix: the tap rows carry BL,
  BLB, VDDA and both VSS lines through.
- **The slice bench read right with the SA's DLB input cut from the column.** Cause: the cut
  piece stays precharged at VDD while PRE_B's rise lifts the connected DL about 0.1 V above VDD,
  so a stored 1 still wins; a cut SA VDD rail likewise charges through the SA's DL precharge
  PMOS. Fix: none in the bench; LVS catches both (tried), and the planted fault is an LVS one.
- **tr_sa's DL and DLB each lacked an input-pair gate in LVS.** Cause: the input gates ended 0.13 um
  above the diffusion and their contact pads sat 0.01 um higher, unjoined. Fix: the gates are drawn
  up into their pads.
- **The first tr_sa layout missed the Q driver budget once extracted: t_q 0.352 ns (limit 0.35),
  decision 0.66 ns against 0.45 ns on the schematic** (sa_dout, ss_hot, no mismatch). Cause: the SR
  latch was split, its PMOS above the reset row and its NMOS 12 um below, so DOUT and DOUTB ran
  14 um on met3 (4.9 fF, 1.24 fF of it to DL); SN and SP ran 11 um on met1 0.33 um apart (1.57 fF
  between them, doubled by the regeneration). Fix: the SR latch's PMOS and NMOS side by side at the
  bottom, DOUT and DOUTB 2.7 um long (2.6 fF); the core's middle gap widened to 0.55 um, with SAE
  running up the axis between SN and SP (SN-SP 0.66 fF). Now t_q 0.306 ns, decision 0.576 ns.
- **Diffusion contacts centred in an end section sat 0.05 um from the gate** (licon.11: 0.055).
  Cause: an end section is 0.27 um wide, an inner one 0.28. Fix: an end contact is placed 0.055 um
  from its gate.
- **Abutted columns failed DRC in their tap rows (review R9).** Cause: the tap rows' VSS
  contacts and vias sat 0.115 and 0.14 um inside both column edges at one height, so two
  abutted columns put them 0.23 um apart (84 Magic and 18 KLayout marks in a trial array of two
  slices and two plain columns; the slice alone was clean). Fix: the edge contacts centred on
  the column boundary, drawn whole in each column so that the neighbours' coincide; tr_colarray
  (two bits) is signed off beside the slice.
- **Mirrored neighbours still failed after that fix.** Cause: the cells' VSS contact and the
  precharge's and mux leg's npc stopped short of the edge, so a mirrored column met them at
  less than the spacing. Fix: the cells' VSS mcon on the column edge and both npc carried to
  it; tr_colarray's last plain column is mirrored so that this case stays in the sign-off.
- **The lean column's redraw (precharge 0.42, mux legs 0.6, access 0.42/0.3, compact SA) needed
  several rounds of Magic and KLayout DRC and of LVS before it closed**: the access gate's
  longer poly against the pull-down's diffusion, a bitline contact off its met1 line, the mux
  legs' li stubs, and in the compacted SA poly, implant and an open X net. Each was moved or
  redrawn until `make colslice` gave DRC 0 and LVS matched.
- **Two slices cannot abut.** Their periphery blocks' n-wells would sit 0.24 um apart; a bit is
  a slice and a plain column, so an array never places two slices side by side.
- **A cell for DRC alone cannot be signed off.** signoff judges every drawn cell with LVS too,
  so tr_colarray has a schematic of its own (cells/levels/tr_colarray.spice).

## The March C- engine and its bench (bist_sim)
- **$isunknown read 1 on known values.** Cause: Icarus 13 gives $isunknown of a concatenation
  wrongly ({a, b} with a = 1 and b = 0 read 1 in a small case; tb_march's check of the
  engine's outputs counted 49 edges whose every bit printed 0 or 1). Fix: the bench tests a
  reduction XOR against 1'bx, and $isunknown only ever takes one vector.
- **The reset test passed outputs that were X until the first clock edge.** Cause: rst_n
  declared with the value 0 gives no falling edge at time zero, so the async reset never fired.
  Fix: rst_n starts unknown and is driven to 0 at time zero; the check 1 ns later fails an
  engine whose reset waits for a clock.
- **The corner would not reach the model.** Cause: Icarus binds no parameter (only a literal)
  into the model's `parameter string CORNER`. Fix: the corner comes in as a define,
  `-DCORNER='"ss_hot"'`.
- **A force on the model's word 13 did not compile.** Cause: Icarus forces no word of an
  unpacked array. Fix: the bench clears bit 2 again on every change of word 13.
- **An engine that launched at the rising edge passed tb_march** (the model only printed its
  hold warnings). Fix: the bench counts every pin change within 0.5 ns of a CLK rise, and
  tb/logic_sim.sh counts the model's warnings as failures too.
- **The engine could not see a macro whose reads return D (review R10).** Cause: it drove the
  expected word on D during reads and compared Q with it, so a write driver left on during reads
  (the SA sensing the driven data lines) gave Q equal to the expected word: with such a model
  copy the engine's fail flag stayed 0 in the good run. Fix: a read drives the complement of the
  expected word, and the compare takes the complement of D back; tb_march checks D on every
  read.

## The timed model and model_match
- **The model's delays read -1 for every corner** (in a first Icarus run). Cause: Icarus 13
  compares a `string` argument wrongly in a `case` on a concatenation of strings, and printed
  operand-width errors from vvp. Fix: delays.svh looks a stage up with one `if` a corner on the
  corner's name and picks the setting with `?:`.
- **model_match stopped at ss_hot on a warning.** Cause: its check for a failed ngspice run
  also matched "Dynamic gmin stepping failed", a warning after which true gmin stepping found
  the operating point. Fix: only a line that starts with "Error" (or a missing figure, or a
  non-zero exit) fails a stage.
- **The model's write of a word with WE unknown stored D.** Cause: the first draft made the word
  X only with an unknown address. Fix: an unknown WE writes X into the addressed word.
- **model_match judged a model built from its own run (review R7).** Cause: the bench wrote
  delays.svh into its run folder and compiled the model with -I on that folder, so the shipped
  model/delays.svh was never compared. Fix: the model is compiled against model/delays.svh; the
  run prints its measured stages (read by `--collect`) and the model's own, and
  stage_drift_pct gives the stage that differs most (row model_stages_current).
- **The first drift figure could not see a planted stale stage.** Cause: it parsed the tt line of
  delays.svh with a pattern, and a line added ahead of it (the planted fault) changes what the
  model returns but not what the pattern reads. Fix: the access bench prints the stages as the
  compiled model returns them.
- **The stale-stage patch would not apply to a regenerated table.** Cause: its only context
  after the inserted line was a line of figures, which `make model` rewrites; GNU patch's fuzz
  drops context at both ends alike. Fix: the generator puts a column label after each function's
  first line, and the patch's context is those two fixed lines.
- **`make model` would stop on a stale table.** Cause: signoff sim exits 1 when the model rows
  fail, which a stale table makes them do, so --collect never ran. Fix: the target goes on to
  --collect, which fails on any run that printed no stages.
- **The model wrote a word cleanly, or not at all, where the macro may or may not access (review
  R8).** Cause: CE was sampled as any input: CE falling 0.3 ns before a write's edge gave no
  access, CE rising 0.3 ns after an idle edge gave none, and SAFE reads on a 3 ns cycle returned
  data. Fix: CE moving within the setup or hold window makes that edge an uncertain access (the
  addressed word X unless WE = 0, Q X unless WE = 1); an access within 10 ns of the last is
  broken, and so is a read still in flight when another edge comes.
- **A first check of the CE cases passed for the wrong reason.** Cause: it expected Q to be X
  after CE rose in an idle edge's hold window with WE = 1, but Q was already X from the read
  before. Fix: a known word is read first, and the check is that Q holds it.
- **model_match stopped at the last time point of col_path at tt, SAFE, after the lean column's trims
  (`make model`: "Timestep too small; time = 4e-08, timestep = 6.25e-24").** Cause, as far as
  runs of that deck show: the stop follows the run's end, not the circuit (ending at 39.9, 40 or
  41 ns it stopped at its last point; at 36 ns it ran through with the same figures; Gear
  integration stopped too), with the column quiet for 6 ns before; every measure had been made,
  but a run that stops is a failed run. Fix: col_path's largest step 2.5 ps (with 2.5 or 10 ps
  the deck runs through; figures within 0.1 %).

## The March C- engine's flow (bist_flow)
- **Setup was timed at the wrong slow corner.** The first flow took the hot slow Liberty
  (ss_100C_1v60) as "slow". At 1.6 V the cells are slower cold: on one layout of the engine, the
  half-cycle path from the sequencer's element count to the falling-edge mem_d flops had 0.83 ns
  of setup slack at ss_100C_1v60 and 0.29 ns at ss_n40C_1v60. Fix: the flow repairs at
  ss_n40C_1v60, and run.sh times setup at both ends of the range (hold likewise on both fast
  Liberty files) and prints the lesser.
- **The slack rows could not see the macro's pins left out of the SDC.** Cause: OpenSTA gives an
  unconstrained port no slack, so the worst slack stays positive: with both pin constraints
  removed, setup and hold came out at the same 0.383 and 0.220 ns. Fix: sta.tcl counts the ports
  untimed in each check (row bist_ports_timed); the planted fault macro_pins_untimed gives 16.

## Long runs (make array-extracted, make mc-long)
- **The array-extracted groups at ss_hot ran two points at 1.45 V that nobody asked for.** Cause:
  `signoff sim --at` sets only the settings it names; the row bit_errors_1v45 (ss_hot, 1.45 V)
  added its own supply to each ss_hot group, so the -40 C crossing also ran patterns 0 and 1 at
  1.45 V, -40 C. Fix: every point of the target spells out vdd, vdda and temp (as `make` does);
  the two groups run before the fix were stopped after their three asked-for runs.
- **array_rw read word 29 as 0xFF for 0x5D at the ff, 125 C, 1.62 V crossing (FAST, pattern 2:
  3 bits).** Cause: the loosened step control of the bit-error decks (trtol 14, device bypass),
  as in wake at sf_cold: the same deck and extraction with the default step control reads every
  word right (0 bits; 740 s of analysis against 444 s), run directly in build/diag. Fix: none in
  the design; array_rw still rests on the loose control, listed open in doc/design_review.rst.
- **array_rw read word 24 (row 12 of the drawn slice) as 0x07 for 0xF8 at sf_cold, FAST,
  pattern 2: 8 bits.** The word read is the complement that the cells held before word 24 was
  written (cycle 33, followed at once by a read of row 3 on the same column). Cause: the
  loosened step control again: the same deck and extraction with the default control reads every
  word right (0 bits; 1,310 s of analysis against 616 s), run directly. Fix: none in the design;
  listed open with L1.
