# ----------------------------------------------------------------------------
# test_logic_access.py: stage files, waveforms and access of the model
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from finro import model_access
from finro.model_access import ModelError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
WORD = 0xA5A5
GARBLED = ["missing_key", "unknown_key", "text_value", "negative", "zero", "boolean", "null", "negative_supply",
           "nan", "cut_short", "empty", "list"]


def access_command(stages, out_dir, *supplies):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", "finro.model_access", str(stages), str(out_dir), *supplies],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


# Stage files

def test_budget_stages_read_back():
    stages = model_access.read_stages(CASES / "stages_budget.json")
    assert model_access.access_ns(stages, "full") == pytest.approx(2.9)
    assert model_access.access_ns(stages, "lv") == pytest.approx(7.1)
    assert stages["retention_v"] == 0.5


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_stage_file_fails(name):
    with pytest.raises(ModelError):
        model_access.read_stages(CASES / f"garbled_{name}.json")


def test_missing_stage_file_fails(tmp_path):
    with pytest.raises(ModelError):
        model_access.read_stages(tmp_path / "stages.json")


# Waveforms

def test_known_reads_measure_their_access():
    waves = model_access.read_vcd(CASES / "reads.vcd", "finro_model", ("CLK", "RD", "RD_X"))
    assert model_access.read_access(waves, 10_000, WORD) == 2_345
    assert model_access.read_access(waves, 20_000, WORD) == 2_000


@pytest.mark.parametrize("rise, word", [(5_000, WORD), (10_000, 0x5A5A)])
def test_read_at_no_clock_rise_or_of_the_wrong_word_fails(rise, word):
    waves = model_access.read_vcd(CASES / "reads.vcd", "finro_model", ("CLK", "RD", "RD_X"))
    with pytest.raises(ModelError):
        model_access.read_access(waves, rise, word)


def test_unknown_rd_fails():
    waves = model_access.read_vcd(CASES / "reads_unknown.vcd", "finro_model", ("CLK", "RD", "RD_X"))
    assert model_access.read_access(waves, 10_000, WORD) == 2_345
    with pytest.raises(ModelError):
        model_access.read_access(waves, 20_000, WORD)


@pytest.mark.parametrize("name", ["reads_no_timescale", "reads_no_rd", "no_such_waveform"])
def test_garbled_waveform_fails(name):
    with pytest.raises(ModelError):
        model_access.read_vcd(CASES / f"{name}.vcd", "finro_model", ("CLK", "RD", "RD_X"))


# Model runs

def test_model_access_is_the_slower_of_its_two_paths():
    # full: the four stages are the slower; lv: the RD latch's gate is
    stages = model_access.read_stages(CASES / "stages_uneven.json")
    assert model_access.access_ns(stages, "full") == pytest.approx(2.708)
    assert model_access.access_ns(stages, "lv") == pytest.approx(7.3089)


def test_model_access_follows_the_stages(tmp_path):
    run = access_command(CASES / "stages_uneven.json", tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    stages = model_access.read_stages(CASES / "stages_uneven.json")
    for name in model_access.RANGES:
        assert float(figures[f"access_{name}_ns"]) == pytest.approx(model_access.access_ns(stages, name), abs=1e-3)


def test_model_access_refuses_a_garbled_stage_file(tmp_path):
    run = access_command(CASES / "garbled_negative.json", tmp_path, "--vdd", "1.62", "--vdd-lv", "1.33")
    assert run.returncode != 0
    assert run.stdout.startswith("Error:")


def test_model_access_needs_the_supplies(tmp_path):
    run = access_command(CASES / "stages_budget.json", tmp_path, "--vdd", "1.62")
    assert run.returncode != 0
    assert "supply" in run.stdout


def test_model_access_refuses_a_supply_below_retention(tmp_path):
    run = access_command(CASES / "stages_budget.json", tmp_path, "--vdd", "1.62", "--vdd-lv", "0.4")
    assert run.returncode != 0
    assert "retention" in run.stdout
