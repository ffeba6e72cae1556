# ----------------------------------------------------------------------------
# test_logic.py: reset test and logic bench against planted faults
# ----------------------------------------------------------------------------
import json
import subprocess
from pathlib import Path

import pytest

from finro import logic

ROOT = Path(__file__).resolve().parents[1]
MAPPED = ROOT / "build" / "finro_ctrl_mapped.v"
BUDGET = ROOT / "tests" / "cases" / "logic" / "stages_budget.json"
FLOW_CELLS = """
  wire cts_clk, tie_hi, tie_lo;
  sky130_fd_sc_hd__clkbuf_16 CTS_0 (.A(CLK), .X(cts_clk));
  sky130_fd_sc_hd__buf_2 BUF_0 (.A(RST_N), .X());
  sky130_fd_sc_hd__conb_1 TIE_0 (.HI(tie_hi), .LO(tie_lo));
  sky130_fd_sc_hd__diode_2 ANTENNA_0 (.DIODE(CLK));
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
  sky130_fd_sc_hd__fill_1 FILLER_0 ();
  sky130_fd_sc_hd__fill_2 FILLER_1 ();
  sky130_fd_sc_hd__fill_4 FILLER_2 ();
  sky130_fd_sc_hd__fill_8 FILLER_3 ();
  sky130_fd_sc_hd__decap_3 FILLER_4 ();
  sky130_fd_sc_hd__decap_4 FILLER_5 ();
  sky130_fd_sc_hd__decap_6 FILLER_6 ();
  sky130_fd_sc_hd__decap_8 FILLER_7 ();
  sky130_fd_sc_hd__decap_12 FILLER_8 ();
endmodule
"""


def planted(source, target, old, new):
    text = Path(source).read_text()
    assert old in text, f"{source} no longer holds the line the fault is planted in"
    Path(target).write_text(text.replace(old, new))
    return target


# Reset test

def test_reset_leaves_no_unknown_output_on_rtl_or_mapped_netlist(tmp_path):
    for name, design in (("rtl", ROOT / "rtl" / "finro_ctrl.sv"), ("netlist", MAPPED)):
        figures = logic.run_reset(tmp_path, design, name)
        assert figures == {"unknown_outputs": 0, "checked_bits": 630}


def test_reset_finds_rd_latches_without_reset(tmp_path):
    design = planted(ROOT / "rtl" / "finro_ctrl.sv", tmp_path / "finro_ctrl.sv",
                     ".RESET_B(RST_N), .Q(RD[i])", ".RESET_B(1'b1), .Q(RD[i])")
    assert logic.run_reset(tmp_path, design, "planted")["unknown_outputs"] > 0


def test_reset_compiles_the_flow_cells(tmp_path):
    text = MAPPED.read_text()
    end = text.rindex("endmodule")
    design = tmp_path / "finro_ctrl_flow.v"
    design.write_text(text[:end] + FLOW_CELLS + text[end + len("endmodule"):])
    assert logic.run_reset(tmp_path, design, "flow")["unknown_outputs"] == 0


def test_reset_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(logic.ModelError):
        logic.run_reset(tmp_path, tmp_path / "finro_ctrl_final.v", "missing")


# Logic bench

def test_bench_passes_the_model(tmp_path):
    figures = logic.run_bench(tmp_path, BUDGET, cycles=20_000)
    assert figures["failures"] == 0
    assert figures["checks"] >= figures["cycles"] >= 20_000


@pytest.mark.parametrize("part, old, new", [
    ("model", "always @(posedge below_retention) lost = '1;", ""),
    ("rtl", ".GATE(rdg)", ".GATE(clk_r)"),
    ("rtl", ".GATE_N(lg_n)", ".GATE_N(1'b0)"),
], ids=["words_kept_through_a_dip", "rd_latch_open_without_a_read", "address_latches_open_while_clk_high"])
def test_bench_catches_a_planted_fault(tmp_path, part, old, new):
    source = {"model": logic.MODEL, "rtl": logic.RTL}[part]
    planted_source = planted(source, tmp_path / source.name, old, new)
    figures = logic.run_bench(tmp_path, BUDGET, cycles=20_000, **{part: planted_source})
    assert figures["failures"] > 0


def test_fault_patch_plants_the_open_latches(tmp_path):
    copy = tmp_path / "rtl"
    copy.mkdir()
    (copy / "finro_ctrl.sv").write_text(logic.RTL.read_text())
    patch = ROOT / "tests" / "faults" / "logic_latch_open.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert ".GATE_N(1'b0)" in (copy / "finro_ctrl.sv").read_text()


def test_bench_with_a_clock_later_than_the_hold_time_fails(tmp_path):
    stages = json.loads(BUDGET.read_text())
    stages["clk_ren_full_ns"] = 1.2
    path = tmp_path / "late_clock.json"
    path.write_text(json.dumps(stages))
    with pytest.raises(logic.ModelError):
        logic.run_bench(tmp_path, path, cycles=2_000)


def test_bench_below_retention_fails(tmp_path):
    with pytest.raises(logic.ModelError, match="retention"):
        logic.run_bench(tmp_path, BUDGET, {"full": 1.8, "lv": 0.45}, cycles=2_000)


def test_bench_of_a_missing_stage_file_fails(tmp_path):
    with pytest.raises(logic.ModelError):
        logic.run_bench(tmp_path, tmp_path / "stages.json", cycles=2_000)


def test_command_needs_the_stage_file():
    with pytest.raises(SystemExit):
        logic.main(["--netlist", str(MAPPED)])
