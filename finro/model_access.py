# ----------------------------------------------------------------------------
# model_access.py: read access of the real-number model
# ----------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
BENCHES = ROOT / "tests" / "logic"
MODEL = ROOT / "model" / "finro_model.sv"
RTL = ROOT / "rtl" / "finro_ctrl.sv"

STAGES = ("clk_ren", "ren_wl", "wl_so", "so_rd")
# CLK to RD through the RD latch's gate alone, for a bit whose SO does not move
GATE = "clk_rd"
RANGES = ("full", "lv")
KEYS = tuple(f"{stage}_{name}_ns" for name in RANGES for stage in STAGES + (GATE,)) + ("retention_v",)
SUPPLY_KEYS = tuple(f"vdd_{name}_v" for name in RANGES)
LONGEST_STAGE_NS = 1000.0
BUILD_JOBS = 2


class ModelError(ValueError):
    """A stage file, simulation or waveform that is missing or not what the bench expects."""


# ----------------------------------------------------------------------------
# Stage delays
# ----------------------------------------------------------------------------

def check_stages(values, name="stages"):
    """The stage delays, retention voltage and any supplies given, after checking that each is there and sound."""
    if not isinstance(values, dict):
        raise ModelError(f"{name}: not a table of stage delays")
    missing = [key for key in KEYS if key not in values]
    unknown = sorted(set(values) - set(KEYS) - set(SUPPLY_KEYS))
    if missing or unknown:
        raise ModelError(f"{name}: missing {missing or 'nothing'}, unknown {unknown or 'nothing'}")
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name}: {key} = {value!r} is not a finite number")
        if key.endswith("_ns") and not 0 < value < LONGEST_STAGE_NS:
            raise ModelError(f"{name}: {key} = {value} is not a delay in ns above zero")
        if key.endswith("_v") and not 0 <= value < 5:
            raise ModelError(f"{name}: {key} = {value} is not a voltage")
    return {key: float(value) for key, value in values.items()}


def read_stages(path):
    """Stage delays from a JSON file, checked."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no stage file")
    try:
        values = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    return check_stages(values, str(path))


def access_ns(stages, name):
    """The slower of one range's two paths: the four stages from CLK through SO, or CLK through the RD latch's gate."""
    return max(sum(stages[f"{stage}_{name}_ns"] for stage in STAGES), stages[f"{GATE}_{name}_ns"])


def plusargs(stages):
    return [f"+{key}={stages[key]!r}" for key in KEYS]


# ----------------------------------------------------------------------------
# Verilator build and cocotb run
# ----------------------------------------------------------------------------

def build(build_dir, waves=False, model=MODEL, rtl=RTL):
    """Compile the model under Verilator for cocotb; the log is build_dir/build.log."""
    import cocotb_tools.runner as runner

    # The runner's own default is four jobs; the machine's cores are shared.
    runner.MAX_PARALLEL_BUILD_JOBS = BUILD_JOBS
    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    sources = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v",
               Path(rtl).resolve(), Path(model).resolve()]
    for source in sources:
        if not source.is_file():
            raise ModelError(f"{source}: no such source")
    simulator = runner.get_runner("verilator")
    try:
        simulator.build(
            sources=sources,
            hdl_toplevel="finro_model",
            build_dir=build_dir,
            # The model checks that every delay is above zero, so ZERODLY is waived.
            # UNOPTFLAT is the kit latch's own loop.
            build_args=["--timing", "-Wno-ZERODLY", "-Wno-UNOPTFLAT", "--x-assign", "0", "--x-initial", "0"],
            defines={"FUNCTIONAL": 1, "UNIT_DELAY": ""},
            timescale=("1ns", "1ps"),
            waves=waves,
            always=True,
            log_file=build_dir / "build.log",
        )
    except (RuntimeError, SystemExit) as error:
        raise ModelError(f"Verilator build failed ({error}); see {build_dir / 'build.log'}") from None
    return simulator


def simulate(simulator, bench, run_dir, stages, environment, waves=False):
    """Run one cocotb bench of tests/logic in run_dir; returns the JSON it writes there."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    result = run_dir / f"{bench}.json"
    result.unlink(missing_ok=True)
    for path in (str(ROOT), str(BENCHES)):
        if path not in sys.path:
            sys.path.insert(0, path)
    # Under pytest the runner judges the results itself and exits; here the bench's own
    # JSON is judged, in and out of pytest alike.
    pytest_test = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        simulator.test(
            test_module=bench,
            hdl_toplevel="finro_model",
            test_dir=run_dir,
            plusargs=plusargs(stages),
            extra_env={**environment, "FINRO_RESULT": str(result)},
            seed=1,
            waves=waves,
            log_file=run_dir / f"{bench}.log",
        )
    except (RuntimeError, SystemExit) as error:
        raise ModelError(f"simulation of {bench} failed ({error}); see {run_dir / (bench + '.log')}") from None
    finally:
        if pytest_test is not None:
            os.environ["PYTEST_CURRENT_TEST"] = pytest_test
    if not result.is_file():
        raise ModelError(f"{bench} wrote no results; see {run_dir / (bench + '.log')}")
    return json.loads(result.read_text())


# ----------------------------------------------------------------------------
# Waveform
# ----------------------------------------------------------------------------

def read_vcd(path, scope, names):
    """{name: [(time in ps, value or None where unknown)]} for signals of one scope of a VCD file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no waveform")
    text = path.read_text()
    timescale = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us)\s+\$end", text)
    if not timescale:
        raise ModelError(f"{path}: no timescale")
    ps_per_unit = int(timescale[1]) * {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6}[timescale[2]]
    scopes, codes, now = [], {}, None
    changes = {name: [] for name in names}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "$scope":
            scopes.append(words[2])
        elif words[0] == "$upscope":
            scopes.pop()
        elif words[0] == "$var":
            if scopes and scopes[-1] == scope and words[4] in changes:
                codes.setdefault(words[3], []).append(words[4])
        elif words[0].startswith("#"):
            now = int(words[0][1:]) * ps_per_unit
        elif words[0][0] in "01xzXZ" and words[0][1:] in codes:
            for name in codes[words[0][1:]]:
                changes[name].append((now, _vcd_value(words[0][0])))
        elif words[0][0] in "bB" and len(words) == 2 and words[1] in codes:
            for name in codes[words[1]]:
                changes[name].append((now, _vcd_value(words[0][1:])))
    for name, values in changes.items():
        if not values:
            raise ModelError(f"{path}: no signal {scope}.{name}")
        if values[0][0] is None:
            raise ModelError(f"{path}: a value of {name} before the first time mark")
    return changes


def _vcd_value(bits):
    return None if any(bit not in "01" for bit in bits) else int(bits, 2)


def value_at(changes, time):
    """Value of a signal just after time (the last change at or before it)."""
    value = None
    for when, new in changes:
        if when > time:
            break
        value = new
    return value


def rises(changes):
    return [when for (when, new), (_, old) in zip(changes[1:], changes) if new == 1 and old == 0]


def read_access(waves, rise_ps, word):
    """Access in ps of the read whose CLK rise is at rise_ps: the last move of RD or RD_X before the next rise."""
    clock = [when for when in rises(waves["CLK"]) if when >= rise_ps - 0.5]
    if not clock or clock[0] > rise_ps + 0.5:
        raise ModelError(f"no CLK rise at {rise_ps / 1e3:.3f} ns")
    start = clock[0]
    stop = clock[1] if len(clock) > 1 else max(when for changes in waves.values() for when, _ in changes)
    moves = [when for name in ("RD", "RD_X") for when, _ in waves[name] if start < when <= stop]
    if not moves:
        raise ModelError(f"RD did not move after the CLK rise at {start / 1e3:.3f} ns")
    settled = max(moves)
    rd, unknown = value_at(waves["RD"], settled), value_at(waves["RD_X"], settled)
    if unknown != 0:
        raise ModelError(f"RD unknown ({unknown}) after the read at {start / 1e3:.3f} ns")
    if rd != word:
        raise ModelError(f"RD = {rd} after the read at {start / 1e3:.3f} ns, expected {word}")
    return settled - start


# ----------------------------------------------------------------------------
# Access bench
# ----------------------------------------------------------------------------

def measure(stages, out_dir, vdd=None, vdd_lv=None, simulator=None):
    """access_full_ns and access_lv_ns of the model, from its waveform: reads of a stored 1 and a stored 0.

    The supplies are vdd and vdd_lv where given, else the stage table's vdd_full_v and vdd_lv_v.
    A simulator given must come from build() with waves; else the model is built in out_dir.
    """
    stages = check_stages(stages)
    supplies = {"full": vdd if vdd is not None else stages.get("vdd_full_v"),
                "lv": vdd_lv if vdd_lv is not None else stages.get("vdd_lv_v")}
    for name, supply in supplies.items():
        if supply is None:
            raise ModelError(f"no {name}-range supply: give it, or vdd_{name}_v in the stage table")
        if not supply > stages["retention_v"]:
            raise ModelError(f"{name} supply {supply} V is not above retention ({stages['retention_v']} V)")
    out_dir = Path(out_dir).resolve()
    if simulator is None:
        simulator = build(out_dir / "build", waves=True)
    environment = {"FINRO_VDD_FULL": repr(float(supplies["full"])), "FINRO_VDD_LV": repr(float(supplies["lv"]))}
    result = simulate(simulator, "access_bench", out_dir, stages, environment, waves=True)
    waves = read_vcd(out_dir / "dump.vcd", "finro_model", ("CLK", "RD", "RD_X"))
    access = {name: [] for name in RANGES}
    for read in result.get("reads", []):
        access[read["range"]].append(read_access(waves, read["rise_ps"], read["word"]))
    if any(len(times) != 2 for times in access.values()):
        raise ModelError(f"expected two reads in each range, found {result.get('reads')}")
    return {f"access_{name}_ns": max(times) / 1e3 for name, times in access.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m finro.model_access",
                                     description="Read access of the real-number model from given stage delays.")
    parser.add_argument("stages", help="JSON file of stage delays per range, retention_v, and vdd_full_v and vdd_lv_v if wanted")
    parser.add_argument("out_dir", help="folder for the build, log and waveform")
    parser.add_argument("--vdd", type=float, help="full-range supply, V (else vdd_full_v, else $SIGNOFF_VDD)")
    parser.add_argument("--vdd-lv", type=float, help="low-voltage supply, V (else vdd_lv_v, else $SIGNOFF_VDD_LV)")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        stages = read_stages(args.stages)
        for name, given, variable in (("full", args.vdd, "SIGNOFF_VDD"), ("lv", args.vdd_lv, "SIGNOFF_VDD_LV")):
            if given is not None:
                stages[f"vdd_{name}_v"] = given
            elif f"vdd_{name}_v" not in stages and os.environ.get(variable):
                stages[f"vdd_{name}_v"] = float(os.environ[variable])
        figures = measure(stages, args.out_dir)
    except ModelError as error:
        print(f"Error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    sys.stdout.flush()
    print(f"model access bench: {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
