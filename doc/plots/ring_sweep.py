"""Plots doc/lo_ring_sweep.png from the logs of `make ring-sweep`."""

import re
import sys
from datetime import date
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build/signoff/lo_sweep.sim.ring_sweep/spec/ring_sweep"
POINT = re.compile(r"^sweep: idac ([0-9.eE+-]+) ua,? f ([0-9.eE+-]+) mhz", re.M)
LABELS = {"ss": "ss, 1.5 V, -40 C", "tt": "tt, 1.8 V, 27 C"}


def points(corner):
    log = (RUNS / corner / "run.log").read_text()
    found = [(float(i), float(f)) for i, f in POINT.findall(log)]
    if len(found) < 3:
        sys.exit("%s: fewer than three sweep points in %s" % (corner, RUNS / corner))
    return zip(*found)


figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
for corner, style in (("ss", "o-"), ("tt", "s-")):
    current, frequency = points(corner)
    axes.plot(current, frequency, style, label=LABELS[corner])
axes.axhspan(902, 928, color="0.85", label="902 to 928 MHz")
axes.set_xscale("log")
axes.set_yscale("log")
axes.set_xlabel("IDAC (uA)")
axes.set_ylabel("ring frequency (MHz)")
axes.grid(True, which="both", lw=0.3)
axes.legend(fontsize=8)
axes.set_title("make ring-sweep, schematic, %s" % date.today().isoformat(), fontsize=9)
figure.tight_layout()
figure.savefig(ROOT / "doc/lo_ring_sweep.png")
