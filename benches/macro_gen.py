"""Writes bench macro (benches/macro.sp) and its expectations (benches/macro_pattern.json).

Both files are generated: rerun `python3 benches/macro_gen.py` (make benches) after a change here.

The whole macro runs the same 56-cycle pattern twice in one transient (one netlist
expansion a corner; design review R10): first the full range at {vdd}, LV = 0, 100 MHz,
then, with CLK stopped low, the supply moves to {vdd_lv}, LV rises, and the pattern runs
at 40 MHz. The pattern (design review R2, R4; second review, cases 1 and 2):

  c0-c15   write the checkerboard CB into rows 0-15; read rows 9-15 (initial words) and,
           from c8, CB rows 0-7, eight writes after their own write
  c16-c31  write the inverse checkerboard; read CB rows 8-15, then ~CB rows 0-7 (8 writes after)
  c32-c47  write fixed-seed words W, different in every row and every bit column; read
           ~CB rows 8-15, then W rows 0-7 (8 writes after)
  c48-c55  WE = 0 while WA jumps, with WD the complement of the addressed row, and each
           row so addressed read later in the pass; read W rows 8-15, after all 16 W writes
  RE = 0 while RA jumps in c0 and c4.

Reading and writing one row per cycle, with every row of all three passes read back, needs
at least 64 cycles (48 writes come first for the last pass's writes, then its 16 reads);
in 56 cycles W rows 0-7 are read 8 writes after their own, before rows 8-15 are written.
Inputs change at the hold time after CLK rises, or, in the cycles listed in LATE, at the
setup time before it. Every cell starts from a set state (.ic); the logic from reset.
"""

import json
import random
from pathlib import Path

HERE = Path(__file__).parent
ROWS, BITS, CYCLES = 16, 16, 56
MASK = (1 << BITS) - 1
CB = [0xAAAA if row % 2 == 0 else 0x5555 for row in range(ROWS)]

# Datasheet input timing of each range (ns): setup includes the decoders' settling before
# WEN and REN reach the final gates (second review, case 1).
RANGES = {
    "full": {"supply": "vdd", "lv": 0, "period": 10.0, "setup": 1.5, "hold": 1.0, "seed": 11},
    "lv": {"supply": "vdd_lv", "lv": 1, "period": 25.0, "setup": 3.5, "hold": 2.5, "seed": 23},
}
LATE = {9, 20, 33, 44, 50, 52}   # cycles whose inputs arrive at the setup time
EDGE = 0.1                       # ns, input and clock edges at the PWL sources
T_START = 10.0                   # first rising edge of the full range
T_SWITCH = 20.0                  # ns after the last full-range cycle: supply ramp, then LV
IDD_CYCLES = range(9, 16)        # steady cycles of one read and one write on the checkerboard


def distinct_words(seed):
    """16 words that differ in every row and whose 16 bit columns all differ too."""
    pick = random.Random(seed)
    while True:
        words = [pick.getrandbits(BITS) for _ in range(ROWS)]
        columns = {tuple((word >> bit) & 1 for word in words) for bit in range(BITS)}
        if len(set(words)) == ROWS and len(columns) == BITS:
            return words


def pattern(words):
    """The 56 cycles of one range: dicts of we, wa, wd, re, ra; wd of a WE = 0 cycle is set later."""
    cycles = []
    for k in range(CYCLES):
        c = {"we": 1, "wa": k % 16, "re": 1}
        if k < 16:
            c["wd"] = CB[k]
            c["ra"] = 9 + k - 1 if 1 <= k <= 7 else (k - 8 if k >= 8 else 10)
        elif k < 32:
            c["wd"] = ~CB[k - 16] & MASK
            c["ra"] = k - 16 + 8 if k < 24 else k - 24
        elif k < 48:
            c["wd"] = words[k - 32]
            c["ra"] = k - 32 + 8 if k < 40 else k - 40
        else:
            c.update(we=0, wa=[12, 15, 13, 14, 15, 14, 15, 3][k - 48], ra=8 + k - 48)
        cycles.append(c)
    cycles[0].update(re=0, ra=10)
    cycles[4].update(re=0, ra=5)
    return cycles


def expect(cycles, memory):
    """Run the pattern on a reference memory: each read's word, and WD of WE = 0 cycles."""
    for c in cycles:
        if c["we"] == 0:
            c["wd"] = ~memory[c["wa"]] & MASK   # a false write into the addressed row would show
        assert not (c["we"] and c["re"] and c["wa"] == c["ra"]), "same-address cycle"
        c["expect"] = memory[c["ra"]] if c["re"] else None
        if c["we"]:
            memory[c["wa"]] = c["wd"]
    return memory


def pwl(points):
    """A PWL source's values; points are (ns, level expression), in time order."""
    times = [time for time, _ in points]
    assert times == sorted(times), "PWL points out of order"
    return "PWL(" + " ".join(f"{time:.4f}n {{{level}}}" for time, level in points) + ")"


def schedule():
    """Times and cycles of both ranges, and the PWL breakpoints of every bench source."""
    init = distinct_words(5)
    memory = list(init)
    ranges, t0 = {}, T_START
    for name, r in RANGES.items():
        cycles = pattern(distinct_words(r["seed"]))
        expect(cycles, memory)
        rises = [t0 + k * r["period"] for k in range(CYCLES)]
        ranges[name] = {**r, "rises": rises, "cycles": cycles}
        t0 = rises[-1] + r["period"] + T_SWITCH + 2 * r["period"] if name == "full" else t0
    return init, ranges


def deck(init, ranges):
    full, lv = ranges["full"], ranges["lv"]
    t_ramp = full["rises"][-1] + full["period"] + 2.0             # CLK low, last RD sampled
    t_lv_pin = t_ramp + T_SWITCH / 2
    t_end = lv["rises"][-1] + lv["period"]

    def supply(t):
        return "vdd" if t < t_ramp else "vdd_lv"

    def level(t, bit):
        return supply(t) if bit else "0"

    signals = {name: [] for name in ["clk", "rst_n", "we", "re", "lv"] + [f"wa{i}" for i in range(4)]
               + [f"ra{i}" for i in range(4)] + [f"wd{b}" for b in range(BITS)]}

    def drive(name, t, bit):
        points = signals[name]
        if points[-1][1] != level(t, bit):
            points += [(t, points[-1][1]), (t + EDGE, level(t, bit))]

    def inputs(c):
        bits = {"we": c["we"], "re": c["re"]}
        bits |= {f"wa{i}": (c["wa"] >> i) & 1 for i in range(4)} | {f"ra{i}": (c["ra"] >> i) & 1 for i in range(4)}
        return bits | {f"wd{b}": (c["wd"] >> b) & 1 for b in range(BITS)}

    for name in signals:
        signals[name].append((0.0, "0"))
    # Reset: RST_N low from the start, released with CLK low before the first edge.
    signals["rst_n"] += [(4.0, "0"), (4.0 + EDGE, "vdd")]
    for r in (full, lv):
        first = r["rises"][0] - r["period"] / 2
        for k, (c, rise) in enumerate(zip(r["cycles"], r["rises"])):
            change = rise - r["setup"] if k in LATE else (r["rises"][k - 1] + r["hold"] if k else first)
            for name, bit in inputs(c).items():
                drive(name, change, bit)
            drive("clk", rise - EDGE / 2, 1)
            drive("clk", rise + r["period"] / 2 - EDGE / 2, 0)
        for name in inputs(r["cycles"][0]):     # park the inputs low after the pass
            drive(name, r["rises"][-1] + r["hold"], 0)
        if r is full:
            # CLK stopped low: the supply ramps (RST_N follows it), then LV rises (LV is static).
            signals["rst_n"] += [(t_ramp, "vdd"), (t_ramp + T_SWITCH / 4, "vdd_lv")]
            signals["lv"] += [(t_lv_pin, "0"), (t_lv_pin + EDGE, "vdd_lv")]

    lines = [
        "Finro bench macro: the whole macro writes and reads its pattern in both supply ranges",
        "* GENERATED by benches/macro_gen.py: do not edit; rerun it (make benches).",
        "* The pattern and its timing are described there. Full range from {vdd} (LV = 0,",
        "* 100 MHz), then the low-voltage range from {vdd_lv} (LV = 1, 40 MHz), in one transient.",
        "* Bench drivers and loads have their own supply VB; the macro's VDD is measured alone.",
        "* Inputs: PWL sources with 100 ps edges through kit buffers; each RD pin drives a kit",
        "* inverter and 10 fF. finro.macro (post) reads macro.raw and prints the figures.",
        ".include macro/finro_macro.sp",
        ".include build/finro_ctrl.sp",
        f"VDD vdd 0 PWL(0 {{vdd}} {t_ramp:.4f}n {{vdd}} {t_ramp + T_SWITCH / 4:.4f}n {{vdd_lv}})",
        f"VB vb 0 PWL(0 {{vdd}} {t_ramp:.4f}n {{vdd}} {t_ramp + T_SWITCH / 4:.4f}n {{vdd_lv}})",
    ]
    pins = {"clk": "CLK", "rst_n": "RST_N", "we": "WE", "re": "RE", "lv": "LV"}
    pins |= {f"wa{i}": f"WA{i}" for i in range(4)} | {f"ra{i}": f"RA{i}" for i in range(4)} | {f"wd{b}": f"WD{b}" for b in range(BITS)}
    for name, points in signals.items():
        lines.append(f"V{name} s_{name} 0 {pwl(points)}")
        lines.append(f"Xb_{name} s_{name} 0 0 vb vb p_{name} sky130_fd_sc_hd__buf_2")
    macro_pins = ["p_clk", "p_rst_n", "p_we", *[f"p_wa{i}" for i in range(4)], *[f"p_wd{b}" for b in range(BITS)], "p_re",
                  *[f"p_ra{i}" for i in range(4)], *[f"rd{b}" for b in range(BITS)], "p_lv", "vdd", "0"]
    lines.append("Xm " + " ".join(macro_pins) + " finro_macro")
    for b in range(BITS):
        lines.append(f"Xld{b} rd{b} 0 0 vb vb rdl{b} sky130_fd_sc_hd__inv_1")
        lines.append(f"Cld{b} rd{b} 0 10f")
    lines.append("* Every cell starts from a set state: the initial words, fixed seed.")
    for row in range(ROWS):
        for b in range(BITS):
            q = (init[row] >> b) & 1
            lines.append(f".ic v(xm.xcol{b}.xc{row}.q)={{{'vdd' if q else '0'}}} v(xm.xcol{b}.xc{row}.qb)={{{'0' if q else 'vdd'}}}")
    saves = ["v(p_clk)", "v(vdd)", "i(VDD)", "v(xm.wen)", "v(xm.ren)", "v(xm.pre_b)", "v(xm.xctrl.rdg)"]
    saves += [f"v(rd{b})" for b in range(BITS)] + [f"v(xm.so{b})" for b in range(BITS)]
    saves += [f"v(xm.wwl{r})" for r in range(ROWS)] + [f"v(xm.rwl{r})" for r in range(ROWS)]
    lines.append(".save " + " ".join(saves))
    lines.append(f".tran 0.2n {t_end:.4f}n uic")
    lines += [".control", "set filetype=binary", "run", "rusage all", "write macro.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n", t_ramp, t_end


def main():
    init, ranges = schedule()
    text, t_ramp, t_end = deck(init, ranges)
    (HERE / "macro.sp").write_text(text)
    expectations = {
        "generated_by": "benches/macro_gen.py",
        "bits": BITS, "rows": ROWS, "late_cycles": sorted(LATE), "idd_cycles": list(IDD_CYCLES),
        "init": init, "t_switch_ns": t_ramp, "t_end_ns": t_end,
        "ranges": {name: {key: r[key] for key in ("supply", "lv", "period", "setup", "hold", "rises", "cycles")}
                   for name, r in ranges.items()},
    }
    (HERE / "macro_pattern.json").write_text(json.dumps(expectations, indent=1) + "\n")


if __name__ == "__main__":
    main()
