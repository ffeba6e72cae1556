# ----------------------------------------------------------------------------
# test_snm.py: noise-margin code against known answers
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from finro import snm

CASES = Path(__file__).parent / "cases" / "snm"
VDD = 1.8


def pair(name):
    return snm._pair(CASES, name)


def largest_square(x, f_top, f_side):
    """Reference by direct search in the x-y plane, without the 45-degree rotation.

    A square whose lower-left corner (x0, y0) lies on the side curve (x0 = f_side(y0)) and
    whose upper-right corner lies on the top curve (y = f_top(x)): the largest side s
    with y0 + s <= f_top(x0 + s). Both curves decrease; x is their common grid.
    """
    sides = np.arange(0, VDD, 0.0002)
    best = 0.0
    for y0 in x:
        x0 = np.interp(y0, x, f_side)
        fits = np.interp(x0 + sides, x, f_top, right=-1) >= y0 + sides
        best = max(best, sides[fits].max() if fits.any() else 0.0)
    return best


def test_ideal_step_inverters_give_half_the_supply():
    upper, lower = snm.lobes(*pair("step"))
    assert upper == pytest.approx(VDD / 2, abs=0.002)
    assert lower == pytest.approx(VDD / 2, abs=0.002)


def test_unequal_lobes_return_the_smaller_in_both_orders():
    q_in, qb_out, qb_in, q_out = pair("unequal")
    # Steps at 0.7 V (A) and 1.0 V (B): upper-left lobe min(0.7, 1.8 - 1.0) = 0.7 V,
    # lower-right lobe min(1.8 - 0.7, 1.0) = 1.0 V.
    assert snm.lobes(q_in, qb_out, qb_in, q_out) == pytest.approx((0.7, 1.0), abs=0.002)
    assert snm.margin(q_in, qb_out, qb_in, q_out) == pytest.approx(0.7, abs=0.002)
    # The same cell with its inverters named the other way round: the lobes change places.
    assert snm.lobes(qb_in, q_out, q_in, qb_out) == pytest.approx((1.0, 0.7), abs=0.002)
    assert snm.margin(qb_in, q_out, q_in, qb_out) == pytest.approx(0.7, abs=0.002)


@pytest.mark.parametrize("name", ["missing_point", "missing_value", "not_a_number", "nan", "reversed_point",
                                  "too_short", "empty"])
def test_missing_or_garbled_sweep_fails(name):
    with pytest.raises(snm.SweepError):
        snm.read_curve(CASES / f"garbled_{name}.txt")


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(snm.SweepError):
        snm.report_hold(tmp_path)
    (tmp_path / "hold_d0_a.txt").write_text((CASES / "step_a.txt").read_text())
    with pytest.raises(snm.SweepError):
        snm.report_hold(tmp_path)


def test_mismatched_cell_gives_its_known_margin():
    q_in, qb_out, qb_in, q_out = pair("mismatched")
    # Trip points 0.8 V and 1.0 V, gain 6: the lobes differ; the reference searches squares directly.
    upper = largest_square(q_in, qb_out, q_out)       # lower-left on B, upper-right on A
    lower = largest_square(qb_in, q_out, qb_out)      # the mirror: B's plane, corners swapped
    got_upper, got_lower = snm.lobes(q_in, qb_out, qb_in, q_out)
    assert got_upper == pytest.approx(upper, abs=0.003)
    assert got_lower == pytest.approx(lower, abs=0.003)
    assert abs(upper - lower) > 0.1
    assert snm.margin(q_in, qb_out, qb_in, q_out) == pytest.approx(min(upper, lower), abs=0.003)


def test_closed_lobes_are_negative():
    # Loop gain 0.64: the curves cross once and no lobe opens.
    upper, lower = snm.lobes(*pair("closed"))
    assert upper < 0 and lower < 0
    assert snm.loop_gain(*pair("closed")) == pytest.approx(0.64, rel=0.02)
    # Trip points 1 V apart: one lobe is open, the other closed; the margin is negative.
    upper, lower = snm.lobes(*pair("onesided"))
    assert max(upper, lower) > 0.2
    assert min(upper, lower) < 0
    assert snm.margin(*pair("onesided")) < 0


def test_loop_gain_at_the_trip_point():
    assert snm.loop_gain(*pair("mismatched")) == pytest.approx(36.0, rel=0.02)


def test_retention_interpolates_to_zero():
    supplies = [0.6, 0.5, 0.4, 0.3, 0.2]
    margins = [0.12, 0.08, 0.04, -0.01, -0.05]
    assert snm.retention(supplies, margins) == pytest.approx(0.32, abs=1e-9)
    assert snm.retention(supplies[::-1], margins[::-1]) == pytest.approx(0.32, abs=1e-9)


def test_retention_not_bracketed_fails():
    with pytest.raises(snm.SweepError):
        snm.retention([0.6, 0.5], [0.1, 0.05])
    with pytest.raises(snm.SweepError):
        snm.retention([0.6, 0.5], [-0.1, -0.2])
    with pytest.raises(snm.SweepError):
        snm.retention([0.6], [0.1])
