# tittle-ram: how the blocks were sized

The reasons beside each device in cells/ are labels; this page keeps the arithmetic behind
them. Figures name their run; "CI" is the `.ci/run` named in the README.

## Bit cell (tr_cell)

Strength order pull-down > access > pull-up: cell ratio (W/L)PD / (W/L)AX = 6.5 / 2.75 = 2.36
(at least 2, for read SNM with the wordline on and both bitlines at VDD); pull-up ratio
(W/L)PU / (W/L)AX = 1.05 / 2.75 = 0.38 (at most 0.5, for write margin).

Mismatch in this kit is a threshold shift of sigma about 3.4 mV um / sqrt(WL) on nfets, raised
by small-width and small-area factors (x 3.4 at 0.42/0.2), and 5.9 mV um / sqrt(WL) on pfets.
The access devices carry most of the write-margin spread, so they are 0.55 um wide, not 0.42
(threshold sigma 28 against 39 mV). The pull-ups are at L = 0.4 um for their off current at
ff_hot (Tool notes for tittle-ram, section The kit: at the fast corner a 0.15 um pfet leaks a
thousand times more than a 0.3 um one).

Footprint estimate under logic rules, before drawing: 5.4 um (two 1.3 um n-strips, two 0.42 um
p-strips, n-well spacings, two poly contacts between the p-strips) by about 1.7 um, about 9 um2.
Drawn: 5.84 x 1.40 um = 8.18 um2 (layout/tr_colslice.py).

## Sense amplifier (tr_sa)

Mismatch is on the threshold only: sigma(Vt) = 3.36 mV um / sqrt(WL) for nfet_01v8, times a
small-device factor (1.2 to 1.7 below 1 um2). At the read common mode (VDD - 0.1 V) the input
pair runs at a large overdrive and drops into triode early, so the cross-coupled NMOS are seen
at the input almost 1:1 (dOffset/dVt measured 0.99) and are sized by area like the pair; the
cross-coupled PMOS are seen at 0.07 and the reset devices at 0.01 or less. Predicted
input-referred sigma: pair 5.5 mV, latch NMOS 6.6 mV, the rest 1 mV, 8.7 mV in all. On the
drawn slice's data-line load: 7.38 mV at tt and 7.18 mV at ss_hot (sa_offset, 100 samples each,
CI).

In standby (SAE = 0, PRE_B = 0) the StrongARM's PMOS are on or have no Vds; only the SR latch
has PMOS off with VDD across them, drawn at L = 0.2 um: 1.2 nA/um off at ff_hot (206 nA/um at
L = 0.15) and 88 uA/um on at ss_hot (55 uA/um at L = 0.3).

## Delay chain (tr_timer)

IBIAS takes 20 uA into an NMOS diode (NB); a quarter of it (5 uA) feeds a PMOS diode (PB). NB
starves the pull-downs, PB the pull-ups. A chain half is a starved inverter and a static
inverter, starved only on the edge that times. N halves (starved fall to the next trip point)
alternate with P halves (starved rise from 0); with equal C/I in both, a pair takes C VDD / I
whatever trip point the skewed corners give. Every NMOS mirror device is a 0.5/0.5 unit and
every PMOS one a 0.84/0.3 unit, 5 uA each, so the ratios hold at every corner (a 0.5 um leg
against a 2 um diode had moved 4.2 to 5.7 uA over the corners).

Taps at tt (block bench ctrl_timer, before the energy work; model/delays.svh has today's
stages): tap1 = GO + one N half (6 units, about 0.2 ns); WLEN = tap1 AND DECRDY; from it pair
A (12 + 12 units) gives SAE in FAST about 0.4 ns after WLEN, pair B (1 + 1) SAE in SAFE about
1.55 ns after, pair C (3 + 3) the end of a write pulse about 2.0 ns after. A FAST read runs
pair A and the DONE pair alone. In a FAST read the wordline pulse is a few gate delays (WLS
behind two inverters), which tracks the decoder and the cell as the reference-timed chain does
not; in SAFE it lasts until SAE.

SLEEP opens NB's diode and the 5 uA leg and pulls PB to VDD through an L = 0.3 um PMOS; every
stage rests at its idle level on its fast device. Mirror lines: NB 29 units (about 65 fF), PB 19
units (about 50 fF), under the plan's 100 fF for a 30 ns wake.
