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
