#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wave_png.py: write and read waveforms from bench macro
# ----------------------------------------------------------------------------
"""python3 scripts/wave_png.py RUN_FOLDER PATTERN_JSON OUT.png"""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from finro.wave import WaveError, read_raw  # noqa: E402

NS = 1e-9
ROW, BIT, ZERO = 0, 0, 1
WRITE, READ = 18, 34         # full range: ~CB written into row 0, then read back


def panel(axes, waves, start, traces, title):
    t = waves["time"]
    inside = (t >= start * NS) & (t <= (start + 12) * NS)
    for name, label in traces:
        if name not in waves:
            raise WaveError(f"the raw file has no vector {name}")
        axes.plot(t[inside] / NS - start, waves[name][inside], label=label, lw=1.2)
    axes.set_title(title, fontsize=9)
    axes.set_xlabel("ns after the cycle starts (CLK low)", fontsize=8)
    axes.set_ylabel("V", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="center right")


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    waves = read_raw(Path(argv[1]) / "macro.raw")
    plan = json.loads(Path(argv[2]).read_text())
    full = plan["ranges"]["full"]
    if full["cycles"][WRITE]["wa"] != ROW or not full["cycles"][WRITE]["we"] or full["cycles"][READ]["ra"] != ROW:
        raise SystemExit("wave_png.py: the pattern no longer writes and reads row 0 in cycles 18 and 34")
    half = full["period"] / 2
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2))
    panel(top, waves, full["rises"][WRITE] - half,
          [("v(p_clk)", "CLK"), (f"v(xm.wwl{ROW})", "WWL0"), (f"v(xm.wbl{BIT})", "WBL"),
           (f"v(xm.xcol{BIT}.q{ROW})", "Q (row 0, bit 0)")],
          "Write of a one into row 0, bit 0")
    panel(bottom, waves, full["rises"][READ] - half,
          [("v(p_clk)", "CLK"), (f"v(xm.rwl{ROW})", "RWL0"), (f"v(xm.rbl{BIT})", "RBL, bit 0"),
           (f"v(rd{BIT})", "RD0"), (f"v(xm.rbl{ZERO})", "RBL, bit 1"), (f"v(xm.so{ZERO})", "SO, bit 1"),
           (f"v(rd{ZERO})", "RD1")],
          "Read of row 0: a one in bit 0 and a zero in bit 1")
    figure.tight_layout()
    figure.savefig(argv[3], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
