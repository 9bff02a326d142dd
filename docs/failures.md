# Design failures

Each failure met while designing, with its cause and its fix. Newest last.

## tr_cell benches (snm, write_margin)
- **A deck that never used {vdd} was refused by signoff.** Cause: the cell runs from VDDA and the
  first decks fed everything from {vdda}. Fix: WL and the bitlines come from {vdd} (the
  periphery's levels), the cell from {vdda}.
- **The SNM sweep came back truncated.** Cause: control-section vectors vanish once a second `dc`
  makes a new current plot. Fix: the deck keeps the numbers it needs in `set` variables.
- **The write-margin run took 11 s.** Cause: a 5 ps ceiling on the time step. Fix: a 100 ps
  ceiling with error control gives the same levels to 0.1 mV in about 1 s.
- **A comment claimed that a flip near the boundary ends within 3 ns.** Cause: a guess. Fix: it
  was measured (4.8 ns at 1 mV below the boundary, fs_hot, nominal) and the comment gives that.

## Macro benches
- **read_timing's reads gave no SAE in the first integration run (tt).** Cause: see below once
  the control blocks were joined. Fix: see below.
