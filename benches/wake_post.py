"""Settling times after EN from the wake deck's waveforms, at code 0 and code 63."""

import os
import sys
from pathlib import Path

import numpy as np

from watnap import measure
from watnap.spice import read_wrdata

EN_EDGE = 100e-9
TAIL = 200e-9
CODES = (0, 63)


def settled_frequency_time(time, gate, level, tolerance=0.01):
    edges = measure.crossings(time, gate, level, "rise")
    if edges.size < 20:
        raise measure.MeasureError("the oscillator gave fewer than 20 periods")
    periods = np.diff(edges)
    final = 1.0 / np.mean(periods[edges[1:] >= time[-1] - TAIL])
    off = np.abs(1.0 / periods - final) > tolerance * final
    if off[-1]:
        raise measure.MeasureError("frequency not settled at the end of the record")
    index = np.nonzero(off)[0]
    return (edges[index[-1] + 1] if index.size else edges[0]) - EN_EDGE


def wake_times(path, vdd):
    """Tap, IF common-mode and oscillator settling times of one record, in seconds."""
    columns = read_wrdata(path)
    if len(columns) != 8:
        raise measure.MeasureError("%s has %d columns, not 8" % (path, len(columns)))
    time, tap, ifp, ifn, gate = columns[0], columns[1], columns[3], columns[5], columns[7]
    time = np.asarray(time)
    tail = time >= time[-1] - TAIL
    tap = np.asarray(tap)
    common = (np.asarray(ifp) + np.asarray(ifn)) / 2
    return {
        "t_tap_ns": measure.settling_time(time, tap, tap[tail].mean(), 0.02, EN_EDGE),
        "t_ifcm_ns": measure.settling_time(time, common, common[tail].mean(), 0.02, EN_EDGE),
        "t_freq_ns": settled_frequency_time(time, np.asarray(gate), vdd / 2),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    wakes = {}
    for code in CODES:
        times = wake_times(folder / ("wake_code%d.txt" % code), vdd)
        for name, value in times.items():
            print("%s_code%d_ns = %.1f" % (name[:-3], code, value * 1e9))
        wakes[code] = measure.worst(times)[1]
        print("t_wake_code%d_ns = %.1f" % (code, wakes[code] * 1e9))
    code, worse = max(wakes.items(), key=lambda item: item[1])
    print("worse_code = %d" % code)
    print("t_wake_ns = %.1f" % (worse * 1e9))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, KeyError) as error:
        print("wake: %s" % error, file=sys.stderr)
        sys.exit(1)
