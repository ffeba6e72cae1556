# ----------------------------------------------------------------------------
# test_flow.py: flow report parsers and the logic's SPICE writer
# ----------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import ctrl_spice  # noqa: E402
import flow_figures  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


# Timing reports

def test_slacks_of_known_report():
    slacks = flow_figures.path_slacks(case("setup_lv.rpt"))
    assert len(slacks) == 4
    assert min(slacks.values()) == pytest.approx(1.1550)
    # the latch that borrows counts by the borrow it has left: 8.1251 - 3.6799
    latch = [value for name, value in slacks.items() if "level-sensitive latch" in name]
    assert latch == [pytest.approx(4.4452)]


def test_garbled_report_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.path_slacks(case("garbled.rpt"))


def test_empty_report_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.path_slacks("No paths found.\n")
    with pytest.raises(flow_figures.FlowError):
        flow_figures.path_slacks("")


# Constraints, endpoints and electrical checks

def test_constraints_of_known_log():
    assert flow_figures.constraints(case("sta_lv.log"), "lv") == 129


def test_wrong_period_or_lost_clock_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.constraints(case("sta_lv.log"), "full")       # 25 ns where 10 ns is due
    with pytest.raises(flow_figures.FlowError):
        flow_figures.constraints(case("sta_no_clock.log"), "full")
    with pytest.raises(flow_figures.FlowError):
        flow_figures.constraints("sta done: ss_100C_1v60 full\n", "full")


def test_electrical_counts():
    counts = flow_figures.electrical(case("sta_tight.log"), case("electrical_tight.rpt"))
    assert counts == {"slew": 192, "capacitance": 8, "fanout": 5}
    assert flow_figures.electrical(case("sta_lv.log"), "") == {"slew": 0, "capacitance": 0, "fanout": 0}


def test_electrical_mismatch_or_missing_count_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.electrical(case("sta_tight.log"), "")
    with pytest.raises(flow_figures.FlowError):
        flow_figures.electrical(case("sta_lv.log"), case("electrical_tight.rpt"))
    with pytest.raises(flow_figures.FlowError):
        flow_figures.electrical(case("sta_lv.log").replace("max_fanout_violations = 0\n", ""), "")


def test_clock_outputs_alone_unconstrained():
    assert flow_figures.unconstrained(case("unconstrained.rpt")) == []


def test_lost_port_delays_fail():
    # the SDC without WD's input delays and RD's output delays
    untimed = flow_figures.unconstrained(case("unconstrained_lost.rpt"))
    assert len(untimed) == 32
    assert "RD[0]" in untimed and "WD_Q[0]$_DFF_PN0_/D" in untimed
    with pytest.raises(flow_figures.FlowError):
        flow_figures.require_constrained(["RD[0] at ss_100C_1v60"])
    flow_figures.require_constrained([])


def test_garbled_unconstrained_report_fails():
    text = case("unconstrained.rpt")
    with pytest.raises(flow_figures.FlowError):
        flow_figures.unconstrained(text.replace("  REN\n", ""))      # count and list disagree
    with pytest.raises(flow_figures.FlowError):
        flow_figures.unconstrained("")                               # the clock outputs must show
    with pytest.raises(flow_figures.FlowError):
        flow_figures.unconstrained(text + text)


def test_corner_timing_counts_endpoints():
    reports = {"setup": case("setup_lv.rpt"), "hold": case("setup_lv.rpt"), "electrical": "",
               "unconstrained": case("unconstrained_lost.rpt")}
    figures, untimed = flow_figures.timing("ff_n40C_1v56", "lv", case("sta_lv.log"), reports)
    assert figures["endpoints_ff_n40c_1v56"] == 129
    assert figures["setup_endpoints_ff_n40c_1v56"] == 4
    assert figures["unconstrained_endpoints_ff_n40c_1v56"] == 32 == len(untimed)
    assert figures["max_slew_violations_ff_n40c_1v56"] == 0


# Route DRC and antennas

def test_route_drc_counts():
    assert flow_figures.route_drc(case("route_drc.rpt"), case("route_two.log")) == 2
    assert flow_figures.route_drc("", case("route_clean.log")) == 0


def test_route_drc_mismatch_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.route_drc("", case("route_two.log"))
    with pytest.raises(flow_figures.FlowError):
        flow_figures.route_drc(case("route_drc.rpt"), "no router here\n")


def test_antennas():
    assert flow_figures.antennas(case("antenna.log")) == (2, 3)
    with pytest.raises(flow_figures.FlowError):
        flow_figures.antennas("sta done: ss_100C_1v60 full\n")


# Kept kit cells

def test_kept_cells_unchanged():
    named, changed = flow_figures.kept_changes(
        os.path.join(CASES, "synth.v"), os.path.join(CASES, "final_kept.v"), ["CLK", "clk_r"])
    assert (named, changed) == (2, [])


def test_kept_cells_changed():
    named, changed = flow_figures.kept_changes(
        os.path.join(CASES, "synth.v"), os.path.join(CASES, "final_changed.v"), ["CLK", "clk_r"])
    assert named == 2
    assert sorted(changed) == ["clk_r", "u_wen"]


# SPICE writer

def test_physical_cells_left_out(tmp_path):
    out = tmp_path / "ctrl.sp"
    cells, physical, types = ctrl_spice.convert(
        os.path.join(CASES, "cells.v"), os.path.join(CASES, "kit.spice"), str(out))
    assert (cells, physical) == (3, 2)
    assert types == ["sky130_fd_sc_hd__decap_3", "sky130_fd_sc_hd__diode_2", "sky130_fd_sc_hd__inv_1"]
    text = out.read_text()
    assert "X_1_ CLK VSS VSS VDD VDD WEN sky130_fd_sc_hd__inv_1" in text
    assert "XANTENNA_1 CLK VSS VSS VDD VDD sky130_fd_sc_hd__diode_2" in text
    assert "fill_1" not in text.split(".subckt")[1]


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(ctrl_spice.NetlistError):
        ctrl_spice.convert(os.path.join(CASES, "cells_unknown.v"), os.path.join(CASES, "kit.spice"),
                           str(tmp_path / "ctrl.sp"))
