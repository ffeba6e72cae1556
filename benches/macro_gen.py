# ----------------------------------------------------------------------------
# macro_gen.py: writes bench macro and its expected words
# ----------------------------------------------------------------------------
"""Writes benches/macro.sp and benches/macro_pattern.json, both generated: rerun
`python3 benches/macro_gen.py` (make benches) after a change here.

Each range runs the same 69 cycles; cycle numbers below are those of one range.

    c0        WE = 0 and RE = 0 while WA and RA jump
    c1-c16    write the checkerboard CB into rows 0-15; read the initial words
    c17       WE = 0; read CB row 0
    c18-c33   write ~CB into rows 0-15; read CB rows 1-15, each after all 16 CB writes
    c34       WE = 0; read ~CB row 0
    c35-c50   write W into rows 0-15; read ~CB rows 1-15
    c51-c66   WE = 0 while WA jumps; read W rows 0-15, after all 16 W writes
    c67-c68   read W row 0, then row 1, each rewriting the other row with its own word

A row can only be read after the last write of its pass and before the next pass
overwrites it, and one cycle reads one row, so every pass hand-over needs one cycle
without a write (c17, c34): 16 + 17 + 17 + 16 reads make 66 cycles, c0 makes 67, and
c67-c68 make 69. In c18-c32 the word written equals the word read in every column, and
in c35, c36, c67 and c68 it is the complement (W starts with two checkerboard words for
that). The WD of every WE = 0 cycle is the complement of the row it addresses, and that
row is read later, so a false write would show; the last cycle's row is read in the
next range.

Four columns of W hold one value in 15 rows (LONE below), so c67 and c68 read a one
under 15 leaking zeros and a zero under 15 ones while the complement is written into
another row of the same column. That rewrite changes no cell, so the count of 15 holds
through the cycle. The low-voltage range swaps the two values in those columns.
"""

import argparse
import json
import random
from pathlib import Path

HERE = Path(__file__).parent
ROWS, BITS, CYCLES = 16, 16, 69
MASK = (1 << BITS) - 1
CB = [0xAAAA if row % 2 == 0 else 0x5555 for row in range(ROWS)]

# datasheet input timing (ns); setup includes the decoders' settling
RANGES = {
    "full": {"supply": "vdd",    "lv": 0, "period": 10.0, "setup": 1.5, "hold": 1.0, "seed": 11},
    "lv":   {"supply": "vdd_lv", "lv": 1, "period": 25.0, "setup": 3.5, "hold": 2.5, "seed": 23},
}
LATE = {9, 21, 35, 45, 52, 60}   # cycles whose inputs arrive at the setup time
EDGE = 0.1                       # ns, input and clock edges at the PWL sources
T_START = 10.0                   # first rising edge of the full range
T_SWITCH = 20.0                  # ns after the last full-range cycle: supply ramp, then LV
IDD_CYCLES = range(20, 30)       # steady cycles of one read and one write on the checkerboard
TRACED_COLUMNS = (0, 15)         # columns whose write bitlines and storage nodes are saved

# Time step. ngspice's truncation-error tolerance (trtol 7) let the steps grow to 0.1-0.15 ns
# across the SO and RD edges: read access came out 9% slow and the highest unselected
# wordline 18% low against a run at reltol 1e-4 with a 0.05 ns largest step (tt, first 250 ns).
# At trtol 2 they are within 1% and 2% of it, and the largest step can be 0.5 ns in the quiet
# stretches. Device bypass skips unchanged devices and moved no figure by more than 0.01%.
MAX_STEP_NS = 0.5
SPICE_OPTIONS = "bypass=1 trtol=2"

# WA of the final WE = 0 cycles: always a row read later in the range
FINAL_WA = [15, 14, 13, 15, 12, 14, 15, 13, 15, 14, 12, 15, 14, 14, 15, 3]

# Columns of W with one value in 15 rows: column: (lone row, value of the other 15).
# With W's head words 0x5555 and 0xAAAA the lone row can only be row 0 or 1, and
# distinct columns allow one column of each kind per row, so four columns at most.
LONE = {
    "full": {0: (0, 0), 15: (0, 1), 1: (1, 0), 14: (1, 1)},
    "lv":   {14: (0, 0), 1: (0, 1), 15: (1, 0), 0: (1, 1)},
}


def distinct_words(seed, head=(), lone=None):
    """16 words, different in every row and in every bit column, starting with head;
    each lone column (as LONE) holds its value in every row but its lone row."""
    pick = random.Random(seed)
    lone = lone or {}
    forced = sum(1 << bit for bit in lone)
    while True:
        words = list(head) + [pick.getrandbits(BITS) for _ in range(ROWS - len(head))]
        for row in range(len(head), ROWS):
            words[row] &= ~forced & MASK
            for bit, (lone_row, other) in lone.items():
                words[row] |= (other ^ (row == lone_row)) << bit
        for row, word in enumerate(head):
            for bit, (lone_row, other) in lone.items():
                assert (word >> bit) & 1 == other ^ (row == lone_row), f"head word {row} breaks lone column {bit}"
        columns = {tuple((word >> bit) & 1 for word in words) for bit in range(BITS)}
        if len(set(words)) == ROWS and len(columns) == BITS:
            return words


def pattern(words):
    """The cycles of one range: dicts of we, wa, wd, re, ra; wd of a WE = 0 cycle is set later."""
    cycles = [{"we": 0, "wa": 9, "re": 0, "ra": 6}]
    for k in range(ROWS):
        cycles.append({"we": 1, "wa": k, "wd": CB[k], "re": 1, "ra": k + 1 if k < 15 else 7})
    cycles[4].update(re=0, ra=12)
    for data, previous_ra in ((lambda k: ~CB[k] & MASK, 12), (lambda k: words[k], 14)):
        cycles.append({"we": 0, "wa": previous_ra, "re": 1, "ra": 0})
        for k in range(ROWS):
            cycles.append({"we": 1, "wa": k, "wd": data(k), "re": 1, "ra": k + 1 if k < 15 else 7})
    for j in range(ROWS):
        cycles.append({"we": 0, "wa": FINAL_WA[j], "re": 1, "ra": j})
    for read, written in ((0, 1), (1, 0)):
        cycles.append({"we": 1, "wa": written, "wd": words[written], "re": 1, "ra": read})
    assert len(cycles) == CYCLES
    return cycles


def expect(cycles, memory):
    """Run the pattern on a reference memory: each read's word, WD of WE = 0 cycles, and
    the bits read as the lone one or lone zero of their column (lone_reads)."""
    for c in cycles:
        if c["we"] == 0:
            c["wd"] = ~memory[c["wa"]] & MASK
        assert not (c["we"] and c["re"] and c["wa"] == c["ra"]), "same-address cycle"
        c["expect"] = memory[c["ra"]] if c["re"] else None
        c["one_under_zeros"], c["zero_under_ones"] = lone_reads(c, memory) if c["re"] else (0, 0)
        if c["we"]:
            memory[c["wa"]] = c["wd"]
    return memory


def lone_reads(c, memory):
    """Bits that read a one while the other 15 rows of the column hold zero, and a zero
    under 15 ones, with the complement written into another row of that column."""
    ones = zeros = 0
    if not c["we"]:
        return ones, zeros
    for bit in range(BITS):
        read = (memory[c["ra"]] >> bit) & 1
        others = {(memory[row] >> bit) & 1 for row in range(ROWS) if row != c["ra"]}
        if others == {1 - read} and (c["wd"] >> bit) & 1 == 1 - read:
            if read:
                ones |= 1 << bit
            else:
                zeros |= 1 << bit
    return ones, zeros


def check_lone(cycles, lone):
    """Each lone column is read as its lone value in this range, with its complement written."""
    for bit, (_, other) in lone.items():
        key = "zero_under_ones" if other else "one_under_zeros"
        assert any((c[key] >> bit) & 1 for c in cycles), (bit, key)


def check_coverage(cycles):
    """Every row of every pass is read after the pass's last write and before it is overwritten."""
    for start in (1, 18, 35):
        last_write = start + ROWS - 1
        for row in range(ROWS):
            overwrite = next((i for i, c in enumerate(cycles) if i > last_write and c["we"] and c["wa"] == row),
                             len(cycles))
            assert any(c["re"] and c["ra"] == row for c in cycles[last_write + 1:overwrite]), (start, row)


def loads(pins):
    """Wire loads of the macro (benches/loads/macro.sp, generated): its lines in a deck."""
    return [".include benches/loads/macro.sp", "Xwires " + " ".join(pins) + " finro_macro_wires"]


INPUTS = (["clk", "rst_n", "we", "re", "lv"] + [f"wa{i}" for i in range(4)] + [f"ra{i}" for i in range(4)]
          + [f"wd{b}" for b in range(BITS)])


class Stimulus:
    """PWL points of every input, from 0 at t = 0; level(t, bit) names a bit's level at t."""

    def __init__(self, level):
        self.level = level
        self.signals = {name: [(0.0, "0")] for name in INPUTS}

    def drive(self, name, t, bit):
        points = self.signals[name]
        if points[-1][1] != self.level(t, bit):
            points += [(t, points[-1][1]), (t + EDGE, self.level(t, bit))]

    def inputs(self, c, t):
        """One cycle's input bits, changing at t."""
        for name, bit in cycle_inputs(c).items():
            self.drive(name, t, bit)

    def clock(self, rise, period):
        """CLK high for half the period from rise."""
        self.drive("clk", rise - EDGE / 2, 1)
        self.drive("clk", rise + period / 2 - EDGE / 2, 0)

    def switch(self, t_ramp, t_lv_pin):
        """CLK stopped low: the supply ramps (RST_N follows it), then LV rises."""
        self.signals["rst_n"] += [(t_ramp, "vdd"), (t_ramp + T_SWITCH / 4, "vdd_lv")]
        self.signals["lv"] += [(t_lv_pin, "0"), (t_lv_pin + EDGE, "vdd_lv")]


def cycle_inputs(c):
    """The input bits of one cycle, by input name."""
    bits = {"we": c["we"], "re": c["re"]}
    bits |= {f"wa{i}": (c["wa"] >> i) & 1 for i in range(4)} | {f"ra{i}": (c["ra"] >> i) & 1 for i in range(4)}
    return bits | {f"wd{b}": (c["wd"] >> b) & 1 for b in range(BITS)}


def ramp_pwl(t_ramp):
    """The supply: vdd until t_ramp, then vdd_lv."""
    return f"PWL(0 {{vdd}} {t_ramp:.4f}n {{vdd}} {t_ramp + T_SWITCH / 4:.4f}n {{vdd_lv}})"


def supply_lines(ramp):
    """The macro's VDD and the bench's own supply, both on one PWL, then the input heading."""
    return ["", "* supplies: the macro's VDD alone, and the bench's drivers and loads",
            f"VDD vdd 0 {ramp}", f"VB  vb  0 {ramp}", "", "* inputs through kit buffers"]


MACRO_PINS = ["p_clk", "p_rst_n", "p_we", *[f"p_wa{i}" for i in range(4)], *[f"p_wd{b}" for b in range(BITS)], "p_re",
              *[f"p_ra{i}" for i in range(4)], *[f"rd{b}" for b in range(BITS)], "p_lv", "vdd", "0"]


def buffered(signals):
    """Each input's PWL source and the kit buffer that drives its pin."""
    lines = []
    for name, points in signals.items():
        lines += [f"V{name} s_{name} 0 {pwl(points)}", f"Xb_{name} s_{name} 0 0 vb vb p_{name} sky130_fd_sc_hd__buf_2"]
    return lines


def macro_lines(pins=MACRO_PINS):
    """The macro, its wire loads and each RD pin's load: a kit inverter and 10 fF."""
    lines = ["", "* macro", "Xm " + " ".join(pins) + " finro_macro", "", "* wire loads", *loads(pins),
             "", "* RD loads: a kit inverter and 10 fF"]
    for b in range(BITS):
        lines += [f"Xld{b} rd{b} 0 0 vb vb rdl{b} sky130_fd_sc_hd__inv_1", f"Cld{b} rd{b} 0 10f"]
    return lines


def set_states(words, supply="vdd"):
    """An .ic line a cell, holding each at its word's bit."""
    lines = []
    for row in range(ROWS):
        for b in range(BITS):
            q = (words[row] >> b) & 1
            lines.append(f".ic v(xm.xcol{b}.q{row})={{{supply if q else '0'}}} "
                         f"v(xm.xcol{b}.qb{row})={{{'0' if q else supply}}}")
    return lines


def pwl(points):
    """A PWL source's values; points are (ns, level expression), in time order."""
    times = [time for time, _ in points]
    assert times == sorted(times), "PWL points out of order"
    return "PWL(" + " ".join(f"{time:.4f}n {{{level}}}" for time, level in points) + ")"


def schedule():
    """Times and cycles of both ranges."""
    init = distinct_words(5)
    memory = list(init)
    ranges, t0 = {}, T_START
    for name, r in RANGES.items():
        cycles = pattern(distinct_words(r["seed"], head=(CB[1], CB[2]), lone=LONE[name]))
        expect(cycles, memory)
        check_coverage(cycles)
        check_lone(cycles, LONE[name])
        rises = [t0 + k * r["period"] for k in range(CYCLES)]
        ranges[name] = {**r, "rises": rises, "cycles": cycles, "numbers": list(range(CYCLES))}
        t0 = rises[-1] + r["period"] + T_SWITCH + 2 * r["period"]
    return init, ranges


def deck(init, ranges, max_step):
    full, lv = ranges.get("full"), ranges.get("lv")
    last = lv or full
    if full and lv:
        t_ramp = full["rises"][-1] + full["period"] + 2.0         # CLK low, last RD sampled
    else:
        t_ramp = 0.0 if lv else last["rises"][-1] + last["period"]
    t_lv_pin = t_ramp + T_SWITCH / 2
    t_end = last["rises"][-1] + last["period"]
    start = "vdd" if full else "vdd_lv"

    def supply(t):
        return "vdd" if full and t < t_ramp else "vdd_lv"

    def level(t, bit):
        return supply(t) if bit else "0"

    stimulus = Stimulus(level)
    signals, drive, inputs = stimulus.signals, stimulus.drive, cycle_inputs

    # reset low from the start, released with CLK low before the first edge
    signals["rst_n"] += [(4.0, "0"), (4.0 + EDGE, start)]
    if not full:
        signals["lv"] += [(2.0, "0"), (2.0 + EDGE, "vdd_lv")]
    for r in (r for r in (full, lv) if r):
        first = r["rises"][0] - r["period"] / 2
        for k, (c, rise) in enumerate(zip(r["cycles"], r["rises"])):
            late = r["numbers"][k] in LATE
            change = rise - r["setup"] if late else (r["rises"][k - 1] + r["hold"] if k else first)
            stimulus.inputs(c, change)
            stimulus.clock(rise, r["period"])
        for name in inputs(r["cycles"][0]):
            drive(name, r["rises"][-1] + r["hold"], 0)
        if r is full and lv:
            stimulus.switch(t_ramp, t_lv_pin)

    # trip instrument: a slow RBL ramp into a spare sense inverter in each range
    trip = [(0.0, "0.3")]
    if full and lv:
        trip += [(full["rises"][1], "0.3"), (full["rises"][-2], "vdd"),
                 (full["rises"][-2] + 1.0, "0.3"), (lv["rises"][1], "0.3"), (lv["rises"][-2], "vdd_lv")]

    ramp = ramp_pwl(t_ramp) if full and lv else f"{{{start}}}"
    lines = [
        "Finro bench macro: the whole macro writes and reads its pattern in both supply ranges",
        "* ----------------------------------------------------------------------------",
        "* macro.sp: whole-macro pattern, both ranges (generated)",
        "* ----------------------------------------------------------------------------",
        "* Generated by benches/macro_gen.py (make benches): edit that script, not this deck.",
        f"* Largest step {max_step} ns with trtol 2: access within 1% of a run at a 0.05 ns step",
        "* and reltol 1e-4 (benches/macro_gen.py explains).",
        ".include macro/finro_macro.sp",
        ".include build/finro_ctrl.sp",
        *supply_lines(ramp),
    ]
    lines += buffered(signals) + macro_lines()
    lines += ["", "* trip instrument: a spare sense inverter on the bench supply; its input",
              "* ramps through RBL's range in each range, slowly enough to be a DC sweep",
              f"Vtrip trip_in 0 {pwl(trip)}", "Xtrip trip_in trip_so vb 0 finro_sense"]

    lines += ["", "* set states: the initial words, fixed seed; the storage nets of the",
              "* column have no dot, so the same names reach the extracted column"]
    lines += set_states(init, start)
    terms = []
    for row in range(ROWS):
        for b in range(BITS):
            q = (init[row] >> b) & 1
            hi, lo = (f"xm.xcol{b}.q{row}", f"xm.xcol{b}.qb{row}") if q else (f"xm.xcol{b}.qb{row}", f"xm.xcol{b}.q{row}")
            terms.append(f"(v({hi})>v(hv)?1:0)*(v({lo})<v(hv)?1:0)")
    lines += ["", "* state count: cells holding their set state (bench instrument, no load)",
              "Ehalf hv 0 vdd 0 0.5"]
    for b in range(BITS):
        column = terms[b::BITS]
        lines.append(f"Bset{b} set{b} 0 V=" + "+".join(column[:4]))
        for i in range(4, ROWS, 4):
            lines.append("+ +" + "+".join(column[i:i + 4]))
    lines.append("Bset set 0 V=" + "+".join(f"v(set{b})" for b in range(BITS)))

    saves = ["v(p_clk)", "v(vdd)", "i(VDD)", "v(set)", "v(trip_in)", "v(trip_so)",
             "v(xm.wen)", "v(xm.ren)", "v(xm.pre_b)", "v(xm.xctrl.rdg)"]
    saves += [f"v(rd{b})" for b in range(BITS)] + [f"v(xm.so{b})" for b in range(BITS)]
    saves += [f"v(xm.rbl{b})" for b in range(BITS)]
    for b in TRACED_COLUMNS:
        saves += [f"v(xm.wbl{b})", f"v(xm.wblb{b})"]
        saves += [f"v(xm.xcol{b}.q{row})" for row in range(ROWS)] + [f"v(xm.xcol{b}.qb{row})" for row in range(ROWS)]
    saves += [f"v(xm.wwl{r})" for r in range(ROWS)] + [f"v(xm.rwl{r})" for r in range(ROWS)]
    lines += ["", ".save " + " ".join(saves),
              f".option {SPICE_OPTIONS}",
              f".tran 0.2n {t_end:.4f}n 0 {max_step}n uic",
              ".control", "set filetype=binary", "run", "rusage all", "write macro.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n", t_ramp, t_end


def window(init, ranges, spec):
    """A few cycles of one range, as RANGE:FIRST-LAST: the memory as it stands before
    them, and the cycles with one lead-in cycle before and one lead-out cycle after (none
    after the range's last cycle), so that the measured cycles see the edges and address
    moves of the whole pattern."""
    name, _, span = spec.partition(":")
    first, _, last = span.partition("-")
    if name not in ranges or not first.isdigit() or not (last or first).isdigit():
        raise SystemExit(f"macro_gen.py: --window {spec}: not RANGE:FIRST-LAST")
    first, last = int(first), int(last or first)
    if not 1 <= first <= last <= CYCLES - 1:
        raise SystemExit(f"macro_gen.py: --window {spec}: cycles 1 to {CYCLES - 1} only")
    memory = list(init)
    for range_name, r in ranges.items():
        for k, c in enumerate(r["cycles"]):
            if range_name == name and k == first - 1:
                numbers = list(range(first - 1, min(last + 2, CYCLES)))
                # inputs first move at 5 ns, after the reset release, as in the whole pattern
                rises = [5.0 + r["period"] * (j + 0.5) for j in range(len(numbers))]
                short = {**r, "cycles": [r["cycles"][i] for i in numbers], "numbers": numbers, "rises": rises,
                         "measured": list(range(1, last - first + 2))}
                return memory, {name: short}
            if c["we"]:
                memory[c["wa"]] = c["wd"]
    raise AssertionError("window not found")


def main():
    parser = argparse.ArgumentParser(description="write bench macro and its expected words")
    parser.add_argument("--max-step", type=float, default=MAX_STEP_NS, help="largest transient step, ns")
    parser.add_argument("--out", type=Path, default=HERE, help="folder for macro.sp and macro_pattern.json")
    parser.add_argument("--window", help="only cycles FIRST-LAST of one range, as full:40-41 (outside CI)")
    args = parser.parse_args()
    init, ranges = schedule()
    if args.window:
        init, ranges = window(init, ranges, args.window)
    text, t_ramp, t_end = deck(init, ranges, args.max_step)
    if args.window:
        text = text.replace("Finro bench macro: the whole macro writes and reads its pattern in both supply ranges",
                            f"Finro bench macro, cycles {args.window} with a lead-in and a lead-out cycle", 1)
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "macro.sp").write_text(text)
    expectations = {
        "generated_by": "benches/macro_gen.py",
        "bits": BITS, "rows": ROWS, "late_cycles": sorted(LATE), "idd_cycles": list(IDD_CYCLES),
        "traced_columns": list(TRACED_COLUMNS), "init": init, "t_switch_ns": t_ramp, "t_end_ns": t_end,
        "ranges": {name: {key: r[key] for key in ("supply", "lv", "period", "setup", "hold", "rises", "cycles")}
                   for name, r in ranges.items()},
    }
    if args.window:
        for r, short in zip(expectations["ranges"].values(), ranges.values()):
            r |= {key: short[key] for key in ("numbers", "measured")}
    (args.out / "macro_pattern.json").write_text(json.dumps(expectations, indent=1) + "\n")


if __name__ == "__main__":
    main()
