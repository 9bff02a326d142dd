# tittle-ram

A 256-bit 6T SRAM hard macro on SKY130 (32 words x 8 bits, a 16 x 16 array with a 2:1 column
mux): the register-file scratchpad of a small RISC-V core. It is clocked at 10 ns and has a
FAST and a SAFE setting (the SPEED pin), a self-timed current-starved delay chain fed from a
20 uA reference, and a SLEEP mode with the clock and the reference gated off. Every circuit is
hand-written SPICE on nfet_01v8 and pfet_01v8 (cells/, one block a file, with the reason for
each size beside its device).

```
 A[4:1] ─► tr_ctrl ─ RA/RAB ─► tr_rowdec ─ WL[15:0] ──────────────────────────┐
 A[0],WE,CE,D ─► (flops, gated clock,   ▲ WLEN, GO (DECRDY replica)           ▼
 CLK ──────────►  PRE_B, SEL, WEN, GO,  │               ┌─ 8 x tr_bit ──────────────────────────┐
 SLEEP ────────►  SLPI)  ───────────────┤               │ tr_column (odd)    tr_colslice (even)  │
 SPEED ────────►     │ GO, SLPI         │               │ 16 tr_cell         16 tr_cell          │
 IBIAS ─► tr_timer ◄─┘ mirror + current-starved chain   │ tr_precharge       tr_precharge        │
          WLEN, SAE, DONE (SPEED picks the SAE tap)     │ tr_muxleg ─ DL/DLB ─ tr_muxleg         │
                         SAE ─────────────────────────► │              tr_wdrv, tr_sa            │
                                                        └──────── DOUT ─► tr_dout ─► Q[b] ───────┘
```

## Results

Figures of the CI run named under the table (signoff's spec/table.md). The even column of every
bit is the drawn slice, simulated from its extraction (capacitance only) in every macro bench;
the odd columns and the periphery are schematic with estimated wire loads. "extracted" below
marks a figure whose bench holds the extracted slices, "schematic" one that holds none.

| row | limit | figure | where | view | state |
|---|---|---|---|---|---|
| bit errors, checkerboard and inverse, both settings, all 32 words | 0 | 0 | every corner (20 runs) | extracted | met |
| array_tt (first light) / address-unique pattern (DR4) | 0 | 0 / 0 | tt / tt, ss_hot, FAST | extracted | met |
| FAST read access, CLK to Q | <= 4.0 ns | 2.983 ns | ss_hot | extracted | met (stretch 3.0 ns met too) |
| differential at sense enable, FAST / SAFE | >= 100 / 150 mV | 390 / 1567 mV | ss_hot | extracted | met |
| the same at every corner, signed toward the data (R3) | >= 100 / 150 mV | 355 / 1557 mV | fs_hot / sf_cold | extracted | met |
| read SNM, worst mean - 4 x worst sigma | >= 60 mV | 346 mV (mean 381.3 at sf_cold, sigma 8.8 at ff_hot) | 5 corners x 100 samples | schematic | met |
| write margin, worst mean - 4 x worst sigma | >= 100 mV | 427 mV (mean 516.8 at fs_hot, sigma 22.5 at tt) | 5 corners x 100 samples | schematic | met |
| standby leakage, SLEEP, CLK stopped | <= 15 uA | 0.240 uA | ff_hot | extracted | met |
| read energy per FAST read | <= 5 pJ | 5.47 pJ: control 1.39, timer 1.36, decoder 0.76, columns 1.67 (bitline precharge 0.72, SA core 0.71, SR latch 0.24), Q 0.29; PRE_B chain 0.42 of the control's | tt | extracted | **unmet**, pending (attempt 2 of 3 of the lean column) |
| half-select flips (the odd word written first, 16 reads, writes back) | 0 | 0 | every corner, both settings | extracted | met |
| the same with every device under a mismatch draw (R5) | 0 | 0 | fs_hot, SAFE, 4 samples | extracted | met |
| stretch: zero errors in SAFE at 1.45 V, 0 and 70 C | 0 | 0 | ss_hot | extracted | met |
| timed model against the macro's read, FAST / SAFE | <= 10 % (goal 5 %) | 3.4 / 2.3 % (tt / ff_hot) | every corner | model; extracted | met |
| own: the model's stages against the cells' (R7) | +-1 % | 0.02 % | every corner, both settings | model; extracted | met |
| March C- engine on the model, both settings, five corners | 0 failures | 0 | model at every corner | model | met |
| March C- engine on sky130hd, 10 ns: setup / hold slack / DRC violations | >= 0 / >= 0 ns / 0 | 0.733 ns / 0.164 ns / 0 | the cells' slow and fast Liberty, 5 % derate | routed, RC extracted | met |
| own: the engine's pins all timed / the model's own bench (R8) | 0 / 0 | 0 / 0 | | routed; model | met |
| own: the model's FAST access / WLEN to SAE, FAST (plan budget) | <= 4.0 / 0.75 ns | 2.953 / 0.572 ns | ss_hot | model | met |
| own: the decoder through all 16 addresses | 0 | 0 | every corner | schematic | met |
| own: wl_race (DR7) / at 1.45 V | >= 0.1 ns | 0.337 ns (ff_hot) / 0.859 ns | every corner / ss_hot | extracted | met |
| own: dl_hold (DR5) | >= 50 mV | 393 mV | ss_hot | extracted | met |
| own: read errors in read_timing, both settings (R2) | 0 | 0 | every corner | extracted | met |
| own: read path under mismatch, FAST (R3): least differential / errors | >= 100 mV / 0 | 277 mV / 0 | ss_hot, sf_cold, 10 samples each | extracted | met |
| own: SA offset on its real load: sigma / mean / abs(mean) + 4 sigma (R2) | 12.5 / +-50 / 50 mV | 10.29 / -1.99 / 43.2 mV | tt, ss_hot x 100 samples | extracted | met |
| own: SA searches at the bound / latch memory (R2) | 0 / +-5 mV | 0 / 0.88 mV | every sample | extracted | met |
| own: wake after 100 ns of SLEEP (DR3), with SLEEP falling in a CLK-high phase (R6) | 0 | 0 | ss_hot, ff_hot, sf_cold | extracted | met |
| own: IBIAS pin in SLEEP / headroom awake (DR1) | <= 10 nA / >= 350 mV | 0.29 nA / 826 mV | ff_hot / sf_cold | extracted | met |
| own: standby with CLK running in SLEEP (DR11) | <= 15 uA | 0.258 uA | ff_hot | extracted | met |
| own: block budgets: WL rise, Q driver, PRE_B rise (also at ss, -40 C), write pulse, DONE after SAE, capture | | 0.143 ns, 0.284 ns, 0.115 / 0.140 ns, 1.72 ns, 0.658 ns, 0 | worst corners | schematic | met |
| slice: DRC, LVS, its write-read bench; tr_colarray (R9) | 0 errors, matched, 0 | as required; 335.9 um2 (goal 340) | tt, ss_hot, ff_hot | extracted | met (SIGNOFF PASS) |
| planted faults | each caught | all 12 caught: rows_aliased, q_bits_shorted, mirror_grounded, even_leg_off, even_leg_off_dv, fast_pair_one_unit (macro), march_skip_r0, model_reads_d (engine), model_no_hold, model_stale_stage (model), macro_pins_untimed (engine SDC); blb_mcon_missing (slice) | | | met |

Run: `.ci/run` on a clean clone of commit 69bbdd7 with an empty HOME, 2026-12-26 (2841 s on 8
cores: spec rows 2640 s, planted faults 186 s). The slice's sign-off: SIGNOFF PASS. The macro's:
SIGNOFF OPEN, its one failed item the pending row read_energy (5.47 pJ, after the lean column's
three attempts, doc/failures.md); every other row and goal is met and every planted fault
caught. The commits after it change README.md and doc/ (the datasheet's plots redrawn from this
run by `make plots`; `make mc-long` on the lean column, doc/long_runs.md) and signoff/pending
(a reason's text, and the mc-long row, which that run cleared); no device, source, measure or
limit. The whole `.ci/run` was not repeated on them.

## The drawn column slice

layout/tr_colslice.py draws the even column of a bit with klayout.db (`make layout` writes
build/gds/tr_colslice.gds; layout/CONVENTIONS.txt has its layers and line positions):
precharge at the top, 16 mirrored cells between two tap rows, one mux leg, the write driver
and the SA, all on the kit's ordinary logic rules. The cells' n-well is on VDDA, the
periphery's wells on VDD. The SA's input pair and cross-coupled pairs sit in one row mirrored
about the SA's axis, with no dummies on the tail's diffusion since the lean column's redraw,
SAE running up the axis between SN and SP; DL and DLB are drawn alike (5.720 and 5.719 fF of
wiring over the slice, SN and SP 3.334 and 3.344 fF). `make colslice` signs it off alone
(signoff/colslice.toml: Magic and KLayout DRC, netgen LVS against
cells/levels/tr_colslice.spice, a write-read bench on its extraction at tt, ss_hot and ff_hot,
and the planted fault blb_mcon_missing). Picture: doc/tr_colslice.png (`make plot`).

| figure | value | run |
|---|---|---|
| bit cell | 5.84 x 1.40 um = 8.18 um2, against the estimate of about 9 um2 (5.4 x 1.7) | drawn pitch |
| slice | 6.10 x 55.07 um = 335.9 um2 bounding box, 321.6 um2 at the 5.84 um pitch (column core 32.9 um high, SA 12.2, write driver 7.4) | CI, colslice, tr_colslice.area_um2 |
| Magic and KLayout DRC, netgen LVS | 0 errors, matched | CI, colslice |
| read errors, write 1 and 0 then read | 0 | CI, colslice, tt, ss_hot, ff_hot |
| wiring of the slice | 99.5 fF in all: BL 6.0 fF, BLB 6.1, DL 5.7, PRE_B 1.5, SAE 4.5, a WL 1.5 to 1.7 | Magic extraction ("c"), `signoff extract signoff/colslice.toml tr_colslice` at 5a6edaa |

The even columns' inner nets are named as in a flat extraction: a cell's nodes are
`v(xram.xs.xb0.xev.xc0_q)` and `..._qb` (xcN for row N); DL and DLB are the bit's
`v(xram.xs.xb0.dl)` and `v(xram.xs.xb0.dlb)`.

## The timed model

model/tittle_ram.sv is the macro's pins in SystemVerilog for simulation (not synthesis): 32 x 8
storage, one access per CLK rise, Q changing only after a read, X on Q for a read whose
address, CE or SPEED is unknown or whose inputs break the 0.5 ns setup or hold, accesses
ignored in SLEEP and X within 30 ns of SLEEP falling. An edge with CE moving in its setup or hold
window may or may not be an access: the addressed word goes X unless WE = 0, and Q unless WE = 1;
so does an access within 10 ns of the last, and a read still in flight when another edge comes.
Its access time is the sum of the read path's stages,

    t_access = t_clk_go + t_go_wlen + t_wlen_sae(SPEED) + t_sae_dout + t_dout_q

read per corner and setting from model/delays.svh, which `make model` writes (generated by
benches/model_match.py --collect; the corner is the parameter CORNER). The bench model_match
(benches/model_match.py, a command bench) makes those stages at its corner: the control path
(tr_ctrl, tr_timer, tr_rowdec on the macro's measured loads, benches/model/ctrl_path.sp), then
the column path (the extracted slice, the odd column's leg and tr_dout into cq, with WL, PRE_B
and SAE placed as the first stage measured them, benches/model/col_path.sp), then the model in
Icarus compiled against model/delays.svh as it ships (benches/model/access_tb.sv), and compares
the model's access time with a whole-macro read of the same run (read_timing's deck): error_pct,
limit 10 %, goal 5 %. It prints the stages it measured (which `make model` collects) and
stage_drift_pct, the model's stage that differs most from them (row model_stages_current,
within 1 %): a table not regenerated after a cell change fails there.

| corner | FAST: model / macro, ns | error | SAFE: model / macro, ns | error |
|---|---|---|---|---|
| tt | 2.039 / 2.111 | 3.4 % | 3.168 / 3.212 | 1.4 % |
| ss_hot | 2.953 / 2.983 | 1.0 % | 4.191 / 4.241 | 1.2 % |
| ff_hot | 1.539 / 1.581 | 2.7 % | 2.583 / 2.644 | 2.3 % |
| sf_cold | 2.857 / 2.898 | 1.4 % | 4.178 / 4.242 | 1.5 % |
| fs_hot | 2.532 / 2.557 | 1.0 % | 3.691 / 3.733 | 1.1 % |

Run: model_match in the CI run named under Results (69bbdd7), against model/delays.svh as
`make model` wrote it on these cells (stage drift at most 0.02 %). The model
reads 1.0 to 3.4 % early at every corner, mostly in the control path, and mostly from the macro
deck's coarser time step (0.1 ns against the stage bench's 5 ps): at tt, FAST, on the design
before the lean column, CLK to GO / GO to WLEN / WLEN to SAE read 0.478 / 0.541 / 0.386 ns in the stage
bench, 0.486 / 0.575 / 0.405 ns in the same bench at a 0.1 ns step, and 0.485 / 0.586 / 0.435 ns
inside the macro read (ngspice run directly on model_match's decks, 2026-12-25). The macro's access
figures likely read a few per cent long.

## The self-test engine

rtl/march_cm.sv runs March C- (up w0; up r0,w1; up r1,w0; down r0,w1; down r1,w0; up r0) over
the 32 words with two data backgrounds (0x00/0xFF and the address-unique word), in SAFE and
then FAST; it drives SPEED itself, changing it only between idle cycles, and reports done, fail,
the first failing address and its setting. Its pins to the macro launch at the falling clock
edge, so the macro's 0.5 ns setup and hold have 5 ns each. A read drives the complement of the
expected word on D, so a macro whose reads return D fails. tb/tb_march.sv runs it on the timed
model at all five corners (tb/logic_sim.sh, bench bist_sim): it checks every access against its
own March stream (D on reads too), the counts of reads and writes, SPEED, the pin timing, a pass
with one model bit stuck (the engine must fail at word 13), and X on any output after reset. The
SDC takes mem_q as valid 4.242 ns after CLK, the datasheet's SAFE access at sf_cold. flow/ takes it
through the kit's stock OpenROAD flow on sky130hd at 10 ns (bench bist_flow, `make flow`).

| figure | value | run |
|---|---|---|
| March C- on the model, both settings, five corners (bist_sim) | 0 failures; with one model bit stuck the engine fails at word 13 | CI |
| the flow at 10 ns: setup / hold slack (ss_n40C_1v60 / ff_100C_1v95) | 0.733 / 0.164 ns | CI, bist_flow |
| at the macro's pins: setup / hold slack | 1.832 / 1.203 ns | CI, bist_flow |
| untimed ports / router and KLayout DRC violations | 0 / 0 | CI, bist_flow |
| leakage (the kit's Liberty) | 0.00085 uA | CI, bist_flow |

## The two commands

    make          # the main job: the whole array writes and reads every word at typical,
                  # checkerboard and inverse, FAST and SAFE, and prints its bit errors
    make test     # what CI runs: the measurement tests (pytest), the slice's sign-off, then
                  # the whole sign-off

`make crossings` runs each block's shortest bench at the crossings of the ranges (outside CI;
the table is in doc/design_review.rst), `make cost` tables the last sign-off's core-minutes and
memory by bench. `make caphigh` runs read_timing's rows at ss_hot with the slice's wiring
capacitance at the kit's cap-high corner, which the sign-off's extraction does not reach
(build/caphigh; about 4 minutes on 2 cores; signoff/pending).

`make flow` takes the March C- engine (rtl/march_cm.sv) through the kit's stock flow on sky130hd
and times it (build/flow; about 3 minutes on 2 cores). `make model` runs model_match at the five
corners and both settings and writes model/delays.svh (about 30 minutes on 2 cores).

The long runs, outside CI, are recorded in doc/long_runs.md: `make array-extracted` (the whole
array on the extracted slice at the corners and at the crossings, PART=corners|crossings|all)
and `make mc-long` (1,000 mismatch samples of the cell and the SA at each corner, PART=cell|sa|all);
CORES=N sets each group's cores, and `python3 tools/long_runs.py` tables their out folders.
`make plots REPORT=...` draws the datasheet's plots in doc/ and prints its tables from a
sign-off report.

`make sim BENCH=read_timing CORNER=ss_hot` runs one bench at one corner. On a fresh machine of
this kind both commands install what they need (tools/setup.sh: the Python packages numpy and
pytest, and KLayout's Python module where the machine's Python lacks it; the simulators, the
kit and signoff come with the machine, and setup stops with a clear
message if one is missing).

## Sign-off

The project needs the tool `signoff` (on the machine's PATH), which judges what the project
built: it runs every bench deck at every corner and mismatch sample that the rows ask for, and
compares the project's copy of the locked limits with the lock. Its last line is the verdict.
Only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the
project's list of unmet figures and unbuilt parts, signoff/pending, which CI prints; SIGNOFF
FAIL or ERROR fails CI.

## Where things are

| path | what |
|---|---|
| cells/*.spice | leaf blocks: tr_cell, tr_precharge, tr_muxleg, tr_wdrv, tr_sa, tr_dout, tr_rowdec, tr_timer, tr_ctrl |
| cells/levels/*.spice | the levels above (column, slice, bit, macro); tittle_ram_split is the macro with its periphery supply split by block, for the energy bench; tr_colslice is the drawn slice's schematic |
| layout/ | tr_colslice.py (the drawn column slice), plot_colslice.py (its picture), CONVENTIONS.txt |
| benches/*.sp | macro benches (generated from their cycle lists by benches/gen/macro_benches.py, with their stimulus, initial state and measures in benches/inc/; `make decks` checks they are current) and the cell and SA benches |
| benches/blocks/*.sp | block benches: row decoder (race and edges; all 16 addresses), SA with Q driver, control with timer (its sources and capture checks in benches/blocks/inc/, generated by benches/gen/ctrl_timer_stim.py) |
| benches/model_match.py, benches/model/ | the model's stage benches and its comparison with the macro (bench model_match) |
| model/ | tittle_ram.sv (the timed model), delays.svh (its stage delays, generated by `make model`) |
| rtl/march_cm.sv | the March C- self-test engine |
| tb/ | tb_march.sv (the engine on the model, bench bist_sim), tb_model.sv (the model alone, bench model_sim) |
| flow/ | the engine's stock-flow configuration (config.mk), its SDC with the macro's pin setup and hold, run.sh (bench bist_flow), its timing and power scripts |
| meas/ | SNM (largest square in the smaller lobe) and write margin, with pytest tests in tests/ |
| signoff/ | tittle_ram.limits.toml (equal copy of the lock), tittle_ram.toml (cells, benches, own rows, faults), colslice.toml (the drawn slice alone), pending |
| tests/faults/ | planted faults (patches) that signoff applies to a copy: rows_aliased, q_bits_shorted, mirror_grounded, even_leg_off, fast_pair_one_unit (macro); march_skip_r0 (engine); model_no_hold (model); macro_pins_untimed (the engine's SDC); blb_mcon_missing (slice) |
| tools/ | setup.sh (what the targets install), caphigh.py (`make caphigh`), crossings.sh (`make crossings`), cost_table.py (`make cost`), long_runs.py (the long runs' tables), plots.py and datasheet_tables.py (`make plots`) |
| doc/datasheet.md | pins, timing, margins, standby, energy, area, each figure with its view and run |
| doc/long_runs.md | the long runs: what ran, on which commit, their results and misses, and what did not run |
| doc/design_review.rst | the review findings and the run or row that shows each closed, the crossings, CI's cost |
| doc/failures.md | each design failure met, with its cause and fix |

## Changes to the plan's ports

- tr_rowdec takes GO (second review, case 2): the replica path that makes DECRDY starts from it.
- tr_ctrl gives SLPI, the internal sleep, to tr_timer's SLEEP (second review, case 1): SLEEP
  takes effect only once the access in flight has finished.
- Periphery PMOS that are off in standby are at L = 0.2 um, not 0.3 (plan, standby budget):
  1.15 nA/um at ff_hot keeps the macro near 0.26 uA in standby (limit 15 uA).
- A FAST read ends its wordline a few gate delays after it rises (WLS behind two inverters),
  apart from SAE; a SAFE read keeps it on until SAE (plan: WL off at SAE in both). WLEN is
  gated into the four predecoded PA lines, and the rows are NAND2(PA.WLEN, PB).
