Second review of the plan
=========================

Three cases came from a second reading of the plan and the specification. Each held for the plan as written. Below, in short:
the case, what was changed, and the run or row that shows it. The project's review table for
the first review (DR1 to DR11) is doc/review.md.

Case 1: SLEEP raised just after an access edge
----------------------------------------------

*Case.* The plan said how to leave SLEEP but not how to enter it. A processor raises SLEEP about
0.5 ns after its last write edge; if SLEEP acted at once it would cut the bias and hold the chain
idle, so the accepted write would be lost and DONE would never come.

*Change.* tr_ctrl latches SLEEP into the internal sleep SLPI only while no access is in flight
(SLPI = SLEEP and (EN or SLPI), with EN true only when GO is low and the GO flop's master holds no
captured access). SLPI, not the pin, gates the clock and goes to the timer's SLEEP input; it
falls at once when SLEEP falls. This adds the port SLPI to tr_ctrl.

*Shown by.* The wake bench raises SLEEP 0.5 ns after a write edge, sleeps 100 ns and reads every
word back (own row ``wake``, zero bit errors at ss_hot, ff_hot and sf_cold). The block bench
ctrl_timer shows the write's wordline pulse unchanged and SLPI rising only after DONE.

Case 2: DECRDY had no event of its own
--------------------------------------

*Case.* With only RA, RAB and WLEN as inputs, DECRDY could only be a static "address settled"
level, already high when the next address arrives, so it could not hold WLEN back; at the slow
corner and 1.45 V the old row's wordline could pulse.

*Change.* GO is an input of tr_rowdec (a port added to the plan's table). GO leaves the control
flops no earlier than RA and RAB (it trails the last RA edge by 68 to 153 ps over the corners),
passes through a replica of the slowest predecode path with its loads, and becomes DECRDY; DECRDY
falls with GO before the next access. The timer makes WLEN = tap1 and DECRDY.

*Shown by.* read_timing prints wl_race_ns, the time from the last predecoded line's crossing to
WLEN rising on a change of every row bit (row 15 to 0 and back): own rows ``wl_race`` (>= 0.1 ns
at every corner) and ``wl_race_1v45`` (ss_hot at 1.45 V). It also prints old_wl_max_mv, the old
row's wordline during the change.

Case 3: the 0.5 ns input hold was never tested
----------------------------------------------

*Case.* No bench changed the inputs at the setup and hold limits, so a macro that needed more
than 0.5 ns of hold would pass every row and still capture the next address when driven by the
self-test engine or the processor.

*Change.* In array_rw every sampled input (CE, WE, A, D) is valid only from 0.5 ns before to
0.5 ns after its CLK edge, at every corner, and carries the complement of the neighbouring cycle's
value outside that window; so every one of the 20 locked array runs is also a setup and hold test.
The block bench ctrl_timer does the same on the control flops alone (own row ``ctrl_capture``).

*Not built yet.* The self-test engine and its flow are not built yet. Its flow must constrain
the engine's outputs to the macro's pins with the same 0.5 ns setup and hold (output delays on
A, D, WE and CE against CLK), so that ``bist_hold_slack`` covers the path into the macro; the
pending list carries this rule under ``bist_flow``.

Review of the blocks
--------------------

Two findings on the leaf blocks and their benches, in the review table's form (case, severity,
fix, the run that covers it, state).

.. list-table::
   :header-rows: 1

   * - case
     - severity
     - fix
     - covered by
     - state
   * - R3: a chain pair's P half was one 0.84/0.3 switch under 12 starving units; at sf_cold the
       starvers sat in triode and the FAST tap followed the PMOS corner, not the mirror
     - medium: the taps must follow the reference
     - every half's switch grows with its starvers (P: 0.42/0.15 a unit; N: 0.07 um a unit,
       0.42 um least), so it drops ~0.1 V at mu x 5 uA
     - ctrl_timer, SAE FAST after WLEN: tt 0.376 / sf_cold 0.596 ns before (+59 %), 0.342 /
       0.436 ns after (+27 %, the static gates around the pair), on the new loads
     - fixed
   * - R4: the block benches loaded nets lighter than the macro (WL 40 fF, WLEN 35, SEL 30)
     - high: block rows met on loads the macro does not have
     - every load is the charge per rise over VDD that the macro draws at tt (an ammeter at the
       driver, read_energy's reads): WL 68 fF, WLEN 64, SEL/SELB 72, PRE_B 134, SAE 70, RA/RAB
       18; the WL driver grew 11 -> 16 um and PRE_B's last stage 20 -> 23 um to keep the rows
     - rows ``wl_rise`` (every corner), ``preb_rise`` (ss_hot), ``write_pulse``,
       ``done_after_sae``, ``ctrl_capture``
     - met on the schematic
