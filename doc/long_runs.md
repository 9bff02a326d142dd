# Long runs

The two long make targets, run outside CI on 2026-12-25 on this machine (8 cores shared with
other work; at most four simulations of these runs at once, one ngspice thread each):

- `make mc-long`: mismatch samples of the cell (benches snm, write_margin) and of the SA
  (sa_offset) at the five corners, `signoff sim ... --samples N`; PART=cell|sa|all,
  MC_SAMPLES (1,000), MC_SEED for another draw, CORES.
- `make array-extracted`: array_rw, the whole macro with the drawn slice extracted in every bit,
  at the five corners and at the crossings of tools/crossings.sh; a group is one point and one
  setting with its patterns swept (PATTERNS, 0,1,2), one out folder each; PART=corners|
  crossings|all, CORES. `make -j4 array-extracted CORES=1` runs four groups at once.

The design is that of commit 066053d throughout: the runs started at 066053d, 7c5c53d,
4334542, 6590f7d and 355d964, which differ only in tools/, the Makefile, the README and doc/
(no file under cells/, benches/, layout/, meas/ or signoff/ changed; the ff 125 C groups started
under 4334542 with the Makefile's later form, 7c3e42f, already in the tree). The tables below are
`python3 tools/long_runs.py` on the out folders (build/array_extracted, build/mc_long; not
committed).

## What ran, in this order

1. **mc-long, cell** (group `cell`): snm and write_margin, 1,000 samples at each of the five
   corners, `signoff sim signoff/tittle_ram.toml snm write_margin --corner
   tt,ss_hot,ff_hot,sf_cold,fs_hot --samples 1000 -j 4` (the recipe of `make mc-long PART=cell`,
   started as a direct command before the target was committed), 13:02 to 13:52 UTC. Every sample gave a
   figure; no row missed.
2. **array-extracted, crossings** (24 runs asked): the three crossings inside the ranges (ss -40 C
   1.62 V, ff -40 C 1.98 V, ff 125 C 1.62 V) in both settings and the two 1.45 V ones in SAFE,
   patterns 0, 1 and 2 each, `make ax/GROUP CORES=1` four at a time (what `make -j4
   array-extracted PART=crossings CORES=1` does), 13:52 to 15:17. All 24 gave a figure; **one
   missed: 3 bits at ff 125 C 1.62 V, FAST, pattern 2** (word 29 read 0xFF for 0x5D). The same
   deck and extraction with the default step control in place of the decks' loosened one (trtol
   14, bypass) reads every word right: 0 bits, 740 s of analysis against 444 s (run directly,
   build/diag; review case L1). The ff -40 C 1.98 V runs take 21 to 26 minutes each, three times
   the others.
3. **array-extracted, corners, pattern 2** (10 runs asked, 4 ran): ff_hot FAST and SAFE,
   fs_hot FAST and sf_cold FAST, `make ax/CORNER.SETTING CORES=1 PATTERNS=2`, 15:08 to 15:29.
   **sf_cold FAST missed: 8 bits**, word 24 (row 12, the drawn slice) read 0x07 for 0xF8, the
   complement that its cells held before it was written (review case L2). The same deck and
   extraction with the default step control reads every word right: 0 bits, 1,310 s of analysis
   against 616 s (run directly after the target's runs, 15:34 to 16:00 UTC, beside CI). The
   other three read every word right.
4. **mc-long, SA** (group `sa`, then `sa-seed2`): what time was left, 6 samples at each corner
   (seed 1) and 4 more (`MC_SEED=2`, samples 20001 to 20004), 15:19 to 15:32. Samples 1 to 6 at
   tt and ss_hot repeat CI's own first six exactly (same seeds), so the new draws are the other
   three corners' and the second seed's. signoff's row sa_offset (sigma <= 12.5 mV) misses at
   ff_hot on 6 samples (13.8 mV); six samples fix a sigma only within a factor of about two
   (0.6 to 2.5 times it, 95 %), and the second draw gives 9.7 mV there.

5. **mc-long, SA at tt, 400 samples** (a separate run, 2 cores, in build/mc_sa_tt): `signoff sim
   signoff/tittle_ram.toml sa_offset --corner tt --samples 400 -j 2` on commit 0b33e35 (the same
   design), 14:42 to 15:35 UTC: samples 1 to 400 of the 1,000 that the target draws at tt. Sigma
   7.49 mV, mean -0.57 mV (abs(mean) + 4 sigma 30.5 mV against 50), least and greatest -21.0 and
   +21.9 mV; no search ended at its bound; latch memory 0.098 mV at most. All four SA rows met.

The plots' runs (tools/plots.py): one nominal snm run at tt (build/plots/snm_tt), and the
read_timing deck and netlist of the sign-off report of 909ab4b rerun once at ss_hot in each
setting with the plotted lines saved (build/plots/read_fast, read_safe; 2.88395 and 4.13462 ns,
as in the report).

Two groups of the first round (ss -40 C) and both ff -40 C groups ran under the target's first
form, in which signoff added the row bit_errors_1v45's 1.45 V supply to each point at that
corner; those extra points (patterns 0 and 1 at 1.45 V, -40 C: outside every range) were
stopped, the ss ones 4 minutes in and the ff ones as they started, which is why those four
groups end with exit 143 and print no rows (doc/failures.md). Their asked-for runs all
finished; the tables read each run's own log.

## Not run here

- **Patterns 0 and 1 at the five corners, both settings.** These are exactly what the locked row
  bit_errors runs in CI on the same deck and the same extraction: 20 runs, 0 bit errors in the
  CI run of 909ab4b (README, Results). They were not rerun.
- **Pattern 2 at tt and ss_hot, FAST**: CI's row address_pattern runs these (0 bits, 909ab4b).
- **Pattern 2 at tt, ss_hot, sf_cold and fs_hot, SAFE**: no time was left before 15:35.
- **sa_offset at 1,000 samples a corner**, on that design: 400 ran at tt (item 5) and 10 at each
  other corner (item 4); at about 12 s of a core a sample, 1,000 at five corners is some 1,000
  core-minutes, more than the whole window. The lean column's design has them all (the last
  section). CI's 100 samples at tt and ss_hot (sigma 7.38 and 7.18 mV) and the
  400 at tt stay the SA's figures.

## What the results say

- Cell: over 1,000 samples a corner, read SNM mean - 4 sigma is 290 mV at worst (sf_cold; the
  goal's worst mean less 4 x worst sigma, 324.9 - 4 x 9.98, is 285 mV) against 60 mV, and the
  least sample is 293 mV. Write margin mean - 4 sigma is 506 mV at worst (fs_hot; the goal's form
  gives 505.5 mV) against 100 mV, least sample 511 mV. Both agree with CI's 100-sample figures
  (284 and 512 mV) and are schematic, as the rows ask.
- Array: the three crossings inside the ranges and the two 1.45 V ones read every word right in
  every pattern and setting on the deck as it stands, except one run (L1) that the default step
  control clears. At the corners, pattern 2 failed once, at sf_cold in FAST (L2), and the default step
  control clears that run too. Three wrong reads so far (wake at sf_cold in CI, L1, L2) came
  from the bit-error decks' loosened step control and none from the design; the control is not
  trusted until the decks run on the default one, which costs about 1.7 times the analysis.
- signoff calls every array_rw figure "on the schematic", though each of these runs holds the
  extraction of the drawn slice in all eight bits: its note names the blocks that have no layout
  (tr_ctrl, tr_timer, tr_rowdec, tr_dout, tr_cell and two more). The tables give the report's own
  word.

## Tables (tools/long_runs.py)

### make array-extracted (12 groups)

| out folder | commit | start (UTC) | end (UTC) | cores | exit | signoff's rows |
|---|---|---|---|---|---|---|
| build/array_extracted/ff_125_1v62-fast-p012 | 4334542 | 2026-12-25 14:23:35 | 2026-12-25 14:47:46 | 1 | 1 | 0 met, 4 missed: bit_errors, bit_errors_1v45, array_tt, address_pattern |
| build/array_extracted/ff_125_1v62-safe-p012 | 4334542 | 2026-12-25 14:23:35 | 2026-12-25 14:48:19 | 1 | 0 | 4 met, 0 missed |
| build/array_extracted/ff_hot-fast-p2 | 6590f7d | 2026-12-25 15:08:56 | 2026-12-25 15:17:57 | 1 | 0 | 4 met, 0 missed |
| build/array_extracted/ff_hot-safe-p2 | 355d964 | 2026-12-25 15:18:06 | 2026-12-25 15:28:51 | 1 | 0 | 4 met, 0 missed |
| build/array_extracted/ff_m40_1v98-fast-p012 | 7c5c53d | 2026-12-25 13:56:14 | 2026-12-25 15:06:07 | 1 | 143 | no rows printed (stopped or running) |
| build/array_extracted/ff_m40_1v98-safe-p012 | 7c5c53d | 2026-12-25 13:52:14 | 2026-12-25 15:08:53 | 1 | 143 | no rows printed (stopped or running) |
| build/array_extracted/fs_hot-fast-p2 | 355d964 | 2026-12-25 15:16:46 | 2026-12-25 15:26:23 | 1 | 0 | 4 met, 0 missed |
| build/array_extracted/sf_cold-fast-p2 | 355d964 | 2026-12-25 15:16:36 | 2026-12-25 15:27:42 | 1 | 1 | 0 met, 4 missed: bit_errors, bit_errors_1v45, array_tt, address_pattern |
| build/array_extracted/ss_0_1v45-safe-p012 | 6590f7d | 2026-12-25 14:47:56 | 2026-12-25 15:16:32 | 1 | 0 | 4 met, 0 missed |
| build/array_extracted/ss_70_1v45-safe-p012 | 6590f7d | 2026-12-25 14:48:26 | 2026-12-25 15:16:40 | 1 | 0 | 4 met, 0 missed |
| build/array_extracted/ss_m40_1v62-fast-p012 | 7c5c53d | 2026-12-25 13:52:14 | 2026-12-25 14:23:29 | 1 | 143 | no rows printed (stopped or running) |
| build/array_extracted/ss_m40_1v62-safe-p012 | 7c5c53d | 2026-12-25 13:52:14 | 2026-12-25 14:23:29 | 1 | 143 | no rows printed (stopped or running) |

| group | corner | temp (C) | vdd = vdda (V) | setting | pattern | bit errors | analysis (min) | netlist |
|---|---|---|---|---|---|---|---|---|
| ff_125_1v62-fast-p012 | ff_hot | 125 | 1.62 | FAST | 0 | 0 | 7.2 | schematic |
| ff_125_1v62-fast-p012 | ff_hot | 125 | 1.62 | FAST | 1 | 0 | 7.2 | schematic |
| ff_125_1v62-fast-p012 | ff_hot | 125 | 1.62 | FAST | 2 | **3** | 7.4 | schematic |
| ff_125_1v62-safe-p012 | ff_hot | 125 | 1.62 | SAFE | 0 | 0 | 7.5 | schematic |
| ff_125_1v62-safe-p012 | ff_hot | 125 | 1.62 | SAFE | 1 | 0 | 7.0 | schematic |
| ff_125_1v62-safe-p012 | ff_hot | 125 | 1.62 | SAFE | 2 | 0 | 8.0 | schematic |
| ff_hot-fast-p2 | ff_hot | 125 | 1.98 | FAST | 2 | 0 | 8.2 | schematic |
| ff_hot-safe-p2 | ff_hot | 125 | 1.98 | SAFE | 2 | 0 | 9.8 | schematic |
| ff_m40_1v98-fast-p012 | ff_hot | -40 | 1.98 | FAST | 0 | 0 | 22.9 | - |
| ff_m40_1v98-fast-p012 | ff_hot | -40 | 1.45 | FAST | 0 | **no result: stopped** | - | - |
| ff_m40_1v98-fast-p012 | ff_hot | -40 | 1.98 | FAST | 1 | 0 | 21.0 | - |
| ff_m40_1v98-fast-p012 | ff_hot | -40 | 1.45 | FAST | 1 | **no result: stopped** | - | - |
| ff_m40_1v98-fast-p012 | ff_hot | -40 | 1.98 | FAST | 2 | 0 | 23.6 | - |
| ff_m40_1v98-safe-p012 | ff_hot | -40 | 1.98 | SAFE | 0 | 0 | 24.1 | - |
| ff_m40_1v98-safe-p012 | ff_hot | -40 | 1.45 | SAFE | 0 | **no result: stopped** | - | - |
| ff_m40_1v98-safe-p012 | ff_hot | -40 | 1.98 | SAFE | 1 | 0 | 23.9 | - |
| ff_m40_1v98-safe-p012 | ff_hot | -40 | 1.45 | SAFE | 1 | **no result: stopped** | - | - |
| ff_m40_1v98-safe-p012 | ff_hot | -40 | 1.98 | SAFE | 2 | 0 | 26.1 | - |
| fs_hot-fast-p2 | fs_hot | 125 | 1.62 | FAST | 2 | 0 | 8.6 | schematic |
| sf_cold-fast-p2 | sf_cold | -40 | 1.62 | FAST | 2 | **8** | 10.3 | schematic |
| ss_0_1v45-safe-p012 | ss_hot | 0 | 1.45 | SAFE | 0 | 0 | 9.0 | schematic |
| ss_0_1v45-safe-p012 | ss_hot | 0 | 1.45 | SAFE | 1 | 0 | 8.8 | schematic |
| ss_0_1v45-safe-p012 | ss_hot | 0 | 1.45 | SAFE | 2 | 0 | 8.2 | schematic |
| ss_70_1v45-safe-p012 | ss_hot | 70 | 1.45 | SAFE | 0 | 0 | 8.4 | schematic |
| ss_70_1v45-safe-p012 | ss_hot | 70 | 1.45 | SAFE | 1 | 0 | 9.2 | schematic |
| ss_70_1v45-safe-p012 | ss_hot | 70 | 1.45 | SAFE | 2 | 0 | 7.9 | schematic |
| ss_m40_1v62-fast-p012 | ss_hot | -40 | 1.62 | FAST | 0 | 0 | 7.8 | - |
| ss_m40_1v62-fast-p012 | ss_hot | -40 | 1.45 | FAST | 0 | **no result: stopped** | - | - |
| ss_m40_1v62-fast-p012 | ss_hot | -40 | 1.62 | FAST | 1 | 0 | 7.6 | - |
| ss_m40_1v62-fast-p012 | ss_hot | -40 | 1.45 | FAST | 1 | **no result: stopped** | - | - |
| ss_m40_1v62-fast-p012 | ss_hot | -40 | 1.62 | FAST | 2 | 0 | 9.1 | - |
| ss_m40_1v62-safe-p012 | ss_hot | -40 | 1.62 | SAFE | 0 | 0 | 7.9 | - |
| ss_m40_1v62-safe-p012 | ss_hot | -40 | 1.45 | SAFE | 0 | **no result: stopped** | - | - |
| ss_m40_1v62-safe-p012 | ss_hot | -40 | 1.62 | SAFE | 1 | 0 | 7.9 | - |
| ss_m40_1v62-safe-p012 | ss_hot | -40 | 1.45 | SAFE | 1 | **no result: stopped** | - | - |
| ss_m40_1v62-safe-p012 | ss_hot | -40 | 1.62 | SAFE | 2 | 0 | 9.8 | - |

36 runs: 2 with bit errors, 8 without a result.

### make mc-long (3 groups)

| out folder | commit | start (UTC) | end (UTC) | cores | exit | signoff's rows |
|---|---|---|---|---|---|---|
| build/mc_long/cell | 066053d | 2026-12-25 13:02:23 | 2026-12-25 13:52:13 | 4 | unrecorded | 4 met, 0 missed |
| build/mc_long/sa | 355d964 | 2026-12-25 15:19:36 | 2026-12-25 15:28:00 | 1 | 1 | 3 met, 1 missed: sa_offset |
| build/mc_long/sa-seed2 | 355d964 | 2026-12-25 15:26:27 | 2026-12-25 15:32:19 | 1 | 0 | 4 met, 0 missed |

| group | bench | figure | corner | samples | failed | mean | sigma | mean - 4 sigma | abs(mean) + 4 sigma | least | greatest | signoff's mean / sigma | netlist |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cell | snm | read_snm_mv | tt | 1000 | 0 | 384.57 | 9.31 | 347.32 |  | 351.98 | 410.30 | 384.57 / 9.31 | schematic |
| cell | snm | read_snm_mv | ss_hot | 1000 | 0 | 344.87 | 9.65 | 306.26 |  | 311.41 | 371.74 | 344.87 / 9.65 | schematic |
| cell | snm | read_snm_mv | ff_hot | 1000 | 0 | 332.22 | 9.90 | 292.64 |  | 296.86 | 361.24 | 332.22 / 9.90 | schematic |
| cell | snm | read_snm_mv | sf_cold | 1000 | 0 | 324.86 | 8.64 | 290.31 |  | 293.41 | 347.10 | 324.86 / 8.64 | schematic |
| cell | snm | read_snm_mv | fs_hot | 1000 | 0 | 370.43 | 9.98 | 330.51 |  | 336.45 | 399.82 | 370.43 / 9.98 | schematic |
| cell | write_margin | write_margin_mv | tt | 1000 | 0 | 803.57 | 25.77 | 700.47 |  | 707.00 | 875.00 | 803.57 / 25.77 | schematic |
| cell | write_margin | write_margin_mv | ss_hot | 1000 | 0 | 674.69 | 25.31 | 573.46 |  | 579.00 | 743.00 | 674.69 / 25.31 | schematic |
| cell | write_margin | write_margin_mv | ff_hot | 1000 | 0 | 938.03 | 21.62 | 851.57 |  | 847.00 | 999.00 | 938.03 / 21.62 | schematic |
| cell | write_margin | write_margin_mv | sf_cold | 1000 | 0 | 766.43 | 25.41 | 664.78 |  | 671.00 | 835.00 | 766.43 / 25.41 | schematic |
| cell | write_margin | write_margin_mv | fs_hot | 1000 | 0 | 608.56 | 25.74 | 505.60 |  | 511.00 | 677.00 | 608.56 / 25.74 | schematic |
| sa | sa_offset | sa_offset_mv | tt | 6 | 0 | -2.67 | 11.26 | -47.72 | 47.72 | -13.18 | 11.04 | -2.67 / 11.26 | schematic |
| sa | sa_offset | sa_offset_mv | ss_hot | 6 | 0 | -2.12 | 10.90 | -45.72 | 45.72 | -12.30 | 11.43 | -2.12 / 10.90 | schematic |
| sa | sa_offset | sa_offset_mv | ff_hot | 6 | 0 | -2.72 | 13.77 | -57.80 | 57.80 | -16.89 | 13.67 | -2.72 / 13.77 | schematic |
| sa | sa_offset | sa_offset_mv | sf_cold | 6 | 0 | -2.91 | 9.79 | -42.08 | 42.08 | -12.11 | 9.18 | -2.91 / 9.79 | schematic |
| sa | sa_offset | sa_offset_mv | fs_hot | 6 | 0 | -1.68 | 11.26 | -46.73 | 46.73 | -12.01 | 12.40 | -1.68 / 11.26 | schematic |
| sa-seed2 | sa_offset | sa_offset_mv | tt | 4 | 0 | 0.46 | 6.94 | -27.29 | 28.22 | -6.93 | 9.18 | 0.46 / 6.94 | schematic |
| sa-seed2 | sa_offset | sa_offset_mv | ss_hot | 4 | 0 | 0.63 | 6.72 | -26.26 | 27.53 | -6.54 | 9.08 | 0.63 / 6.72 | schematic |
| sa-seed2 | sa_offset | sa_offset_mv | ff_hot | 4 | 0 | -0.22 | 9.73 | -39.12 | 39.12 | -12.21 | 11.13 | -0.22 / 9.73 | schematic |
| sa-seed2 | sa_offset | sa_offset_mv | sf_cold | 4 | 0 | 0.12 | 4.96 | -19.71 | 19.95 | -4.30 | 6.45 | 0.12 / 4.96 | schematic |
| sa-seed2 | sa_offset | sa_offset_mv | fs_hot | 4 | 0 | 0.68 | 7.31 | -28.56 | 29.93 | -7.62 | 9.67 | 0.68 / 7.31 | schematic |

## Reruns on the lean column (2026-12-26)

Six groups of `make array-extracted` again, each `make ax/GROUP CORES=1 PATTERNS=2`, one or two
at a time beside other work, on the lean column and the redrawn slice with the bit-error decks'
present step control (device bypass alone, no trtol): the two groups that had read wrong under
the loosened control (L1, L2), and pattern 2 in SAFE at the four corners that had not been run.
The cells are those of c351ec6 in every run (f898bfb changed benches and docs only); the
control, timer and decoder trims that came after are not in them. Both commits are of an
earlier history of the lean column that was not kept: that work went in as one commit,
5a6edaa, whose slice extracts as c351ec6's did (99.5 fF of wiring in 570 capacitors) and whose
control, timer and decoder carry the trims.

| group | commit | bits wrong | ngspice run (rusage, total elapsed) |
|---|---|---|---|
| sf_cold FAST, pattern 2 (L2) | c351ec6 | 0 | 531 s |
| ff 125 C 1.62 V FAST, pattern 2 (L1) | c351ec6 | 0 | 444 s |
| tt SAFE, pattern 2 | f898bfb | 0 | 489 s |
| ss_hot SAFE, pattern 2 | f898bfb | 0 | 527 s |
| sf_cold SAFE, pattern 2 | f898bfb | 0 | 696 s |
| fs_hot SAFE, pattern 2 | f898bfb | 0 | 516 s |

## mc-long on the lean column (2026-12-26)

The cell and the SA both changed with the lean column (access device 0.42/0.3, the StrongARM at
2/3 of its area), so the tables above are of the earlier design. `make mc-long PART=all CORES=8`
ran again, all eight cores to itself: the cell group (snm and write_margin, 1,000 samples at each
of the five corners) from 06:01 to 06:17 UTC, then the SA group (sa_offset, 1,000 samples at each
corner) from 06:17 to 07:24. The cells are those of 5a6edaa in both (the .run files name the
HEAD when each group started; the commits between changed docs only). Every sample gave a
figure, and every row met:

- Cell: read SNM, the goal's form over the five corners (worst mean less 4 x worst sigma) 381.4 -
  4 x 8.38 = 347.9 mV against 60, least sample 353.8 mV (sf_cold); write margin 514.8 - 4 x 23.55
  = 420.6 mV against 100, least sample 425 mV (fs_hot). CI's 100 samples give 346.0 and 427.0.
- SA: sigma 8.9 to 11.5 mV (at most 12.5), the largest at ff_hot, a corner CI's rows do not run
  (they take tt and ss_hot, 10.29 and 9.92 mV on 100 samples); abs(mean) + 4 sigma 47.2 mV at
  ff_hot against 50, and 40.7 over tt and ss_hot (CI's 100 samples there: 43.2 and 41.3). No
  search ended at its bound in 5,000 samples; latch memory 1.17 mV at most (ff_hot), against 5.

`python3 tools/long_runs.py` on these out folders (build/mc_long; its array table is empty here,
since build/array_extracted was not rerun):

| out folder | commit | start (UTC) | end (UTC) | cores | exit | signoff's rows |
|---|---|---|---|---|---|---|
| build/mc_long/cell | 49cb26f | 2026-12-26 06:01:31 | 2026-12-26 06:16:38 | 8 | 0 | 4 met, 0 missed |
| build/mc_long/sa | e6cf484 | 2026-12-26 06:16:38 | 2026-12-26 07:24:26 | 8 | 0 | 4 met, 0 missed |

| group | bench | figure | corner | samples | failed | mean | sigma | mean - 4 sigma | abs(mean) + 4 sigma | least | greatest | signoff's mean / sigma | netlist |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cell | snm | read_snm_mv | tt | 1000 | 0 | 454.96 | 7.82 | 423.68 |  | 426.08 | 475.39 | 454.96 / 7.82 | schematic |
| cell | snm | read_snm_mv | ss_hot | 1000 | 0 | 418.70 | 7.88 | 387.17 |  | 389.82 | 438.77 | 418.70 / 7.88 | schematic |
| cell | snm | read_snm_mv | ff_hot | 1000 | 0 | 419.20 | 8.38 | 385.67 |  | 386.71 | 442.56 | 419.20 / 8.38 | schematic |
| cell | snm | read_snm_mv | sf_cold | 1000 | 0 | 381.41 | 7.34 | 352.07 |  | 353.77 | 400.67 | 381.41 / 7.34 | schematic |
| cell | snm | read_snm_mv | fs_hot | 1000 | 0 | 435.95 | 8.05 | 403.76 |  | 406.79 | 457.14 | 435.95 / 8.05 | schematic |
| cell | write_margin | write_margin_mv | tt | 1000 | 0 | 720.51 | 23.49 | 626.54 |  | 633.00 | 785.00 | 720.51 / 23.49 | schematic |
| cell | write_margin | write_margin_mv | ss_hot | 1000 | 0 | 574.34 | 23.40 | 480.73 |  | 485.00 | 639.00 | 574.34 / 23.40 | schematic |
| cell | write_margin | write_margin_mv | ff_hot | 1000 | 0 | 780.10 | 18.10 | 707.69 |  | 707.00 | 833.00 | 780.10 / 18.10 | schematic |
| cell | write_margin | write_margin_mv | sf_cold | 1000 | 0 | 725.39 | 23.26 | 632.34 |  | 639.00 | 791.00 | 725.39 / 23.26 | schematic |
| cell | write_margin | write_margin_mv | fs_hot | 1000 | 0 | 514.77 | 23.55 | 420.59 |  | 425.00 | 579.00 | 514.77 / 23.55 | schematic |
| sa | sa_offset | sa_offset_mv | tt | 1000 | 0 | -1.02 | 9.93 | -40.74 | 40.74 | -31.05 | 31.54 | -1.02 / 9.93 | schematic |
| sa | sa_offset | sa_offset_mv | ss_hot | 1000 | 0 | -0.72 | 9.61 | -39.16 | 39.16 | -30.18 | 30.57 | -0.72 / 9.61 | schematic |
| sa | sa_offset | sa_offset_mv | ff_hot | 1000 | 0 | -1.30 | 11.48 | -47.23 | 47.23 | -35.35 | 40.33 | -1.30 / 11.48 | schematic |
| sa | sa_offset | sa_offset_mv | sf_cold | 1000 | 0 | -0.97 | 8.89 | -36.52 | 36.52 | -28.61 | 27.15 | -0.97 / 8.89 | schematic |
| sa | sa_offset | sa_offset_mv | fs_hot | 1000 | 0 | -0.58 | 9.74 | -39.54 | 39.54 | -30.66 | 32.81 | -0.58 / 9.74 | schematic |
