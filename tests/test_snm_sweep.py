# ----------------------------------------------------------------------------
# test_snm_sweep.py: supply sweep of the hold margin, on stand-in runs
# ----------------------------------------------------------------------------
import importlib.util
import stat
import sys
from pathlib import Path

import pytest

from finro import snm

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "snm"

spec = importlib.util.spec_from_file_location("snm_sweep", ROOT / "scripts" / "snm_sweep.py")
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)

GOOD = "hold_mv = 539.5\nlobe_ul_mv = 539.5\nlobe_lr_mv = 541.2\nloop_gain = 754.5\nhold_sweeps = 4\n"


def run_folder(root, name, text=GOOD):
    folder = Path(root) / "spec" / "snm" / name
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "post.log").write_text(text)
    return folder


# ----------------------------------------------------------------------------
# Reading runs
# ----------------------------------------------------------------------------
def test_post_log_gives_its_figures(tmp_path):
    figures, reason = sweep.read_post(run_folder(tmp_path, "tt_vdd_1.33"))
    assert reason == ""
    assert figures["hold_mv"] == 539.5 and figures["lobe_lr_mv"] == 541.2


@pytest.mark.parametrize("text", [
    "Error: hold_d0_b.txt: no such sweep\n",
    GOOD.replace("hold_mv = 539.5\n", ""),
    GOOD.replace("539.5\nlobe_ul", "abc\nlobe_ul"),
    GOOD.replace("hold_sweeps = 4", "hold_sweeps = 2"),
    GOOD + "Warning: something odd\n",
    GOOD.replace("539.5\nlobe_ul", "nan\nlobe_ul"),
])
def test_garbled_post_log_gives_no_figure(tmp_path, text):
    figures, reason = sweep.read_post(run_folder(tmp_path, "tt_vdd_1.33", text))
    assert figures is None and reason


def test_run_without_post_log_fails_with_ngspice_error(tmp_path):
    folder = run_folder(tmp_path, "tt_vdd_1.33", None)
    (folder / "run.log").write_text("Circuit: x\nError: unknown subckt: xbad\n")
    figures, reason = sweep.read_post(folder)
    assert figures is None and "unknown subckt" in reason
    assert sweep.read_post(tmp_path / "nothing")[0] is None


def test_nominal_points_open_closed_and_failed(tmp_path):
    run_folder(tmp_path, "tt_vdd_0.3")
    run_folder(tmp_path, "tt_vdd_0.1", GOOD.replace("hold_mv = 539.5", "hold_mv = -12"))
    assert sweep.collect(tmp_path, "snm", "tt", 0.3, 0)["status"] == "open"
    closed = sweep.collect(tmp_path, "snm", "tt", 0.1, 0)
    assert closed["status"] == "closed" and closed["hold_mv"] == "-12.00"
    failed = sweep.collect(tmp_path, "snm", "tt", 0.2, 0)
    assert failed["status"] == "failed" and failed["hold_mv"] == "" and failed["note"] == "no run folder"


def test_folders_are_matched_by_supply_value(tmp_path):
    # signoff writes 1 V as 1.0; the sweep asks for it as 1.
    run_folder(tmp_path, "tt_vdd_1.0")
    run_folder(tmp_path, "snfp_vdd_1.33_sample_2")
    assert sweep.collect(tmp_path, "snm", "tt", 1.0, 0)["status"] == "open"
    assert set(sweep.run_folders(tmp_path, "snm")) == {("tt", 1.0, 0), ("snfp", 1.33, 2)}


def test_mismatch_point_takes_the_worst_sample(tmp_path):
    for n, value in enumerate([510, 473, 498], 1):
        run_folder(tmp_path, f"tt_vdd_1.33_sample_{n}", GOOD.replace("539.5\nlobe_ul", f"{value}\nlobe_ul"))
    record = sweep.collect(tmp_path, "snm", "tt", 1.33, 3)
    assert (record["hold_mv"], record["worst_sample"], record["runs"], record["status"]) == ("473.00", 2, 3, "open")
    # A missing sample leaves no worst of all samples: the point fails, its figure is kept.
    record = sweep.collect(tmp_path, "snm", "tt", 1.33, 4)
    assert record["status"] == "failed" and record["runs"] == 3 and "sample 4" in record["note"]


# ----------------------------------------------------------------------------
# Choosing points
# ----------------------------------------------------------------------------
def point(supply, value, status=None, corner="tt"):
    status = status or ("open" if value > 0 else "closed")
    return {"supply_v": f"{supply:g}", "hold_mv": f"{value}", "status": status, "corner": corner}


def test_worst_corner_is_the_smallest_margin():
    records = [point(1.33, v, corner=c) for c, v in zip(sweep.CORNERS, [539.5, 528.7, 508.5, 561.1, 487.8])]
    assert sweep.worst_corner(records) == "fnsp"
    records[2]["status"] = "failed"
    with pytest.raises(sweep.SweepFailure):
        sweep.worst_corner(records)
    with pytest.raises(sweep.SweepFailure):
        sweep.worst_corner(records[:4])


def test_bracket_fine_points_and_retention():
    records = [point(0.5, 200), point(0.4, 120), point(0.3, 40), point(0.2, -10), point(0.1, -20)]
    assert sweep.bracket(records) == (0.2, 0.3)
    assert sweep.fine_points(0.2, 0.3) == [0.29, 0.28, 0.27, 0.26, 0.25, 0.24, 0.23, 0.22, 0.21]
    assert sweep.retention(records) == pytest.approx(0.22, abs=1e-9)
    # A failed point is left out of both.
    records.insert(3, point(0.25, 0, "failed"))
    assert sweep.bracket(records) == (0.2, 0.3)
    assert sweep.retention(records) == pytest.approx(0.22, abs=1e-9)


def test_corner_closing_first_has_the_highest_retention():
    retained = {"tt_nominal": 0.117, "tt_mismatch_worst": 0.5, "ss_nominal": 0.398, "fnsp_nominal": None}
    assert sweep.closing_first(retained) == "ss"


def test_no_closed_point_gives_no_bracket():
    records = [point(0.5, 200), point(0.4, 120)]
    assert sweep.bracket(records) is None
    assert sweep.retention(records) is None


# ----------------------------------------------------------------------------
# Squares and the table
# ----------------------------------------------------------------------------
def test_step_inverters_give_two_squares_of_half_the_supply():
    found = sweep.squares(*snm._pair(CASES, "step"))
    assert len(found) == 2
    for x0, y0, side in found:
        assert side == pytest.approx(0.9, abs=0.002)
    # upper-left square from the origin's corner up to QB = 1.8 V; lower-right the mirror
    assert sorted((round(x0, 2), round(y0, 2)) for x0, y0, _ in found) == [(0.0, 0.9), (0.9, 0.0)]


def test_squares_match_the_lobes_of_a_mismatched_cell():
    curves = snm._pair(CASES, "mismatched")
    sides = sorted(side for _, _, side in sweep.squares(*curves))
    assert sides == pytest.approx(sorted(snm.lobes(*curves)), abs=1e-9)


def test_csv_keeps_its_header_and_rows(tmp_path):
    rows = [dict(point(1.33, 539.5), case="tt_nominal", samples=0, runs=1, lobe_ul_mv="539.5",
                 lobe_lr_mv="539.5", worst_sample="", note="")]
    path = tmp_path / "sweep.csv"
    sweep.write_csv(path, ["made by: test"], rows)
    assert path.read_text().startswith("# made by: test\nsupply_v,case,")
    assert sweep.read_csv(path)[0]["hold_mv"] == "539.5"
    path.write_text("# made by: test\nsupply,margin\n1.33,539.5\n")
    with pytest.raises(sweep.SweepFailure):
        sweep.read_csv(path)


# ----------------------------------------------------------------------------
# The whole sweep against a stand-in for signoff
# ----------------------------------------------------------------------------
# The stand-in writes each run's transfer curves (piecewise-linear inverters whose gain
# is 4 per volt of supply, so the nominal cell's lobes close at 0.25 V) and the bench's
# post output. Mismatch samples and corners move one trip point.
STAND_IN = """#!{python}
import argparse, os, sys
from pathlib import Path
import numpy as np
sys.path.insert(0, {root!r})
from finro import snm
parser = argparse.ArgumentParser()
parser.add_argument("command"); parser.add_argument("config"); parser.add_argument("bench")
parser.add_argument("--corner"); parser.add_argument("--samples", type=int)
parser.add_argument("--at"); parser.add_argument("--out"); parser.add_argument("-j")
args = parser.parse_args()
status = 0
for corner in args.corner.split(","):
    for text in args.at.split("=")[1].split(","):
        vdd = float(text)
        for n in ([None] if args.samples == 0 else range(1, args.samples + 1)):
            name = f"{{corner}}_vdd_{{vdd!r}}" + ("" if n is None else f"_sample_{{n}}")
            folder = Path(args.out) / "spec" / args.bench / name
            folder.mkdir(parents=True)
            if name in os.environ.get("STAND_IN_FAIL", "").split():
                (folder / "run.log").write_text("Error: stand-in failure\\n")
                status = 1
                continue
            x = np.linspace(0, vdd, 121)
            skew = {{"tt": 0, "ss": 1, "ff": 2, "snfp": 0.5, "fnsp": 3}}[corner]
            shift = 0.01 * vdd * ((n or 0) + skew)
            for d in (0, 1):
                for side, trip in (("a", vdd / 2 + shift), ("b", vdd / 2)):
                    y = np.clip(vdd / 2 - 4 * vdd * (x - trip), 0, vdd)
                    np.savetxt(folder / f"hold_d{{d}}_{{side}}.txt", np.column_stack([x, y]))
            figures = snm.report_hold(folder)
            (folder / "post.log").write_text("".join(f"{{k}} = {{v:.6g}}\\n" for k, v in figures.items()))
sys.exit(status)
"""


def stand_in(tmp_path, monkeypatch, fail=""):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    tool = bin_dir / "signoff"
    tool.write_text(STAND_IN.format(python=sys.executable, root=str(ROOT)))
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_dir}:{Path(sys.executable).parent}:/usr/bin:/bin")
    monkeypatch.setenv("STAND_IN_FAIL", fail)
    monkeypatch.setattr(sweep, "SAMPLES", 3)
    out = tmp_path / "out"
    monkeypatch.setattr(sys, "argv", ["snm_sweep.py", "--out", str(out), "--csv", str(tmp_path / "s.csv"),
                                      "--plot", str(tmp_path / "s.png"), "--butterfly", str(tmp_path / "b.png")])
    return tmp_path


def test_whole_sweep_on_the_stand_in(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch)
    assert sweep.main() == 0
    text = (tmp_path / "s.csv").read_text()
    assert text.startswith("# made by: python3 snm_sweep.py")
    assert "worst corner: fnsp" in text
    rows = sweep.read_csv(tmp_path / "s.csv")
    cases = {row["case"] for row in rows}
    assert cases == {"corner_search", "tt_nominal", "tt_mismatch_worst", "ss_nominal", "ff_nominal",
                     "snfp_nominal", "fnsp_nominal"}
    assert "worst corner near retention: fnsp" in text
    nominal = [row for row in rows if row["case"] == "tt_nominal"]
    assert nominal[0]["supply_v"] == "1.98" and {"0.21", "0.29"} <= {row["supply_v"] for row in nominal}
    assert sweep.retention(nominal) == pytest.approx(0.25, abs=0.01)
    worst = [row for row in rows if row["case"] == "tt_mismatch_worst"]
    assert {row["worst_sample"] for row in worst if row["status"] == "open"} == {"3"}
    for picture in ("s.png", "b.png"):
        assert 0 < (tmp_path / picture).stat().st_size < 100_000


def test_failed_run_is_recorded_and_fails_the_sweep(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, fail="tt_vdd_1.0")
    assert sweep.main() == 1
    rows = sweep.read_csv(tmp_path / "s.csv")
    failed = [row for row in rows if row["status"] == "failed"]
    assert [(row["case"], row["supply_v"]) for row in failed] == [("tt_nominal", "1")]
    assert "stand-in failure" in failed[0]["note"]


def test_failed_corner_search_stops_the_sweep(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, fail="ff_vdd_1.33")
    assert sweep.main() == 1
    rows = sweep.read_csv(tmp_path / "s.csv")
    assert {row["case"] for row in rows} == {"corner_search"}
    assert not (tmp_path / "s.png").exists()
