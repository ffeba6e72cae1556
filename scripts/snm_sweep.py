#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# snm_sweep.py: hold noise margin against supply
# ----------------------------------------------------------------------------
import argparse
import csv
import math
import re
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from finro import snm  # noqa: E402

# ----------------------------------------------------------------------------
# Cases and supplies
# ----------------------------------------------------------------------------
CORNERS = ["tt", "ss", "ff", "snfp", "fnsp"]
ROW_VDD = 1.33             # supply of the hold noise-margin row
SAMPLES = 30
COARSE = sorted({1.98, 1.62, 1.47, 1.33} | {round(0.1 * k, 2) for k in range(1, 20)}, reverse=True)
FINE_STEP = 0.01

FIELDS = ["supply_v", "case", "corner", "samples", "runs", "hold_mv", "lobe_ul_mv", "lobe_lr_mv",
          "worst_sample", "status", "note"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
RUN_NAME = re.compile(r"(\w+?)_vdd_([0-9.]+)(?:_sample_(\d+))?")
NEEDED = ("hold_mv", "lobe_ul_mv", "lobe_lr_mv", "hold_sweeps")


class SweepFailure(RuntimeError):
    """A sweep that cannot give its figure: no corner search, no retention bracket."""


def volts(value):
    return f"{value:g}"


# ----------------------------------------------------------------------------
# Reading the runs
# ----------------------------------------------------------------------------
def read_post(folder):
    """Figures of one run from its post.log, or (None, reason) when it gave none."""
    if folder is None or not Path(folder).is_dir():
        return None, "no run folder"
    folder = Path(folder)
    log = folder / "post.log"
    if not log.is_file():
        run_log = folder / "run.log"
        lines = run_log.read_text(errors="replace").splitlines() if run_log.is_file() else []
        errors = [line.strip() for line in lines if "error" in line.lower()]
        return None, f"ngspice: {errors[0]}" if errors else "no post.log (the deck did not finish)"
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith("Error:"):
            return None, line.strip()
        match = FIGURE.match(line)
        if not match:
            return None, f"unparsed line in post.log: {line.strip()!r}"
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            return None, f"not a number in post.log: {line.strip()!r}"
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        return None, f"post.log lacks {', '.join(missing)}"
    if not all(math.isfinite(figures[name]) for name in NEEDED):
        return None, "post.log holds a figure that is not finite"
    if figures["hold_sweeps"] != 4:
        return None, f"{figures['hold_sweeps']:g} sweeps, not 4"
    return figures, ""


def run_folders(root, bench):
    """Run folders by (corner, supply, sample), sample 0 for a nominal run.

    signoff names them from the supply as a number (1 V gives tt_vdd_1.0), so they are
    matched by value, not by the text passed to --at.
    """
    found = {}
    for path in (Path(root) / "spec" / bench).glob("*"):
        match = RUN_NAME.fullmatch(path.name)
        if match and path.is_dir():
            found[(match[1], round(float(match[2]), 6), int(match[3] or 0))] = path
    return found


def collect(root, bench, corner, supply, samples):
    """One point of a case: the run, or the worst of its mismatch samples."""
    folders = run_folders(root, bench)
    numbers = [0] if samples == 0 else range(1, samples + 1)
    got, notes = [], []
    for n in numbers:
        figures, reason = read_post(folders.get((corner, round(supply, 6), n)))
        if figures is None:
            notes.append(reason if samples == 0 else f"sample {n}: {reason}")
        else:
            got.append((figures["hold_mv"], n, figures))
    record = {"supply_v": volts(supply), "corner": corner, "samples": samples, "runs": len(got),
              "hold_mv": "", "lobe_ul_mv": "", "lobe_lr_mv": "", "worst_sample": "", "note": ""}
    if got:
        value, n, figures = min(got, key=lambda item: item[0])
        record.update(hold_mv=f"{value:.2f}", lobe_ul_mv=f"{figures['lobe_ul_mv']:.2f}",
                      lobe_lr_mv=f"{figures['lobe_lr_mv']:.2f}", worst_sample=n if samples else "")
    if notes:
        record["status"] = "failed"
        record["note"] = notes[0]
        if samples:
            record["note"] = f"{len(notes)} of {samples} runs gave no figure, first {notes[0]}"
    else:
        record["status"] = "open" if float(record["hold_mv"]) > 0 else "closed"
    return record


# ----------------------------------------------------------------------------
# Choosing points
# ----------------------------------------------------------------------------
def worst_corner(records):
    """The corner whose nominal cell has the smallest hold margin at the row's supply."""
    failed = [r["corner"] for r in records if r["status"] == "failed"]
    if failed or len(records) != len(CORNERS):
        raise SweepFailure(f"corner search incomplete (failed: {', '.join(failed) or 'none'}), so no worst corner")
    return min(records, key=lambda r: float(r["hold_mv"]))["corner"]


def bracket(records):
    """(closed, open) supplies around retention: the highest closed point and the next open one above it."""
    points = sorted((float(r["supply_v"]), r["status"]) for r in records if r["status"] != "failed")
    closed = [v for v, status in points if status == "closed"]
    if not closed:
        return None
    low = max(closed)
    above = [v for v, status in points if v > low and status == "open"]
    return (low, min(above)) if above else None


def fine_points(low, high, step=FINE_STEP):
    count = int(round((high - low) / step))
    return [round(high - step * k, 3) for k in range(1, count)]


def closing_first(retained):
    """The nominal case whose lobe closes at the highest supply."""
    nominal = {case: v for case, v in retained.items() if case.endswith("_nominal") and v is not None}
    return max(nominal, key=nominal.get).removesuffix("_nominal") if nominal else "none bracketed"


def retention(records):
    """Interpolated supply at which the smaller lobe reaches zero, or None where the sweep cannot give it."""
    good = [r for r in records if r["status"] != "failed"]
    try:
        return snm.retention([float(r["supply_v"]) for r in good], [float(r["hold_mv"]) for r in good])
    except snm.SweepError:
        return None


# ----------------------------------------------------------------------------
# Running signoff
# ----------------------------------------------------------------------------
def simulate(args, corners, supplies, samples, out):
    cmd = ["signoff", "sim", args.config, args.bench, "--corner", ",".join(corners),
           "--samples", str(samples), "--at", "vdd=" + ",".join(volts(v) for v in supplies),
           "--out", str(out), "-j", str(args.jobs)]
    print("$", shlex.join(cmd), flush=True)
    result = subprocess.run(cmd, capture_output=True, text=True)
    log = Path(out) / "signoff_sim.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(result.stdout + result.stderr)

    # The hold row is judged at every supply given, so signoff exits with 1 wherever a
    # low supply misses it. Each run is judged from its own folder instead.
    if result.returncode != 0:
        print(f"  signoff sim exited with {result.returncode} (see {log})", flush=True)
    return shlex.join(cmd)


def sweep_case(args, case, corner, samples, commands):
    out = Path(args.out) / case
    commands.append(simulate(args, [corner], COARSE, samples, out / "coarse"))
    records = [collect(out / "coarse", args.bench, corner, v, samples) for v in COARSE]
    edges = bracket(records)
    if edges:
        fine = fine_points(*edges)
        commands.append(simulate(args, [corner], fine, samples, out / "fine"))
        records += [collect(out / "fine", args.bench, corner, v, samples) for v in fine]
    for record in records:
        record["case"] = case
    return sorted(records, key=lambda r: -float(r["supply_v"]))


# ----------------------------------------------------------------------------
# CSV
# ----------------------------------------------------------------------------
def write_csv(path, header, records):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(records)


def read_csv(path):
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or list(rows[0]) != FIELDS:
        raise SweepFailure(f"{path}: not a sweep table")
    return rows


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def squares(q_in, qb_out, qb_in, q_out):
    """(x0, y0, side) of the largest square in each open lobe, in the Q-QB plane.

    The square's diagonal lies along v at the u of the widest gap: its lower-left corner
    is on curve B in the upper-left lobe and on curve A in the lower-right one.
    """
    ua, va = snm._rotated(np.asarray(q_in), np.asarray(qb_out))
    ub, vb = snm._rotated(np.asarray(q_out), np.asarray(qb_in))
    u, d = snm.diagonal_gap(q_in, qb_out, qb_in, q_out)
    found = []
    for i, sign, (uc, vc) in ((int(np.argmax(d)), 1, (ub, vb)), (int(np.argmin(d)), -1, (ua, va))):
        if sign * d[i] > 0:
            v = np.interp(u[i], uc, vc)
            found.append(((u[i] + v) / snm.SQRT2, (v - u[i]) / snm.SQRT2, sign * d[i] / snm.SQRT2))
    return found


def plot_sweep(rows, path, labels, main_cases):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.0, 3.8), dpi=100)
    for case, label in labels.items():
        mine = [r for r in rows if r["case"] == case]
        shown = [r for r in mine if r["hold_mv"] != ""]
        if case in main_cases:
            style = {"marker": ".", "markersize": 4, "linewidth": 1.2}
        else:
            style = {"linewidth": 0.7, "linestyle": "--"}
        ax.plot([float(r["supply_v"]) for r in shown], [float(r["hold_mv"]) for r in shown], label=label, **style)
        misses = [float(r["supply_v"]) for r in mine if r["status"] == "failed"]
        if misses:
            ax.plot(misses, [0] * len(misses), "rx", label=f"{label}: run failed")
    ax.axhline(0, color="grey", linewidth=0.6)
    ax.set_xlabel("Supply (V)")
    ax.set_ylabel("Hold SNM, smaller lobe (mV)")
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_butterfly(panels, path):
    """panels: (title, run folder, printed hold_mv) for each subplot."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    fig, axes = plt.subplots(1, len(panels), figsize=(3.3 * len(panels), 3.5), dpi=100, squeeze=False)
    for ax, (title, folder, printed) in zip(axes[0], panels):
        stems = sorted(p.name[:-6] for p in Path(folder).glob("hold_*_a.txt"))
        if not stems:
            raise SweepFailure(f"{folder}: no transfer curves")
        pairs = {stem: snm._pair(folder, stem) for stem in stems}
        stem = min(pairs, key=lambda s: snm.margin(*pairs[s]))
        curves = pairs[stem]
        value = 1000 * snm.margin(*curves)
        if abs(value - printed) > 0.05:
            raise SweepFailure(f"{folder}: curves give {value:.2f} mV, the bench printed {printed:.2f} mV")
        q_in, qb_out, qb_in, q_out = curves
        ax.plot(q_in, qb_out, linewidth=1, label="QB against Q")
        ax.plot(q_out, qb_in, linewidth=1, label="Q against QB")
        for x0, y0, side in squares(*curves):
            ax.add_patch(Rectangle((x0, y0), side, side, fill=False, color="black", linewidth=0.8))
        written = "WBL low" if stem.endswith("d0") else "WBL high"
        ax.set_title(f"{title}\nSNM {value:.0f} mV, {written}", fontsize=8)
        ax.set_xlabel("V(Q) (V)")
        ax.set_ylabel("V(QB) (V)")
        ax.set_aspect("equal")
        ax.legend(fontsize=6, loc="upper right")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Hold noise margin of bench snm from 1.98 V down past retention.")
    parser.add_argument("--config", default="signoff/finro.toml")
    parser.add_argument("--bench", default="snm")
    parser.add_argument("--out", default="build/snm_sweep")
    parser.add_argument("--csv", default="doc/snm_sweep.csv")
    parser.add_argument("--plot", default="doc/snm_sweep.png")
    parser.add_argument("--butterfly", default="doc/butterfly.png")
    parser.add_argument("--jobs", type=int, default=2, help="cores for each signoff sim")
    args = parser.parse_args()
    started = time.monotonic()
    commands = []

    # Old run folders would stand in for runs that fail this time: start empty.
    shutil.rmtree(args.out, ignore_errors=True)

    # corner search at the row's supply
    search_out = Path(args.out) / "corner_search"
    commands.append(simulate(args, CORNERS, [ROW_VDD], 0, search_out))
    search = [collect(search_out, args.bench, c, ROW_VDD, 0) | {"case": "corner_search"} for c in CORNERS]
    try:
        worst = worst_corner(search)
    except SweepFailure as error:
        write_csv(args.csv, [f"made by: {shlex.join(['python3', *sys.argv])}", str(error)], search)
        print(f"Error: {error}")
        return 1

    # sweeps
    # Every corner is swept nominal, because the corner with the smallest margin at the
    # row's supply need not be the one whose lobe closes first.
    cases = {"tt_nominal": ("tt", 0), "tt_mismatch_worst": ("tt", SAMPLES)}
    cases |= {f"{corner}_nominal": (corner, 0) for corner in CORNERS[1:]}
    labels = {"tt_nominal": "tt, nominal cell", "tt_mismatch_worst": f"tt, worst of {SAMPLES} samples"}
    labels |= {f"{corner}_nominal": f"{corner}, nominal cell" for corner in CORNERS[1:]}
    labels[f"{worst}_nominal"] += f" (worst at {ROW_VDD} V)"
    records = list(search)
    retained = {}
    for case, (corner, samples) in cases.items():
        print(f"== {case}", flush=True)
        mine = sweep_case(args, case, corner, samples, commands)
        records += mine
        retained[case] = retention(mine)
    elapsed = time.monotonic() - started

    # table and plots
    header = [f"made by: {shlex.join(['python3', *sys.argv])}, in {elapsed:.0f} s",
              "generated file: hold noise margin of the schematic bit cell, bench snm, against supply",
              *[f"run: {command}" for command in commands],
              f"worst corner: {worst}, the smallest nominal hold margin of the five corners at {ROW_VDD} V",
              f"worst corner near retention: {closing_first(retained)}, the highest nominal retention supply",
              "retention, where the smaller lobe reaches zero (interpolated): "
              + ", ".join(f"{case} {'not bracketed' if v is None else f'{v:.3f} V'}" for case, v in retained.items()),
              "status: open, closed (the smaller lobe is closed, a miss) or failed (a run gave no figure, a miss)",
              "mismatch points give the worst sample's figures and its number"]
    write_csv(args.csv, header, records)
    plot_sweep(records, args.plot, labels, main_cases=("tt_nominal", "tt_mismatch_worst", f"{worst}_nominal"))
    folders = run_folders(search_out, args.bench)
    panels = []
    for row in search:
        if row["corner"] in ("tt", worst):
            title = row["corner"] if row["corner"] == "tt" else f"{worst} (worst corner)"
            panels.append((f"{title}, {ROW_VDD} V, nominal", folders[(row["corner"], round(ROW_VDD, 6), 0)],
                           float(row["hold_mv"])))
    plot_butterfly(panels, args.butterfly)

    failed = [r for r in records if r["status"] == "failed"]
    unbracketed = [case for case, v in retained.items() if v is None]
    print(f"wrote {args.csv}, {args.plot}, {args.butterfly} in {elapsed:.0f} s")
    for case, value in retained.items():
        print(f"retention {case}: {'not bracketed' if value is None else f'{value:.3f} V'}")
    if failed or unbracketed:
        print(f"Error: {len(failed)} points failed, retention not bracketed for {', '.join(unbracketed) or 'none'}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
