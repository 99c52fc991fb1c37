"""Plots doc/lo_settle.png from the run folders of `make lo-settle`.

    python3 doc/plots/lo_settle.py build/lo_settle/spec/lo_settle
"""

import sys
from datetime import date
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
LABELS = {"ss": "ss, 1.5 V, -40 C", "tt": "tt, 1.8 V, 27 C", "ff": "ff, 1.98 V, 85 C"}
# as in benches/lo_settle.sp
STEPS = (("32 to 16", 500e-9, 1100e-9), ("16 to 48", 1100e-9, 1700e-9))
TAIL = 150e-9


def main():
    runs = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/lo_settle/spec/lo_settle"
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=110, sharey=True)
    for corner, style in (("ss", "-"), ("tt", "--"), ("ff", ":")):
        path = runs / corner / "lo_settle_periods.txt"
        if not path.exists():
            sys.exit("%s is missing: run make lo-settle" % path)
        mid, freq = np.loadtxt(path, unpack=True)
        for axis, (label, step, end) in zip(axes, STEPS):
            inside = (mid > step) & (mid < step + 200e-9)
            final = freq[(mid > end - TAIL) & (mid < end)].mean()
            error = np.abs(freq[inside] - final) / 1e6
            axis.semilogy((mid[inside] - step) * 1e9, np.maximum(error, 1e-3), style,
                          label=LABELS[corner])
            axis.set_title("code %s" % label, fontsize=9)
    for axis in axes:
        axis.axhline(1.0, color="0.5", lw=0.8)
        axis.text(150, 1.2, "one count (1 MHz)", fontsize=7, color="0.4")
        axis.set_xlabel("time after the trim step (ns)")
        axis.grid(True, which="both", lw=0.3)
    axes[0].set_ylabel("|f - f_final|, each period (MHz)")
    axes[1].legend(fontsize=8)
    figure.suptitle("make lo-settle (sweeps/lo_settle.toml), schematic, %s" % date.today().isoformat(),
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/lo_settle.png")


if __name__ == "__main__":
    main()
