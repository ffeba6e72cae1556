# ----------------------------------------------------------------------------
# make_cases.py: writes the noise-margin test sweeps (generated files)
# ----------------------------------------------------------------------------
# Each case is a pair NAME_a.txt (QB against Q) and NAME_b.txt (Q against QB) in ngspice's
# wrdata form; rerun after a change here.

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
VDD = 1.8
X = np.round(np.linspace(0.0, VDD, 1801), 6)   # 1 mV steps


def step(trip):
    """An ideal inverter: VDD below its trip point, 0 above."""
    return np.where(X < trip, VDD, 0.0)


def linear(trip, gain):
    """A clipped linear inverter of the given gain, its output equal to its input at trip."""
    return np.clip(trip - gain * (X - trip), 0.0, VDD)


def write(name, a, b):
    for side, out in (("a", a), ("b", b)):
        lines = [f"{x:.6e} {y:.6e}" for x, y in zip(X, out)]
        (HERE / f"{name}_{side}.txt").write_text("\n".join(lines) + "\n")


def main():
    write("step", step(VDD / 2), step(VDD / 2))                  # SNM = VDD/2 = 900 mV
    write("unequal", step(0.7), step(1.0))                       # lobes 700 mV (upper left), 1000 mV
    write("mismatched", linear(0.80, 6.0), linear(1.00, 6.0))    # finite gain, trip points 200 mV apart
    write("closed", linear(0.90, 0.8), linear(0.90, 0.8))        # loop gain 0.64: no lobe opens
    write("onesided", linear(0.45, 4.0), linear(1.45, 4.0))      # trip points 1 V apart: one lobe closed
    good = [f"{x:.6e} {y:.6e}" for x, y in zip(X, step(VDD / 2))]
    garbled = {
        "missing_point": good[:500] + good[501:],
        "missing_value": good[:300] + [good[300].split()[0]] + good[301:],
        "not_a_number": good[:300] + ["9.000000e-01 abc"] + good[301:],
        "nan": good[:300] + ["3.000000e-01 nan"] + good[301:],
        "reversed_point": good[:300] + [good[301], good[300]] + good[302:],
        "too_short": good[:5],
        "empty": [],
    }
    for name, lines in garbled.items():
        (HERE / f"garbled_{name}.txt").write_text("\n".join(lines) + ("\n" if lines else ""))


if __name__ == "__main__":
    main()
