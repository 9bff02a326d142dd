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
     - met (CI): 0.240 uA at ff_hot; fault mirror_grounded caught (80.7 uA)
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
     - met (CI): 0 bits at tt and ss_hot; decode_errors 0 at every corner; rows_aliased caught
       by decode_errors (2 accesses), q_bits_shorted by read_energy_errors (14 bits)
   * - DR5
     - precharge timed from WL fall shorts DL/DLB while the StrongARM decides
     - high
     - PRE_B falls only at DONE; WEN falls before PRE_B
     - rows ``dl_hold`` (>= 50 mV, every corner), ``done_after_sae`` (>= 0.5 ns)
     - met (CI): dl_hold 393 mV least (ss_hot); DONE 0.658 ns after SAE least (ff_hot)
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
     - met (CI): 0.337 ns least (ff_hot); 0.859 ns at ss_hot, 1.45 V
   * - DR8
     - read-energy shares added to 2.7 pJ but came to about 4.5 pJ
     - medium
     - WL off early, access L >= 0.2 um, a 1:4 PMOS mirror; shares printed by block
     - locked ``read_energy`` with its shares; attempts in doc/failures.md
     - **unmet** (CI): 5.47 pJ with the slice extracted against 5 pJ, with its columns' split printed; on the pending list
       after the lean column's third attempt (scratch runs of a faster wordline fall, a wordline and a precharge
       level below VDD: none under 5 pJ at tt that still reads at ss_hot and sf_cold)
   * - DR9
     - SNM and write-margin budgets were not in the goal's form (worst mean less 4 x worst sigma)
     - high
     - budgets in the goal's form; the cell sized by area
     - snm and write_margin, 100 samples at each of five corners; the locked goals
     - met (CI): read SNM 346 mV, write margin 427 mV in the goal's form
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
     - met (CI): 0.258 uA with CLK running in SLEEP, ff_hot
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
       macro's CLK rise, and mem_q from 1.0 to 4.242 ns after it (the datasheet's SAFE access at
       sf_cold, 4.242 in read_timing in the CI run of 69bbdd7; it was 4.0, then 4.184 before the lean column's trims); the flow repairs to that
     - locked ``bit_errors`` (20 runs); row ``ctrl_capture``; locked rows ``bist_setup_slack``,
       ``bist_hold_slack``, ``bist_drc`` and row ``bist_ports_timed`` (bench ``bist_flow``);
       planted fault ``macro_pins_untimed`` (the two pin constraints removed) against
       ``bist_ports_timed``
     - met (CI) for the macro: 0 bit errors in all 20 locked runs, ctrl_capture 0. Engine of
       R10 met (CI, bist_flow with mem_q at 4.242 ns): setup slack 0.733 ns (ss_n40C_1v60), hold
       0.164 ns (ff_100C_1v95), at the macro's pins 1.83 ns setup and 1.20 ns hold, 0 untimed
       ports, 0 DRC violations; macro_pins_untimed caught (16 ports)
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
       even_leg_off_dv by bl_diff_fast (20.9 mV in the CI of 69bbdd7)
   * - R2
     - the SA rows judged spread only: a stuck SA gives sigma 0; a 60 mV systematic offset passed
     - medium
     - abs(mean) + 4 sigma <= 50 mV as two goals; a search that ends at its bound fails its
       sample; sa_memory_mv a row; DL and DLB float on the slice's extraction and the odd
       column's leg; dv_sae signed toward the data; read_errors a row of read_timing
     - rows ``sa_offset``, ``sa_offset_mean``, ``sa_bound``, ``sa_memory``, ``read_errors``;
       goals ``sa_offset_hi_mv``, ``sa_offset_lo_mv``
     - met (CI): sigma 10.29 mV, mean -1.99 mV (abs(mean) + 4 sigma 43.2 mV) at tt; no search at its bound; memory <= 0.88 mV; read_errors 0
   * - R3
     - the FAST pair's P half was set by one 0.84/0.3 switch over 12 starving units: at sf_cold
       the starvers sit in triode and the FAST tap follows the PMOS corner
     - medium
     - every half's switch grows with its starvers (P: 0.42/0.15 a unit; N: 0.07 um a unit,
       0.42 um least), so it drops about 0.1 V at mu x 5 uA
     - rows ``dv_sae_fast`` (>= 100 mV) and ``dv_sae_safe`` (>= 150 mV) at every corner; read_mc
       (whole macro, four reads, 10 mismatch samples at ss_hot and sf_cold, FAST): rows
       ``read_mc_dv`` and ``read_mc_errors`` in every sample
     - met (CI): FAST 355 mV least (fs_hot), SAFE 1557 mV least (sf_cold); read_mc 277 mV least (ss_hot, sample 3), 0 errors in 20 samples; fast_pair_one_unit caught (sae_delay_fast 1.255 ns)
   * - R4
     - block benches loaded nets lighter than the macro (WL 40 against ~50 fF, WLEN 35 against
       ~98 fF, SEL 30 against ~65 fF)
     - medium
     - every load is the charge per rise over VDD that the macro draws at tt (read_energy's
       reads): WL 68 fF, WLEN 64, SEL/SELB 72, PRE_B 134, SAE 70, RA/RAB 18; the WL driver grew
       11 to 16 um and PRE_B's last stage 20 to 23 um to keep their rows; remeasured for the
       lean column (slice extracted): PRE_B 72 (bench 85), SAE 103 (bench 100), SEL 69
     - rows ``wl_rise``, ``write_pulse``, ``done_after_sae``, ``preb_rise``, ``ctrl_capture``
     - met (CI, the lean column's loads): wl_rise 0.143 ns (sf_cold), preb_rise 0.115 ns (ss_hot) and 0.140 ns (ss, -40 C), write pulse 1.72 ns, DONE 0.658 ns after SAE (ff_hot), capture 0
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
   * - R6
     - SLEEP falling in a CLK-high phase started an access with no CLK edge: SLPI cleared at
       once, CK rose mid-phase, the flops took CE = WE = 1 and a write ran on a bias still
       waking, so a word changed though the access was to be ignored
     - high
     - tr_ctrl releases SLPI only while CLK is low (a CLK.SLPI branch in the sleep latch)
     - row ``wake``: SLEEP falls 2 ns into a CLK-high phase with CE = WE = 1 and 0xFF on D for
       word 7 (holding 0x00); every word is read back
     - met (CI): 0 bits at ss_hot, ff_hot, sf_cold; the old tr_ctrl read word 7 as 0xFF (8 bits; sim, schematic, tt)
   * - L1
     - array_rw read word 29 as 0xFF for 0x5D (3 bits) at the ff, 125 C, 1.62 V crossing, FAST,
       pattern 2 (make array-extracted); the same deck with the default step control reads it
       right, so the bit-error decks' loosened control (trtol 14, bypass) can report errors
       that are not the design's, and might hide ones that are
     - medium
     - array_rw and half_select drop trtol and keep device bypass alone, which leaves the time
       points as they are (The step control of the bit-error decks, in the design review)
     - make array-extracted (doc/long_runs.md); the direct rerun in build/diag; the same group
       again, ``make ax/ff_125_1v62.fast CORES=1 PATTERNS=2``
     - met (make ax/ff_125_1v62.fast at c351ec6, the lean column and the redrawn slice, bypass
       alone): 0 bits, an ngspice run of 444 s; c351ec6 is of an earlier history of the lean
       column that was not kept (doc/long_runs.md)
   * - L2
     - array_rw read word 24 (row 12, the drawn slice) as its complement, 0x07 for 0xF8 (8 bits),
       at sf_cold, FAST, pattern 2 (make array-extracted); the same deck with the default step
       control reads every word right, so this too is the loosened control (as L1)
     - medium
     - as L1
     - make array-extracted, group sf_cold-fast-p2 (doc/long_runs.md); the direct rerun with
       the default control (0 bits, 1,310 s of analysis against 616 s); the group again,
       ``make ax/sf_cold.fast CORES=1 PATTERNS=2``
     - met (make ax/sf_cold.fast at c351ec6, bypass alone): 0 bits, an ngspice run of 531 s
   * - R7
     - model_match compiled the model against a delays.svh written into its own run folder, so
       the shipped model/delays.svh was never compared: a cell changed without ``make model``
       left the model rows passing on a stale table
     - medium
     - the model is compiled against model/delays.svh; the run prints its measured stages (which
       ``make model``'s ``--collect`` reads) and the compiled model's, with the stage that differs
       most as stage_drift_pct
     - row ``model_stages_current`` (within +-1 %, every corner, both settings); planted fault
       ``model_stale_stage`` (WLEN to SAE at tt, FAST, 1.0 ns in the table) against the own row
       ``model_error_fast_tt``
     - met (CI, after ``make model`` on the lean column's merged design): drift within +-0.02 %
       at every corner and setting, error 3.39 % at tt, FAST; model_stale_stage caught (error
       25.0 %)
   * - R8
     - the timed model gave no X where the macro may or may not access: CE falling 0.3 ns
       before a write's edge left the word as it was, CE rising 0.3 ns after an idle edge with
       WE = 1 wrote nothing, SAFE reads on a 3 ns cycle returned data
     - medium
     - CE moving within the setup or hold window makes the edge an uncertain access (the
       addressed word X unless WE = 0, Q X unless WE = 1); an access within 10 ns of the last
       is X, and so is a read still in flight when another edge comes
     - the three cases in tb/tb_model.sv, and CE rising after an idle edge with WE = 0 (row
       ``model_checks``); planted fault ``model_no_hold``
     - met (CI, model_sim): 0 failures at all five corners; model_no_hold caught (5); the landed model gives 4 misses a
       corner on the same bench (20); model_no_hold caught (5)
   * - R9
     - the slice's tap rows could not abut: VSS contacts and vias 0.115 and 0.14 um inside both
       column edges at one height put abutted columns' 0.23 um apart (84 Magic and 18 KLayout
       marks, all in the two tap rows at every column boundary; the slice alone gave 0)
     - medium
     - the tap rows' edge contacts centred on the column boundary, as the cells' shared contacts
       sit on the row boundary; the cells' VSS contact, the precharge's and mux leg's npc carried
       to the column edge so that columns abut mirrored too (layout/CONVENTIONS.txt)
     - cell ``tr_colarray`` in signoff/colslice.toml (slice, plain column, slice, mirrored plain
       column, abutted), Magic and KLayout DRC and LVS in CI's ``make colslice``
     - met (CI, make colslice): DRC 0 and LVS matched for tr_colslice and tr_colarray, slice 335.93 um2, tr_colarray 1300.8 um2
   * - R10
     - the March C- engine drove the expected word on D during reads and compared Q with it:
       a macro whose reads return D (write driver on during reads) read as good, every cell
       fault hidden
     - medium
     - a read drives the complement of the expected word; the compare takes the complement of D
       back; tb_march checks D on every read
     - planted fault ``model_reads_d`` (a model copy whose reads return D) against
       ``march_failures``; ``march_skip_r0`` still against it; bench ``bist_flow``
     - met (CI, bist_sim): 0 failures; with model_reads_d 15 (the engine's fail flag rises in
       the good run, at address 0; the landed engine left it at 0 there); march_skip_r0 100
   * - R-low1
     - DL runs beside the slice's VSS strap and DLB beside its VDD strap, so supply noise at SAE
       becomes a differential; every bench has ideal supplies
     - low
     - none in this draw: the redraw kept the straps at x = 0.40 and 5.20 um and DL, DLB at 1.25
       and 4.35 um (layout/CONVENTIONS.txt); swapping a strap or shielding both lines alike is
       the fix when the slice is next drawn
     - Magic extraction at 5a6edaa (``signoff extract signoff/colslice.toml tr_colslice``): DL
       2.880 fF to VSS and 0.610 to VDD, DLB 2.734 to VDD and 0.756 to VSS, of 5.72 fF of
       wiring each
     - open: no bench puts noise on the supplies
   * - R-low2
     - the cells' wordline on met2 stops 0.55 um short of the cell edges and changes track, so
       an array needs jogs that nothing extracts
     - low
     - none yet: tr_colarray abuts columns for DRC and LVS but its wordlines are not joined
     - tr_colarray in ``make colslice``
     - open
   * - I11
     - read energy 5.99 pJ against 5 pJ (lean column, attempt 1); the row decoder's share 0.87 pJ, with gates
       off the critical path and the DECRDY replica sized as on the critical path
     - medium
     - off-path PMOS at minimum width; A-side predecoder halved; one 4 um footer for the four
       row NAND2 of a PB line, PB driver and B-side predecoder scaled to it; replica at quarter
       scale, trimmed to the old race margin at ff_hot; margin stage kept (DECRDY sets WLEN
       at tt)
     - locked ``read_energy`` (tt); rows of rowdec, decode, read_timing (every corner, both
       settings, 1.45 V), half_select, standby at their corners; planted fault
       ``rows_aliased`` (patch follows the new row lines)
     - read_energy 5.987 -> 5.814 pJ (decoder 0.871 -> 0.763, control 1.773 -> 1.720; sim,
       extracted, tt; doc/failures.md); still **unmet**. Met (sim, slice extracted): wl_rise
       0.143 ns (sf_cold), decode 0 at every corner, read_timing every row (access 2.934 ns at
       ss_hot FAST, dv 278 mV at fs_hot FAST, wl_race 0.349 ns at ff_hot and 0.855 at ss_hot
       1.45 V, dl_hold 301 mV), half_select 0 at every corner and both settings, standby
       0.241 uA at ff_hot; half_select_mm 0 in 4 samples (fs_hot, SAFE); rows_aliased gives
       decode_errors 2 at tt; with the control and timer trims merged, in CI: read_energy 5.47 pJ (decoder
       0.76), still **unmet** and pending; every decoder row met, rows_aliased caught

   * - R-low3
     - the extracted wiring keeps its nominal capacitance at the cap-high corner (ss_hot's
       wiring equals tt's): a matter of the tool, which extracts once
     - low
     - an own check in its place: ``make caphigh`` scales every wiring capacitor of the slice's
       extraction by the kit's sw_fox_cap at cap-high (1.19) and runs read_timing's rows at
       ss_hot; a pending row whose reason starts with 'tool:'
     - ``make caphigh`` (outside CI) at 5a6edaa, 2026-12-26
     - every limit met (FAST access 3.020 ns against 4); the 3.0 ns stretch missed there by 20 ps
       (met at nominal, 2.983 ns); pending, tool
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
array_rw and half_select therefore ran with trtol = 14 and bypass until the long runs: they
cut read_energy's run at tt from 224 to 156 s and moved its figure by 0.7 % (8.075 to 8.129 pJ,
each share within 1.7 %), far below what decides a read's data. The decks whose figures are
times, differentials or energy keep the defaults, and so does wake, which read one word wrong
at sf_cold with them in CI and right without (doc/failures.md). The long runs found two more such wrong reads (L1, L2): the loosened control is
not trusted, and the default one costs about 1.7 times the analysis. With the slice extracted and these options, a
64-cycle array run took 594 to 596 s (6,319 to 6,417 points) with four runs at once.

The whole ``.ci/run`` of the README's run (commit 69bbdd7, 2841 s on 8 cores), by bench
(``make cost`` in that clone: a run's time is its log's last write less its deck's; memory is
rusage's largest ngspice size, printed by the macro decks; the command benches, which the script
does not read, are not in it). read_timing runs 12 decks, not 17: wl_race and dl_hold name
speed = 1, so the FAST deck no longer runs twice at a corner (every measure of the two runs was
equal)::

    | bench | runs | core-minutes | longest run, min | peak memory, GB |
    |---|---|---|---|---|
    | array_rw | 26 | 177 | 7.7 | 2.08 |
    | half_select | 14 | 35 | 3.1 | 2.09 |
    | sa_offset | 200 | 21 | 0.1 | - |
    | read_mc | 20 | 17 | 1.0 | 2.08 |
    | read_timing | 12 | 14 | 1.3 | 2.08 |
    | wake | 3 | 12 | 4.6 | 2.08 |
    | ctrl_timer | 6 | 9 | 1.6 | 0.53 |
    | read_energy | 3 | 9 | 3.7 | 2.09 |
    | write_margin | 500 | 5 | 0.0 | - |
    | standby | 3 | 5 | 1.8 | 2.08 |
    | decode | 10 | 4 | 0.6 | - |
    | snm | 500 | 3 | 0.0 | - |
    | rowdec | 5 | 2 | 0.4 | - |
    | sa_dout | 1 | 0 | 0.1 | - |
    | all | 1303 | 314 | | |

The step control of the bit-error decks now
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

array_rw and half_select run on device bypass alone (``.options klu bypass=1``); no deck and no
configuration sets trtol (``grep -rn trtol benches signoff``: only the generator's comment). One
point, three controls: array_rw at tt, pattern 0, FAST, the slice extracted, one thread each
(default and bypass side by side, trtol later, the machine shared with other jobs), from
ngspice's ``rusage``::

    | control | bits wrong | accepted / rejected points | iterations | analysis, s | device load, s | run |
    |---|---|---|---|---|---|---|
    | default (.options klu) | 0 | 8,031 / 1,397 | 48,080 | 611 | 477 | build/stepctl/default |
    | bypass=1 (the decks now) | 0 | 8,032 / 1,405 | 48,140 | 465 | 341 | build/stepctl/bypass |
    | trtol=14, bypass=1 (the CI run above) | 0 | 6,133 / 500 | 37,704 | 413 | 304 | build/stepctl/trtol |

Bypass keeps the default's time points (one more accepted, eight more rejected) and saves 24 %
of the analysis; it costs 1.13 times the loosened control here, against the 1.28 reckoned for
CI, and the default 1.48 times (1.7 in the long runs, at other points).


CI's time with bypass alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~

CI must stay under 105 minutes. Scaled from the CI run before the lean column (632 core-minutes in 94
minutes, trtol 14 and bypass),
bypass alone adds array_rw's and half_select's 377 core-minutes times 0.13 (measured above) to
0.28 (reckoned): 49 to 106 core-minutes, 101 to 110 minutes. Cuts that drop no row, corner or
sample:

- read_timing, 17 runs to 12 (about 13 core-minutes). The rows wl_race and dl_hold named no
  setting, so every corner ran the deck's default (FAST) once more beside the speed = 1 run of
  the other rows; at ss_hot all 193 measures of the two runs are equal (build/caphigh-nom).
  Both rows now name speed = 1: at ss_hot read_timing runs 3 decks instead of 4 and every row
  keeps its figure (wl_race 0.663 ns, dl_hold 333.5 mV, FAST access 2.935 ns; build/rt-cut).
- sa_offset, not cut: at ss_hot the SA's sign settles as late as 1.135 ns of the 1.6 ns step
  (doc/failures.md).
- ctrl_timer, not cut: a SLEEP stretch of 240 ns for 300 cut its analysis by 18 to 37 % with
  every row's figure equal, but moved its standby currents, whose windows the bench's SPEED edge
  polluted (doc/failures.md); the windows are clear of it now, and the shorter stretch was not
  tried again.

After the cut, 668 to 725 core-minutes: 99 minutes at the measured factor, 108 at the reckoned
one. With bypass alone and the lean column's lighter periphery, an earlier CI run on the same cells
(33a506a, of a history that was not kept) took 4739 s (79 minutes) and that of 69bbdd7 2841 s
(47 minutes; the table above), so no further cut was needed.
