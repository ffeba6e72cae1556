# ----------------------------------------------------------------------------
# logic.py: logic bench and reset test
# ----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from .model_access import KIT_VERILOG, MODEL, ROOT, RTL, ModelError, build, read_stages, simulate

NETLIST = ROOT / "build/finro_ctrl_mapped.v"
RESET_BENCH = ROOT / "tests/rtl/tb_reset.sv"
CYCLES = 100_000
SEED = 1
SUPPLIES = {"full": 1.8, "lv": 1.4}
# The kit's sequential models carry this unit delay, as in the RTL testbench.
ICARUS_FLAGS = ["-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", f"-I{KIT_VERILOG}"]
RESET_FIGURES = ("unknown_outputs", "checked_bits")


# ----------------------------------------------------------------------------
# Random traffic on the model (cocotb, Verilator)
# ----------------------------------------------------------------------------

def traffic(simulator, run_dir, stages_path, supplies=SUPPLIES, cycles=CYCLES, seed=SEED):
    """failures, checks and cycles of the random-traffic bench on a model already built."""
    stages_path = Path(stages_path).resolve()
    stages = read_stages(stages_path)
    for name in ("full", "lv"):
        if not supplies[name] > stages["retention_v"]:
            raise ModelError(f"{name} supply {supplies[name]} V is not above retention ({stages['retention_v']} V)")
    environment = {"FINRO_STAGES": str(stages_path), "FINRO_CYCLES": str(cycles), "FINRO_SEED": str(seed),
                   "FINRO_VDD_FULL": repr(float(supplies["full"])), "FINRO_VDD_LV": repr(float(supplies["lv"]))}
    result = simulate(simulator, "logic_bench", run_dir, stages, environment)
    figures = {name: result.get(name) for name in ("failures", "checks", "cycles")}
    if any(isinstance(value, bool) or not isinstance(value, int) for value in figures.values()):
        raise ModelError(f"logic bench results incomplete: {result}")
    if figures["cycles"] < cycles or figures["checks"] < figures["cycles"]:
        raise ModelError(f"logic bench ran {figures['cycles']} cycles of {cycles} with {figures['checks']} checks")
    return figures


def run_bench(work, stages_path, supplies=SUPPLIES, cycles=CYCLES, seed=SEED, model=MODEL, rtl=RTL):
    """failures, checks and cycles of the random-traffic bench around the model."""
    read_stages(stages_path)
    simulator = build(Path(work) / "model", model=model, rtl=rtl)
    return traffic(simulator, Path(work) / "bench", stages_path, supplies, cycles, seed)


# ----------------------------------------------------------------------------
# Reset test (Icarus)
# ----------------------------------------------------------------------------

def run_reset(work, design, name):
    """unknown_outputs and checked_bits of tb_reset on one view of finro_ctrl."""
    design = Path(design).resolve()
    if not design.is_file():
        raise ModelError(f"{design}: no such design (the mapped netlist comes from `make build/finro_ctrl_mapped.v`)")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    image, log = work / f"reset_{name}.vvp", work / f"reset_{name}.log"
    compile_command = ["iverilog", *ICARUS_FLAGS, "-o", str(image), "-s", "tb_reset",
                       str(KIT_VERILOG / "primitives.v"), str(KIT_VERILOG / "sky130_fd_sc_hd.v"),
                       str(design), str(RESET_BENCH)]
    with open(log, "w") as output:
        compiled = subprocess.run(compile_command, stdout=output, stderr=subprocess.STDOUT)
        if compiled.returncode != 0:
            raise ModelError(f"iverilog failed on {design}; see {log}")
        ran = subprocess.run(["vvp", "-n", str(image)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        output.write(ran.stdout)
    figures = {}
    for figure in RESET_FIGURES:
        found = re.findall(rf"^{figure} = (\d+)$", ran.stdout, re.MULTILINE)
        if len(found) != 1:
            raise ModelError(f"reset test on {design} printed no {figure}; see {log}")
        figures[figure] = int(found[0])
    # tb_reset stops with an error exactly when it found unknown bits.
    if (ran.returncode != 0) != (figures["unknown_outputs"] > 0) or figures["checked_bits"] == 0:
        raise ModelError(f"reset test on {design} ended with code {ran.returncode}; see {log}")
    return figures


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m finro.logic",
                                     description="Logic bench around the model and reset test of the logic.")
    parser.add_argument("--netlist", default=NETLIST, help="gate-level netlist of finro_ctrl for the reset test")
    parser.add_argument("--stages", required=True, help="stage delays of the model (JSON)")
    parser.add_argument("--vdd", type=float, default=SUPPLIES["full"], help="full-range supply, V")
    parser.add_argument("--vdd-lv", type=float, default=SUPPLIES["lv"], help="low-voltage supply, V")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()

    start = time.monotonic()
    try:
        rtl = run_reset(work / "reset", RTL, "rtl")
        netlist = run_reset(work / "reset", args.netlist, "netlist")
        bench = run_bench(work, args.stages, {"full": args.vdd, "lv": args.vdd_lv}, args.cycles, args.seed)
    except ModelError as error:
        print(f"Error: {error}")
        return 1

    print(f"failures = {bench['failures']}")
    print(f"checks = {bench['checks']}")
    print(f"cycles = {bench['cycles']}")
    print(f"unknown_outputs = {rtl['unknown_outputs'] + netlist['unknown_outputs']}")
    print(f"unknown_outputs_rtl = {rtl['unknown_outputs']}")
    print(f"unknown_outputs_netlist = {netlist['unknown_outputs']}")
    print(f"reset_checked_bits = {rtl['checked_bits'] + netlist['checked_bits']}")
    sys.stdout.flush()
    print(f"logic bench: {time.monotonic() - start:.1f} s in {work}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
