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

RESULTS

## The two commands

    make          # the main job: the whole array writes and reads every word at typical,
                  # checkerboard and inverse, FAST and SAFE, and prints its bit errors
    make test     # what CI runs: the measurement tests (pytest), then the whole sign-off

`make sim BENCH=read_timing CORNER=ss_hot` runs one bench at one corner. On a fresh machine of
this kind both commands install what they need (tools/setup.sh: the Python packages numpy and
pytest; the simulators, the kit and signoff come with the machine, and setup stops with a clear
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
| cells/levels/*.spice | the levels above (column, slice, bit, macro); tittle_ram_split is the macro with its periphery supply split by block, for the energy bench |
| benches/*.sp | macro benches (generated from their cycle lists by benches/gen/macro_benches.py; `make decks` checks they are current) and the cell and SA benches |
| benches/blocks/*.sp | block benches: row decoder, SA with Q driver, control with timer |
| meas/ | SNM (largest square in the smaller lobe) and write margin, with pytest tests in tests/ |
| signoff/ | tittle_ram.limits.toml (equal copy of the lock), tittle_ram.toml (cells, benches, own rows, faults), pending |
| tests/faults/ | planted faults (patches) that signoff applies to a copy |
| docs/review.md, doc/design_review.rst | the review findings and the run or row that shows each closed |
| docs/failures.md | each design failure met, with its cause and fix |

## Changes to the plan's ports

- tr_rowdec takes GO (second review, case 2): the replica path that makes DECRDY starts from it.
- tr_ctrl gives SLPI, the internal sleep, to tr_timer's SLEEP (second review, case 1): SLEEP
  takes effect only once the access in flight has finished.
- Periphery PMOS that are off in standby are at L = 0.2 um, not 0.3 (plan, standby budget):
  1.15 nA/um at ff_hot keeps the macro at about 0.06 uA in standby and cut the read energy.
