# Review table

The findings of the design review of the plan (DR1 to DR11), each with the test or run that shows
it closed and its state. Figures name their run: "CI" is the `.ci/run` on a clean clone of commit
9370f21 (2026-12-25, empty HOME, verdict SIGNOFF OPEN); "sim" is a `signoff sim` of one bench
at one corner while designing, named by bench and corner. The cases of the second review are in doc/design_review.rst.

| id | finding, in short | shown by | state |
|---|---|---|---|
| DR1 | an ideal source at IBIAS can't be switched off | every macro bench makes the reference with a bench PMOS mirror on its own supply; standby prints the pin's current in SLEEP and its voltage awake: rows `ibias_sleep` (<= 10 nA, ff_hot) and `ibias_headroom` (VDD - V(IBIAS) >= 350 mV, sf_cold) | met (CI): 0.29 nA in SLEEP at ff_hot; 826 mV of headroom at sf_cold |
| DR2 | grounding the mirror gates in SLEEP crowbars the PMOS mirror | tr_timer: NB to VSS, PB to VDD through a 0.42/0.3 PMOS, both diode branches open; locked row `standby_leakage`; planted fault `mirror_grounded` (PB to VSS) must fail it | met (CI): 0.245 uA at ff_hot; the fault `mirror_grounded` was caught |
| DR3 | a 10 ns wake can't bias the mirror lines | mirror lines NB ~65 fF, PB ~50 fF (< 100 fF); wake bench: a write with SLEEP 0.5 ns after its edge, 100 ns of SLEEP, the next access 19.5 ns after SLEEP falls, all 256 cells read back: row `wake` at ss_hot, ff_hot, sf_cold | met (CI): zero bit errors at ss_hot, ff_hot and sf_cold |
| DR4 | the checkerboard can't see aliased rows or shorted bits | array_rw pattern 2 (address-unique words, writes and reads of opposite data on one column back to back): row `address_pattern` at tt and ss_hot, FAST; planted faults `rows_aliased` (row 7's address selects row 5) and `q_bits_shorted` (Q0-Q1) must fail it | met (CI): zero bit errors at tt and ss_hot; both faults caught |
| DR5 | precharge timed from WL fall races the SA | PRE_B falls only at DONE; WEN = WR and WLEN falls before PRE_B; read_timing prints dl_hold_mv (least DL differential from SAE to DONE): row `dl_hold` (>= 50 mV, every corner); ctrl_timer: row `done_after_sae` (>= 0.5 ns) | met (CI): dl_hold 827 mV least (fs_hot); DONE 0.59 ns after SAE least (ff_hot) |
| DR6 | the write-margin code can pass broken cells | meas/write_margin.py: each level from the held state, a sample that never flips is 0 mV and kept, a truncated sweep or a gap is an error; pytest tests/test_write_margin.py | tests pass (CI) |
| DR7 | the WLEN-decoder race is worst at the slow corner | GO into tr_rowdec, replica path to DECRDY, WLEN = tap1 and DECRDY (second review, case 2); read_timing: rows `wl_race` (>= 0.1 ns, every corner) and `wl_race_1v45` | met (CI): 0.365 ns least (ff_hot); 0.829 ns at ss_hot, 1.45 V |
| DR8 | read energy shares were under-counted | FAST: a wordline pulse apart from SAE, WLEN gated into the PA lines, SAFE/write pairs idle; read_energy prints its shares by block (tittle_ram_split); locked row `read_energy` | unmet: 6.52 pJ against 5 pJ (read_energy, tt, FAST, attempt 3 of 3), on the pending list; attempts in doc/failures.md |
| DR9 | SNM and write-margin budgets not in the goal's form | snm and write_margin at every corner, 100 samples each; the locked goals (worst mean less 4 x worst sigma) | met (CI): read SNM 284 mV, write margin 512 mV in the goal's form |
| DR10 | a full-array run takes longer than planned | measured first, below; `.ci/run` prints CI's own time | measured, below; CI's own time is printed by `.ci/run` |
| DR11 | a running clock in SLEEP burns the flops' energy | the internal clock is NAND(CLK, not SLPI); standby prints the current with CLK running in SLEEP: row `standby_clk_running` (<= 15 uA, ff_hot) | met (CI): 0.248 uA with CLK running in SLEEP, ff_hot |

## DR10: what a full-array run costs

A 4-cycle run of the whole macro (256 cells and the periphery, about 2,500 devices) at tt on one
thread, measured before any array bench was written (build of 2026-12-25, a deck of the array_rw
stimulus cut to 51 ns):

| deck start | solver | set-up | operating point | transient (4 cycles) | total |
|---|---|---|---|---|---|
| operating point, then transient | SPARSE | 45 s | ~96 s (dynamic gmin stepping) | 53 s | 184 s |
| `.ic` state with `uic` | SPARSE | 41 s | none | 81 s | 123 s |
| `.ic` state with `uic` | KLU | 37 s | none | 43 s | 81 s |

A 64-cycle array_rw run at tt then took about 10 minutes on one thread with other runs sharing
the machine (sim array_rw tt, pattern 0, FAST). The budget: 26 array runs (20 locked, 2 address,
4 stretch at 1.45 V), 10 half-select, 3 wake, 2 standby, 11 read-timing runs, one energy run, five
faulted address runs and one faulted standby run, and about 1,200 short cell and SA samples: about
470 core-minutes, about 60 minutes on 8 cores. The decks keep KLU and `uic`, save only the nodes
that a measure reads, and step at most 0.2 ns (0.1 ns in read_timing); no corner, pattern or
setting was dropped.

The whole `.ci/run` on a clean clone of commit 9370f21 took 3594 s on 8 cores: pytest 3 s, the
spec rows 3042 s, the three planted faults 546 s, within the 100-minute budget.
