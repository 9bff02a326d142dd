#!/usr/bin/env python3
"""Writes the macro-level ngspice decks of tittle-ram from their cycle lists.

Each deck drives the whole macro (cells/levels/tittle_ram.spice) cycle by cycle at 10 ns, the
way a processor would: CLK, CE, WE, A[4:0], D[7:0], SPEED and SLEEP come from 100 ps edges
through rsrc, each Q drives cq, and the 20 uA reference reaches IBIAS through a bench PMOS
mirror on its own supply (DR1). The decks are generated because a 64-cycle pattern is 5,000
source points and 256 measures; the generated files are committed beside this script and say so.

    python3 benches/gen/macro_benches.py        # rewrites benches/{array_rw,...}.sp

Bit mapping (architecture, Bit mapping): bit b of word w = {row r = w[4:1], s = w[0]} is the
cell at row r, column 2b + s. In the netlist, column 2b is the even column of tr_bit XB<b>
(XEV, inside the slice), column 2b + 1 its odd column (XOD).
"""
import os

PERIOD = 10.0      # ns, both settings
T0 = 10.0          # ns, first CLK edge (a dummy idle edge that settles every flop)
EDGE = 0.1         # ns, 0-100 % edge of every bench source
SETUP = 0.5        # ns, inputs valid this long before the CLK edge (budget)
HOLD = 0.5         # ns, and held this long after it (budget)
QSAMPLE = 9.0      # ns after the edge: Q is read just before the next edge
HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.dirname(HERE)

INPUTS = ["CE", "WE"] + [f"A{i}" for i in range(5)] + [f"D{i}" for i in range(8)]


def checker(w, inv=0):
    """Word of the physical checkerboard: (r + column) mod 2 = (r + s) mod 2 in every bit."""
    r, s = w >> 1, w & 1
    return 0xFF if ((r + s) % 2) ^ inv else 0x00


# Read order of all 32 words (R1), in groups of rows 2j and 2j + 1: odd word, even word of the
# same data, even word of the other data, odd word of that data. Under the checkerboard every
# read either toggles every Q bit or repeats the last word, and each column sees both: a read
# that never fires (Q holds) fails a toggling read, and a dead data line whose SA still fires
# (its latch memory then flips Q at each read: sa_memory_mv > 0) fails a repeating one.
READ_ORDER = [4 * j + i for j in range(8) for i in (1, 2, 0, 3)]


def unique(w):
    """Address-unique word (DR4): {~w[2:0], w[4:0]}."""
    return ((~w & 7) << 5) | (w & 31)


def cell_node(w, b, side="q", top="xram.xs"):
    """The storage node of bit b of word w; top is the path of tittle_ram_split's inside. The
    even column is the drawn slice, simulated from its flat extraction (xc5/q becomes xc5_q)."""
    r, s = w >> 1, w & 1
    node = f"xev.xc{r}_{side}" if s == 0 else f"xod.xc{r}.{side}"
    return f"{top}.xb{b}.{node}"


class Cycle:
    """One CLK edge: an access (op 'W', 'R'), an idle edge ('I'), or no edge ('-', CLK held low).
    Its levels are set start ns after the previous edge (HOLD: an exact hold)."""

    def __init__(self, op, w=0, data=0, sleep=0, start=HOLD):
        self.op, self.w, self.data, self.sleep, self.start = op, w, data, sleep, start

    def level(self, pin):
        if pin == "CE":
            return int(self.op in "WR")
        if pin == "WE":
            return int(self.op == "W")
        if pin[0] == "A":
            return (self.w >> int(pin[1:])) & 1
        if pin[0] == "D":
            return (self.data >> int(pin[1:])) & 1
        if pin == "SLEEP":
            return self.sleep
        raise KeyError(pin)


def edge_time(k):
    return T0 + k * PERIOD


def pwl(points):
    """PWL text from (time ns, level 0/1) steps: each step is a 100 ps ramp centred on its time."""
    out, last = [], None
    for t, v in points:
        if last is None:
            out.append(f"0 {v}")
        elif v != last:
            out.append(f"{t - EDGE / 2:.3f}n {last} {t + EDGE / 2:.3f}n {v}")
        last = v
    return " ".join(out)


def input_steps(cycles, pin, strict):
    """Level steps of one input. Normal: the value of cycle k is set its start (0.5 ns: an
    exact hold) after edge k-1 and stays until cycle k + 1's levels are set. Strict (array_rw, second review case 3):
    the value of cycle k is valid only from 0.5 ns before to 0.5 ns after edge k; outside that
    window the pin carries the complement of the neighbouring cycle's value, so a flop that needs
    more than 0.5 ns of setup or hold captures the wrong level."""
    steps = [(0.0, cycles[0].level(pin) if not strict else 1 - cycles[0].level(pin))]
    for k, c in enumerate(cycles):
        t = edge_time(k)
        v = c.level(pin)
        if strict:
            steps.append((t - SETUP, v))
            steps.append((t + HOLD, 1 - v))
            if k + 1 < len(cycles):
                steps.append((t + PERIOD / 2, 1 - cycles[k + 1].level(pin)))
        else:
            steps.append((t - PERIOD + c.start if k else 0.0, v))
    return steps


def clk_steps(cycles):
    steps = [(0.0, 0)]
    for k, c in enumerate(cycles):
        if c.op != "-":
            t = edge_time(k)
            steps += [(t, 1), (t + PERIOD / 2, 0)]
    return steps


HEADER = """* {title}
* Generated by benches/gen/macro_benches.py from its cycle list: edit the generator, not this file.
{about}
.param speed=1 pattern=0
.include $ROOT/cells/levels/tr_column.spice
.include $ROOT/cells/levels/tr_colslice.spice
.include $ROOT/cells/levels/tr_bit.spice
.include $ROOT/cells/levels/tittle_ram.spice

* supplies: periphery VDD and the array rail VDDA{split_note}
{supplies}
* the 20 uA reference: an ideal ibias into a diode-connected PMOS on its own bench supply,
* mirrored 1:1 into IBIAS (DR1), so the pin stops near that supply when the macro opens it;
* VIBM measures the pin's current
VBSUP vbsup 0 {{vdd}}
IREF bref 0 {{ibias}}
XBPD bref bref vbsup vbsup sky130_fd_pr__pfet_01v8 w=4 l=1
XBPM ibm bref vbsup vbsup sky130_fd_pr__pfet_01v8 w=4 l=1
VIBM ibm ibias 0
"""


PINS = "clk ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 speed sleep ibias"
RAILS = ["vddc", "vddt", "vddr", "vddb", "vddq"]


def supplies(split):
    """Supply sources, the macro instance and the path of its inside (for probes)."""
    if not split:
        return ("VDD vdd 0 {vdd}\nVDDA vdda 0 {vdda}\n",
                f"XRAM {PINS} vdd vdda 0 tittle_ram\n", "", "xram.xs")
    text = "VDD vdd 0 {vdd}\n" + "".join(f"V{r.upper()} {r} 0 {{vdd}}\n" for r in RAILS) + \
        "VDDA vdda 0 {vdda}\n"
    inst = f"XRAM {PINS} {' '.join(RAILS)} vdda 0 tittle_ram_split\n"
    note = "\n* split by block (tittle_ram_split): control, timer, row decoder, columns, Q drivers"
    return text, inst, note, "xram"


def stimulus(seqs, strict):
    """Sources for every digital pin. seqs: {pattern: cycle list}; one list serves every pattern,
    or a list per pattern selected by the pattern parameter."""
    lines = ["* digital inputs: 100 ps edges through rsrc"]
    pats = sorted(seqs)
    pins = ["CLK"] + INPUTS + ["SLEEP"]
    for pin in pins:
        p = pin.lower()
        texts = {}
        for pat in pats:
            cyc = seqs[pat]
            steps = clk_steps(cyc) if pin == "CLK" else input_steps(cyc, pin, strict and pin != "SLEEP")
            texts[pat] = pwl(steps)
        first = {}                      # one source per distinct waveform
        for pat in pats:
            first.setdefault(texts[pat], pat)
        if len(first) == 1:
            lines.append(f"V{p}_l {p}_l 0 PWL({texts[pats[0]]})")
            lines.append(f"B{p}_s {p}_s 0 V = vdd * v({p}_l)")
        else:
            for text, pat in first.items():
                lines.append(f"V{p}_l{pat} {p}_l{pat} 0 PWL({text})")
            sel = f"v({p}_l{first[texts[pats[-1]]]})"
            for pat in reversed(pats[:-1]):
                sel = f"(pattern == {pat} ? v({p}_l{first[texts[pat]]}) : {sel})"
            lines.append(f"B{p}_s {p}_s 0 V = vdd * {sel}")
        lines.append(f"R{p} {p}_s {p} {{rsrc}}")
    lines.append("* SPEED: static, 1 FAST, 0 SAFE")
    lines.append("VSPEED_s speed_s 0 {speed*vdd}\nRSPEED speed_s speed {rsrc}")
    lines.append("* Q loads")
    lines += [f"CQ{b} q{b} 0 {{cq}}" for b in range(8)]
    lines.append("VPAT pat 0 {pattern}")
    return "\n".join(lines) + "\n"


def initial_state(words_by_pattern, top):
    """.ic of every cell from a word table per pattern (pattern -> list of 32 words), and of every
    sense-amplifier latch (DOUT = 0), so no latch starts metastable."""
    lines = ["* initial state of all 256 cells (a pattern run starts at the complement of what it writes)"]
    pats = sorted(words_by_pattern)
    for w in range(32):
        for b in range(8):
            vals = {p: (words_by_pattern[p][w] >> b) & 1 for p in pats}
            if len(set(vals.values())) == 1:
                v = vals[pats[0]]
                q = "{vdda}" if v else "0"
                qb = "0" if v else "{vdda}"
            else:
                e = str(vals[pats[-1]])
                for p in reversed(pats[:-1]):
                    e = f"(pattern == {p} ? {vals[p]} : {e})"
                q = "{vdda*" + e + "}"
                qb = "{vdda*(1-" + e + ")}"
            lines.append(f".ic v({cell_node(w, b, 'q', top)})={q} v({cell_node(w, b, 'qb', top)})={qb}")
    for b in range(8):
        lines.append(f".ic v({top}.dout{b})=0 v({top}.doutb{b})={{vdd}}")
    return "\n".join(lines) + "\n"


def tstop(cycles):
    return edge_time(len(cycles)) + 1.0


def q_checks(reads_by_pattern, name):
    """Control lines that sample Q before the next edge after each read and count wrong bits.
    reads_by_pattern: pattern -> [(cycle index, expected word)]. The count of a pattern that is
    not the one simulated is weighted by zero."""
    pats = sorted(reads_by_pattern)
    lines = [f"let {name} = 0", "let vh = v(vdd)[0] / 2"]
    for p in pats:
        lines.append(f"let is{p} = pat eq {p}")
        lines.append(f"let n{p} = 0")
        for k, word in reads_by_pattern[p]:
            t = edge_time(k) + QSAMPLE
            for b in range(8):
                e = (word >> b) & 1
                lines.append(f"meas tran s{p}_{k}_{b} find v(q{b}) at={t:.3f}n")
                lines.append(f"let n{p} = n{p} + abs((s{p}_{k}_{b} gt vh) - {e})")
        lines.append(f"let {name} = {name} + is{p} * n{p}")
    return lines


# The bit-error decks (array_rw, half_select) keep the default time points and bypass the
# evaluation of devices whose terminals have not moved: about a quarter of the analysis. trtol 14
# gave three wrong reads that the design does not make (wake, L1, L2: doc/failures.md); bypass
# alone read those decks right. Decks whose figures are times, differentials or energy keep the
# defaults.
BYPASS = ".options klu bypass=1"


def control(name, tstop_ns, step="0.2n", options=".options klu"):
    """The analysis. It starts from the .ic state with no operating point (uic): the operating
    point of the whole macro needs dynamic gmin stepping (about 100 s) and would leave its
    latches where it pleases anyway; the dummy edge first settles every flop. KLU halves the
    transient's time against the default solver, with the same waveforms (DR10). rusage puts
    the run's time and peak memory in its log, for CI's cost table."""
    return (options + "\n.control\n"
            f".include $ROOT/benches/inc/{name}.save.inc\n"
            f"tran {step} {tstop_ns:.1f}n uic\n"
            "let pat = v(pat)[0]\n"
            f".include $ROOT/benches/inc/{name}.meas.inc\n"
            "rusage all\n.endc\n.end\n")


def deck(title, about, seqs, strict, words, body_lines, saves, split=False, step="0.2n",
         options=".options klu"):
    """The deck and its three generated include files (benches/inc/): the input sources, the
    initial state of the array, the saved vectors and the measures."""
    name = title.split()[-1]
    sup, inst, note, top = supplies(split)
    cyc = seqs[sorted(seqs)[0]]
    text = HEADER.format(title=title, about=about, supplies=sup, split_note=note)
    text += inst + "\n"
    text += (f"* CLK, CE, WE, A, D, SLEEP cycle by cycle; SPEED static; cq on each Q\n"
             f".include $ROOT/benches/inc/{name}.stim.inc\n"
             f"* every cell and SA latch at its starting state\n"
             f".include $ROOT/benches/inc/{name}.ic.inc\n\n")
    text += control(name, tstop(cyc), step, options)
    gen = f"* {name}: generated by benches/gen/macro_benches.py; edit the generator, not this file.\n"
    return {f"{name}.sp": text,
            f"inc/{name}.stim.inc": gen + stimulus(seqs, strict),
            f"inc/{name}.ic.inc": gen + initial_state(words, top),
            f"inc/{name}.save.inc": gen + "save " + " ".join(["v(vdd)", "v(pat)"] + saves) + "\n",
            f"inc/{name}.meas.inc": gen + "\n".join(body_lines) + "\n"}


# ---------------------------------------------------------------- array_rw

def array_rw():
    """pattern 0: checkerboard, 1: its inverse, 2: address-unique with back-to-back mixes (DR4).
    64 cycles after the dummy edge; every cycle writes or reads; the array starts at the
    complement of what is written, so every write flips its cell."""
    seqs, words, reads = {}, {}, {}
    for p in (0, 1):
        data = [checker(w, p) for w in range(32)]
        cyc = [Cycle("I")] + [Cycle("W", w, data[w]) for w in range(32)] + \
              [Cycle("R", w) for w in READ_ORDER]
        seqs[p], words[p] = cyc, [~d & 0xFF for d in data]
        reads[p] = [(k, data[c.w]) for k, c in enumerate(cyc) if c.op == "R"]
    data = [unique(w) for w in range(32)]
    cyc = [Cycle("I")] + [Cycle("W", w, data[w]) for w in range(16)]
    for w in range(16, 32):
        # write a word, then at once read a word of the same column (w ^ 0b11110: row ~r, same
        # s) that holds mostly the opposite bits
        cyc += [Cycle("W", w, data[w]), Cycle("R", w ^ 0b11110)]
    cyc += [Cycle("R", w) for w in range(16, 32)]
    seqs[2], words[2] = cyc, [~d & 0xFF for d in data]
    reads[2] = [(k, data[c.w]) for k, c in enumerate(cyc) if c.op == "R"]
    body = q_checks(reads, "errs") + ['echo "bit_errors = $&errs"']
    about = ("* array_rw: bit errors over 32 writes and 32 reads at 10 ns (architecture, Benches).\n"
             "* pattern 0 physical checkerboard, 1 its inverse, 2 address-unique words {~w[2:0], w[4:0]}\n"
             "* with writes and reads of opposite data on one column back to back (DR4). Every input\n"
             "* is valid only from 0.5 ns before to 0.5 ns after its CLK edge (setup and hold budget).")
    return deck("tittle-ram array_rw", about, seqs, True, words, body,
                [f"v(q{b})" for b in range(8)], options=BYPASS)


# ---------------------------------------------------------------- shared measures

def clk_time(name, k):
    """CLK's 50 % crossing at the macro pin for edge k."""
    return f"meas tran {name} when v(clk)=$&vh rise=1 td={edge_time(k) - 1.0:.3f}n"


def keep(var, expr, most):
    """Control lines that keep the largest (most) or least value of expr in var."""
    op = "gt" if most else "lt"
    return f"if {expr} {op} {var}\n  let {var} = {expr}\nend"


def figures(pairs):
    """Echo 'name = value' for (name, control expression) pairs."""
    out = []
    for name, expr in pairs:
        out += [f"let f_{name} = {expr}", f'echo "{name} = $&f_{name}"']
    return out


# ---------------------------------------------------------------- read_timing

def read_measures(exp, top="xram.xs"):
    """Control lines for reads {cycle: expected word}: tacc (worst CLK to Q), dvmin (least DL -
    DLB at SAE 50 %, signed toward the data), dhold (least of it from SAE until DONE)."""
    body = ["let vh = v(vdd)[0] / 2", "let tacc = 0", "let dvmin = 10", "let dhold = 10"]
    # DL - DLB is positive for a 1 (the SA sets DOUT = 1 when DL > DLB): signed toward the data
    # read, so a differential of the wrong sign shows as a negative figure (R2)
    body += [f"let dd{b}p = v({top}.xb{b}.dl) - v({top}.xb{b}.dlb)" for b in range(8)]
    body += [f"let dd{b}n = v({top}.xb{b}.dlb) - v({top}.xb{b}.dl)" for b in range(8)]
    for k in exp:
        body.append(clk_time(f"tc{k}", k))
        body.append(f"meas tran ts{k} when v({top}.sae)=$&vh rise=1 td=$&tc{k}")
        body.append(f"meas tran td{k} when v({top}.done)=$&vh rise=1 td=$&ts{k}")
        for b in range(8):
            body.append(f"meas tran tq{k}_{b} when v(q{b})=$&vh cross=1 td=$&tc{k}")
            body.append(keep("tacc", f"tq{k}_{b} - tc{k}", True))
            sgn = "p" if (exp[k] >> b) & 1 else "n"
            body.append(f"meas tran dv{k}_{b} find dd{b}{sgn} at=$&ts{k}")
            body.append(keep("dvmin", f"dv{k}_{b}", False))
            body.append(f"meas tran dh{k}_{b} min dd{b}{sgn} from=$&ts{k} to=$&td{k}")
            body.append(keep("dhold", f"dh{k}_{b}", False))
    return body


def read_timing():
    """Reads of the far row (15) and row 0 with every Q toggling, addresses that change every
    row bit (row 15 -> 0 -> 15: the WLEN-against-decoder race, DR7), and a write then a read."""
    words = [checker(w) for w in range(32)]        # w30 = 0xFF, w31 = 0x00, w0 = 0x00, w1 = 0xFF
    cyc = [Cycle("I"), Cycle("R", 30), Cycle("R", 31), Cycle("R", 1), Cycle("R", 31),
           Cycle("W", 31, 0xFF), Cycle("R", 31)]
    exp = {k: words[c.w] if k < 5 else 0xFF for k, c in enumerate(cyc) if c.op == "R"}
    top = "xram.xs"
    body = read_measures(exp, top) + ["let race = 10", "let oldmax = 0"]
    # the race on cycles 3 (row 15 -> 0) and 4 (row 0 -> 15): PA0, PA3, PB0 and PB3 all move
    for k, old in ((3, 15), (4, 0)):
        body.append(f"meas tran tw{k} when v({top}.wlen)=$&vh rise=1 td=$&tc{k}")
        for line in ("pa0", "pa3", "pb0", "pb3"):
            body.append(f"meas tran tl{k}{line} when v({top}.xrow.{line})=$&vh cross=1 td=$&tc{k}")
            body.append(keep("race", f"tw{k} - tl{k}{line}", False))
        body.append(f"meas tran old{k} max v({top}.wl{old}) from=$&tc{k} to={edge_time(k) + 5:.3f}n")
        body.append(keep("oldmax", f"old{k}", True))
    body += q_checks({0: list(exp.items())}, "errs")
    body += figures([("t_access_ns", "tacc * 1e9"), ("dv_sae_mv", "dvmin * 1000"),
                     ("dl_hold_mv", "dhold * 1000"), ("wl_race_ns", "race * 1e9"),
                     ("old_wl_max_mv", "oldmax * 1000"), ("read_errors", "errs")])
    saves = [f"v(q{b})" for b in range(8)] + ["v(clk)"] + \
        [f"v({top}.{n})" for n in ("sae", "done", "wlen", "wl15", "wl0")] + \
        [f"v({top}.xrow.{n})" for n in ("pa0", "pa3", "pb0", "pb3")] + \
        [f"v({top}.xb{b}.{n})" for b in range(8) for n in ("dl", "dlb")]
    about = ("* read_timing: CLK to Q (worst Q, far row 15 and row 0, both data), the differential at\n"
             "* the SA inputs at SAE 50 % (least of the reads, signed toward the data), the least held from SAE\n"
             "* until DONE lets the precharge back on (DR5), and the margin between the last moving\n"
             "* predecoded line and WLEN on a change of every row bit (DR7).")
    return deck("tittle-ram read_timing", about, {0: cyc}, False, {0: words}, body, saves,
                step="0.1n")

def read_mc():
    """Four reads, far row 15 and row 0, both columns, every Q toggling: the read path as a whole
    (decoder, chain, cells, SA) under a mismatch draw (R3)."""
    words = [checker(w) for w in range(32)]
    cyc = [Cycle("I")] + [Cycle("R", w) for w in (30, 31, 1, 0)]
    exp = {k: words[c.w] for k, c in enumerate(cyc) if c.op == "R"}
    top = "xram.xs"
    body = read_measures(exp, top) + q_checks({0: list(exp.items())}, "errs")
    body += figures([("t_access_ns", "tacc * 1e9"), ("dv_sae_mv", "dvmin * 1000"),
                     ("dl_hold_mv", "dhold * 1000"), ("read_errors", "errs")])
    saves = [f"v(q{b})" for b in range(8)] + ["v(clk)"] + \
        [f"v({top}.{n})" for n in ("sae", "done")] + \
        [f"v({top}.xb{b}.{n})" for b in range(8) for n in ("dl", "dlb")]
    about = ("* read_mc: four reads of rows 15 and 0, both columns, every Q toggling, one mismatch draw a\n"
             "* run: the least differential at SAE 50 % (signed toward the data) and the bits read wrong.")
    return deck("tittle-ram read_mc", about, {0: cyc}, False, {0: words}, body, saves, step="0.1n")


# ---------------------------------------------------------------- half_select

def cell_flips(words, tend, name, top="xram.xs"):
    """Control lines counting the cells whose stored bit at tend differs from words."""
    lines = [f"let {name} = 0"]
    for w in range(32):
        for b in range(8):
            e = (words[w] >> b) & 1
            lines.append(f"meas tran c{w}_{b} find v({cell_node(w, b, 'q', top)}) at={tend:.3f}n")
            lines.append(f"let {name} = {name} + abs((c{w}_{b} gt vh) - {e})")
    return lines


def half_select():
    """Row 5 (words 10, even column, and 11, odd): the odd word is written first, so the even
    cells are half-selected during a write; then the even word; then 16 reads alternating
    between the two words (each cell is half-selected in 8 of them); then both words are written
    back, each write with the other column's cells half-selected; then the row and its neighbour rows are read back, and every one of the 256
    cells is compared with the checkerboard it must end in (R5)."""
    words = [checker(w) for w in range(32)]              # word 10 = 0xFF, 11 = 0x00
    cyc = [Cycle("I"), Cycle("W", 11, 0xFF), Cycle("W", 10, 0x00)]
    cyc += [Cycle("R", 11 - (k % 2)) for k in range(16)]
    cyc += [Cycle("W", 11, 0x00), Cycle("W", 10, 0xFF)]
    cyc += [Cycle("R", w) for w in (10, 9, 8, 11, 12, 13)]       # toggling and repeating reads, R1
    now, reads = list(words), []
    for k, c in enumerate(cyc):
        if c.op == "W":
            now[c.w] = c.data
        elif c.op == "R":
            reads.append((k, now[c.w]))
    tend = edge_time(len(cyc))
    body = q_checks({0: reads}, "rb") + cell_flips(words, tend, "cf")
    body += ["let flips = cf", "if rb gt flips\n  let flips = rb\nend"]
    body += figures([("flips", "flips"), ("readback_errors", "rb"), ("cells_flipped", "cf")])
    saves = [f"v(q{b})" for b in range(8)] + \
        [f"v({cell_node(w, b)})" for w in range(32) for b in range(8)]
    about = ("* half_select: cells that flip while one row is written and read: the odd word first, so\n"
             "* half-selected cells see writes of the other column and 16 reads. flips is the larger of\n"
             "* the Q bits wrong over every read and the cells (of all 256) not in the checkerboard at the end.")
    return deck("tittle-ram half_select", about, {0: cyc}, False, {0: words}, body, saves,
                options=BYPASS)


# ---------------------------------------------------------------- wake

R6_LATE = 2.0      # ns into CLK's high phase at which SLEEP falls in the R6 case


class PinsOnly(Cycle):
    """No CLK edge, the pins held at an access's levels (CE, WE, A, D)."""

    def __init__(self, op, w=0, data=0, sleep=0, start=HOLD):
        super().__init__(op, w, data, sleep, start)
        self.pins = op
        self.op = "-"

    def level(self, pin):
        if pin in ("CE", "WE"):
            return int(pin == "CE" or self.pins == "W")
        return super().level(pin)


def wake():
    """A write whose edge is followed 0.5 ns later by SLEEP (second review, case 1), 100 ns of
    SLEEP with CLK stopped, SLEEP low 19.5 ns (t_wake) before the next access edge, a write and
    a read of opposite data back to back; then SLEEP over one CLK edge with a write of other data
    on the pins, SLEEP falling R6_LATE into that edge's high phase and the pins held (R6: no
    access may start); then all 32 words read back (DR3) in READ_ORDER (R1). Both writes flip
    their cells; the R6 word must read as it was."""
    words = [checker(w) for w in range(32)]
    final = list(words)
    final[2], final[20] = 0x00, 0xFF                         # were 0xFF and 0x00
    r6 = 7                                                   # holds 0x00; D carries 0xFF
    cyc = [Cycle("I"), Cycle("W", 2, final[2])]
    cyc += [Cycle("-", sleep=1) for _ in range(10)]          # 100 ns of SLEEP, CLK stopped
    cyc += [Cycle("-")]                                      # SLEEP falls 0.5 ns after edge 11
    cyc += [Cycle("W", 20, final[20]), Cycle("R", 20)]
    # SLEEP rises 0.5 ns after edge 14, falls R6_LATE after edge 15 (CLK high)
    cyc += [Cycle("W", r6, ~final[r6] & 0xFF, sleep=1),
            PinsOnly("W", r6, ~final[r6] & 0xFF, start=R6_LATE), Cycle("-")]
    cyc += [Cycle("R", w) for w in READ_ORDER]               # 28 ns after SLEEP falls
    reads = [(k, final[c.w]) for k, c in enumerate(cyc) if c.op == "R"]
    t_wake = edge_time(13) - (edge_time(11) + HOLD)
    body = q_checks({0: reads}, "errs")
    body += figures([("bit_errors", "errs"), ("t_wake_ns", f"{t_wake:.2f}")])
    about = ("* wake: zero bit errors after 100 ns of SLEEP with the access edge t_wake after SLEEP\n"
             "* falls, including a write that SLEEP followed by 0.5 ns (DR3; second review case 1),\n"
             "* and a write on the pins while SLEEP falls 2 ns into CLK's high phase (R6).")
    return deck("tittle-ram wake", about, {0: cyc}, False, {0: words}, body,
                [f"v(q{b})" for b in range(8)])


# ---------------------------------------------------------------- standby

def standby():
    """A write and a read, then SLEEP with CLK stopped for 120 ns (the locked row: mean current
    of the last 20 ns), then 100 ns of SLEEP with CLK running (DR11), then awake: the IBIAS pin's
    voltage 25 ns after SLEEP falls (DR1), and one read to show the macro woke."""
    words = [checker(w) for w in range(32)]
    cyc = [Cycle("I"), Cycle("W", 5, 0x5A), Cycle("R", 5)]
    cyc += [Cycle("-", sleep=1) for _ in range(12)]          # edges 3..14: CLK stopped
    cyc += [Cycle("I", sleep=1) for _ in range(10)]          # edges 15..24: CLK running
    cyc += [Cycle("I") for _ in range(3)] + [Cycle("R", 5)]  # SLEEP falls 0.5 ns after edge 24
    # each window ends 1 ns before its stretch does: before CLK restarts at edge 15, and
    # before SLEEP falls 0.5 ns after edge 24
    t1, t2, t3 = edge_time(15) - 1.0, edge_time(24) - 1.0, edge_time(27) + 5
    body = ["let vh = v(vdd)[0] / 2",
            "let itot = -i(vdd) - i(vdda) + i(vibm)"]
    body += [f"meas tran ileak avg itot from={t1 - 20:.3f}n to={t1:.3f}n",
             f"meas tran ivdd avg i(vdd) from={t1 - 20:.3f}n to={t1:.3f}n",
             f"meas tran ivdda avg i(vdda) from={t1 - 20:.3f}n to={t1:.3f}n",
             f"meas tran ipin avg i(vibm) from={t1 - 20:.3f}n to={t1:.3f}n",
             f"meas tran vpins find v(ibias) at={t1:.3f}n",
             f"meas tran iclk avg itot from={t2 - 20:.3f}n to={t2:.3f}n",
             f"meas tran vpin find v(ibias) at={t3:.3f}n"]
    body += q_checks({0: [(len(cyc) - 1, 0x5A)]}, "errs")
    body += figures([("i_leak_ua", "ileak * 1e6"), ("i_vdd_ua", "-ivdd * 1e6"),
                     ("i_vdda_ua", "-ivdda * 1e6"), ("i_ibias_sleep_na", "ipin * 1e9"),
                     ("v_ibias_sleep", "vpins"), ("i_leak_clk_ua", "iclk * 1e6"),
                     ("v_ibias", "vpin"), ("v_ibias_margin_mv", "(v(vdd)[0] - vpin) * 1000"),
                     ("wake_errors", "errs")])
    about = ("* standby: current of VDD, VDDA and the IBIAS pin with SLEEP set and CLK stopped, mean of\n"
             "* the last 20 ns of a 120 ns stretch after a write and a read (locked row); the same with\n"
             "* CLK running in SLEEP (DR11); the pin's current in SLEEP and its voltage awake (DR1).")
    return deck("tittle-ram standby", about, {0: cyc}, False, {0: words}, body,
                [f"v(q{b})" for b in range(8)] + ["i(vdd)", "i(vdda)", "i(vibm)", "v(ibias)"])


# ---------------------------------------------------------------- read_energy

# The columns' split of read_energy: the channel charge of each PMOS that conducts from VDD,
# grouped by what it charges. ngspice gives a PMOS's id as a magnitude whichever way it flows,
# so each is signed by the voltage across it: a node kicked above VDD gives charge back. The
# slice is the extracted one that CI simulates (Magic's device names, X0 ...; the decks' node
# names are the extraction's too); the names come from `signoff extract signoff/colslice.toml
# tr_colslice` (make decks), and tests/test_decks.py keeps them current.
EXTRACTED = os.path.join(os.path.dirname(BENCHES), "build", "extracted", "tr_colslice.spice")
CELLS = os.path.join(os.path.dirname(BENCHES), "cells")
DEV = "@m.xram.{path}.msky130_fd_pr__pfet_01v8[id]"
# the slice's and the column's ports as tr_bit and tittle_ram_split name them
SLICE_PORT = {"bl": "xb{b}.ble", "blb": "xb{b}.blbe", "dout": "dout{b}", "doutb": "doutb{b}"}
COLUMN_PORT = {"bl": "xb{b}.blo", "blb": "xb{b}.blbo"}


def pmos(path):
    """(name, drain, gate, source) of every pfet_01v8 in a netlist, lower case."""
    out = []
    for line in open(path):
        f = line.split()
        if len(f) >= 6 and f[0][:1] in "Xx" and f[5] == "sky130_fd_pr__pfet_01v8":
            out.append(tuple(x.lower() for x in f[:4]))
    return out


def group(d, g, s):
    """What a PMOS from VDD charges (bitline precharge, SA core, SR latch, or None), and the
    net at its other end."""
    if "vdd" not in (d, s):
        return None, None
    other = s if d == "vdd" else d
    if g == "pre_b":
        return "pre", other
    if other in ("dout", "doutb"):
        return "sr", other
    if other.startswith("xsa_"):
        return "sa", other
    return None, None


def split_devices():
    """{group: [(device path, supply node, node at its other end)]}: the eight bits' slices
    (extracted) and odd columns' precharge (schematic), and the PRE_B chain's PMOS in tr_ctrl."""
    if not os.path.exists(EXTRACTED):
        raise SystemExit(f"{EXTRACTED} missing: signoff extract signoff/colslice.toml tr_colslice")
    in_slice = [(name,) + group(d, g, s) for name, d, g, s in pmos(EXTRACTED)]
    in_pre = [(name,) + group(d, g, s)
              for name, d, g, s in pmos(os.path.join(CELLS, "tr_precharge.spice"))]
    devs = {"pre": [], "sa": [], "sr": []}
    for b in range(8):
        for name, k, other in in_slice:
            if k:
                node = SLICE_PORT.get(other, "xb{b}.xev." + other).format(b=b)
                devs[k].append((f"xb{b}.xev.{name}", "vddb", node))
        for name, k, other in in_pre:
            if k:
                devs[k].append((f"xb{b}.xod.xpre.{name}", "vddb", COLUMN_PORT[other].format(b=b)))
    if not all(devs.values()):
        raise SystemExit(f"column split: a group has no device: {devs}")
    devs["preb"] = [(f"xctrl.{st}.xp", "vddc", out) for st, out in
                    (("xpb0", "xctrl.pb0"), ("xpb1", "xctrl.pb1"), ("xpb2", "pre_b"))]
    return devs


def column_split(win):
    """Measures and figures of the split, over the reads' window."""
    devs = split_devices()
    body, saves = [], []
    for k, items in devs.items():
        body.append(f"let i_{k} = 0 * time")
        for path, sup, node in items:
            dev = DEV.format(path=path)
            body.append(f"let i_{k} = i_{k} + abs({dev}) * (2 * ((v({sup}) - v(xram.{node})) gt 0) - 1)")
            saves += [dev, f"v(xram.{node})"]
        body.append(f"meas tran c_{k} integ i_{k} {win}")
        body.append(f"let sp_{k} = c_{k} * vs * 1e12 / 8")
    saves += ["v(vddb)", "v(vddc)"]
    body.append("let sp_other = e_columns_pj - sp_pre - sp_sa - sp_sr")
    body += figures([("e_col_precharge_pj", "sp_pre"), ("e_col_sa_core_pj", "sp_sa"),
                     ("e_col_sr_latch_pj", "sp_sr"), ("e_col_other_pj", "sp_other"),
                     ("e_preb_chain_pj", "sp_preb")])
    return body, sorted(set(saves), key=saves.index)


def read_energy():
    """Ten reads alternating between two words of complementary data (0x55 at word 0, 0xAA at
    word 31, whose addresses are complementary too), so every Q and every address bit toggles;
    the energy of the last eight, from every supply and the IBIAS pin, over eight whole cycles.
    Supplies are split by block (tittle_ram_split) to print the shares (DR8). Then nine writes
    alternating between the same two words, each flipping all eight cells of its word, and the
    energy of the last eight (for the datasheet; no row)."""
    words = [checker(w) for w in range(32)]
    words[0], words[31] = 0x55, 0xAA
    cyc = [Cycle("I")] + [Cycle("R", 0 if k % 2 == 0 else 31) for k in range(10)]
    # after the window, even words only (R1): word 0 toggling, word 0 repeating, then 0xFF and
    # 0x00 (words 30, 28), so that a dead even data line shows whether its SA holds Q, flips it
    # or settles to a fixed level
    cyc += [Cycle("R", w) for w in (0, 0, 30, 28)]
    # writes: each the complement of what its word holds (word 0, word 31, word 0, ...); then
    # both words read back
    wr0 = len(cyc)
    held = dict(enumerate(words))
    for k in range(9):
        w = 0 if k % 2 == 0 else 31
        held[w] = ~held[w] & 0xFF
        cyc.append(Cycle("W", w, held[w]))
    cyc += [Cycle("R", 0), Cycle("R", 31)]
    reads = [(k, (held if k > wr0 else words)[c.w]) for k, c in enumerate(cyc) if c.op == "R"]
    ta, tb = edge_time(3) - 1.0, edge_time(11) - 1.0
    wa, wb = edge_time(wr0 + 1) - 1.0, edge_time(wr0 + 9) - 1.0
    body = ["let vh = v(vdd)[0] / 2", "let vs = v(vdd)[0]", "let pib = v(ibias) * i(vibm)"]
    for tag, a, b in (("", ta, tb), ("w_", wa, wb)):
        win = f"from={a:.3f}n to={b:.3f}n"
        for r in RAILS + ["vdda"]:
            src = r if r == "vdda" else "v" + r          # the sources are VVDDC ... and VDDA
            body.append(f"meas tran {tag}q_{r} integ i({src}) {win}")
        body.append(f"meas tran {tag}e_pin integ pib {win}")
    body += q_checks({0: reads}, "errs")
    shares = [("e_ctrl_pj", "-q_vddc * vs"), ("e_timer_pj", "-q_vddt * vs + e_pin"),
              ("e_decoder_pj", "-q_vddr * vs"), ("e_columns_pj", "-q_vddb * vs"),
              ("e_q_pj", "-q_vddq * vs"), ("e_array_pj", "-q_vdda * v(vdda)[0]")]
    body += [f"let {n} = ({e}) * 1e12 / 8" for n, e in shares]
    wsum = " + ".join(f"-w_q_{r} * vs" for r in RAILS) + " - w_q_vdda * v(vdda)[0] + w_e_pin"
    body += figures([("e_read_pj", " + ".join(n for n, _ in shares))] +
                    [(n, n) for n, _ in shares] + [("read_errors", "errs"),
                    ("e_write_pj", f"({wsum}) * 1e12 / 8")])
    split_body, split_saves = column_split(f"from={ta:.3f}n to={tb:.3f}n")
    body += split_body
    about = ("* read_energy: energy per FAST read at tt, mean of 8 reads of alternating complementary\n"
             "* words, from all supplies and the IBIAS pin, with its shares by block (DR8): control\n"
             "* flops and clock, timer with its reference pin, row decoder and wordlines, columns\n"
             "* (bitlines, data lines, sense amplifiers, write drivers), Q drivers, array rail.\n"
             "* Then e_write_pj, the mean of 8 writes that flip every cell of their word\n"
             "* (datasheet), and the written words read back (read_errors counts every read).")
    return deck("tittle-ram read_energy", about, {0: cyc}, False, {0: words}, body,
                [f"v(q{b})" for b in range(8)] + [f"i(v{r})" for r in RAILS] + ["i(vdda)"] +
                ["i(vibm)", "v(ibias)", "v(vdda)"] + split_saves, split=True)


DECKS = (array_rw, read_timing, read_mc, half_select, wake, standby, read_energy)


def main():
    os.makedirs(os.path.join(BENCHES, "inc"), exist_ok=True)
    for make in DECKS:
        for path, text in make().items():
            with open(os.path.join(BENCHES, path), "w") as f:
                f.write(text)


if __name__ == "__main__":
    main()
