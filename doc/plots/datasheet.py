"""Plots the datasheet's curves from the run folders of `signoff run`.

Reads build/signoff/watnap and build/signoff/mixer_core (or the folder given
as the first argument, the root of a CI clone) and writes doc/*.png:
gain and match over the corners, the trim curve at the six corner and
temperature pairs, the wake-up at tt and the model against the transistors.
Each plot names the commit of the run in its footer.
"""

import csv
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else HERE.parents[1]
RUNS = ROOT / "build/signoff"
CORNERS = ("tt", "ss", "ff")
LABELS = {"tt": "tt, 1.8 V, 27 C", "ss": "ss, 1.5 V, -40 C", "ff": "ff, 1.98 V, 85 C"}
CODE = re.compile(r"^code (\d+): ([0-9.]+) MHz$", re.M)
FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$", re.M)


def fail(message):
    sys.exit("datasheet plots: " + message)


def commit():
    result = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        fail("no git commit in %s" % ROOT)
    return result.stdout.strip()


def values(config):
    path = RUNS / config / "spec/values.csv"
    if not path.exists():
        fail("%s is missing; run signoff first" % path)
    table = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            table[(row["row"], row["where"])] = float(row["value"])
    return table


def printed(config, bench, where):
    """The 'name = number' lines that a command bench printed at one corner."""
    path = RUNS / config / "spec" / bench / where / "command.log"
    if not path.exists():
        fail("%s is missing" % path)
    return {name: float(value) for name, value in FIGURE.findall(path.read_text())}


def footer(figure, source):
    figure.text(0.01, 0.01, "signoff run at %s: %s" % (commit(), source), fontsize=6,
                color="0.4")


def save(figure, name):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(HERE.parent / name)
    plt.close(figure)


def gain_and_match():
    watnap = values("watnap")
    core = values("mixer_core")
    figure, (gain, match) = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=110)
    x = np.arange(len(CORNERS))
    try:
        gain.plot(x, [watnap[("transducer_gain", c)] for c in CORNERS], "o-",
                  label="whole circuit (rf)")
        gain.plot(x, [core[("core_transducer_gain", c)] for c in CORNERS], "s--",
                  label="core, bench LO (core)")
        match.plot(x, [watnap[("s11", c)] for c in CORNERS], "o-", label="whole circuit (rf)")
        match.plot(x, [watnap[("core_s11", c)] for c in CORNERS], "s--", label="core, bench LO (core)")
    except KeyError as missing:
        fail("values.csv has no %s" % (missing,))
    gain.axhline(-9, color="r", lw=1, label="limit")
    gain.axhline(-7, color="r", lw=1, ls=":", label="stretch")
    match.axhline(-8, color="r", lw=1, label="limit")
    match.axhline(-10, color="r", lw=1, ls=":", label="review, ss")
    for axes, title in ((gain, "transducer gain (dB)"), (match, "S11 (dB)")):
        axes.set_xticks(x, CORNERS)
        axes.set_title(title, fontsize=9)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    footer(figure, "rf and core benches, mixer core extracted, best code, 10 MHz IF")
    save(figure, "gain_s11.png")


def trim_curve():
    figure, axes = plt.subplots(figsize=(5.6, 3.8), dpi=110)
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        for temp, style in (("-40", "o-"), ("85", "s--")):
            log = RUNS / "watnap/spec/lo_trim" / ("%s_temp_%s" % (corner, temp)) / "command.log"
            if not log.exists():
                fail("%s is missing" % log)
            points = sorted((int(c), float(f)) for c, f in CODE.findall(log.read_text()))
            if len(points) < 5:
                fail("fewer than five codes in %s" % log)
            codes, mhz = zip(*points)
            axes.plot(codes, mhz, style, color=colour, ms=3, lw=1,
                      label="%s, %s C" % (corner, temp))
    axes.axhspan(902, 928, color="0.85", label="902 to 928 MHz")
    axes.set_xlabel("trim code")
    axes.set_ylabel("LO at the switch gates (MHz)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    footer(figure, "lo_trim, the codes that the search measured, lines between them")
    save(figure, "trim_curve.png")


def crossings(time, signal, level):
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def wake():
    path = RUNS / "watnap/spec/wake/tt/wake_code0.txt"
    if not path.exists():
        fail("%s is missing" % path)
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 8:
        fail("%s does not hold four x, y pairs" % path)
    time = data[:, 0] * 1e9
    tap, ifp, ifn, gate = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    edges = crossings(time, gate, 0.9)
    figure, (levels, lo) = plt.subplots(2, 1, sharex=True, figsize=(5.6, 4.2), dpi=110)
    levels.plot(time, tap, label="switch common mode (tap)")
    levels.plot(time, (ifp + ifn) / 2, label="IF common mode")
    levels.set_ylabel("V")
    levels.grid(alpha=0.3)
    levels.legend(fontsize=7)
    if len(edges) > 2:
        lo.plot(edges[1:], 1e3 / np.diff(edges), ".", ms=2)
    lo.set_ylabel("LO (MHz)")
    lo.set_xlabel("time (ns); EN and IBIAS rise at 100 ns")
    lo.grid(alpha=0.3)
    footer(figure, "wake bench, tt, code 0, 22 pF coupling capacitors discharged at EN")
    save(figure, "wake.png")


def model():
    figure, axes = plt.subplots(figsize=(4.6, 3.2), dpi=110)
    x = np.arange(len(CORNERS))
    modelled, simulated = [], []
    for corner in CORNERS:
        figures = printed("watnap", "model", corner)
        try:
            modelled.append(figures["gt_db"])
            simulated.append(figures["gt_transistor_db"])
        except KeyError as missing:
            fail("the model bench at %s printed no %s" % (corner, missing))
    axes.plot(x, simulated, "o-", label="transistors, core extracted")
    axes.plot(x, modelled, "s--", label="block-LO model")
    axes.set_xticks(x, CORNERS)
    axes.set_ylabel("transducer gain (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    footer(figure, "model bench")
    save(figure, "model.png")


if __name__ == "__main__":
    gain_and_match()
    trim_curve()
    wake()
    model()
