"""Edges of the LO in each period of the prescaler's output, from benches/lo_prescaler.sp."""

import os
import sys
from pathlib import Path

import numpy as np

from watnap.measure import MeasureError, crossings, edges_per_period
from watnap.spice import SimulationError, read_record

START, STOP = 25e-9, 70e-9
RATIO = 8
COLUMNS = ["time", "lo_a", "lo_div", "rail", "rst_n", "cal", "dac5", "code5"]


def figures(data, vdd):
    time = data["time"]
    window = (time >= START) & (time <= STOP)
    rail = float(np.mean(data["rail"][window]))
    lo = crossings(time, data["lo_a"], vdd / 2)
    divided = crossings(time, data["lo_div"], rail / 2)
    lo = lo[(lo >= START) & (lo <= STOP)]
    divided = divided[(divided > lo[0]) & (divided < lo[-1])] if lo.size else divided[:0]
    if divided.size < 5:
        raise MeasureError("%d prescaler edges in the window, not the four whole periods "
                           "that even the slowest lo gives" % divided.size)
    counts = edges_per_period(lo, divided)
    # reset: cal to the rail within 5% of vdd, and to rst_n at half the rail
    cal = crossings(time, data["cal"], vdd / 2)[0]
    up = crossings(time, data["rail"], 0.95 * vdd)
    release = crossings(time, data["rst_n"], rail / 2)
    if up.size == 0 or release.size == 0:
        raise MeasureError("the rail or rst_n never rises")
    if np.any(data["code5"][window] < 0.9 * vdd) or np.any(data["dac5"][window] < 0.9 * vdd):
        raise MeasureError("the code mux does not pass code 63 in the window")
    return {
        "missed_edges": int(np.count_nonzero(counts != RATIO)),
        "periods": int(counts.size),
        "f_lo_mhz": (lo.size - 1) / (lo[-1] - lo[0]) / 1e6,
        "f_div_mhz": (divided.size - 1) / (divided[-1] - divided[0]) / 1e6,
        "rail_up_ns": (up[0] - cal) * 1e9,
        "rst_release_ns": (release[0] - cal) * 1e9,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = read_record(folder / "lo_prescaler.txt", COLUMNS, 0.0, STOP)
    for name, value in figures(data, vdd).items():
        print("%s = %s" % (name, value if isinstance(value, int) else "%.4f" % value))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, OSError, KeyError, IndexError) as error:
        print("lo_prescaler_post: %s" % error, file=sys.stderr)
        sys.exit(1)
