# ----------------------------------------------------------------------------
# test_loads.py: wire-load generator
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import bench_loads  # noqa: E402

CASES = ROOT / "tests" / "cases" / "loads"
TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.tech"


def case(name):
    return (CASES / name).read_text()


def caps(text):
    """{(node, name): fF} of the capacitors in a load file."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            assert words[3].endswith("f")
            found[(words[1], words[0])] = float(words[3][:-1])
    return found


# SPEF totals

def test_spef_totals_in_ff_with_spice_names():
    got = bench_loads.read_spef(case("known.spef"))
    assert got == {"CLK": pytest.approx(2.5), "RA2": pytest.approx(0.75), "so_n3": pytest.approx(0.4),
                   "lg_n": pytest.approx(10.0)}
    assert bench_loads.read_spef(case("known_ff.spef"))["lg_n"] == pytest.approx(0.01)


@pytest.mark.parametrize("name", ["garbled_total.spef", "garbled_no_unit.spef", "garbled_unknown_index.spef",
                                  "garbled_twice.spef", "garbled_cut.spef", "garbled_negative.spef"])
def test_garbled_spef_fails(name):
    with pytest.raises(bench_loads.LoadError):
        bench_loads.read_spef(case(name))


def test_spef_against_the_netlist():
    ports, inner = bench_loads.read_subckt(case("finro_ctrl.sp"), "finro_ctrl")
    assert len(ports) == 91 and inner == {"clk_r", "so_n3", "lg_n"}
    spef = {name: 1.0 for name in ports + sorted(inner) if name not in ("VDD", "VSS")}
    bench_loads.check_spef(spef, ports, inner)
    with pytest.raises(bench_loads.LoadError):
        bench_loads.check_spef({**spef, "net7": 1.0}, ports, inner)
    del spef["lg_n"]
    with pytest.raises(bench_loads.LoadError):
        bench_loads.check_spef(spef, ports, inner)


# Kit capacitances

def test_kit_capacitances_are_the_tech_files():
    text = TECH.read_text()
    layer = {"li": "allli", "met1": "allm1", "met2": "allm2", "met3": "allm3"}
    for (metal, below), (area, fringe) in bench_loads.KIT_CAP.items():
        pair = rf"{layer[metal]}\s+metal\d\s+{layer[below]}\s+\w+\s+"
        assert re.search(r"defaultoverlap\s+" + pair + rf"{area:.2f}\b", text), (metal, below)
        assert re.search(r"defaultsideoverlap\s+" + pair + rf"{fringe:.2f}\b", text), (metal, below)


def test_per_um_known_answers():
    # met3 over met1: 0.30 um x 34.54 aF/um2 + 2 x 54.81 aF/um
    assert bench_loads.per_um_ff("met3", "met1") == pytest.approx(0.12, abs=1e-4)
    assert bench_loads.per_um_ff("met2", "met1") == pytest.approx(0.1528, abs=1e-4)
    with pytest.raises(bench_loads.LoadError):
        bench_loads.per_um_ff("met5", "met1")


# Load files

def netlist():
    ports, inner = bench_loads.read_subckt(case("finro_ctrl.sp"), "finro_ctrl")
    spef = {name: 1.0 + i / 10 for i, name in enumerate(ports + sorted(inner)) if name not in ("VDD", "VSS")}
    return spef, ports, inner


def test_macro_loads_reach_pins_ports_and_inner_nets():
    spef, ports, inner = netlist()
    text, totals = bench_loads.macro_loads(spef, ports, inner, (ROOT / "macro/finro_macro.sp").read_text())
    got = caps(text)
    subckt = text[text.index(".subckt finro_macro_wires"):text.index(".ends finro_macro_wires")]
    assert "Cs_CLK CLK VSS" in subckt and "Cp_RD7 RD7 VSS 5.0000f" in subckt
    assert got[("xm.wen", "Cs_WEN")] == pytest.approx(spef["WEN"], abs=1e-4)
    assert got[("xm.xctrl.lg_n", "Cs_xctrl_lg_n")] == pytest.approx(spef["lg_n"], abs=1e-4)
    assert got[("xm.wd_q5", "Cw_WD_Q5")] == pytest.approx(0.12 * (30.87 + 4.85), abs=1e-3)
    assert got[("xm.wen", "Cw_WEN")] == pytest.approx(0.1528 * 10.0, abs=1e-3)
    assert got[("LV", "Cw_LV")] == pytest.approx(0.1656 * 36.55, abs=1e-2)
    assert totals["spef"] == pytest.approx(sum(spef.values()))
    assert totals["pins"] == pytest.approx(45 * 5.0)
    assert not any(node.startswith("xm.") for node, _ in got if node in ("CLK", "RD7"))


def test_ctrl_loads_follow_the_deck():
    spef, ports, inner = netlist()
    nets = [port.lower() for port in ports]
    nets[ports.index("SO1")] = "so"
    nets[ports.index("SO2")] = "so"
    nets[ports.index("WA3")] = "0"
    text, on_spef, on_wires = bench_loads.ctrl_loads(spef, ports, inner, "xdut", nets, "t.sp")
    got = caps(text)
    on_so = sum(c for (node, _), c in got.items() if node == "so")
    assert on_so == pytest.approx(spef["SO1"] + spef["SO2"] + 2 * 0.135 * 2.32, abs=1e-3)
    assert got[("xdut.clk_r", "Cs_clk_r")] == pytest.approx(spef["clk_r"], abs=1e-4)
    assert not any(node == "0" for node, _ in got)
    assert "WA3" in text.splitlines()[6]
    assert on_spef == pytest.approx(sum(spef.values()) - spef["WA3"])
    with pytest.raises(bench_loads.LoadError):
        bench_loads.ctrl_loads(spef, ports, inner, "xdut", nets[:-1], "t.sp")


def test_dec_en_loads_on_each_enable_copy():
    spef, ports, inner = netlist()
    text, total = bench_loads.dec_en_loads(spef, ports)
    got = caps(text)
    assert got[("xr.wclk_r", "Cs_wclk_r")] == pytest.approx(spef["clk_r"], abs=1e-4)
    assert got[("xr.ren", "Cs_REN")] == pytest.approx(spef["REN"], abs=1e-4)
    assert got[("xr.wen", "Cw_WEN")] == pytest.approx(0.1528 * 10.0, abs=1e-3)
    assert total == pytest.approx(sum(got.values()), abs=1e-3)
    del spef["clk_r"]
    with pytest.raises(bench_loads.LoadError):
        bench_loads.dec_en_loads(spef, ports)


def test_instance_lookup():
    name, nets = bench_loads.find_instance("* deck\nXdut a b\n+ c finro_ctrl\nXo a x other\n", "finro_ctrl")
    assert name == "xdut" and nets == ["a", "b", "c"]
    with pytest.raises(bench_loads.LoadError):
        bench_loads.find_instance("Xa a finro_ctrl\nXb b finro_ctrl\n", "finro_ctrl")
    with pytest.raises(bench_loads.LoadError):
        bench_loads.find_instance("Xa a other\n", "finro_ctrl")



# Kit cells simulated from their layout

def test_every_kit_cell_in_use_is_extracted():
    """A kit cell missing from the configuration runs as the kit's schematic, without
    junctions, and lowers the supply current without a word."""
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "finro.toml").read_text())
    extracted = {c["name"] for c in config["cell"] if c.get("parasitics") == "c"}
    commands = [b for b in config["bench"] if "command" in b and "cell" in b]
    sources = [ROOT / "build" / "finro_ctrl.sp", *sorted((ROOT / "benches").glob("*.sp"))]
    used = set()
    for path in sources:
        used |= set(re.findall(r"\bsky130_fd_sc_hd__\w+", path.read_text()))
    assert len(used) >= 10
    assert used <= extracted, sorted(used - extracted)
    assert {b["name"] for b in commands} >= {"model", "model_stages"}
    for bench in commands:
        assert used <= set(bench["cell"]), (bench["name"], sorted(used - set(bench["cell"])))
