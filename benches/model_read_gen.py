# ----------------------------------------------------------------------------
# model_read_gen.py: writes the model's whole-macro reference read
# ----------------------------------------------------------------------------
"""Writes benches/model_read.sp and benches/model_read.json, both generated: rerun
`python3 benches/model_read_gen.py` (make benches) after a change here.

The reference replays, in each range, the last cycles of bench macro's slowest read: the
same inputs at the same times in the cycle, on the words that the macro's rows hold
then. Both ranges run in one deck, so the set states hold the words that each range's
reads need, and a row that the two windows read with different words is rewritten
between them; the other rows keep the words of the full window.
"""

import argparse
import json
from pathlib import Path

from macro_gen import (BITS, EDGE, LATE, MAX_STEP_NS, RANGES, SPICE_OPTIONS, Stimulus, buffered, cycle_inputs,
                       macro_lines, ramp_pwl, schedule as macro_schedule, set_states, supply_lines)

HERE = Path(__file__).parent
T_START = 10.0                   # first rising edge of the full range
T_SWITCH = 20.0                  # supply ramp and LV change between the ranges

# Bench macro's slowest read in each range (cycle of its range), within 2% of the slowest
# at both tt and ss: in the full range the first read of the last pass (row 0, after all
# 16 writes of its words, with WE = 0), in the low-voltage range a read of row 4 while row 3
# is written. The cycle before is replayed too, since it sets RD, WD_Q and the latched
# addresses, and the next cycle's inputs change when the macro's do.
SLOWEST = {"full": 51, "lv": 21}
WINDOW = 2


def windows():
    """Each range's cycles: the replayed ones, then the next one, whose inputs alone are
    driven; the words its rows hold before them; the replayed cycles whose inputs arrive late."""
    init, ranges = macro_schedule()
    memory, found = list(init), {}
    for name, r in ranges.items():
        first = SLOWEST[name] - WINDOW + 1
        for k, c in enumerate(r["cycles"]):
            if k == first:
                found[name] = {"words": list(memory), "cycles": r["cycles"][first:SLOWEST[name] + 2],
                               "late": [j - first for j in sorted(LATE) if first <= j <= SLOWEST[name] + 1]}
            if c["we"]:
                memory[c["wa"]] = c["wd"]
    return found


def rows_read(window):
    return {c["ra"] for c in window["cycles"][:WINDOW] if c["re"]}


def set_words(found):
    """The set states, and writes after the full range's window. Rows read in the
    low-voltage window hold its words, except where the full window reads them with
    another word: such a row is written with the low-voltage word after the full window."""
    words = list(found["full"]["words"])
    full_rows = rows_read(found["full"])
    rewrite = []
    for row in sorted(rows_read(found["lv"])):
        word = found["lv"]["words"][row]
        if row not in full_rows:
            words[row] = word
        elif word != words[row]:
            rewrite.append({"we": 1, "wa": row, "wd": word, "re": 0, "ra": 0})
    return words, rewrite


def schedule(cycles):
    """Rising edges of both ranges, and the ramp between them (ns)."""
    full, lv = RANGES["full"], RANGES["lv"]
    rises_full = [T_START + k * full["period"] for k in range(cycles["full"])]
    t_ramp = rises_full[-1] + full["period"] + 2.0
    first_lv = t_ramp + T_SWITCH + lv["period"]
    rises_lv = [first_lv + k * lv["period"] for k in range(cycles["lv"])]
    return {"full": rises_full, "lv": rises_lv}, t_ramp, rises_lv[-1] + lv["period"]


def deck(max_step):
    found = windows()
    words, rewrite = set_words(found)
    # The full range's rewrites take the place of the cycle after its window, and its timing.
    clocked = {"full": found["full"]["cycles"][:WINDOW] + rewrite, "lv": found["lv"]["cycles"][:WINDOW]}
    driven = {name: clocked[name] if len(clocked[name]) > WINDOW else clocked[name] + found[name]["cycles"][WINDOW:]
              for name in RANGES}
    rises, t_ramp, t_end = schedule({name: len(cycles) for name, cycles in clocked.items()})
    t_lv_pin = t_ramp + T_SWITCH / 2

    def supply(t):
        return "vdd" if t < t_ramp else "vdd_lv"

    stimulus = Stimulus(lambda t, bit: supply(t) if bit else "0")
    signals, drive, inputs = stimulus.signals, stimulus.drive, cycle_inputs

    signals["rst_n"] += [(4.0, "0"), (4.0 + EDGE, "vdd")]
    for name, r in RANGES.items():
        cycles = driven[name]
        edges = rises[name] + [rises[name][-1] + r["period"]]
        for k, (c, rise) in enumerate(zip(cycles, edges)):
            late = k in found[name]["late"]
            change = rise - r["setup"] if late else (edges[k - 1] + r["hold"] if k else rise - r["period"] / 2)
            stimulus.inputs(c, change)
            if k < len(clocked[name]):
                stimulus.clock(rise, r["period"])
        if name == "full":
            for pin in inputs(cycles[0]):
                drive(pin, t_ramp - 1.0, 0)
            stimulus.switch(t_ramp, t_lv_pin)

    ramp = ramp_pwl(t_ramp)
    lines = [
        "Finro model reference: bench macro's slowest read in each range, whole macro",
        "* ----------------------------------------------------------------------------",
        "* model_read.sp: whole-macro reference read (generated)",
        "* ----------------------------------------------------------------------------",
        "* Generated by benches/model_read_gen.py (make benches): edit that script, not this deck.",
        ".include macro/finro_macro.sp",
        ".include build/finro_ctrl.sp",
        *supply_lines(ramp),
    ]
    lines += buffered(signals) + macro_lines()

    lines += ["", "* set states"]
    lines += set_states(words)

    saves = ["v(p_clk)", "v(vdd)"] + [f"v(rd{b})" for b in range(BITS)]
    lines += ["", ".save " + " ".join(saves),
              f".option {SPICE_OPTIONS}",
              f".tran 0.2n {t_end:.4f}n 0 {max_step}n uic",
              ".control", "set filetype=binary", "run", "write model_read.raw", ".endc", ".end"]

    memory = list(words)
    plan = {"generated_by": "benches/model_read_gen.py", "bits": BITS, "words": words, "ranges": {}}
    for name in RANGES:
        reads = []
        for c in clocked[name]:
            reads.append(memory[c["ra"]] if c["re"] else None)
            if "expect" in c and c["re"] and reads[-1] != c["expect"]:
                raise ValueError(f"{name}: a replayed read gives {reads[-1]:04x}, bench macro {c['expect']:04x}")
            if c["we"]:
                memory[c["wa"]] = c["wd"]
        plan["ranges"][name] = {"period": RANGES[name]["period"], "rises": rises[name][:WINDOW],
                                "macro_cycle": SLOWEST[name], "before": reads[WINDOW - 2], "word": reads[WINDOW - 1]}
    return "\n".join(lines) + "\n", plan


def main():
    parser = argparse.ArgumentParser(description="write the model's whole-macro reference read")
    parser.add_argument("--max-step", type=float, default=MAX_STEP_NS, help="largest transient step, ns")
    parser.add_argument("--out", type=Path, default=HERE, help="folder for model_read.sp and model_read.json")
    args = parser.parse_args()
    text, plan = deck(args.max_step)
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "model_read.sp").write_text(text)
    (args.out / "model_read.json").write_text(json.dumps(plan, indent=1) + "\n")


if __name__ == "__main__":
    main()
