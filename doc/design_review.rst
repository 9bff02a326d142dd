Design review
=============

Three reviews found the cases below: the review of the plan (DR1 to DR11), a second reading of
the plan (S1 to S3) and the review of first light, the landed schematic macro (R1 to R5); L1
and L2 came from the long runs (doc/long_runs.md). Each row gives the failing case, its severity
(high: wrong data or a missed binding row; medium: a bench that can pass a broken design, or a
margin on a false premise; low: cost), the fix, the test or run that covers it, and its state
with the figure of that run. "CI" is the ``.ci/run`` named in the README; "sim" is one
``signoff sim`` of one bench at one corner.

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
     - met (CI): 0.29 nA in SLEEP at ff_hot; 826 mV of headroom at sf_cold
   * - DR2
     - grounding the mirror gates in SLEEP crowbars the PMOS mirror
     - high
     - NB to VSS, PB to VDD through a 0.42/0.3 PMOS, both diode branches open
     - locked ``standby_leakage``; planted fault ``mirror_grounded``
     - met (CI): 0.328 uA at ff_hot; fault mirror_grounded caught
   * - DR3
     - a 10 ns wake cannot bias the mirror lines: the first access after SLEEP is lost
     - high
     - t_wake <= 30 ns, mirror lines < 100 fF each
     - wake bench (100 ns of SLEEP, access 19.5 ns after it, all words read back): row ``wake``
       at ss_hot, ff_hot, sf_cold
     - met (CI): 0 bits at ss_hot, ff_hot and sf_cold, on the default step control (the CI run
       of 909ab4b read 8 bits wrong at sf_cold under the loosened control: doc/failures.md)
   * - DR4
     - the checkerboard cannot see rows that alias within a parity or data bits that short
     - high
     - array_rw pattern 2: address-unique words, writes and reads of opposite data back to back
     - row ``address_pattern`` (tt, ss_hot); row ``decode_errors`` (the decoder through all 16
       addresses, every corner); planted faults ``rows_aliased`` (now against decode_errors, a
       short bench), ``q_bits_shorted``
     - met (CI of 909ab4b): 0 bits at tt and ss_hot; rows_aliased caught by address_pattern
       there, q_bits_shorted by read_energy_errors; decode_errors 0 at tt and rows_aliased
       caught by it (sim, a patched copy)
   * - DR5
     - precharge timed from WL fall shorts DL/DLB while the StrongARM decides
     - high
     - PRE_B falls only at DONE; WEN falls before PRE_B
     - rows ``dl_hold`` (>= 50 mV, every corner), ``done_after_sae`` (>= 0.5 ns)
     - met (CI): dl_hold 471 mV least (fs_hot); DONE 0.652 ns after SAE least (ff_hot)
   * - DR6
     - the write-margin code can pass broken cells (first-point flips, dropped samples)
     - medium
     - each level from the held state; a never-flipping sample is 0 mV and kept; a truncated
       sweep is an error
     - pytest tests/test_write_margin.py
     - tests pass (CI, pytest)
   * - DR7
     - WLEN races the decoder at the slow corner and at 1.45 V: a runt wordline on the old row
     - high
     - WLEN = chain tap AND DECRDY, a replica decoder path from GO
     - rows ``wl_race`` (>= 0.1 ns, every corner), ``wl_race_1v45``
     - met (CI): 0.356 ns least (ff_hot); 0.844 ns at ss_hot, 1.45 V
   * - DR8
     - read-energy shares added to 2.7 pJ but came to about 4.5 pJ
     - medium
     - WL off early, access L >= 0.2 um, a 1:4 PMOS mirror; shares printed by block
     - locked ``read_energy`` with its shares; attempts in doc/failures.md
     - **unmet** (CI): 7.42 pJ with the slice extracted (6.52 on the schematic) against 5 pJ, after three attempts; on the pending list
   * - DR9
     - SNM and write-margin budgets were not in the goal's form (worst mean less 4 x worst sigma)
     - high
     - budgets in the goal's form; the cell sized by area
     - snm and write_margin, 100 samples at each of five corners; the locked goals
     - met (CI): read SNM 284 mV, write margin 512 mV in the goal's form
   * - DR10
     - a full-array run takes longer than planned; CI over its time
     - low
     - pattern runs of 64 cycles; ``.ic`` with ``uic``; KLU
     - CI's own time and the cost table below
     - **missed** the 75-minute aim (CI): 5615 s on 8 cores with the slice extracted, the model
       and the engine in (spec 5252 s, faults 329 s: every fault now on a short bench), under
       the 120-minute limit; cost table below
   * - DR11
     - a clock running in SLEEP burns the flops' energy
     - medium
     - the internal clock is NAND(CLK, not SLPI)
     - row ``standby_clk_running`` (<= 15 uA, ff_hot)
     - met (CI): 0.319 uA with CLK running in SLEEP, ff_hot
   * - S1
     - SLEEP raised 0.5 ns after a write edge cuts the bias mid-access: the write is lost and
       DONE never comes
     - high
     - tr_ctrl latches SLEEP into SLPI only with no access in flight; SLPI gates the clock and
       the timer
     - wake bench raises SLEEP 0.5 ns after a write edge and reads the word back (row ``wake``)
     - as DR3
   * - S2
     - DECRDY had no per-access event, so it could not hold WLEN back
     - high
     - GO into tr_rowdec through a replica path; DECRDY falls with GO
     - rows ``wl_race``, ``wl_race_1v45``
     - met (CI), as DR7
   * - S3
     - the 0.5 ns input hold was never tested
     - high
     - array_rw holds every input valid only 0.5 ns either side of its edge; ctrl_timer the same
       on the flops alone. The self-test engine's SDC (flow/march_cm.sdc) puts 0.5 ns of setup
       (-max 0.5) and of hold (-min -0.5) on mem_a, mem_d, mem_we, mem_ce and mem_speed at the
       macro's CLK rise, and mem_q from 1.0 to 4.0 ns after it; the flow repairs to that
     - locked ``bit_errors`` (20 runs); row ``ctrl_capture``; locked rows ``bist_setup_slack``,
       ``bist_hold_slack``, ``bist_drc`` and row ``bist_ports_timed`` (bench ``bist_flow``);
       planted fault ``macro_pins_untimed`` (the two pin constraints removed) against
       ``bist_ports_timed``
     - met (CI) for the macro: 0 bit errors in all 20 locked runs, ctrl_capture 0. Engine met
       (sim, bist_flow at tt): setup slack 0.383 ns (ss_n40C_1v60), hold 0.220 ns
       (ff_100C_1v95), at the macro's pins 1.79 ns setup and 1.13 ns hold, 0 untimed ports,
       0 DRC violations
   * - R1
     - patterns 0 and 1 read in address order: 16 of 32 expected words equal the one before, so
       a read that never fires passes with Q held
     - medium
     - reads in groups of two rows, odd word, even word of the same data, even word of the other
       data, odd word of that (array_rw, wake), so every read toggles or repeats and each column
       sees both: a read that toggles every Q, as asked, cannot see a dead data line whose SA
       still fires, since the latch memory (sa_memory_mv > 0) then flips Q at each read.
       read_energy adds a toggling and a repeating read of word 0 after its window
     - planted fault ``even_leg_off`` (bit 3's even mux leg held off) against
       ``read_energy_errors`` at tt, and the same patch as ``even_leg_off_dv`` against
       ``bl_diff_fast``
     - met (CI): 0 bit errors in all array and wake runs; even_leg_off caught by
       read_energy_errors (1 bit, in the read-back after read_energy's writes; the reads before
       it still pass, the off leg coupling +-24 mV into the floating data lines), and
       even_leg_off_dv by bl_diff_fast (18.7 mV)
   * - R2
     - the SA rows judged spread only: a stuck SA gives sigma 0; a 60 mV systematic offset passed
     - medium
     - abs(mean) + 4 sigma <= 50 mV as two goals; a search that ends at its bound fails its
       sample; sa_memory_mv a row; DL and DLB float on the slice's extraction and the odd
       column's leg; dv_sae signed toward the data; read_errors a row of read_timing
     - rows ``sa_offset``, ``sa_offset_mean``, ``sa_bound``, ``sa_memory``, ``read_errors``;
       goals ``sa_offset_hi_mv``, ``sa_offset_lo_mv``
     - met (CI): sigma 7.38 mV, mean -0.83 mV (abs(mean) + 4 sigma 30.4 mV) at tt; no search at its bound; memory <= 0.59 mV; read_errors 0
   * - R3
     - the FAST pair's P half was set by one 0.84/0.3 switch over 12 starving units: at sf_cold
       the starvers sit in triode and the FAST tap follows the PMOS corner
     - medium
     - every half's switch grows with its starvers (P: 0.42/0.15 a unit; N: 0.07 um a unit,
       0.42 um least), so it drops about 0.1 V at mu x 5 uA
     - rows ``dv_sae_fast`` (>= 100 mV) and ``dv_sae_safe`` (>= 150 mV) at every corner; read_mc
       (whole macro, four reads, 10 mismatch samples at ss_hot and sf_cold, FAST): rows
       ``read_mc_dv`` and ``read_mc_errors`` in every sample
     - met (CI): FAST 426 mV, SAFE 1674 mV least (fs_hot); read_mc 374 mV least (ss_hot, sample 4), 0 errors in 20 samples
   * - R4
     - block benches loaded nets lighter than the macro (WL 40 against ~50 fF, WLEN 35 against
       ~98 fF, SEL 30 against ~65 fF)
     - medium
     - every load is the charge per rise over VDD that the macro draws at tt (read_energy's
       reads): WL 68 fF, WLEN 64, SEL/SELB 72, PRE_B 134, SAE 70, RA/RAB 18; the WL driver grew
       11 to 16 um and PRE_B's last stage 20 to 23 um to keep their rows
     - rows ``wl_rise``, ``write_pulse``, ``done_after_sae``, ``preb_rise``, ``ctrl_capture``
     - met (CI): wl_rise 0.143 ns (sf_cold), preb_rise 0.118 ns (ss_hot), write pulse 1.73 ns, DONE 0.652 ns after SAE, capture 0
   * - R5
     - half_select could not fail: identical nominal cells read from full precharge, and a
       write's half-selected cells overwritten before they were read
     - medium
     - half_select writes the odd word first (the even cells half-selected during a write),
       reads the row 16 times, writes both words back and reads the row and its neighbours;
       every cell of 256 is compared with its end state. An own row runs it with every device
       under a mismatch draw at fs_hot, SAFE
     - locked ``half_select`` (every corner, both settings); row ``half_select_mm`` (4 samples)
     - met (CI): 0 flips at every corner, both settings, and in 4 mismatch samples at fs_hot, SAFE
   * - L1
     - array_rw read word 29 as 0xFF for 0x5D (3 bits) at the ff, 125 C, 1.62 V crossing, FAST,
       pattern 2 (make array-extracted); the same deck with the default step control reads it
       right, so the bit-error decks' loosened control (trtol 14, bypass) can report errors
       that are not the design's, and might hide ones that are
     - medium
     - none yet: array_rw and half_select to the default step control (array_rw's analysis
       444 s to 740 s a run at that point)
     - make array-extracted (doc/long_runs.md); the rerun by hand in build/diag
     - open
   * - L2
     - array_rw read word 24 (row 12, the drawn slice) as its complement, 0x07 for 0xF8 (8 bits),
       at sf_cold, FAST, pattern 2 (make array-extracted); the same deck with the default step
       control reads every word right, so this too is the loosened control (as L1)
     - medium
     - as L1
     - make array-extracted, group sf_cold-fast-p2 (doc/long_runs.md); the rerun by hand with
       the default control (0 bits, 1,310 s of analysis against 616 s)
     - open, as L1

Crossings
---------

Each block's shortest bench was run once, outside CI, at the crossings of the ranges that no
corner covers (``make crossings``, tools/crossings.sh, 2026-12-25 on the design of the CI run;
snm and write_margin as one nominal sample, the rest as their rows). Every row of those benches
is met at the three crossings inside the ranges; only the block budgets miss at 1.45 V.

.. list-table::
   :header-rows: 1

   * - bench (row)
     - ss, -40 C, 1.62 V
     - ff, -40 C, 1.98 V
     - ff, 125 C, 1.62 V
     - ss, 0 C, 1.45 V, SAFE
     - ss, 70 C, 1.45 V, SAFE
   * - rowdec (wl_rise <= 0.15 ns)
     - 0.138
     - 0.076
     - 0.105
     - **0.184**
     - **0.162**
   * - sa_dout (q_drive <= 0.35 ns)
     - 0.295
     - 0.136
     - 0.193
     - **0.400**
     - **0.354**
   * - ctrl_timer (preb_rise <= 0.15 ns; capture, write pulse, DONE after SAE)
     - 0.143, all met
     - 0.073, all met
     - 0.097, all met
     - **0.193**, the rest met
     - **0.161**, the rest met
   * - snm, nominal (read SNM, mV)
     - 387
     - 432
     - 316
     - 335
     - 332
   * - write_margin, nominal (mV)
     - 659
     - 939
     - 721
     - 561
     - 569
   * - colslice, extracted (read errors; DL - DLB at SAE, mV)
     - 0; 1531
     - 0; 2119
     - 0; 1538
     - 0; 989
     - 0; 842

Mended: PRE_B rose in 0.165 ns at ss, -40 C, 1.62 V (inside the ranges); its last stage went from
23 to 27 um, and the case is the own row ``preb_rise_cold``. Listed, not mended: at 1.45 V the
wordline rise, the Q driver and PRE_B's rise miss the block budgets, which the plan sets for
the supply range (1.62 to 1.98 V). The specification asks only for zero errors in SAFE at
1.45 V, 0 and 70 C, which the stretch row ``bit_errors_1v45`` runs on the whole array in CI.


CI cost
-------

What one array run costs. 100 ns of array_rw at tt (the first nine cycles, one thread, other
runs sharing the machine, ngspice's ``rusage``): 1,238 accepted and 212 rejected time points,
7,188 iterations, 156 s, of which 56 s went to expanding the kit's device subcircuits and 78 s
to loading the devices' equations; the solve itself took 3 s. A longer largest step (1 ns) cut
the points to 1,068 and saved no time; Gear integration took 1,834 points and 17 % more time;
trtol = 14 took 956 points and 72 rejected, 21 % less load time; device bypass 14 % less.
array_rw and half_select therefore run with trtol = 14 and bypass: they
cut read_energy's run at tt from 224 to 156 s and moved its figure by 0.7 % (8.075 to 8.129 pJ,
each share within 1.7 %), far below what decides a read's data. The decks whose figures are
times, differentials or energy keep the defaults, and so does wake, which read one word wrong
at sf_cold with them in CI and right without (doc/failures.md). The long runs found two more such wrong reads (L1, L2): the loosened control is
not trusted, and the default one costs about 1.7 times the analysis. With the slice extracted and these options, a
64-cycle array run took 594 to 596 s (6,319 to 6,417 points) with four runs at once.

The whole ``.ci/run`` of the README's run, by bench (``make cost``: a run's time is its log's
last write less its deck's; memory is rusage's largest ngspice size, printed by the macro decks;
the command benches, which the script does not read, are timed here from their folders' files:
model_match 10 runs, 62 core-minutes, 6 minutes the longest; bist_flow 3 minutes; bist_sim and
model_sim under a minute)::

    | bench | runs | core-minutes | longest run, min | peak memory, GB |
    |---|---|---|---|---|
    | array_rw | 26 | 315 | 15.4 | 2.14 |
    | half_select | 14 | 62 | 5.3 | 2.15 |
    | sa_offset | 200 | 53 | 0.5 | - |
    | read_timing | 17 | 44 | 3.1 | 2.14 |
    | read_mc | 20 | 41 | 2.3 | 2.14 |
    | ctrl_timer | 6 | 32 | 5.6 | 0.52 |
    | wake | 3 | 27 | 10.6 | 2.14 |
    | read_energy | 3 | 17 | 6.8 | 2.14 |
    | decode | 10 | 10 | 1.4 | - |
    | write_margin | 500 | 9 | 0.0 | - |
    | standby | 3 | 9 | 3.3 | 2.14 |
    | rowdec | 5 | 7 | 1.7 | - |
    | snm | 500 | 6 | 0.0 | - |
    | sa_dout | 1 | 0 | 0.2 | - |
    | all | 1308 | 632 | | |

The rows count the planted faults' runs with their bench (array_rw 26 + 2, read_energy 1 + 2, read_timing 16 + 1, standby 2 + 1).

