# ----------------------------------------------------------------------------
# test_ci_budget.py: run times and sizes from run folders
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import ci_budget  # noqa: E402


def run(folder, start, end, size=None, post=None):
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("cd x && ngspice -b run.sp\n")
    (folder / "run.log").write_text(f"Maximum ngspice program size = {size} MB.\n" if size else "done\n")
    os.utime(folder / "run.log.cmd", (start, start))
    os.utime(folder / "run.log", (end, end))
    if post is not None:
        (folder / "post.log").write_text("figures\n")
        os.utime(folder / "post.log", (post, post))


def test_minutes_longest_and_size(tmp_path):
    run(tmp_path / "macro" / "tt", 1000, 1000 + 1800, size=2877.1, post=1000 + 1860)
    run(tmp_path / "macro" / "ff", 1000, 1000 + 2400, size=2901.5)
    run(tmp_path / "dec" / "tt", 1000, 1000 + 120)
    table = ci_budget.budget(tmp_path)
    runs, total, longest, size = table["macro"]
    assert runs == 2 and total == pytest.approx(71.0) and longest == pytest.approx(40.0)
    assert size == pytest.approx(2901.5)
    assert table["dec"] == (1, pytest.approx(2.0), pytest.approx(2.0), None)


def test_log_older_than_command_fails(tmp_path):
    run(tmp_path / "dec" / "tt", 2000, 1000)
    with pytest.raises(ci_budget.BudgetError):
        ci_budget.budget(tmp_path)


def test_missing_command_or_runs_fails(tmp_path):
    (tmp_path / "dec" / "tt").mkdir(parents=True)
    (tmp_path / "dec" / "tt" / "run.log").write_text("x\n")
    with pytest.raises(ci_budget.BudgetError):
        ci_budget.budget(tmp_path)
    with pytest.raises(ci_budget.BudgetError):
        ci_budget.budget(tmp_path / "none")


def test_command_bench_folder(tmp_path):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 -m finro.model_bench\n")
    (folder / "command.log").write_text("figures\n")
    os.utime(folder / "command.log.cmd", (1000, 1000))
    os.utime(folder / "command.log", (1300, 1300))
    assert ci_budget.budget(tmp_path)["model"] == (1, pytest.approx(5.0), pytest.approx(5.0), None)
