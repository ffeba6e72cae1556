# ----------------------------------------------------------------------------
# macro.py: figures of the whole-macro bench
# ----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

from .figures import emit
from .wave import WaveError, average, crossings, read_raw, value_at, window

NS = 1e-9

# A wiggle on the input can recross the output only while the slow ramp is within the
# wiggle's height (under 1 mV) of the trip level. Crossings within 2 mV, and within the
# time the ramp takes to rise 2 mV, are one trip, and their midpoint is within 1 mV of each.
TRIP_SPREAD = 2e-3


def _supply(waves, time):
    return value_at(waves["time"], waves["v(vdd)"], time)


def _need(waves, name):
    if name not in waves:
        raise WaveError(f"the raw file has no vector {name}")
    return waves[name]


def trip_point(waves, r):
    """RBL level at which the spare sense inverter's output falls through half the supply."""
    t = waves["time"]
    start, stop = r["rises"][0] * NS, r["rises"][-1] * NS
    half = _supply(waves, (start + stop) / 2) / 2
    so, level = _need(waves, "v(trip_so)"), _need(waves, "v(trip_in)")
    if value_at(t, so, start) <= half:
        raise WaveError("the trip instrument's output starts below half the supply")
    falls = crossings(t, so, half, -1, start, stop)
    if not len(falls):
        raise WaveError("the trip instrument's output never falls through half the supply")

    # one trip, or a wiggle's recrossings around it
    slope = (value_at(t, level, falls[0]) - value_at(t, level, start)) / (falls[0] - start)
    if slope <= 0:
        raise WaveError("the trip instrument's input does not ramp up before its output falls")
    stretch = TRIP_SPREAD / slope
    if falls[-1] - falls[0] >= stretch:
        raise WaveError(f"the trip instrument's output falls through half the supply {len(falls)} times over "
                        f"{(falls[-1] - falls[0]) / NS:.3g} ns, not within the {stretch / NS:.3g} ns in which "
                        f"its input ramps {1000 * TRIP_SPREAD:g} mV")
    cross = crossings(t, so, half, 0, falls[0], min(falls[0] + stretch, stop))
    if len(cross) % 2 == 0:
        raise WaveError(f"the trip instrument's output ends above half the supply after {len(cross)} crossings "
                        f"within {stretch / NS:.3g} ns")
    levels = [value_at(t, level, time) for time in cross]
    if max(levels) - min(levels) > TRIP_SPREAD:
        raise WaveError(f"the trip instrument's input levels at its {len(cross)} crossings span "
                        f"{1000 * (max(levels) - min(levels)):.3g} mV, more than {1000 * TRIP_SPREAD:g} mV")
    return (levels[0] + levels[-1]) / 2


def _lone_marks(name, k, c, mask):
    """The pattern's bits read as a one under all zeros or a zero under all ones; each
    must be a read with the complement written into another row in the same cycle."""
    marks = {key: c.get(key, 0) for key in ("one_under_zeros", "zero_under_ones")}
    if not any(marks.values()):
        return marks
    if marks["one_under_zeros"] & ~c["expect"] & mask or marks["zero_under_ones"] & c["expect"]:
        raise WaveError(f"{name} cycle {k}: a lone-value mark on a bit that reads the other value")
    if marks["one_under_zeros"] & marks["zero_under_ones"]:
        raise WaveError(f"{name} cycle {k}: a bit marked as both a lone one and a lone zero")
    marked = marks["one_under_zeros"] | marks["zero_under_ones"]
    if not c["we"] or c["wa"] == c["ra"] or (c["wd"] ^ c["expect"]) & marked != marked:
        raise WaveError(f"{name} cycle {k}: lone-value reads without the complement written into another row")
    return marks


def _unselected(waves, rows, c, rise, t_next, k):
    """Highest level of each unselected wordline over one cycle: (volts, port, row, cycle)."""
    t = waves["time"]
    inside = (t >= rise) & (t < t_next)
    samples = []
    for port, on, selected in (("wwl", c["we"], c["wa"]), ("rwl", c["re"], c["ra"])):
        for row in range(rows):
            if on and row == selected:
                continue
            v = _need(waves, f"v(xm.{port}{row})")
            samples.append((float(v[inside].max()) if inside.any() else value_at(t, v, rise), port, row, k))
    return samples


def _glitch_figures(name, samples):
    """The highest unselected wordline, and each port's highest with its row and cycle."""
    out = {f"glitch_{name}_mv": 1000 * max(samples)[0], f"glitch_{name}_checked": len(samples)}
    for port in ("wwl", "rwl"):
        level, _, row, cycle = max(sample for sample in samples if sample[1] == port)
        out |= {f"glitch_{name}_{port}_mv": 1000 * level, f"glitch_{name}_{port}_row": row,
                f"glitch_{name}_{port}_cycle": cycle}
    return out


def glitch_figures(waves, plan):
    """Glitch figures alone, over the measured cycles of a short deck (macro_gen.py --window)."""
    t = _need(waves, "time")
    clk = _need(waves, "v(p_clk)")
    out = {}
    for name, r in plan["ranges"].items():
        period = r["period"] * NS
        samples = []
        if not r["measured"]:
            raise WaveError(f"{name}: no cycle to measure")
        for j in r["measured"]:
            rise = r["rises"][j] * NS
            half = _supply(waves, rise) / 2
            if len(crossings(t, clk, half, +1, rise - period / 4, rise + period / 4)) != 1:
                raise WaveError(f"{name} cycle {r['numbers'][j]}: CLK at the pin does not rise once")
            samples += _unselected(waves, plan["rows"], r["cycles"][j], rise, rise + period, r["numbers"][j])
        out |= _glitch_figures(name, samples) | {f"glitch_{name}_cycles": len(r["measured"])}
    return out


def _rise_time(t, v, vdd, start, stop):
    """10-90% time of the first rise to 90% of the supply between start and stop, or None."""
    high = crossings(t, v, 0.9 * vdd, +1, start, stop)
    low = crossings(t, v, 0.1 * vdd, +1, start, high[0]) if len(high) else []
    return high[0] - low[-1] if len(low) else None


def _wordline_rises(waves, name, r, phases):
    """Each cycle's CLK to selected wordline delays and enable rise times, by port and
    enable; phases holds each cycle's CLK rise and fall at the pin."""
    t = waves["time"]
    delays, rises = {"wwl": [], "rwl": []}, {"wen": [], "ren": []}
    for k, (c, (t_clk, t_fall)) in enumerate(zip(r["cycles"], phases)):
        vdd = _supply(waves, t_clk)
        for port, enable, on, row in (("wwl", "wen", c["we"], c["wa"]), ("rwl", "ren", c["re"], c["ra"])):
            if not on:
                continue
            wordline = crossings(t, _need(waves, f"v(xm.{port}{row})"), vdd / 2, +1, t_clk, t_fall)
            if len(wordline) != 1:
                raise WaveError(f"{name} cycle {k}: the {'write' if port == 'wwl' else 'read'} port's selected "
                                f"wordline {port.upper()}{row} rises {len(wordline)} times while CLK is high, not once")
            delays[port].append(wordline[0] - t_clk)

            # search from a quarter period before CLK rises, when the last cycle's enable is low
            start = t_clk - r["period"] * NS / 4
            rise_time = _rise_time(t, _need(waves, f"v(xm.{enable})"), vdd, start, t_fall)
            if rise_time is None:
                raise WaveError(f"{name} cycle {k}: {enable.upper()} does not rise from 10% to 90% of the supply "
                                f"while CLK is high")
            rises[enable].append(rise_time)
    return delays, rises


def _wordline_figures(name, delays, rises):
    """CLK to the selected wordlines of each port, and each enable's slowest rise."""
    out = {f"clk_{port}_{name}_ns": max(times) / NS for port, times in delays.items()}
    out |= {f"clk_wl_{name}_ns": max(out.values()), f"clk_wl_{name}_checked": sum(map(len, delays.values()))}
    for enable, times in rises.items():
        out |= {f"{enable}_rise_{name}_ps": max(times) / 1e-12, f"{enable}_rise_{name}_checked": len(times)}
    return out


def figures(waves, plan):
    t = _need(waves, "time")
    bits, rows = plan["bits"], plan["rows"]
    mask = (1 << bits) - 1
    clk, rdg = _need(waves, "v(p_clk)"), _need(waves, "v(xm.xctrl.rdg)")
    out = {"cells_set": round(value_at(t, _need(waves, "v(set)"), 2 * NS)), "cells_checked": bits * rows}
    for name, r in plan["ranges"].items():
        period = r["period"] * NS
        trip = trip_point(waves, r)
        errors = checked = 0
        access, glitch, capture, margin, precharge = [], [], [], [], []
        phases = []
        kinds = {"equal": ([], []), "oppose": ([], [])}
        lone = {"one_under_zeros": ([], [], [0]), "zero_under_ones": ([], [], [0])}
        for k, (c, rise_ns) in enumerate(zip(r["cycles"], r["rises"])):
            rise, vdd = rise_ns * NS, _supply(waves, rise_ns * NS)
            half = vdd / 2
            pin_rise = crossings(t, clk, half, +1, rise - period / 4, rise + period / 4)
            pin_fall = crossings(t, clk, half, -1, rise, rise + period)
            if len(pin_rise) != 1 or len(pin_fall) != 1:
                raise WaveError(f"{name} cycle {k}: CLK at the pin does not rise and fall once")
            t_clk, t_fall, t_next = pin_rise[0], pin_fall[0], rise + period
            glitch += _unselected(waves, rows, c, rise, t_next, k)
            # precharge reached at the rising edge, after the first cycle
            if k:
                precharge += [value_at(t, _need(waves, f"v(xm.rbl{bit})"), t_clk) / vdd for bit in range(bits)]
            phases.append((t_clk, t_fall))
            if not c["re"]:
                continue
            kind = None
            if c["we"]:
                kind = "equal" if c["wd"] == c["expect"] else "oppose" if c["wd"] == ~c["expect"] & mask else None
            gate = crossings(t, rdg, half, -1, t_fall - period / 4, t_next)
            if len(gate) != 1:
                raise WaveError(f"{name} cycle {k}: the RD latch gate does not fall once after CLK falls")
            marks = _lone_marks(name, k, c, mask)
            sample = t_next - 0.1 * period
            for bit in range(bits):
                v = _need(waves, f"v(rd{bit})")
                level = value_at(t, v, sample)
                want = (c["expect"] >> bit) & 1
                alone = next((lone[key] for key, bits_marked in marks.items() if (bits_marked >> bit) & 1), None)
                checked += 1
                if alone:
                    alone[2][0] += 1
                if not (level > 0.8 * vdd if want else level < 0.2 * vdd):
                    errors += 1
                cross = crossings(t, v, half, +1 if want else -1, t_clk, sample)
                if len(cross):
                    access.append(cross[-1] - t_clk)
                    if kind:
                        kinds[kind][0].append(cross[-1] - t_clk)
                    if alone:
                        alone[0].append(cross[-1] - t_clk)
                if want:
                    # a read one: RBL must stay above the trip point until the latch closes
                    lowest = window(t, _need(waves, f"v(xm.rbl{bit})"), t_clk, gate[0])[1].min()
                    margin.append(lowest - trip)
                    if kind:
                        kinds[kind][1].append(lowest - trip)
                    if alone:
                        alone[1].append(lowest - trip)
            # capture: RD latch gate falling against the first SO to move after CLK fall
            for bit in range(bits):
                so = _need(waves, f"v(xm.so{bit})")
                start = value_at(t, so, t_fall)
                moved = crossings(t, so, start - 0.1 * vdd if start > half else start + 0.1 * vdd, 0, t_fall, t_next)
                if len(moved):
                    capture.append(moved[0] - gate[0])
        delays, rises = _wordline_rises(waves, name, r, phases)
        if not checked or not access or not capture or not margin or not precharge or not all(delays.values()):
            raise WaveError(f"{name}: nothing was compared (reads {checked}, access {len(access)}, "
                            f"capture {len(capture)}, read ones {len(margin)}, precharges {len(precharge)}, "
                            f"write wordlines {len(delays['wwl'])}, read wordlines {len(delays['rwl'])})")
        out |= {f"errors_{name}": errors, f"checked_{name}": checked,
                f"access_{name}_ns": max(access) / NS, f"access_{name}_checked": len(access),
                **_glitch_figures(name, glitch),
                f"capture_{name}_ps": min(capture) / 1e-12, f"capture_{name}_checked": len(capture),
                f"trip_{name}_v": trip,
                f"rbl_margin_{name}_mv": 1000 * min(margin), f"rbl_margin_{name}_checked": len(margin),
                f"precharge_{name}_pct": 100 * min(precharge), f"precharge_{name}_checked": len(precharge),
                **_wordline_figures(name, delays, rises)}
        for kind, (times, margins) in kinds.items():
            if not margins:
                raise WaveError(f"{name}: no read one with write data {kind} to the word read")
            out |= {f"rbl_margin_{name}_{kind}_mv": 1000 * min(margins), f"reads_{name}_{kind}": len(margins)}
            if times:
                out[f"access_{name}_{kind}_ns"] = max(times) / NS
        # the lone one and lone zero of a column: read alone, and with access for each
        for key, (times, margins, count) in lone.items():
            if not times or (key == "one_under_zeros" and not margins):
                raise WaveError(f"{name}: {count[0]} reads of a {key.replace('_', ' ')} with its complement "
                                f"written, {len(times)} with an access")
            out |= {f"reads_{name}_{key}": count[0],
                    f"access_{name}_{key}_ns": max(times) / NS, f"access_{name}_{key}_checked": len(times)}
            if margins:
                out |= {f"rbl_margin_{name}_{key}_mv": 1000 * min(margins),
                        f"rbl_margin_{name}_{key}_checked": len(margins)}
    for name, r in plan["ranges"].items():
        key = "idd" if name == "full" else f"idd_{name}"
        out[f"{key}_ma"], out[f"{key}_cycles"] = supply_current(waves, r, plan["idd_cycles"])
    return out


def supply_current(waves, r, cycles):
    """The macro's average VDD current (mA) over whole cycles of one range, and their count."""
    if not cycles or list(cycles) != list(range(cycles[0], cycles[-1] + 1)):
        raise WaveError(f"idd cycles {cycles} are not a run of whole cycles")
    if cycles[0] < 0 or cycles[-1] + 1 >= len(r["rises"]):
        raise WaveError(f"idd cycles {cycles[0]}-{cycles[-1]} and the next rise lie outside the range's "
                        f"{len(r['rises'])} cycles")
    start, stop = r["rises"][cycles[0]] * NS, r["rises"][cycles[-1] + 1] * NS
    return -1000 * average(_need(waves, "time"), _need(waves, "i(vdd)"), start, stop), len(cycles)


def main(argv):
    if len(argv) not in (3, 4) or argv[3:] not in ([], ["--glitch"]):
        print("usage: python3 -m finro.macro RUN_FOLDER PATTERN_JSON [--glitch]", file=sys.stderr)
        return 2
    def compute():
        plan = json.loads(Path(argv[2]).read_text())
        measure = glitch_figures if argv[3:] else figures
        return measure(read_raw(Path(argv[1]) / "macro.raw"), plan)

    return emit(compute, (WaveError, OSError, KeyError, ValueError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
