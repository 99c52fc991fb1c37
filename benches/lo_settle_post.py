"""Frequency settling after each trim step of the lo_settle deck."""

import os
import sys
from pathlib import Path

import numpy as np

from watnap import measure
from watnap.spice import read_wrdata

# (name, step time, end of the record for this code), as in benches/lo_settle.sp
STEPS = (("down", 500e-9, 1100e-9), ("up", 1100e-9, 1700e-9))
TAIL = 150e-9
TOLERANCES = ((1e-2, "1pct"), (1e-3, "0p1pct"))


def period_frequencies(time, gate, level):
    """Each period's frequency between rising crossings, at the period's midpoint."""
    edges = measure.crossings(time, gate, level, "rise")
    if edges.size < 20:
        raise measure.MeasureError("the ring gave fewer than 20 periods")
    return (edges[1:] + edges[:-1]) / 2, 1.0 / np.diff(edges)


def step_settling(mid, freq, step, end, tolerance):
    """Time after step from which every period stays within tolerance of the final frequency.

    The final frequency is the mean over the last TAIL before end; a record
    whose last period is still outside the band raises.
    """
    inside = (mid > step) & (mid < end)
    mid, freq = mid[inside], freq[inside]
    final = freq[mid >= end - TAIL].mean()
    off = np.abs(freq - final) > tolerance * final
    if off[-1] or off[mid >= end - TAIL].any():
        raise measure.MeasureError("not settled to %g in the last %g s" % (tolerance, TAIL))
    index = np.nonzero(off)[0]
    return final, (mid[index[-1] + 1] - step) if index.size else 0.0


def time_constant(mid, freq, step, end, final):
    """Exponential time constant of the error, fitted between 20% and 0.05% of the step."""
    inside = (mid > step) & (mid < end)
    mid, error = mid[inside] - step, np.abs(freq[inside] - final)
    first = error.max()
    window = (error < 0.2 * first) & (error > 5e-4 * final)
    if window.sum() < 4:
        return float("nan")
    slope = np.polyfit(mid[window], np.log(error[window]), 1)[0]
    return -1.0 / slope if slope < 0 else float("nan")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    columns = read_wrdata(folder / "lo_settle.txt")
    if len(columns) != 2:
        print("lo_settle_post: lo_settle.txt has %d columns, not 2" % len(columns), file=sys.stderr)
        return 1
    try:
        mid, freq = period_frequencies(np.asarray(columns[0]), np.asarray(columns[1]), vdd / 2)
        before = freq[(mid > STEPS[0][1] - TAIL) & (mid < STEPS[0][1])].mean()
        print("f_code32_mhz = %.3f" % (before / 1e6))
        for name, step, end in STEPS:
            for tolerance, label in TOLERANCES:
                final, settle = step_settling(mid, freq, step, end, tolerance)
                print("t_%s_%s_ns = %.1f" % (name, label, settle * 1e9))
            print("f_after_%s_mhz = %.3f" % (name, final / 1e6))
            print("tau_%s_ns = %.2f" % (name, time_constant(mid, freq, step, end, final) * 1e9))
        np.savetxt(folder / "lo_settle_periods.txt", np.column_stack([mid, freq]),
                   header="period midpoint (s), frequency (Hz)")
    except measure.MeasureError as exc:
        print("lo_settle_post: %s" % exc, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
