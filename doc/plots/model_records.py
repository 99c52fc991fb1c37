"""Model records outside CI: GT and S11 against RF and IF, GT against switch width and R_L.

Reads the parameters that the model bench left in each corner's run folder
and writes doc/model_records.md and doc/model_records.png.
"""

import sys
from datetime import date
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model import load_parameters, sweeps  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
RF_MHZ = [850, 870, 890, 902, 915, 928, 940, 960, 980]
IF_MHZ = [1, 2, 5, 10, 20, 50, 100, 200]
WIDTH_UM = [18, 24, 36, 48, 72]
DRAWN_UM = 36
R_LOAD = [100, 120, 144, 170, 200]
ROOT = Path(__file__).resolve().parents[2]


def rf_sweep(parameters, switching):
    rows = []
    for mhz in RF_MHZ:
        lo = sweeps.stretched(switching, mhz * 1e6 - parameters.f_if)
        rows.append(sweeps.figures(lo, parameters.r_source, parameters.r_load,
                                   parameters.c_load, parameters.f_if))
    return rows


def if_sweep(parameters, switching):
    return [sweeps.figures(switching, parameters.r_source, parameters.r_load,
                           parameters.c_load, mhz * 1e6) for mhz in IF_MHZ]


def size_table(parameters, switching):
    table = {}
    for width in WIDTH_UM:
        wider = sweeps.scaled(switching, width / DRAWN_UM)
        for r_load in R_LOAD:
            table[width, r_load] = sweeps.figures(wider, parameters.r_source, r_load,
                                                  parameters.c_load, parameters.f_if)
    return table


def main(folder, markdown, picture):
    folder = Path(folder)
    runs = {}
    for corner in CORNERS:
        parameters = load_parameters(folder / corner)
        switching = parameters.switching()
        print("%s: LO %.2f MHz, R_L %.1f ohm, C_L %.2f pF" % (
            corner, switching.frequency / 1e6, parameters.r_load, parameters.c_load * 1e12),
            flush=True)
        runs[corner] = dict(parameters=parameters, switching=switching,
                            rf=rf_sweep(parameters, switching), if_=if_sweep(parameters, switching),
                            size=size_table(parameters, switching))

    lines = ["# Block-LO model records", "",
             "Written by doc/plots/model_records.py (%s), the last step of `make model-records`, "
             "from the model bench's runs at tt, ss and ff (extracted core). "
             "Every figure is the model's, from the time solution of equation 11 with each "
             "corner's own g(V_G), gate waveform, R_L and C_L; none is a transistor run."
             % date.today().isoformat(), ""]
    lines += ["| Corner | LO (MHz) | IF (MHz) | r_on at VDD (ohm) | R_L (ohm) | C_L (pF) "
              "| V_MCM (V) |", "|---|---|---|---|---|---|---|"]
    for corner, run in runs.items():
        p = run["parameters"]
        lines.append("| %s | %.2f | %.2f | %.2f | %.1f | %.2f | %.3f |" % (
            corner, run["switching"].frequency / 1e6, p.f_if / 1e6,
            1 / float(p.switch(p.switch.gate_voltage[-1])), p.r_load, p.c_load * 1e12, p.v_mcm))
    lines += ["", "## Against RF frequency", "",
              "The LO follows the RF 10 MHz below it; the gate edges and dead time are kept as "
              "measured and the plateaus stretched, so that the drivers' own edges are what "
              "changes with frequency. The 22 pF coupling capacitors are outside the model.", "",
              "| RF (MHz) | " + " | ".join("GT %s (dB)" % c for c in CORNERS) + " | "
              + " | ".join("S11 %s (dB)" % c for c in CORNERS) + " |",
              "|---" * (1 + 2 * len(CORNERS)) + "|"]
    for index, mhz in enumerate(RF_MHZ):
        lines.append("| %d | %s | %s |" % (
            mhz, " | ".join("%.2f" % runs[c]["rf"][index]["gt_db"] for c in CORNERS),
            " | ".join("%.1f" % runs[c]["rf"][index]["s11_db"] for c in CORNERS)))
    lines += ["", "## Against IF", "",
              "RF at the measured LO plus the IF. The gain falls with the IF once C_L and the "
              "output conductance set a pole (equation 13).", "",
              "| IF (MHz) | " + " | ".join("GT %s (dB)" % c for c in CORNERS) + " | "
              + " | ".join("S11 %s (dB)" % c for c in CORNERS) + " |",
              "|---" * (1 + 2 * len(CORNERS)) + "|"]
    for index, mhz in enumerate(IF_MHZ):
        lines.append("| %d | %s | %s |" % (
            mhz, " | ".join("%.2f" % runs[c]["if_"][index]["gt_db"] for c in CORNERS),
            " | ".join("%.1f" % runs[c]["if_"][index]["s11_db"] for c in CORNERS)))
    for corner in CORNERS:
        lines += ["", "## Against switch width and R_L, %s" % corner, "",
                  "The switch conductance is scaled from the drawn %d um, with the gate "
                  "waveform unchanged (final drivers scaled with the switches). Each cell is "
                  "GT / S11 in dB." % DRAWN_UM, "",
                  "| Width (um) | " + " | ".join("R_L %d ohm" % r for r in R_LOAD) + " |",
                  "|---" * (1 + len(R_LOAD)) + "|"]
        for width in WIDTH_UM:
            lines.append("| %d | %s |" % (width, " | ".join(
                "%.2f / %.1f" % (runs[corner]["size"][width, r]["gt_db"],
                                 runs[corner]["size"][width, r]["s11_db"]) for r in R_LOAD)))
    Path(markdown).write_text("\n".join(lines) + "\n")

    figure, (gain, match, if_axis) = plt.subplots(1, 3, figsize=(11, 3.3))
    for corner, style in zip(CORNERS, ["-", "--", ":"]):
        gain.plot(RF_MHZ, [row["gt_db"] for row in runs[corner]["rf"]], "C0" + style,
                  label=corner)
        match.plot(RF_MHZ, [row["s11_db"] for row in runs[corner]["rf"]], "C3" + style,
                   label=corner)
        if_axis.semilogx(IF_MHZ, [row["gt_db"] for row in runs[corner]["if_"]], "C0" + style,
                         label=corner)
    for axis in (gain, match):
        axis.set_xlabel("RF (MHz), IF 10 MHz")
        axis.axvspan(902, 928, color="0.9")
    gain.set_ylabel("GT (dB)")
    match.set_ylabel("S11 (dB)")
    if_axis.set_xlabel("IF (MHz)")
    if_axis.set_ylabel("GT (dB)")
    for axis in (gain, match, if_axis):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle("Block-LO model, extracted core's gates (model bench tt/ss/ff, %s)"
                    % date.today().isoformat(), fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: model_records.py RUN_FOLDER MARKDOWN PNG")
    main(*sys.argv[1:])
