Design review
=============

Three reviews found the cases below: the review of the plan (DR1 to DR11), a second reading of
the plan (S1 to S3) and the review of first light, the landed schematic macro (R1 to R5). Each
row gives the failing case, its severity (high: wrong data or a missed binding row; medium: a
bench that can pass a broken design, or a margin on a false premise; low: cost), the fix, the
test or run that covers it, and its state with the figure of that run. "CI" is the ``.ci/run``
named in the README; "sim" is one ``signoff sim`` of one bench at one corner.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 23 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - DR1
     - an ideal 20 uA source at IBIAS cannot be switched off: in standby it pushes 20 uA or
       drives the pin to an absurd voltage; awake at sf_cold it hides a starved mirror
     - high
     - every bench makes the reference with a bench PMOS mirror on its own supply; the macro
       cuts the reference at its diode
     - standby rows ``ibias_sleep`` (<= 10 nA, ff_hot), ``ibias_headroom`` (>= 350 mV, sf_cold)
     - @DR1@
   * - DR2
     - grounding the mirror gates in SLEEP crowbars the PMOS mirror
     - high
     - NB to VSS, PB to VDD through a 0.42/0.3 PMOS, both diode branches open
     - locked ``standby_leakage``; planted fault ``mirror_grounded``
     - @DR2@
   * - DR3
     - a 10 ns wake cannot bias the mirror lines: the first access after SLEEP is lost
     - high
     - t_wake <= 30 ns, mirror lines < 100 fF each
     - wake bench (100 ns of SLEEP, access 19.5 ns after it, all words read back): row ``wake``
       at ss_hot, ff_hot, sf_cold
     - @DR3@
   * - DR4
     - the checkerboard cannot see rows that alias within a parity or data bits that short
     - high
     - array_rw pattern 2: address-unique words, writes and reads of opposite data back to back
     - row ``address_pattern`` (tt, ss_hot); planted faults ``rows_aliased``, ``q_bits_shorted``
     - @DR4@
   * - DR5
     - precharge timed from WL fall shorts DL/DLB while the StrongARM decides
     - high
     - PRE_B falls only at DONE; WEN falls before PRE_B
     - rows ``dl_hold`` (>= 50 mV, every corner), ``done_after_sae`` (>= 0.5 ns)
     - @DR5@
   * - DR6
     - the write-margin code can pass broken cells (first-point flips, dropped samples)
     - medium
     - each level from the held state; a never-flipping sample is 0 mV and kept; a truncated
       sweep is an error
     - pytest tests/test_write_margin.py
     - @DR6@
   * - DR7
     - WLEN races the decoder at the slow corner and at 1.45 V: a runt wordline on the old row
     - high
     - WLEN = chain tap AND DECRDY, a replica decoder path from GO
     - rows ``wl_race`` (>= 0.1 ns, every corner), ``wl_race_1v45``
     - @DR7@
   * - DR8
     - read-energy shares added to 2.7 pJ but came to about 4.5 pJ
     - medium
     - WL off early, access L >= 0.2 um, a 1:4 PMOS mirror; shares printed by block
     - locked ``read_energy`` with its shares; attempts in doc/failures.md
     - @DR8@
   * - DR9
     - SNM and write-margin budgets were not in the goal's form (worst mean less 4 x worst sigma)
     - high
     - budgets in the goal's form; the cell sized by area
     - snm and write_margin, 100 samples at each of five corners; the locked goals
     - @DR9@
   * - DR10
     - a full-array run takes longer than planned; CI over its time
     - low
     - pattern runs of 64 cycles; ``.ic`` with ``uic``; KLU
     - CI's own time and the cost table below
     - @DR10@
   * - DR11
     - a clock running in SLEEP burns the flops' energy
     - medium
     - the internal clock is NAND(CLK, not SLPI)
     - row ``standby_clk_running`` (<= 15 uA, ff_hot)
     - @DR11@
   * - S1
     - SLEEP raised 0.5 ns after a write edge cuts the bias mid-access: the write is lost and
       DONE never comes
     - high
     - tr_ctrl latches SLEEP into SLPI only with no access in flight; SLPI gates the clock and
       the timer
     - wake bench raises SLEEP 0.5 ns after a write edge and reads the word back (row ``wake``)
     - @S1@
   * - S2
     - DECRDY had no per-access event, so it could not hold WLEN back
     - high
     - GO into tr_rowdec through a replica path; DECRDY falls with GO
     - rows ``wl_race``, ``wl_race_1v45``
     - @S2@
   * - S3
     - the 0.5 ns input hold was never tested
     - high
     - array_rw holds every input valid only 0.5 ns either side of its edge; ctrl_timer the same
       on the flops alone. Not built yet: the self-test engine's flow must constrain its outputs
       to the macro's pins with the same setup and hold (pending: ``bist_flow``)
     - locked ``bit_errors`` (20 runs); row ``ctrl_capture``
     - @S3@
   * - R1
     - patterns 0 and 1 read in address order: 16 of 32 expected words equal the one before, so
       a read that never fires passes with Q held
     - medium
     - reads in groups of two rows, odd word, even word of the same data, even word of the other
       data, odd word of that (array_rw, wake), so every read toggles or repeats and each column
       sees both: a read that toggles every Q, as asked, cannot see a dead data line whose SA
       still fires, since the latch memory (sa_memory_mv > 0) then flips Q at each read.
       read_energy adds a toggling and a repeating read of word 0 after its window
     - planted fault ``even_leg_off`` (bit 3's even mux leg held off): row
       ``read_energy_errors`` at tt
     - @R1@
   * - R2
     - the SA rows judged spread only: a stuck SA gives sigma 0; a 60 mV systematic offset passed
     - medium
     - abs(mean) + 4 sigma <= 50 mV as two goals; a search that ends at its bound fails its
       sample; sa_memory_mv a row; DL and DLB float on the slice's extraction and the odd
       column's leg; dv_sae signed toward the data; read_errors a row of read_timing
     - rows ``sa_offset``, ``sa_offset_mean``, ``sa_bound``, ``sa_memory``, ``read_errors``;
       goals ``sa_offset_hi_mv``, ``sa_offset_lo_mv``
     - @R2@
   * - R3
     - the FAST pair's P half was set by one 0.84/0.3 switch over 12 starving units: at sf_cold
       the starvers sit in triode and the FAST tap follows the PMOS corner
     - medium
     - every half's switch grows with its starvers (P: 0.42/0.15 a unit; N: 0.07 um a unit,
       0.42 um least), so it drops about 0.1 V at mu x 5 uA
     - rows ``dv_sae_fast`` (>= 100 mV) and ``dv_sae_safe`` (>= 150 mV) at every corner; read_mc
       (whole macro, four reads, 10 mismatch samples at ss_hot and sf_cold, FAST): rows
       ``read_mc_dv`` and ``read_mc_errors`` in every sample
     - @R3@
   * - R4
     - block benches loaded nets lighter than the macro (WL 40 against ~50 fF, WLEN 35 against
       ~98 fF, SEL 30 against ~65 fF)
     - medium
     - every load is the charge per rise over VDD that the macro draws at tt (read_energy's
       reads): WL 68 fF, WLEN 64, SEL/SELB 72, PRE_B 134, SAE 70, RA/RAB 18; the WL driver grew
       11 to 16 um and PRE_B's last stage 20 to 23 um to keep their rows
     - rows ``wl_rise``, ``write_pulse``, ``done_after_sae``, ``preb_rise``, ``ctrl_capture``
     - @R4@
   * - R5
     - half_select could not fail: identical nominal cells read from full precharge, and a
       write's half-selected cells overwritten before they were read
     - medium
     - half_select writes the odd word first (the even cells half-selected during a write),
       reads the row 16 times, writes both words back and reads the row and its neighbours;
       every cell of 256 is compared with its end state. An own row runs it with every device
       under a mismatch draw at fs_hot, SAFE
     - locked ``half_select`` (every corner, both settings); row ``half_select_mm`` (4 samples)
     - @R5@

Crossings
---------

@CROSSINGS@

CI cost
-------

@COST@
