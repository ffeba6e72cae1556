#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ci_budget.py: core-minutes and memory of each bench's runs
# ----------------------------------------------------------------------------
"""Reads the run folders of a sign-off run (build/signoff/NAME/spec/BENCH/RUN) and prints,
for each bench, its runs, their core-minutes, the longest run and the largest ngspice
program size that a run reported. A run starts when signoff writes its command file
(run.log.cmd, or command.log.cmd for a command bench) and ends at its last log (run.log or
command.log, or post.log where a post script ran)."""

import re
import sys
from pathlib import Path

SIZE = re.compile(r"^Maximum ngspice program size = ([\d.]+) MB", re.M)


class BudgetError(Exception):
    pass


def run_time(folder):
    """Seconds from a run's command file to its last log (a deck's run.log, or a command
    bench's command.log)."""
    starts = [path for path in (folder / "run.log.cmd", folder / "command.log.cmd") if path.is_file()]
    logs = [path for path in (folder / "run.log", folder / "command.log", folder / "post.log") if path.is_file()]
    if len(starts) != 1 or not logs:
        raise BudgetError(f"{folder}: no single run.log.cmd or command.log.cmd, or no log")
    start = starts[0]
    seconds = max(path.stat().st_mtime for path in logs) - start.stat().st_mtime
    if seconds < 0:
        raise BudgetError(f"{folder}: its log is older than its command")
    return seconds


def program_size(folder):
    """ngspice's largest program size in MB, where the run printed it, else None."""
    log = folder / "run.log"
    found = SIZE.findall(log.read_text(errors="replace")) if log.is_file() else []
    return max(map(float, found)) if found else None


def budget(spec_folder):
    """{bench: (runs, core-minutes, longest run in minutes, largest size in MB or None)}"""
    spec_folder = Path(spec_folder)
    benches = sorted(path for path in spec_folder.iterdir() if path.is_dir()) if spec_folder.is_dir() else []
    if not benches:
        raise BudgetError(f"{spec_folder}: no bench folders")
    table = {}
    for bench in benches:
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise BudgetError(f"{bench}: no run folders")
        times = [run_time(run) for run in runs]
        sizes = [size for size in map(program_size, runs) if size is not None]
        table[bench.name] = (len(runs), sum(times) / 60, max(times) / 60, max(sizes) if sizes else None)
    return table


def main(argv):
    if len(argv) != 2:
        print("usage: ci_budget.py build/signoff/NAME/spec", file=sys.stderr)
        return 2
    try:
        table = budget(argv[1])
    except (BudgetError, OSError) as error:
        print(f"ci_budget.py: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<14}{'runs':>6}{'core-min':>10}{'longest':>10}{'size MB':>10}")
    for name, (runs, total, longest, size) in sorted(table.items(), key=lambda item: -item[1][1]):
        shown = f"{size:.0f}" if size is not None else "-"
        print(f"{name:<14}{runs:>6}{total:>10.1f}{longest:>10.1f}{shown:>10}")
    print(f"{'total':<14}{sum(row[0] for row in table.values()):>6}{sum(row[1] for row in table.values()):>10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
