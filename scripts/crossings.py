#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# scripts/crossings.py: block benches at the crossings of the ranges
# ----------------------------------------------------------------------------
"""Run each block's shortest bench once at the crossings that the specification's
ranges allow, and write doc/crossings.md from what the runs printed."""

import argparse
import re
import shlex
import subprocess
import sys
from pathlib import Path

# ----------------------------------------------------------------------------
# Cases and benches
# ----------------------------------------------------------------------------
CASES = [
    {"name": "slow_cold", "title": "Slow and cold, bottom of each range",
     "corner": "ss", "temp": -40, "vdd": 1.62, "vdd_lv": 1.33},
    {"name": "fast_hot", "title": "Fast and hot, bottom of each range",
     "corner": "ff", "temp": 125, "vdd": 1.62, "vdd_lv": 1.33},
    {"name": "fast_wiring_high", "title": "Fast transistors, high wiring capacitance",
     "corner": "ff_wiring_high", "process": "ff", "wiring": "high",
     "temp": 125, "vdd": 1.98, "vdd_lv": 1.47, "benches": ["hold", "colread"]},
    {"name": "slow_wiring_low", "title": "Slow transistors, low wiring capacitance",
     "corner": "ss_wiring_low", "process": "ss", "wiring": "low",
     "temp": -40, "vdd": 1.62, "vdd_lv": 1.33, "benches": ["hold", "colread"]},
]

NOT_RUN = []

# Benches that read both supplies (both ranges in one deck, or one range a run chosen by
# the row) take vdd and vdd_lv together. The others are swept over the bottom of each
# range on vdd.
BENCHES = {
    "dec": ("both", r"wrong_rows|wrong_rows_checked|glitch_mv|addresses|en_to_wl_ns|wl_fall_ns"),
    "wdrv": ("both", r"(d_to_wbl_ns|d_to_wblb_ns|skew_ps|write_ns|wbl_low_mv|write_checks_ok)_(full|lv)"),
    "write": ("each", r"q_start_v|wblb_start_v|flips|valid|margin_mv"),
    "hold": ("both", r"(full|lv)(_quiet|_wbl_falls|_wblb_falls)?_mv|trip_(full|lv)_v|states_(full|lv)"),
    "snm": ("each", r"hold_mv|loop_gain|hold_sweeps"),
    "colread": ("both", r"column_(full|lv)_ns|reads_(full|lv)|states_(full|lv)"),
    "leak": ("each", r"per_bit_na|one_na|zero_na|states"),
    "ctrl": ("both", r"(ctrl_failures|ctrl_checks|clk_rise_to_ren_rise_ps|rdg_fall_to_pre_b_fall_ps|rd_hold_ns|"
                     r"rd_hold_checked|so_to_rd_ns)(_lv)?"),
}

# Each block's shortest bench, and the benches of the configuration that are not run here.
BLOCKS = [("bit cell", "snm, write, leak"), ("row decoder", "dec"), ("write driver", "wdrv"),
          ("read column with precharge, keeper and sense", "hold, colread"), ("logic", "ctrl")]
NOT_HERE = [
    ("macro", "the whole circuit rather than a block, 30 to 45 minutes a corner"),
    ("model_stages, model", "the model's stage decks time the column and the logic's read path, which colread and ctrl cover"),
    ("retention", "the bit cell's supply sweep, whose cell is covered by snm, write and leak"),
    ("logic, flow", "no transistor corner bears on them"),
    ("pins", "input capacitance at tt only, for the datasheet"),
]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?|failed)\b")


def passives_config(config, root):
    """A configuration with the wiring crossings as corners: the extracted column's
    capacitance at one extreme, its transistors at the other."""
    lines = [f'include = "{config}"', ""]
    for case in CASES:
        if "wiring" in case:
            lines += ["[[corner]]", f'name = "{case["corner"]}"', f'process = "{case["process"]}"',
                      f"vdd = {case['vdd']}", f"temp = {case['temp']}", f'res = "{case["wiring"]}"',
                      f'cap = "{case["wiring"]}"', f"params = {{vdd_lv = {case['vdd_lv']}}}", ""]
    path = root / "passives.toml"
    root.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return str(path)


def command(config, bench, case, out, jobs):
    mode = BENCHES[bench][0]
    cmd = ["signoff", "sim", config, bench, "--corner", case["corner"],
           "--at", f"temp={case['temp']}", "--samples", "0", "--out", str(out), "-j", str(jobs)]
    if mode == "both":
        cmd += ["--at", f"vdd={case['vdd']}", "--at", f"vdd_lv={case['vdd_lv']}"]
    else:
        cmd += ["--at", f"vdd={case['vdd']},{case['vdd_lv']}"]
    return cmd


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------
def run(config, bench, case, root, jobs):
    out = root / case["name"] / bench
    cmd = command(config, bench, case, out, jobs)
    result = subprocess.run(cmd, capture_output=True, text=True)
    record = {"bench": bench, "command": shlex.join(cmd), "code": result.returncode,
              "stdout": result.stdout.strip(), "stderr": result.stderr.strip(),
              "runs": {}, "rows": ""}
    pattern = re.compile(rf"^({BENCHES[bench][1]})$")
    for folder in sorted((out / "spec" / bench).glob("*")):
        figures = {}
        for log in sorted(folder.glob("*.log")):
            for line in log.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match and pattern.match(match.group(1)):
                    figures[match.group(1)] = match.group(2)
        record["runs"][folder.name] = figures
    table = out / "spec" / "table.md"
    if table.exists():
        lines = table.read_text().strip().splitlines()
        if len(lines) > 2:
            record["rows"] = "\n".join(lines)
    return record


# ----------------------------------------------------------------------------
# The document
# ----------------------------------------------------------------------------
def shown(value):
    try:
        return f"{float(value):.4g}"
    except ValueError:
        return value


def problems(record):
    found = []
    if record["code"] != 0:
        found.append(f"`signoff sim` exited with {record['code']}")
    if not record["runs"]:
        found.append("no run folder was written")
    for where, figures in record["runs"].items():
        if not figures:
            found.append(f"{where} printed none of its figures")
        failed = [name for name, value in figures.items() if value == "failed"]
        if failed:
            found.append(f"{where}: measurement failed for {', '.join(failed)}")
    for line in record["rows"].splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells and not cells[-1].startswith("met"):
            found.append(f"row missed: {cells[0]} ({cells[-1]}, worst {cells[2]} {cells[3]})")
    return found


def document(config, records, invocation):
    text = ["# Finro at the crossings of its ranges", ""]
    text += [
        "The corners of the specification pair slow transistors with cold and fast ones with "
        "the top of each supply range. The crossings below pair them the other way, within "
        "what the ranges allow, and each block's shortest bench is run once at each of them "
        "outside CI, with the column, the row decoders and the write driver extracted from "
        "their layouts and the bit cell's own benches on its schematic. Every figure is "
        "nominal, without mismatch samples. "
        "A block that stops working or misses a row at a crossing is listed in the "
        "findings, and the design is not changed here to mend it.",
        "",
        f"The runs were made by `{invocation}`, one `signoff sim` for each bench and case as "
        f"listed below, on the configuration `{config}`.",
        "",
        "The benches run at each crossing, one block's shortest bench or benches at a time, "
        "are listed in the following table.",
        "",
        "| Block | Benches |",
        "|---|---|",
        *[f"| {block} | {benches} |" for block, benches in BLOCKS],
        "",
        "The other benches of the configuration are not run at the crossings, for the reasons "
        "in the following table.",
        "",
        "| Bench | Reason |",
        "|---|---|",
        *[f"| {bench} | {why} |" for bench, why in NOT_HERE],
        "",
        "## 1. Cases",
        "",
        "The crossings and their settings are listed in the following table.",
        "",
        "| Case | Process | Temperature | Full range | Low-voltage range | Run |",
        "|---|---|---|---|---|---|",
    ]
    for case in CASES:
        process = case.get("process", case["corner"])
        wiring = f", wiring {case['wiring']}" if "wiring" in case else ""
        text.append(f"| {case['title']} | {process}{wiring} | {case['temp']} C | {case['vdd']} V "
                    f"| {case['vdd_lv']} V | yes |")
    for title, what, why in NOT_RUN:
        text.append(f"| {title} ({what}) | | | | | no, {why} |")
    text.append("")
    text.append("Benches that run both ranges in one deck are given both supplies at once. "
                "The others are run at the bottom of each range in turn. The wiring crossings "
                "run only the benches that hold the extracted column (hold, colread), on a "
                "configuration that adds them as corners, so that the column's extracted "
                "capacitance takes its high or low value.")
    text.append("")

    section = 2
    findings = []
    for case in CASES:
        text += [f"## {section}. {case['title']}", ""]
        sub = 1
        for record in records[case["name"]]:
            text += [f"### {section}.{sub} Bench {record['bench']}", "",
                     "Command:", "", "```", record["command"], "```", ""]
            for where, figures in record["runs"].items():
                if not figures:
                    continue
                text += [f"The run {where} printed the following figures.", "",
                         "| Figure | Value |", "|---|---|"]
                text += [f"| {record['bench']}.{name} | {shown(value)} |" for name, value in figures.items()]
                text.append("")
            if record["rows"]:
                text += ["The rows of the configuration that use these figures were judged "
                         "by signoff as follows.", "", record["rows"], ""]
            found = problems(record)
            if found:
                tail = (record["stderr"] or record["stdout"]).splitlines()[-3:]
                text += ["Problems met in this run:", ""]
                text += [f"- {item}" for item in found]
                if record["code"] != 0 and tail:
                    text += ["", "Last lines of its output:", "", "```", *tail, "```"]
                text.append("")
                findings += [f"{case['title']}, bench {record['bench']}: {item}" for item in found]
            sub += 1
        section += 1

    if NOT_RUN:
        text += [f"## {section}. Cases not run", ""]
        for title, what, why in NOT_RUN:
            text.append(f"{title} ({what}) was not run: it {why}.")
        text.append("")
        section += 1
    text += [f"## {section}. Findings", ""]
    if findings:
        text.append("The following runs failed or missed a row.")
        text.append("")
        text += [f"- {item}" for item in findings]
    else:
        text.append("Every bench ran, printed its figures and met its rows at every crossing.")
    text.append("")
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/finro.toml")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--jobs", type=int, default=2, help="cores for each signoff sim")
    args = parser.parse_args()

    benches = args.bench or list(BENCHES)
    root = Path(args.out)
    records = {}
    passives = passives_config(args.config, root)
    for case in CASES:
        records[case["name"]] = []
        config = passives if "wiring" in case else args.config
        for bench in benches:
            if bench in case.get("benches", BENCHES):
                print(f"== {case['name']} {bench}", flush=True)
                records[case["name"]].append(run(config, bench, case, root, args.jobs))

    Path(args.doc).parent.mkdir(parents=True, exist_ok=True)
    Path(args.doc).write_text(document(args.config, records, shlex.join(["python3", *sys.argv])))
    print(f"wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
