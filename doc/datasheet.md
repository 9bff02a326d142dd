# tittle-ram datasheet

256-bit 6T SRAM hard macro on SKY130: 32 words x 8 bits, one port, one access per rising CLK
edge at a 10 ns cycle, 1.62 to 1.98 V, -40 to 125 C. A SPEED pin chooses FAST (1) or SAFE (0):
SAFE waits longer before sensing and trades access time for sense margin. SLEEP stops the clock
and the reference current and holds the array and Q.

Each figure says how it was made: **extracted** (a macro bench whose eight even columns are the
drawn slice's extraction, capacitance only; the rest schematic), **schematic**, **model** (the
timed SystemVerilog model) or **drawn** (the layout's geometry), and names its run. "CI" is
`.ci/run` on a clean clone, named at the end.

## Pins

| pin | dir | function |
|---|---|---|
| CLK | in | rising edge starts an access |
| CE | in | 1: access, 0: idle cycle; sampled at CLK rise |
| WE | in | 1 write, 0 read; sampled at CLK rise |
| A[4:0] | in | word address (A[4:1] row, A[0] column of the pair); sampled at CLK rise |
| D[7:0] | in | write data; sampled at CLK rise |
| Q[7:0] | out | read data; changes only after a read, holds through writes, idle cycles and SLEEP |
| SPEED | in | 1 FAST, 0 SAFE; change it only while CE = 0 |
| SLEEP | in | 1 standby; the first access at least t_wake after it falls |
| IBIAS | in | 20 uA into the pin from a PMOS mirror (never an ideal source); < 10 nA flows in SLEEP |
| VDD, VDDA, VSS | supply | periphery, array rail (tied to VDD), ground |

SLEEP's fall takes effect only while CLK is low: an edge is taken only after CLK has been low
with SLEEP low, so a fall within a CLK-high phase starts no access, and t_wake counts from the
later of SLEEP's fall and CLK's fall.

Inputs are driven through 1 kohm from 100 ps edges in every bench; each Q drives 20 fF.

## Timing

| parameter | value | how |
|---|---|---|
| cycle | 10 ns, both settings | extracted: array_rw writes and reads all 32 words back to back at every corner (CI) |
| setup, every sampled input | 0.5 ns | extracted: array_rw holds every input valid only 0.5 ns either side of its edge, 0 bit errors at every corner and setting (CI) |
| hold, every sampled input | 0.5 ns | as setup |
| t_wake, SLEEP falling to the next access edge | 19.5 ns tested (limit 30 ns) | extracted: wake, 0 bit errors at ss_hot, ff_hot, sf_cold (CI) |

Read access, CLK rising to Q valid (ns): worst bit and read of read_timing, extracted (CI), and
the timed model's sum of stages (model, model_match in the same CI run).

| corner | FAST, extracted | FAST, model | SAFE, extracted | SAFE, model |
|---|---|---|---|---|
| tt (1.80 V, 25 C) | 2.110 | 2.039 | 3.212 | 3.168 |
| ss_hot (1.62 V, 125 C) | 2.983 | 2.953 | 4.239 | 4.191 |
| ff_hot (1.98 V, 125 C) | 1.557 | 1.539 | 2.643 | 2.583 |
| sf_cold (1.62 V, -40 C) | 2.898 | 2.857 | 4.242 | 4.178 |
| fs_hot (1.62 V, 125 C) | 2.557 | 2.532 | 3.733 | 3.691 |

FAST meets the specification's 4.0 ns at the slow corner, and its 3.0 ns stretch. SAFE is not
bounded by the specification. Access time per corner and setting: doc/access_by_corner.png.

Read stages of the model (model/delays.svh, `make model` on these cells: model_stages_current 0.02 % in CI), ns, FAST / SAFE
where they differ:

| corner | CLK to GO | GO to WLEN | WLEN to SAE | SAE to DOUT | DOUT to Q |
|---|---|---|---|---|---|
| tt | 0.459 | 0.549 | 0.400 / 1.529 | 0.387 | 0.244 |
| ss_hot | 0.644 | 0.791 | 0.572 / 1.812 | 0.600 / 0.597 | 0.348 |
| ff_hot | 0.350 | 0.402 | 0.301 / 1.346 | 0.304 / 0.303 | 0.182 |
| sf_cold | 0.657 | 0.823 / 0.824 | 0.540 / 1.859 | 0.483 / 0.484 | 0.355 |
| fs_hot | 0.547 | 0.663 | 0.494 / 1.656 | 0.533 / 0.531 | 0.295 |

## Sense margin

| figure | value | how |
|---|---|---|
| data-line differential at SAE, FAST / SAFE, ss_hot | 390 / 1567 mV (limits 100 / 150) | extracted, read_timing (CI) |
| the same, least over the five corners | 355 mV (fs_hot) / 1557 mV (sf_cold) | extracted, read_timing (CI) |
| the same under mismatch, FAST, least of 10 samples at ss_hot and 10 at sf_cold | 277 mV, 0 read errors | extracted, read_mc (CI) |
| SA input offset on its data-line load: mean, sigma | -1.99 mV, 10.29 mV (tt); -1.65, 9.92 (ss_hot) | extracted, sa_offset, 100 samples a corner (CI) |
| SA offset, abs(mean) + 4 sigma | 43.2 mV (limit 50) | as above |

## Cell margins (schematic, 100 mismatch samples a corner, CI)

| corner | read SNM mean | sigma | mean - 4 sigma | write margin mean | sigma | mean - 4 sigma |
|---|---|---|---|---|---|---|
| tt | 454.8 | 8.3 | 421.8 | 722.6 | 22.5 | 632.7 |
| ss_hot | 418.6 | 8.3 | 385.4 | 576.5 | 22.2 | 487.6 |
| ff_hot | 419.1 | 8.8 | 383.8 | 781.5 | 17.3 | 712.5 |
| sf_cold | 381.3 | 8.1 | 348.9 | 727.4 | 22.1 | 639.0 |
| fs_hot | 435.8 | 8.4 | 402.3 | 516.8 | 22.5 | 427.0 |

mV. Read SNM with the wordline on and both bitlines at VDD; write margin is the bitline level,
rising from 0 V, at which the cell no longer flips. In the specification's form (worst mean
less four times the worst sigma over the corners): read SNM 346 mV (limit 60), write margin
427 mV (limit 100), with the lean column's cell (access 0.42/0.3 um). The read butterfly at tt with its square: doc/snm_butterfly_tt.png.
The long Monte Carlo run (`make mc-long`, 1,000 samples a corner, schematic, doc/long_runs.md,
2026-12-26 on the present cell): read SNM 347.9 mV and write margin 420.6 mV in the same form,
least samples 353.8 mV (sf_cold) and 425 mV (fs_hot). The SA's offset over 1,000 samples a
corner: sigma 11.5 mV at most (ff_hot; limit 12.5), abs(mean) + 4 sigma 47.2 mV (limit 50).

## Standby and energy

| figure | value | how |
|---|---|---|
| standby, SLEEP, CLK stopped, ff_hot (1.98 V, 125 C) | 0.240 uA (limit 15) | extracted, standby (CI) |
| the same with CLK running | 0.258 uA | extracted, standby (CI) |
| standby, tt (1.80 V, 25 C) | 0.049 uA | extracted, standby at tt (`signoff sim`, 2026-12-25, on the design before the lean column) |
| IBIAS pin in SLEEP, ff_hot | 0.29 nA (limit 10) | extracted, standby (CI) |
| read energy, FAST, tt, every Q and address bit toggling | 5.47 pJ (limit 5: **unmet**) | extracted, read_energy (CI; the same figures in `signoff sim` at 5a6edaa, build/re_base) |
| shares of that read: control, timer (with the IBIAS pin), decoder, columns, Q, array | 1.39, 1.36, 0.76, 1.67, 0.29, 0.00 pJ | as above |
| the columns' split: bitline precharge, SA core, SR latch, the rest; PRE_B chain (in the control's share) | 0.72, 0.71, 0.24, 0.00; 0.42 pJ | as above |
| write energy, tt, every cell of the word flipping | 5.48 pJ | extracted, read_energy at tt (as above) |
| self-test engine's leakage (not in the macro's standby) | 0.00085 uA at tt | the kit's Liberty, bist_flow (CI) |

The read energy misses its limit (doc/failures.md): of the control's and timer's
2.75 pJ, about 1.2 pJ charge the lines the array sets (PRE_B, SEL, SAE, WLEN, RA) and 0.25 pJ
is the bias, which flows all cycle; in the columns the bitlines swing fully under the wordline
(0.72 pJ) and the SA's own nodes take 0.71 pJ, both set by the drawn slice.

## Area

| figure | value | how |
|---|---|---|
| bit cell | 5.84 x 1.40 um = 8.18 um2 | drawn (layout/tr_colslice.py) |
| column slice (16 cells, precharge, mux leg, write driver, SA) | 6.10 x 55.07 um = 335.9 um2 bounding box (321.6 um2 at the 5.84 um pitch) | drawn, colslice (CI) |
| macro, estimate | about 8,100 um2 | not drawn: 8 slices and 8 plain columns (16 cells, precharge, mux leg: 5.84 x 35.5 um each) 4,430 um2, and 730 periphery devices (control, timer, decoder, Q drivers) at the slice periphery's 5.1 um2 a device, 3,700 um2 |

The drawn slice: doc/tr_colslice.png.

## Reads at ss_hot

doc/read_fast_ss_hot.png and doc/read_safe_ss_hot.png: a FAST and a SAFE read at ss_hot (WL, BL and BLB,
SAE, Q), read_timing's deck of the CI run of 69bbdd7 rerun with those lines saved (tools/plots.py).

## Runs

CI: `.ci/run` on a clean clone of commit 69bbdd7 with an empty HOME, 2026-12-26 (README,
Results, which lists what the commits after it change). `signoff sim` runs: one bench at
one corner on this machine, on the dates given.
