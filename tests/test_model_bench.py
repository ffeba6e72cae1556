# ----------------------------------------------------------------------------
# test_model_bench.py: decks, figures and reference read of the model bench
# ----------------------------------------------------------------------------
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from finro import model_bench
from finro.wave import WaveError

NS = 1e-9
ROOT = Path(__file__).resolve().parents[1]
PLAN = {"bits": 3, "ranges": {"full": {"period": 10.0, "rises": [10.0, 20.0], "before": 0b111, "word": 0b100},
                              "lv": {"period": 25.0, "rises": [60.0, 85.0], "before": 0b111, "word": 0b100}}}


# Decks
def test_compose_leaves_listed_cells_out(tmp_path, monkeypatch):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "blk.sp").write_text(".subckt blk a\n.ends blk\n")
    (tmp_path / "wires.sp").write_text("* wires\n.subckt w a\n.ends w\n")
    (tmp_path / "top.sp").write_text(".include wires.sp\n.include cells/blk.sp\nX1 a blk\n")
    (tmp_path / "deck.sp").write_text("Title line\n.include top.sp\n.include wires.sp\n.end\n")
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    monkeypatch.setattr(model_bench, "LISTED", cells)
    text = model_bench.compose("deck.sp", "/h.spice", "/n.spice")
    lines = text.splitlines()
    assert lines[:3] == ["Title line", ".include /h.spice", ".include /n.spice"]
    assert "blk a\n.ends blk" not in text and "X1 a blk" in text
    assert text.count(".subckt w a") == 1


def test_compose_gives_the_run_its_parameters_after_the_includes(tmp_path, monkeypatch):
    (tmp_path / "deck.sp").write_text("Title line\nX1 a blk\n.end\n")
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    lines = model_bench.compose("deck.sp", "/h.spice", "/n.spice", {"logic_lv": 1}).splitlines()
    assert lines[:5] == ["Title line", ".include /h.spice", ".include /n.spice", ".param logic_lv=1", "X1 a blk"]


def test_compose_missing_include_fails(tmp_path, monkeypatch):
    (tmp_path / "deck.sp").write_text("Title\n.include nowhere.sp\n")
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    with pytest.raises(model_bench.BenchError):
        model_bench.compose("deck.sp", "h", "n")


def test_figures_reads_numbers_only():
    found = model_bench.figures("a_ns = 0.25\nb = 1.5e-9\nc = nan-ish\nnoise\n  d_v = 3\n")
    assert found == {"a_ns": 0.25, "b": 1.5e-9, "d_v": 3.0}


def test_error_pct_known_answer():
    assert model_bench.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model_bench.error_pct(0.9, 1.0) == pytest.approx(10.0)


# Reference read
def waves(delays_full, delays_lv, wrong_bit=None, stuck_bit=None):
    """CLK rises at the plan's edges; RD bits 0 and 1 fall delay[b] ns after the last rise, bit 2 holds one."""
    t = np.linspace(0, 120 * NS, 120001)
    vdd = np.where(t < 40 * NS, 1.8, 1.4)
    clk = np.zeros_like(t)
    for rise, period in ((10, 10), (20, 10), (60, 25), (85, 25)):
        clk[(t >= rise * NS) & (t < (rise + period / 2) * NS)] = 1
    clk *= vdd
    out = {"time": t, "v(p_clk)": clk, "v(vdd)": vdd}
    for bit in range(3):
        rd = vdd.copy()
        if bit < 2:
            rd[(t >= (20 + delays_full[bit]) * NS) & (t < 40 * NS)] = 0
            rd[t >= (85 + delays_lv[bit]) * NS] = 0
        if bit == wrong_bit:
            rd[t >= 85 * NS] = 0 if bit == 2 else 1.4
        if bit == stuck_bit:
            rd[t >= 85 * NS] = 0
            rd[(t >= 84 * NS) & (t < 86 * NS)] = 0
        out[f"v(rd{bit})"] = rd
    return out


def test_reference_access_takes_the_slowest_bit_in_both_orders():
    a = model_bench.reference_access(waves([1.2, 1.5], [3.0, 2.5]), PLAN)
    b = model_bench.reference_access(waves([1.5, 1.2], [2.5, 3.0]), PLAN)
    for got in (a, b):
        assert got["access_full_ns"] == pytest.approx(1.5, abs=0.01)
        assert got["access_lv_ns"] == pytest.approx(3.0, abs=0.01)
        assert got["bits_full"] == got["bits_lv"] == 2


@pytest.mark.parametrize("bit", [1, 2], ids=["zero_read_as_one", "one_read_as_zero"])
def test_reference_access_wrong_word_fails(bit):
    with pytest.raises(WaveError):
        model_bench.reference_access(waves([1.2, 1.5], [3.0, 2.5], wrong_bit=bit), PLAN)


def test_reference_access_bit_that_must_move_and_does_not_fails():
    plan = {**PLAN, "ranges": {**PLAN["ranges"], "lv": {**PLAN["ranges"]["lv"], "before": 0b001}}}
    with pytest.raises(WaveError, match="never crosses"):
        model_bench.reference_access(waves([1.2, 1.5], [3.0, 2.5], stuck_bit=0), plan)


def test_reference_access_missing_vector_fails():
    data = waves([1.2, 1.5], [3.0, 2.5])
    del data["v(rd1)"]
    with pytest.raises(KeyError):
        model_bench.reference_access(data, PLAN)


# Stage table from the block runs
BLOCKS = {
    "benches/colread.sp": {"dec_full_ns": 0.17, "dec_lv_ns": 0.32, "column_full_ns": 0.23, "column_lv_ns": 0.39,
                           "reads_full": 1, "reads_lv": 1},
    "benches/model_logic.sp full": {"clk_ren_ns": 0.46, "so_rd_ns": 0.35, "so_rd_bits_n": 16,
                                    "clk_rd_ns": 0.91, "clk_rd_bits_n": 16},
    "benches/model_logic.sp lv": {"clk_ren_ns": 0.82, "so_rd_ns": 0.63, "so_rd_bits_n": 16,
                                  "clk_rd_ns": 1.73, "clk_rd_bits_n": 16},
}


def stub_blocks(monkeypatch, change=None):
    blocks = {deck: dict(values) for deck, values in BLOCKS.items()}
    if change:
        change(blocks)

    def simulate(deck, folder, header, netlist, need, params=None):
        if params is not None:
            deck = f"{deck} {('full', 'lv')[params['logic_lv']]}"
        values = blocks[deck]
        missing = [name for name in need if name not in values]
        if missing:
            raise model_bench.BenchError(f"{deck}: no figure {missing}")
        return values

    monkeypatch.setattr(model_bench, "simulate", simulate)
    monkeypatch.setattr(model_bench, "report_retention_run", lambda folder, header, netlist: {"vret_mv": 118.0})
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VDD_LV", "1.4")


def test_stages_take_each_block_figure_and_guard_retention(tmp_path, monkeypatch):
    stub_blocks(monkeypatch)
    stages, nominal = model_bench.measure_stages(tmp_path, "h", "n")
    assert stages["clk_ren_full_ns"] == 0.46 and stages["ren_wl_full_ns"] == 0.17
    assert stages["wl_so_lv_ns"] == 0.39 and stages["so_rd_lv_ns"] == 0.63
    assert stages["clk_rd_full_ns"] == 0.91 and stages["clk_rd_lv_ns"] == 1.73
    assert nominal == pytest.approx(0.118)
    assert stages["retention_v"] == pytest.approx(0.118 + model_bench.RETENTION_GUARD_V)
    assert model_bench.RETENTION_GUARD_V >= 0.087      # fnsp, worst sample over nominal
    assert (stages["vdd_full_v"], stages["vdd_lv_v"]) == (1.8, 1.4)
    figures = model_bench.stage_figures(stages, nominal)
    assert figures["retention_threshold_mv"] - figures["retention_mv"] == pytest.approx(1000 * model_bench.RETENTION_GUARD_V)
    assert figures["column_lv_ns"] == 0.39


@pytest.mark.parametrize("change", [
    lambda b: b["benches/colread.sp"].update(reads_lv=0),
    lambda b: b["benches/model_logic.sp full"].update(so_rd_bits_n=15),
    lambda b: b["benches/model_logic.sp lv"].pop("so_rd_ns"),
    lambda b: b["benches/model_logic.sp lv"].update(clk_rd_bits_n=14),
], ids=["column_read_wrong", "rd_pin_missing", "figure_missing", "gate_rise_missing"])
def test_stages_from_a_failed_block_run_fail(tmp_path, monkeypatch, change):
    stub_blocks(monkeypatch, change)
    with pytest.raises(model_bench.BenchError):
        model_bench.measure_stages(tmp_path, "h", "n")


def test_command_needs_its_part(capsys):
    assert model_bench.main(["model_bench"]) == 2
    assert model_bench.main(["model_bench", "everything"]) == 2


# Generated reference read
def test_reference_read_is_as_its_generator_writes_it(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model_read_gen.py"), "--out", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    for name in ("model_read.sp", "model_read.json"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name


def test_reference_read_replays_bench_macro_slowest_reads():
    plan = json.loads((ROOT / "benches" / "model_read.json").read_text())
    pattern = json.loads((ROOT / "benches" / "macro_pattern.json").read_text())
    for name, r in plan["ranges"].items():
        cycles = pattern["ranges"][name]["cycles"]
        k = r["macro_cycle"]
        assert r["word"] == cycles[k]["expect"] and r["before"] == cycles[k - 1]["expect"]
