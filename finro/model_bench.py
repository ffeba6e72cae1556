# ----------------------------------------------------------------------------
# model_bench.py: model stage delays, traffic and transistor reference
# ----------------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys
from pathlib import Path

from .figures import emit
from .logic import traffic as run_traffic
from .model_access import ModelError, build
from .model_access import measure as measure_model
from .snm import SweepError, report_retention
from .wave import WaveError, crossings, read_raw, value_at

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9
LISTED = ROOT / "cells"          # listed cells come from signoff's netlist, never from the deck
RANGES = ("full", "lv")
BITS = 16
# The retention threshold is the nominal search plus this guard band, which bench
# retention's 30 fixed-seed mismatch samples set (worst sample 87 mV above nominal, fnsp).
RETENTION_GUARD_V = 0.1
TRAFFIC_CYCLES = 100_000
TRAFFIC_SEED = 1
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILED = re.compile(r"^\s*(Error|Fatal)\b(?!\s*=)|simulation\(s\) aborted|Timestep too small|"
                    r"Unable to open input file|^Undefined parameter|Too (few|many) parameters for subcircuit",
                    re.M | re.I)


class BenchError(RuntimeError):
    """A block run or the model run that failed or printed no figure."""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def inline(path, seen):
    """The deck's lines with its .include files written in, listed cells left out."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = (Path(path).parent / words[1].strip("'\"")).resolve()
            if not target.is_file():
                target = (ROOT / words[1].strip("'\"")).resolve()
            if not target.is_file():
                raise BenchError(f"{path}: included file {words[1]} not found")
            if target.is_relative_to(LISTED) or target in seen:
                continue
            seen.add(target)
            lines += inline(target, seen)
        else:
            lines.append(line)
    return lines


def compose(deck, header, netlist, params=None):
    """A bench deck under signoff's models, options and cells: its title, then header and
    netlist, and the run's own parameters."""
    title, *body = inline(ROOT / deck, set())
    own = [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join([title, f".include {header}", f".include {netlist}", *own, *body]) + "\n"


def figures(text):
    """Every 'name = number' line of an ngspice log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                continue
    return found


def simulate(deck, folder, header, netlist, need, params=None):
    """Runs one deck in its own folder with one thread; returns the figures named in need."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(compose(deck, header, netlist, params))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0 or FAILED.search(text):
        raise BenchError(f"{deck}: ngspice failed (exit {done.returncode}); see {folder / 'run.log'}")
    values = figures(text)
    missing = [name for name in need if name not in values]
    if missing:
        raise BenchError(f"{deck}: no figure {', '.join(missing)} in {folder / 'run.log'}")
    return values


# ----------------------------------------------------------------------------
# Transistor reference: the slowest read in each range
# ----------------------------------------------------------------------------

def reference_access(waves, plan):
    """CLK at the pin through half the supply to each RD pin's last crossing toward its word,
    slowest pin, in the last cycle of each range; bits that do not move are not timed."""
    t, clk = waves["time"], waves["v(p_clk)"]
    out = {}
    for name in RANGES:
        r = plan["ranges"][name]
        period, rise = r["period"] * NS, r["rises"][-1] * NS
        vdd = value_at(t, waves["v(vdd)"], rise)
        half = vdd / 2
        pin = crossings(t, clk, half, +1, rise - period / 4, rise + period / 4)
        if len(pin) != 1:
            raise WaveError(f"{name}: CLK at the pin does not rise once in the reference read")
        sample = rise + 0.9 * period
        times = []
        for bit in range(plan["bits"]):
            want, before = (r["word"] >> bit) & 1, (r["before"] >> bit) & 1
            v = waves[f"v(rd{bit})"]
            level = value_at(t, v, sample)
            if not (level > 0.8 * vdd if want else level < 0.2 * vdd):
                raise WaveError(f"{name}: RD{bit} reads {level:.3f} V, not {want}")
            cross = crossings(t, v, half, +1 if want else -1, pin[0], sample)
            if len(cross):
                times.append(cross[-1] - pin[0])
            elif want != before:
                raise WaveError(f"{name}: RD{bit} never crosses half the supply toward {want}")
        if not times:
            raise WaveError(f"{name}: no RD pin moved in the reference read")
        out[f"access_{name}_ns"] = max(times) / NS
        out[f"bits_{name}"] = len(times)
    return out


# ----------------------------------------------------------------------------
# Stage delays and retention at the corner
# ----------------------------------------------------------------------------

def measure_stages(root, header, netlist):
    """Stage table of the model from the block runs, with the corner's supplies, and the nominal retention."""
    stages = {}

    found = report_retention_run(root / "retention", header, netlist)
    nominal = found["vret_mv"] / 1000
    stages["retention_v"] = nominal + RETENTION_GUARD_V

    column = simulate("benches/colread.sp", root / "colread", header, netlist,
                      [f"{kind}_{name}_ns" for kind in ("dec", "column") for name in RANGES]
                      + ["reads_full", "reads_lv"])
    if column["reads_full"] != 1 or column["reads_lv"] != 1:
        raise BenchError("colread: the column did not read its zero")
    for name, lv in (("full", 0), ("lv", 1)):
        logic = simulate("benches/model_logic.sp", root / f"logic_{name}", header, netlist,
                         ["clk_ren_ns", "so_rd_ns", "so_rd_bits_n", "clk_rd_ns", "clk_rd_bits_n"], {"logic_lv": lv})
        if logic["so_rd_bits_n"] != BITS:
            raise BenchError(f"model_logic: {logic['so_rd_bits_n']:g} of {BITS} RD pins fell in the {name} range")
        if logic["clk_rd_bits_n"] != BITS:
            raise BenchError(f"model_logic: {logic['clk_rd_bits_n']:g} of {BITS} RD pins rose as the gate opened "
                             f"in the {name} range")
        stages[f"clk_ren_{name}_ns"] = logic["clk_ren_ns"]
        stages[f"ren_wl_{name}_ns"] = column[f"dec_{name}_ns"]
        stages[f"wl_so_{name}_ns"] = column[f"column_{name}_ns"]
        stages[f"so_rd_{name}_ns"] = logic["so_rd_ns"]
        stages[f"clk_rd_{name}_ns"] = logic["clk_rd_ns"]
    stages["vdd_full_v"] = float(os.environ["SIGNOFF_VDD"])
    stages["vdd_lv_v"] = float(os.environ["SIGNOFF_VDD_LV"])
    return stages, nominal


def stage_figures(stages, nominal):
    out = {}
    for name in RANGES:
        out[f"clk_ren_{name}_ns"] = stages[f"clk_ren_{name}_ns"]
        out[f"ren_wl_{name}_ns"] = stages[f"ren_wl_{name}_ns"]
        out[f"column_{name}_ns"] = stages[f"wl_so_{name}_ns"]
        out[f"so_rd_{name}_ns"] = stages[f"so_rd_{name}_ns"]
        out[f"clk_rd_{name}_ns"] = stages[f"clk_rd_{name}_ns"]
    out["retention_mv"] = 1000 * nominal
    out["retention_threshold_mv"] = 1000 * stages["retention_v"]
    return out


def report_retention_run(folder, header, netlist):
    simulate("benches/retention.sp", folder, header, netlist, [])
    return report_retention(folder)


def model_folder(root, stages):
    folder = root / "model"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stages.json").write_text(json.dumps(stages, indent=1) + "\n")
    return folder


def error_pct(model, transistors):
    return 100 * abs(model - transistors) / transistors


# ----------------------------------------------------------------------------
# Bench model_stages: the model's access and long traffic at the corner
# ----------------------------------------------------------------------------

def measure_model_stages(root, header, netlist):
    stages, nominal = measure_stages(root, header, netlist)
    folder = model_folder(root, stages)

    # One Verilator build with tracing compiled in serves both runs; the traffic runs untraced.
    simulator = build(folder / "build", waves=True)
    access = measure_model(stages, folder / "access", simulator=simulator)
    supplies = {name: stages[f"vdd_{name}_v"] for name in RANGES}
    traffic = run_traffic(simulator, folder / "traffic", folder / "stages.json", supplies, TRAFFIC_CYCLES, TRAFFIC_SEED)

    out = {f"access_{name}_ns": access[f"access_{name}_ns"] for name in RANGES}
    out |= stage_figures(stages, nominal)
    out |= {"traffic_failures": traffic["failures"], "traffic_checks": traffic["checks"],
            "traffic_cycles": traffic["cycles"]}
    return out


# ----------------------------------------------------------------------------
# Bench model: the model's access against the transistor reference read
# ----------------------------------------------------------------------------

def measure_reference(root, header, netlist):
    stages, nominal = measure_stages(root, header, netlist)
    folder = model_folder(root, stages)

    simulate("benches/model_read.sp", root / "read", header, netlist, [])
    plan = json.loads((ROOT / "benches/model_read.json").read_text())
    reference = reference_access(read_raw(root / "read" / "model_read.raw"), plan)

    model = measure_model(stages, folder)
    out = {}
    for name in RANGES:
        out[f"{name}_error_pct"] = error_pct(model[f"access_{name}_ns"], reference[f"access_{name}_ns"])
        out[f"access_{name}_ns"] = model[f"access_{name}_ns"]
        out[f"transistor_access_{name}_ns"] = reference[f"access_{name}_ns"]
        out[f"transistor_bits_{name}"] = reference[f"bits_{name}"]
    return out | stage_figures(stages, nominal)


PARTS = {"stages": measure_model_stages, "reference": measure_reference}


def main(argv):
    if len(argv) != 2 or argv[1] not in PARTS:
        print("usage: python3 -m finro.model_bench stages|reference  (under signoff: SIGNOFF_DIR, _HEADER, _NETLIST set)",
              file=sys.stderr)
        return 2
    try:
        root = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        os.environ["SPICE_USERINIT_DIR"]    # signoff's start-up file: threads, kit compatibility mode
    except KeyError as missing:
        print(f"Error: {missing} is not set")
        return 1
    measure = PARTS[argv[1]]
    return emit(lambda: measure(root, header, netlist), (BenchError, ModelError, WaveError, SweepError, OSError, KeyError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
