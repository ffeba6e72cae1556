# ----------------------------------------------------------------------------
# test_macro.py: macro figures on synthetic waveforms
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from finro import macro, wave

NS = 1e-9
VDD = 1.0


def ramp(t, points):
    """Piecewise-linear waveform through (ns, volts) points."""
    times, values = zip(*points)
    return np.interp(t, np.array(times) * NS, values)


def write_raw(path, vectors):
    names = list(vectors)
    count, points = len(names), len(vectors["time"])
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {count}",
              f"No. Points: {points}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    body = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def plan(expect_words, written=(0b01, 0b01), bits=2):
    """Two 10 ns cycles of a 2-row macro; both read row 1 and write 01 into row 0, so the
    first cycle's write data equals the word read and the second's opposes it. A cycle
    writing the complement of the word read is marked as reading each bit's lone value."""
    mask = (1 << bits) - 1
    cycles = [{"we": 1, "wa": 0, "wd": wd, "re": 1, "ra": 1, "expect": word} for word, wd in zip(expect_words, written)]
    for c in cycles:
        if c["wd"] == ~c["expect"] & mask:
            c |= {"one_under_zeros": c["expect"], "zero_under_ones": c["wd"]}
    return {"bits": bits, "rows": 2, "idd_cycles": [0],
            "ranges": {"full": {"period": 10.0, "rises": [1.0, 11.0], "cycles": cycles}}}


def with_bit2(w, dip, rise_ns):
    """A third bit: reads 0 in cycle 0 and a one in cycle 1, its RBL dipping to dip and
    its RD rising through 0.5 V at rise_ns."""
    t = w["time"]
    w["v(xm.rbl2)"] = ramp(t, [(0, 1), (1.5, 1), (2, 0), (6.5, 0), (7, 0.97), (11.2, 0.97), (11.5, 1), (13, dip),
                                (14, 1), (21, 1)])
    w["v(rd2)"] = ramp(t, [(0, 1), (1.55, 1), (1.65, 0), (rise_ns - 0.05, 0), (rise_ns + 0.05, 1), (21, 1)])
    w["v(xm.so2)"] = w["v(xm.so1)"]
    return w


def waves(glitches=(0.12, 0.05), dips=(0.8, 0.9)):
    t = np.linspace(0, 21 * NS, 21001)
    w = {"time": t, "v(vdd)": np.full_like(t, VDD), "i(vdd)": np.full_like(t, -0.2e-3), "v(set)": np.full_like(t, 4.0)}
    # trip instrument: the input ramps 0 to 1 V over 1-11 ns and the output falls
    # through 0.5 V where the input is 0.6 V
    w["v(trip_in)"] = ramp(t, [(0, 0), (1, 0), (11, 1), (21, 1)])
    w["v(trip_so)"] = np.clip((0.62 - w["v(trip_in)"]) / 0.04, 0, 1)
    # RBL0 holds a read one in cycle 0 (dips to dips[0] at 3 ns) and discharges in cycle 1;
    # RBL1 discharges in cycle 0, is 0.97 V at the next edge, and holds a one in cycle 1
    w["v(xm.rbl0)"] = ramp(t, [(0, 1), (2.5, 1), (3, dips[0]), (3.5, 1), (11.5, 1), (12, 0), (16.5, 0), (18, 1), (21, 1)])
    w["v(xm.rbl1)"] = ramp(t, [(0, 1), (1.5, 1), (2, 0), (6.5, 0), (7, 0.97), (11.2, 0.97), (11.5, 1), (13, dips[1]),
                                (14, 1), (21, 1)])
    w["v(p_clk)"] = ramp(t, [(0, 0), (0.95, 0), (1.05, 1), (5.95, 1), (6.05, 0), (10.95, 0), (11.05, 1), (15.95, 1), (16.05, 0), (21, 0)])
    w["v(xm.xctrl.rdg)"] = ramp(t, [(0, 0), (1.2, 0), (1.3, 1), (6.2, 1), (6.3, 0), (11.2, 0), (11.3, 1), (16.2, 1), (16.3, 0), (21, 0)])
    # Cycle 0 reads 01 (bit 0 = 1, bit 1 = 0); cycle 1 reads 10.
    # RD0: shows the precharged 1 (rises at 1.2 ns) and stays: access 0.2 ns in cycle 0;
    # in cycle 1 it rises to 1 again and then falls through 0.5 V at 12.8 ns: access 1.8 ns.
    w["v(rd0)"] = ramp(t, [(0, 0), (1.15, 0), (1.25, 1), (11.0, 1), (12.75, 1), (12.85, 0), (21, 0)])
    # RD1: falls to its 0 at 1.6 ns (access 0.6 ns), rises at 11.3 ns (access 0.3 ns).
    w["v(rd1)"] = ramp(t, [(0, 1), (1.55, 1), (1.65, 0), (11.25, 0), (11.35, 1), (21, 1)])
    # SO0 stays low; SO1 was high in cycle 0 and falls from 6.5 ns (10% point at 6.54 ns).
    w["v(xm.so0)"] = np.zeros_like(t)
    w["v(xm.so1)"] = ramp(t, [(0, 0), (1.5, 0), (1.6, 1), (6.5, 1), (6.9, 0), (12.5, 0), (12.6, 1), (16.7, 1), (17.1, 0), (21, 0)])
    # Enables: WEN rises 1.1-1.3 ns (160 ps 10-90%) and 11.1-11.35 ns (200 ps); REN rises
    # 1.1-1.35 ns (200 ps) and 11.1-11.2 ns (80 ps); both fall 0.1 ns after CLK.
    w["v(xm.wen)"] = ramp(t, [(0, 0), (1.1, 0), (1.3, 1), (6.1, 1), (6.2, 0), (11.1, 0), (11.35, 1), (16.1, 1), (16.2, 0), (21, 0)])
    w["v(xm.ren)"] = ramp(t, [(0, 0), (1.1, 0), (1.35, 1), (6.1, 1), (6.2, 0), (11.1, 0), (11.2, 1), (16.1, 1), (16.2, 0), (21, 0)])
    # Wordlines: row 0 written and row 1 read each cycle; the others glitch. WWL0 reaches
    # 0.5 V 0.35 ns and 0.6 ns after CLK, RWL1 0.5 ns and 0.35 ns after.
    w["v(xm.wwl0)"] = ramp(t, [(0, 0), (1.3, 0), (1.4, 1), (6.3, 1), (6.4, 0), (11.5, 0), (11.7, 1), (16.3, 1), (16.4, 0), (21, 0)])
    w["v(xm.rwl1)"] = ramp(t, [(0, 0), (1.4, 0), (1.6, 1), (6.3, 1), (6.4, 0), (11.3, 0), (11.4, 1), (16.3, 1), (16.4, 0), (21, 0)])
    w["v(xm.wwl1)"] = ramp(t, [(0, 0), (6.3, 0), (6.4, glitches[0]), (6.5, 0), (16.3, 0), (16.4, glitches[1]), (16.5, 0), (21, 0)])
    w["v(xm.rwl0)"] = np.zeros_like(t)
    return w


def test_known_answers():
    got = macro.figures(waves(), plan([0b01, 0b10]))
    assert got["errors_full"] == 0 and got["checked_full"] == 4
    assert got["access_full_ns"] == pytest.approx(1.8, abs=0.01)   # the last crossing, not the first
    assert got["access_full_checked"] == 4
    assert got["glitch_full_mv"] == pytest.approx(120, abs=1)
    assert got["capture_full_ps"] == pytest.approx(290, abs=5)     # 6.54 ns - 6.25 ns
    assert got["idd_ma"] == pytest.approx(0.2, rel=1e-6)
    assert got["cells_set"] == 4 and got["cells_checked"] == 4
    assert got["trip_full_v"] == pytest.approx(0.6, abs=1e-3)
    assert got["rbl_margin_full_mv"] == pytest.approx(200, abs=1)        # 0.8 V dip less 0.6 V trip
    assert got["rbl_margin_full_checked"] == 2
    assert got["precharge_full_pct"] == pytest.approx(97, abs=0.1)       # RBL1 at the second edge
    assert got["rbl_margin_full_equal_mv"] == pytest.approx(200, abs=1)
    assert got["rbl_margin_full_oppose_mv"] == pytest.approx(300, abs=1)
    assert got["access_full_oppose_ns"] == pytest.approx(1.8, abs=0.01)


def test_lone_reads_known_answers():
    got = macro.figures(waves(), plan([0b01, 0b10]))
    # cycle 1 writes 01 over a read of 10: bit 1 is a lone one, bit 0 a lone zero
    assert got["reads_full_one_under_zeros"] == 1 and got["reads_full_zero_under_ones"] == 1
    assert got["rbl_margin_full_one_under_zeros_mv"] == pytest.approx(300, abs=1)    # 0.9 V dip less 0.6 V
    assert got["rbl_margin_full_one_under_zeros_checked"] == 1
    assert got["access_full_one_under_zeros_ns"] == pytest.approx(0.3, abs=0.01)      # RD1 rising
    assert got["access_full_zero_under_ones_ns"] == pytest.approx(1.8, abs=0.01)      # RD0 falling
    assert got["access_full_one_under_zeros_checked"] == 1
    assert got["access_full_zero_under_ones_checked"] == 1
    assert "rbl_margin_full_zero_under_ones_mv" not in got


def test_lone_reads_worst_in_either_order():
    p = plan([0b001, 0b110], written=(0b001, 0b001), bits=3)
    got = macro.figures(with_bit2(waves(), 0.75, 11.7), p)
    assert got["reads_full_one_under_zeros"] == 2
    assert got["rbl_margin_full_one_under_zeros_mv"] == pytest.approx(150, abs=1)    # bit 2's dip
    assert got["access_full_one_under_zeros_ns"] == pytest.approx(0.7, abs=0.01)      # bit 2's RD
    got = macro.figures(with_bit2(waves(dips=(0.8, 0.7)), 0.95, 11.1), p)
    assert got["rbl_margin_full_one_under_zeros_mv"] == pytest.approx(100, abs=1)    # bit 1's dip
    assert got["access_full_one_under_zeros_ns"] == pytest.approx(0.3, abs=0.01)      # bit 1's RD
    # the lone reads are also in the figures over every read
    assert got["rbl_margin_full_mv"] == pytest.approx(100, abs=1)


def test_no_lone_reads_fails():
    p = plan([0b01, 0b10])
    for c in p["ranges"]["full"]["cycles"]:
        c.pop("one_under_zeros", None)
        c.pop("zero_under_ones", None)
    with pytest.raises(wave.WaveError, match="under"):
        macro.figures(waves(), p)


@pytest.mark.parametrize("change", [
    {"one_under_zeros": 0b01},            # bit 0 reads a zero in cycle 1
    {"zero_under_ones": 0b11},            # bit 1 reads a one
    {"wd": 0b11},                         # the write is not the complement
    {"wa": 1},                            # the write is to the row read
    {"we": 0},                            # nothing written
])
def test_garbled_lone_mark_fails(change):
    p = plan([0b01, 0b10])
    p["ranges"]["full"]["cycles"][1].update(change)
    with pytest.raises(wave.WaveError, match="lone"):
        macro.figures(waves(), p)


def test_glitch_location_in_either_order():
    got = macro.figures(waves(), plan([0b01, 0b10]))
    assert got["glitch_full_wwl_mv"] == pytest.approx(120, abs=1)
    assert got["glitch_full_wwl_row"] == 1 and got["glitch_full_wwl_cycle"] == 0
    got = macro.figures(waves((0.05, 0.12)), plan([0b01, 0b10]))
    assert got["glitch_full_wwl_row"] == 1 and got["glitch_full_wwl_cycle"] == 1
    assert got["glitch_full_rwl_mv"] == pytest.approx(0, abs=1) and got["glitch_full_rwl_row"] == 0


def test_lowest_read_one_in_either_order():
    got = macro.figures(waves(dips=(0.9, 0.8)), plan([0b01, 0b10]))
    assert got["rbl_margin_full_mv"] == pytest.approx(200, abs=1)
    assert got["rbl_margin_full_equal_mv"] == pytest.approx(300, abs=1)


def test_trip_instrument_that_never_trips_fails():
    w = waves()
    w["v(trip_so)"] = np.ones_like(w["time"])
    with pytest.raises(wave.WaveError):
        macro.figures(w, plan([0b01, 0b10]))


# Trip instrument

def slow_trip(w, wiggle, lag_ns=0.01):
    """A 2 mV/ns ramp through 0.6 V at 6 ns with wiggle (ns, volts) points added, into an
    inverter of gain 14 tripping at 0.6 V whose output lags its input by lag_ns."""
    t = w["time"]
    w["v(trip_in)"] = 0.59 + 2e-3 * np.clip(t / NS - 1, 0, 10) + ramp(t, [(0, 0), *wiggle, (21, 0)])
    lagged = np.interp(t - lag_ns * NS, t, w["v(trip_in)"])
    w["v(trip_so)"] = np.clip(0.5 - 14 * (lagged - 0.6), 0, 1)
    return w


def test_trip_through_a_wiggle():
    # a 0.7 mV dip 10-50 ps after the ramp passes 0.6 V: down, up, down within 0.1 ns
    w = slow_trip(waves(), [(6.01, 0), (6.03, -0.7e-3), (6.05, 0)])
    r = plan([0b01, 0b10])["ranges"]["full"]
    cross = wave.crossings(w["time"], w["v(trip_so)"], 0.5, 0, 1 * NS, 11 * NS)
    assert len(cross) == 3 and cross[-1] - cross[0] < 0.1 * NS
    assert macro.trip_point(w, r) == pytest.approx(0.6, abs=1e-3)
    assert macro.figures(w, plan([0b01, 0b10]))["trip_full_v"] == pytest.approx(0.6, abs=1e-3)


def test_trip_without_wiggle_unchanged():
    w = slow_trip(waves(), [], lag_ns=0)
    assert macro.trip_point(w, plan([0b01, 0b10])["ranges"]["full"]) == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("level, match", [(1.0, "never falls"), (0.0, "starts below")])
def test_trip_that_never_crosses_fails(level, match):
    w = waves()
    w["v(trip_so)"] = np.full_like(w["time"], level)
    with pytest.raises(wave.WaveError, match=match):
        macro.trip_point(w, plan([0b01, 0b10])["ranges"]["full"])


def test_trip_falling_twice_far_apart_fails():
    # the input steps 4 mV down through 0.6 V at 6.5 ns and ramps back through it at 8 ns
    w = slow_trip(waves(), [(6.5, 0), (6.6, -4e-3), (21, -4e-3)])
    with pytest.raises(wave.WaveError, match="falls through half the supply 2 times over 2"):
        macro.trip_point(w, plan([0b01, 0b10])["ranges"]["full"])


@pytest.mark.parametrize("output, match", [
    # falls, then rises 50 ps later and stays above
    ([(0, 1), (5.98, 1), (6.02, 0.4), (6.04, 0.4), (6.08, 1), (21, 1)], "ends above half the supply after 2"),
    # falls, rises and falls within 0.1 ns while the input steps up 5 mV
    ([(0, 1), (6.0, 1), (6.02, 0.4), (6.04, 0.6), (6.06, 0), (21, 0)], "span 5"),
])
def test_trip_output_that_is_no_wiggle_fails(output, match):
    w = slow_trip(waves(), [(6.03, 0), (6.035, 5e-3), (21, 5e-3)])
    w["v(trip_so)"] = ramp(w["time"], output)
    with pytest.raises(wave.WaveError, match=match):
        macro.trip_point(w, plan([0b01, 0b10])["ranges"]["full"])


def test_no_opposing_read_fails():
    p = plan([0b01, 0b01])
    with pytest.raises(wave.WaveError):
        macro.figures(waves(), p)


# CLK to the selected wordlines and the enable edges

def test_wordline_delays_and_enable_rises():
    got = macro.figures(waves(), plan([0b01, 0b10]))
    assert got["clk_wwl_full_ns"] == pytest.approx(0.6, abs=0.005)       # cycle 1
    assert got["clk_rwl_full_ns"] == pytest.approx(0.5, abs=0.005)       # cycle 0
    assert got["clk_wl_full_ns"] == pytest.approx(0.6, abs=0.005)
    assert got["clk_wl_full_checked"] == 4
    assert got["wen_rise_full_ps"] == pytest.approx(200, abs=2)         # cycle 1
    assert got["ren_rise_full_ps"] == pytest.approx(200, abs=2)         # cycle 0
    assert got["wen_rise_full_checked"] == 2 and got["ren_rise_full_checked"] == 2


def test_wordline_rises_of_enabled_ports_only():
    w, r = waves(), plan([0b01, 0b10])["ranges"]["full"]
    r["cycles"][1]["we"] = 0
    w["v(xm.wwl0)"] = np.where(w["time"] > 10 * NS, 0, w["v(xm.wwl0)"])
    w["v(xm.wen)"] = np.where(w["time"] > 10 * NS, 0, w["v(xm.wen)"])
    delays, rises = macro._wordline_rises(w, "full", r, [(1 * NS, 6 * NS), (11 * NS, 16 * NS)])
    assert delays["wwl"] == [pytest.approx(0.35 * NS, abs=5e-12)] and len(delays["rwl"]) == 2
    assert rises["wen"] == [pytest.approx(160e-12, abs=2e-12)] and len(rises["ren"]) == 2


@pytest.mark.parametrize("vector, match", [
    ("v(xm.wwl0)", "full cycle 0: the write port's selected wordline WWL0 rises 0 times"),
    ("v(xm.rwl1)", "full cycle 0: the read port's selected wordline RWL1 rises 0 times"),
    ("v(xm.wen)", "full cycle 0: WEN does not rise"),
    ("v(xm.ren)", "full cycle 0: REN does not rise"),
])
def test_missing_wordline_or_enable_rise_fails(vector, match):
    w = waves()
    w[vector] = np.zeros_like(w["time"])
    with pytest.raises(wave.WaveError, match=match):
        macro.figures(w, plan([0b01, 0b10]))


def test_wordline_rising_twice_fails():
    w = waves()
    w["v(xm.rwl1)"] = ramp(w["time"], [(0, 0), (1.4, 0), (1.6, 1), (2.0, 1), (2.1, 0), (2.5, 0), (2.6, 1), (21, 1)])
    with pytest.raises(wave.WaveError, match="cycle 0: the read port's selected wordline RWL1 rises 2 times"):
        macro.figures(w, plan([0b01, 0b10]))


def test_enables_missing_from_raw_fail():
    w = waves()
    del w["v(xm.ren)"]
    with pytest.raises(wave.WaveError, match="v\\(xm.ren\\)"):
        macro.figures(w, plan([0b01, 0b10]))


def test_worst_glitch_in_either_order():
    assert macro.figures(waves((0.05, 0.12)), plan([0b01, 0b10]))["glitch_full_mv"] == pytest.approx(120, abs=1)


def test_wrong_word_counts_errors():
    got = macro.figures(waves(), plan([0b10, 0b10], written=(0b10, 0b01)))
    assert got["errors_full"] == 2 and got["checked_full"] == 4


def test_raw_round_trip_and_missing_vector(tmp_path):
    w = waves()
    write_raw(tmp_path / "macro.raw", w)
    back = wave.read_raw(tmp_path / "macro.raw")
    assert np.array_equal(back["v(rd1)"], w["v(rd1)"])
    del back["v(xm.so1)"]
    with pytest.raises(wave.WaveError):
        macro.figures(back, plan([0b01, 0b10]))


def test_cut_or_missing_raw_fails(tmp_path):
    write_raw(tmp_path / "macro.raw", waves())
    data = (tmp_path / "macro.raw").read_bytes()
    (tmp_path / "macro.raw").write_bytes(data[:-100])
    with pytest.raises(wave.WaveError):
        wave.read_raw(tmp_path / "macro.raw")
    with pytest.raises(wave.WaveError):
        wave.read_raw(tmp_path / "none.raw")


def window_plan(measured):
    p = plan([0b01, 0b10])
    p["ranges"]["full"] |= {"numbers": [40, 41], "measured": measured}
    return p


def test_glitch_of_measured_cycles_only():
    got = macro.glitch_figures(waves(), window_plan([1]))
    assert got["glitch_full_mv"] == pytest.approx(50, abs=1)        # cycle 0's 120 mV left out
    assert got["glitch_full_wwl_row"] == 1 and got["glitch_full_wwl_cycle"] == 41
    assert got["glitch_full_cycles"] == 1 and got["glitch_full_checked"] == 2
    got = macro.glitch_figures(waves(), window_plan([0, 1]))
    assert got["glitch_full_mv"] == pytest.approx(120, abs=1) and got["glitch_full_wwl_cycle"] == 40


def test_glitch_with_nothing_measured_fails():
    with pytest.raises(wave.WaveError):
        macro.glitch_figures(waves(), window_plan([]))
    with pytest.raises(KeyError):
        macro.glitch_figures(waves(), plan([0b01, 0b10]))


def test_glitch_without_clock_edge_fails():
    w = waves()
    w["v(p_clk)"] = np.zeros_like(w["time"])
    with pytest.raises(wave.WaveError):
        macro.glitch_figures(w, window_plan([1]))


# Supply current over whole cycles

def two_ranges():
    """A 10 ns range at 0.3 mA and a 25 ns range at 0.1 mA, with a 5 mA spike between them."""
    t = np.linspace(0, 120 * NS, 120001)
    current = np.where(t < 40 * NS, 0.3e-3, 0.1e-3)
    current[(t > 38 * NS) & (t < 39 * NS)] = 5e-3
    w = {"time": t, "i(vdd)": -current}
    ranges = {"full": {"rises": [0.0, 10.0, 20.0, 30.0]}, "lv": {"rises": [40.0, 65.0, 90.0, 115.0]}}
    return w, ranges


def test_supply_current_of_each_range():
    w, ranges = two_ranges()
    assert macro.supply_current(w, ranges["full"], [1, 2]) == (pytest.approx(0.3, rel=1e-4), 2)
    assert macro.supply_current(w, ranges["lv"], [0, 1, 2]) == (pytest.approx(0.1, rel=1e-4), 3)
    # the spike lies in no whole cycle of either range
    assert macro.supply_current(w, ranges["full"], [0, 1, 2])[0] == pytest.approx(0.3, rel=1e-4)


def test_both_ranges_reported_by_name():
    w, ranges = two_ranges()
    got = {}
    for name, r in (("lv", ranges["lv"]), ("full", ranges["full"])):
        got[name] = macro.supply_current(w, r, [1, 2])[0]
    assert got["full"] == pytest.approx(3 * got["lv"], rel=1e-3)


def test_supply_current_outside_the_run_or_garbled_fails():
    w, ranges = two_ranges()
    with pytest.raises(wave.WaveError):
        macro.supply_current(w, ranges["full"], [2, 3])          # no rise after cycle 3
    with pytest.raises(wave.WaveError):
        macro.supply_current(w, ranges["full"], [0, 2])          # not whole consecutive cycles
    with pytest.raises(wave.WaveError):
        macro.supply_current(w, ranges["full"], [])
    del w["i(vdd)"]
    with pytest.raises(wave.WaveError):
        macro.supply_current(w, ranges["full"], [1])
