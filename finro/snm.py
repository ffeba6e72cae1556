# ----------------------------------------------------------------------------
# snm.py: hold noise margin and retention of the cell
# ----------------------------------------------------------------------------
"""Hold static noise margin of the Finro bit cell from ngspice transfer curves.

The cell's two inverters are swept one at a time with the loop broken (benches snm and
retention): curve A is QB against Q (inverter with input Q), curve B is Q against QB
(inverter with input QB). Drawn in one plane, x = V(Q) and y = V(QB), they form the
butterfly. The noise margin of each lobe is the side of the largest square that fits in
it (Seevinck's method, as used in "The Impact of Supply Voltage Reduction on the Static
Noise Margins of a 6T-SRAM Cell", section 2): rotate the plane by 45 degrees,

    u = (x - y) / sqrt(2),   v = (x + y) / sqrt(2),

so that each decreasing curve is a single-valued v(u); the diagonal of an inscribed
square lies along v, and

    upper-left lobe  (x < y):  SNM_L = max_u [v_A(u) - v_B(u)] / sqrt(2)
    lower-right lobe (x > y):  SNM_R = max_u [v_B(u) - v_A(u)] / sqrt(2)

Each lobe is signed: where the curves do not open a lobe, the largest value left is
negative, so a closed lobe reads below zero. The cell's margin is the
smaller lobe. Retention voltage is the supply at which that smaller lobe reaches zero,
found by linear interpolation between the supplies swept. The loop gain at the trip
point (product of the two inverters' slopes where each output equals its input) is a
cross-check: a bistable cell needs more than 1 ("The Impact of Supply Voltage Reduction
on the Static Noise Margins of a 6T-SRAM Cell", section 2.3).
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from .figures import emit

SQRT2 = math.sqrt(2.0)
GRID = 4001          # points of the common u grid
TRIM = 0.05          # share of the u span left out at each end: both curves meet at the rail corners
MIN_POINTS = 11      # a sweep with fewer points is not a transfer curve


class SweepError(ValueError):
    """A transfer curve that is missing, garbled or not a curve of this cell."""


def read_curve(path):
    """(input, output) arrays from an ngspice wrdata file of one DC sweep: columns sweep, value."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such sweep")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise SweepError(f"{path}:{number}: expected two columns, found {len(words)}")
        try:
            rows.append([float(words[0]), float(words[1])])
        except ValueError:
            raise SweepError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    return check_curve(np.array(rows, dtype=float).reshape(-1, 2), str(path))


def check_curve(points, name="curve"):
    """The two columns of a sweep, after checking that they form one transfer curve."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < MIN_POINTS:
        raise SweepError(f"{name}: a transfer curve needs at least {MIN_POINTS} points")
    if not np.all(np.isfinite(points)):
        raise SweepError(f"{name}: a point is not a finite number")
    steps = np.diff(points[:, 0])
    if np.any(steps <= 0):
        raise SweepError(f"{name}: the swept input does not rise monotonically (a point is missing or repeated)")
    if steps.max() > 1.5 * np.median(steps):
        raise SweepError(f"{name}: the swept input skips points (largest step {steps.max():.3g} V)")
    return points[:, 0], points[:, 1]


def _rotated(x, y):
    """u, v of a curve's points, ordered by u, with repeated u dropped."""
    u, v = (x - y) / SQRT2, (x + y) / SQRT2
    order = np.argsort(u, kind="stable")
    u, v = u[order], v[order]
    keep = np.concatenate(([True], np.diff(u) > 0))
    return u[keep], v[keep]


def diagonal_gap(q_in, qb_out, qb_in, q_out):
    """The common u grid and d(u) = v_A(u) - v_B(u) over it, ends trimmed.

    Curve A: x = q_in, y = qb_out. Curve B: x = q_out, y = qb_in.
    """
    ua, va = _rotated(np.asarray(q_in), np.asarray(qb_out))
    ub, vb = _rotated(np.asarray(q_out), np.asarray(qb_in))
    lo, hi = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if not hi > lo:
        raise SweepError("the two transfer curves share no range: they are not one cell's inverters")
    span = hi - lo
    u = np.linspace(lo + TRIM * span, hi - TRIM * span, GRID)
    return u, np.interp(u, ua, va) - np.interp(u, ub, vb)


def lobes(q_in, qb_out, qb_in, q_out):
    """(upper-left, lower-right) signed lobe margins in volts: the side of the largest square.

    The lobes are split at the metastable point, the crossing from d > 0 to d < 0 that
    leaves the largest lobe on each side. Where the curves make no such crossing, at least
    one lobe is closed: they are split where d rises through zero (the curves cross the
    wrong way round), or else on the diagonal. A side where d never takes the lobe's sign
    reads the largest square of the opposite sign, negative: a closed lobe, and how far closed.
    """
    u, d = diagonal_gap(q_in, qb_out, qb_in, q_out)
    best, split = None, None
    for i in np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]:
        both = min(d[: i + 1].max(), (-d[i + 1:]).max())
        if best is None or both > best:
            best, split = both, i + 1
    if split is None:
        rising = np.nonzero((d[:-1] <= 0) & (d[1:] > 0))[0]
        if len(rising):
            split = int(rising[np.argmax([min((-d[: i + 1]).max(), d[i + 1:].max()) for i in rising])]) + 1
        else:
            split = min(max(int(np.searchsorted(u, 0.0)), 1), len(u) - 1)

    def signed(gap):
        return (gap.max() if gap.max() > 0 else gap.min()) / SQRT2

    return float(signed(d[:split])), float(signed(-d[split:]))


def margin(q_in, qb_out, qb_in, q_out):
    """The cell's hold noise margin: the smaller signed lobe, in volts."""
    return min(lobes(q_in, qb_out, qb_in, q_out))


def trip_point(x, y):
    """(V_M, slope) of one inverter: where its output equals its input, and dy/dx there."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    gap = y - x
    crossings = np.nonzero((gap[:-1] > 0) & (gap[1:] <= 0))[0]
    if len(crossings) != 1:
        raise SweepError(f"an inverter's output should equal its input once, not {len(crossings)} times")
    i = crossings[0]
    vm = x[i] + (x[i + 1] - x[i]) * gap[i] / (gap[i] - gap[i + 1])
    slope = np.interp(vm, x, np.gradient(y, x))
    return float(vm), float(slope)


def loop_gain(q_in, qb_out, qb_in, q_out):
    """Product of the two inverters' gains at their trip points."""
    return abs(trip_point(q_in, qb_out)[1] * trip_point(qb_in, q_out)[1])


def retention(supplies, margins):
    """The supply at which the margin reaches zero, interpolated between the supplies swept.

    The margin must be open at the highest supply and closed at the lowest; otherwise
    the sweep did not bracket retention and no figure is given.
    """
    points = sorted(zip(map(float, supplies), map(float, margins)), reverse=True)
    if len(points) < 2 or any(not math.isfinite(value) for pair in points for value in pair):
        raise SweepError("retention needs at least two finite (supply, margin) points")
    if points[0][1] <= 0:
        raise SweepError(f"the margin is already closed at the highest supply swept, {points[0][0]:.3f} V")
    for (v_hi, m_hi), (v_lo, m_lo) in zip(points, points[1:]):
        if m_lo <= 0:
            return v_lo + (v_hi - v_lo) * (0 - m_lo) / (m_hi - m_lo)
    raise SweepError(f"the margin is still open at the lowest supply swept, {points[-1][0]:.3f} V")


def _pair(folder, stem):
    """Curves A and B of one sweep pair: files STEM_a.txt (QB against Q) and STEM_b.txt (Q against QB)."""
    q_in, qb_out = read_curve(Path(folder) / f"{stem}_a.txt")
    qb_in, q_out = read_curve(Path(folder) / f"{stem}_b.txt")
    return q_in, qb_out, qb_in, q_out


def report_hold(folder):
    """Figures of bench snm: the smaller lobe over both bitline states, and the loop gain."""
    stems = sorted({match[1] for path in Path(folder).glob("hold_*_a.txt") if (match := re.fullmatch(r"(hold_\w+)_a\.txt", path.name))})
    if not stems:
        raise SweepError(f"{folder}: no hold sweeps (hold_*_a.txt)")
    worst, gains = [], []
    for stem in stems:
        curves = _pair(folder, stem)
        worst.append(lobes(*curves))
        gains.append(loop_gain(*curves))
    return {"hold_mv": 1000 * min(min(pair) for pair in worst),
            "lobe_ul_mv": 1000 * min(pair[0] for pair in worst),
            "lobe_lr_mv": 1000 * min(pair[1] for pair in worst),
            "loop_gain": min(gains), "hold_sweeps": 2 * len(stems)}


def report_retention(folder):
    """Figures of bench retention: files ret_MMMM_a.txt / _b.txt, MMMM the supply in mV."""
    found = {}
    for path in Path(folder).glob("ret_*_a.txt"):
        match = re.fullmatch(r"ret_(\d+)_a\.txt", path.name)
        if not match:
            raise SweepError(f"{path}: not a retention sweep name")
        found[int(match[1]) / 1000] = margin(*_pair(folder, f"ret_{match[1]}"))
    if not found:
        raise SweepError(f"{folder}: no retention sweeps (ret_*_a.txt)")
    supplies = sorted(found)
    return {"vret_mv": 1000 * retention(supplies, [found[v] for v in supplies]), "ret_supplies": len(supplies)}


def main(argv):
    if len(argv) != 3 or argv[1] not in ("hold", "retention"):
        print("usage: python3 -m finro.snm hold|retention FOLDER", file=sys.stderr)
        return 2
    return emit(lambda: (report_hold if argv[1] == "hold" else report_retention)(argv[2]), SweepError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
