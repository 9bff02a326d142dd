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

Inputs are driven through 1 kohm from 100 ps edges in every bench; each Q drives 20 fF.

## Timing

| parameter | value | how |
|---|---|---|
| cycle | 10 ns, both settings | extracted: array_rw writes and reads all 32 words back to back at every corner (CI) |
| setup, every sampled input | 0.5 ns | extracted: array_rw holds every input valid only 0.5 ns either side of its edge, 0 bit errors at every corner and setting (CI) |
| hold, every sampled input | 0.5 ns | as setup |
| t_wake, SLEEP falling to the next access edge | 19.5 ns tested (limit 30 ns) | extracted: wake, 0 bit errors at ss_hot, ff_hot, sf_cold (CI) |

Read access, CLK rising to Q valid (ns): worst bit and read of read_timing, extracted (CI), and
the timed model's sum of stages (model, model_match runs of 2026-12-25).

| corner | FAST, extracted | FAST, model | SAFE, extracted | SAFE, model |
|---|---|---|---|---|
| tt (1.80 V, 25 C) | 2.040 | 1.959 | 3.183 | 3.094 |
| ss_hot (1.62 V, 125 C) | 2.884 | 2.818 | 4.135 | 4.066 |
| ff_hot (1.98 V, 125 C) | 1.554 | 1.495 | 2.649 | 2.546 |
| sf_cold (1.62 V, -40 C) | 2.841 | 2.744 | 4.184 | 4.074 |
| fs_hot (1.62 V, 125 C) | 2.517 | 2.422 | 3.702 | 3.591 |

FAST meets the specification's 4.0 ns at the slow corner, and its 3.0 ns stretch. SAFE is not
bounded by the specification. Access time per corner and setting: doc/access_by_corner.png.

Read stages of the model (model/delays.svh), ns, FAST / SAFE where they differ:

| corner | CLK to GO | GO to WLEN | WLEN to SAE | SAE to DOUT | DOUT to Q |
|---|---|---|---|---|---|
| tt | 0.478 | 0.541 | 0.386 / 1.520 | 0.339 | 0.216 |
| ss_hot | 0.668 | 0.774 | 0.552 / 1.801 | 0.521 | 0.302 |
| ff_hot | 0.365 | 0.411 | 0.290 / 1.338 | 0.269 / 0.271 | 0.161 |
| sf_cold | 0.681 | 0.776 | 0.516 / 1.844 | 0.442 | 0.329 |
| fs_hot | 0.567 | 0.665 | 0.478 / 1.647 | 0.460 | 0.252 |

## Sense margin

| figure | value | how |
|---|---|---|
| data-line differential at SAE, FAST / SAFE, ss_hot | 521 / 1698 mV (limits 100 / 150) | extracted, read_timing (CI) |
| the same, least over the five corners | 426 / 1674 mV (fs_hot) | extracted, read_timing (CI) |
| the same under mismatch, FAST, least of 10 samples at ss_hot and 10 at sf_cold | 374 mV, 0 read errors | extracted, read_mc (CI) |
| SA input offset on its data-line load: mean, sigma | -0.83 mV, 7.38 mV (tt); -0.64, 7.18 (ss_hot) | extracted, sa_offset, 100 samples a corner (CI) |
| SA offset, abs(mean) + 4 sigma | 30.4 mV (limit 50) | as above |

## Cell margins (schematic, 100 mismatch samples a corner, CI)

| corner | read SNM mean | sigma | mean - 4 sigma | write margin mean | sigma | mean - 4 sigma |
|---|---|---|---|---|---|---|
| tt | 384.4 | 9.7 | 345.8 | 805.9 | 24.6 | 707.4 |
| ss_hot | 344.7 | 10.0 | 304.7 | 677.1 | 24.1 | 580.7 |
| ff_hot | 332.1 | 10.2 | 291.2 | 940.2 | 20.0 | 860.1 |
| sf_cold | 324.7 | 9.3 | 287.5 | 768.7 | 24.3 | 671.7 |
| fs_hot | 370.3 | 10.2 | 329.3 | 610.9 | 24.4 | 513.2 |

mV. Read SNM with the wordline on and both bitlines at VDD; write margin is the bitline level,
rising from 0 V, at which the cell no longer flips. In the specification's form (worst mean
less four times the worst sigma over the corners): read SNM 284 mV (limit 60), write margin
512 mV (limit 100). The read butterfly at tt with its square: doc/snm_butterfly_tt.png.
The long Monte Carlo run (`make mc-long`, 1,000 samples a corner, schematic, doc/long_runs.md)
gives read SNM mean - 4 sigma 290 mV at worst (sf_cold) and write margin 506 mV (fs_hot); the
least single samples are 293 and 511 mV.

## Standby and energy

| figure | value | how |
|---|---|---|
| standby, SLEEP, CLK stopped, ff_hot (1.98 V, 125 C) | 0.328 uA (limit 15) | extracted, standby (CI) |
| the same with CLK running | 0.319 uA | extracted, standby (CI) |
| standby, tt (1.80 V, 25 C) | 0.049 uA | extracted, standby at tt (`signoff sim`, 2026-12-25) |
| IBIAS pin in SLEEP, ff_hot | 0.29 nA (limit 10) | extracted, standby (CI) |
| read energy, FAST, tt, every Q and address bit toggling | 7.42 pJ (limit 5: **unmet**) | extracted, read_energy (CI) |
| shares of that read: control, timer, decoder, columns, Q, array | 2.21, 1.45, 0.88, 2.60, 0.29, 0.00 pJ | as above |
| write energy, tt, every cell of the word flipping | 6.74 pJ | extracted, read_energy at tt (`signoff sim`, 2026-12-25) |
| self-test engine's leakage (not in the macro's standby) | 0.00085 uA at tt | the kit's Liberty, bist_flow (`signoff sim`, 2026-12-25) |

The read energy misses its limit after three recorded attempts (doc/failures.md): the SA core
and latch (1.25 pJ) and the bitlines' full swing under the cell's read current (1.05 pJ) are
what is left, and both need tr_sa and tr_cell to change with the slice redrawn.

## Area

| figure | value | how |
|---|---|---|
| bit cell | 5.84 x 1.40 um = 8.18 um2 | drawn (layout/tr_colslice.py) |
| column slice (16 cells, precharge, mux leg, write driver, SA) | 5.84 x 59.3 um = 346.4 um2 | drawn, colslice (CI) |
| macro, estimate | about 8,100 um2 | not drawn: 8 slices and 8 plain columns (16 cells, precharge, mux leg: 5.84 x 35.5 um each) 4,430 um2, and 730 periphery devices (control, timer, decoder, Q drivers) at the slice periphery's 5.1 um2 a device, 3,700 um2 |

The drawn slice: doc/tr_colslice.png.

## Reads at ss_hot

doc/read_fast_ss_hot.png and doc/read_safe_ss_hot.png: a FAST and a SAFE read at ss_hot (WL, BL and BLB,
SAE, Q), read_timing's deck of the CI run of 909ab4b rerun with those lines saved (tools/plots.py).

## Runs

CI: `.ci/run` on a clean clone of commit ca17d68 with an empty HOME, 2026-12-25 (README,
Results). Its figures equal those of the earlier CI run of 909ab4b in every row that both ran,
but wake at sf_cold (0 bits now); the plots that name 909ab4b show the same figures.
`signoff sim` runs: one bench at one corner on this machine, 2026-12-25.
