"""Figures of bench macro: the whole macro's errors, read access, current, glitches and capture.

Reads macro.raw (the transient of benches/macro.sp) and benches/macro_pattern.json (the
cycles, their times and the words each read must return, both written by
benches/macro_gen.py). For each range, full and lv (architecture, Interface and timing):

  errors_R, checked_R    RD bits that differ from the word expected (or lie between 20% and
                         80% of the supply), of all bits read, sampled 10% of a period
                         before the next rising edge
  access_R_ns, access_R_checked
                         CLK rising through VDD/2 at the pin to RD's last crossing of VDD/2
                         toward its sampled value within the cycle, worst of every bit that
                         crosses in a read cycle
  glitch_R_mv, glitch_R_checked
                         the highest unselected wordline of each cycle (write and read ports),
                         over whole cycles
  capture_R_ps, capture_R_checked
                         the least time from the RD latch gate (rdg) falling through VDD/2 to
                         an SO moving by 10% of the supply, after each read cycle's CLK fall
                         (design review R3); negative where SO moved first
  idd_ma, idd_cycles     (full range) average current into the macro's VDD over whole steady
                         cycles of one read and one write on the checkerboard
"""

import json
import sys
from pathlib import Path

import numpy as np

from .figures import emit
from .wave import WaveError, average, crossings, read_raw, value_at

NS = 1e-9


def _supply(waves, time):
    return value_at(waves["time"], waves["v(vdd)"], time)


def _need(waves, name):
    if name not in waves:
        raise WaveError(f"the raw file has no vector {name}")
    return waves[name]


def figures(waves, plan):
    t = _need(waves, "time")
    bits, rows = plan["bits"], plan["rows"]
    clk, rdg = _need(waves, "v(p_clk)"), _need(waves, "v(xm.xctrl.rdg)")
    out = {}
    for name, r in plan["ranges"].items():
        period = r["period"] * NS
        errors = checked = 0
        access, glitch, capture = [], [], []
        for k, (c, rise_ns) in enumerate(zip(r["cycles"], r["rises"])):
            rise, vdd = rise_ns * NS, _supply(waves, rise_ns * NS)
            half = vdd / 2
            pin_rise = crossings(t, clk, half, +1, rise - period / 4, rise + period / 4)
            pin_fall = crossings(t, clk, half, -1, rise, rise + period)
            if len(pin_rise) != 1 or len(pin_fall) != 1:
                raise WaveError(f"{name} cycle {k}: CLK at the pin does not rise and fall once")
            t_clk, t_fall, t_next = pin_rise[0], pin_fall[0], rise + period
            # Unselected wordlines over the whole cycle.
            for port, on, selected in (("wwl", c["we"], c["wa"]), ("rwl", c["re"], c["ra"])):
                for row in range(rows):
                    if on and row == selected:
                        continue
                    v = _need(waves, f"v(xm.{port}{row})")
                    inside = (t >= rise) & (t < t_next)
                    glitch.append(float(v[inside].max()) if inside.any() else value_at(t, v, rise))
            if not c["re"]:
                continue
            sample = t_next - 0.1 * period
            for bit in range(bits):
                v = _need(waves, f"v(rd{bit})")
                level = value_at(t, v, sample)
                want = (c["expect"] >> bit) & 1
                checked += 1
                if not (level > 0.8 * vdd if want else level < 0.2 * vdd):
                    errors += 1
                cross = crossings(t, v, half, +1 if want else -1, t_clk, sample)
                if len(cross):
                    access.append(cross[-1] - t_clk)
            # Capture: RD latch gate falling against the first SO to move after CLK fall.
            gate = crossings(t, rdg, half, -1, t_fall - period / 4, t_next)
            if len(gate) != 1:
                raise WaveError(f"{name} cycle {k}: the RD latch gate does not fall once after CLK falls")
            for bit in range(bits):
                so = _need(waves, f"v(xm.so{bit})")
                start = value_at(t, so, t_fall)
                moved = crossings(t, so, start - 0.1 * vdd if start > half else start + 0.1 * vdd, 0, t_fall, t_next)
                if len(moved):
                    capture.append(moved[0] - gate[0])
        if not checked or not access or not capture:
            raise WaveError(f"{name}: nothing was compared (reads {checked}, access {len(access)}, capture {len(capture)})")
        out |= {f"errors_{name}": errors, f"checked_{name}": checked,
                f"access_{name}_ns": max(access) / NS, f"access_{name}_checked": len(access),
                f"glitch_{name}_mv": 1000 * max(glitch), f"glitch_{name}_checked": len(glitch),
                f"capture_{name}_ps": min(capture) / 1e-12, f"capture_{name}_checked": len(capture)}
    full = plan["ranges"]["full"]
    cycles = plan["idd_cycles"]
    start, stop = full["rises"][cycles[0]] * NS, full["rises"][cycles[-1] + 1] * NS
    out["idd_ma"] = -1000 * average(t, _need(waves, "i(vdd)"), start, stop)
    out["idd_cycles"] = len(cycles)
    return out


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m finro.macro RUN_FOLDER PATTERN_JSON", file=sys.stderr)
        return 2
    def compute():
        plan = json.loads(Path(argv[2]).read_text())
        return figures(read_raw(Path(argv[1]) / "macro.raw"), plan)

    return emit(compute, (WaveError, OSError, KeyError, ValueError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
