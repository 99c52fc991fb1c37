"""Break-before-make at the switch gates, from the waveforms that benches/overlap.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

from benches.core_post import crossing_level, edge_time
from watnap.measure import MeasureError, crossings, duty_cycle, frequency, uniform
from watnap.spice import SimulationError, read_record

START, STOP = 22e-9, 30e-9
GRID = 0.1e-12
COLUMNS = ["time", "gate_a", "gate_b", "v_threshold", "lo_a", "lo_b", "ring_p", "ring_n"]


def load(path):
    return read_record(path, COLUMNS, START, STOP)


def dead_time(time, first, second, level, f_lo):
    """Mean gap from first falling through level to second rising through it.

    Negative when second rises before first has fallen, that is overlap. Each
    fall is paired with the rise within half a period of it; falls too near
    either end of the record to hold that half period are left out, so that a
    partner beyond the window is never replaced by the previous period's rise.
    """
    half = 0.5 / f_lo
    falls = crossings(time, first, level, "fall")
    rises = crossings(time, second, level, "rise")
    falls = falls[(falls - half >= time[0]) & (falls + half <= time[-1])]
    gaps = []
    for fall in falls:
        near = rises[np.abs(rises - fall) < half]
        if near.size != 1:
            raise MeasureError("%d rises within half a period of a fall" % near.size)
        gaps.append(near[0] - fall)
    if len(gaps) < 3:
        raise MeasureError("fewer than three hand-overs between the gates")
    return float(np.mean(gaps))


def overlap_per_period(time, gate_a, gate_b, level):
    """Time per LO period during which both gates are above level, on a uniform grid.

    Counted over whole periods, from the first to the last rising crossing of
    gate_a, so that a window holding a fraction of a period, or an overlap cut
    at the window's edge, does not bias the mean: in eight nanoseconds of
    1.35 GHz one hand-over more or less is a tenth of the figure.
    """
    edges = crossings(time, gate_a, level, "rise")
    if edges.size < 4:
        raise MeasureError("fewer than three whole periods in the window")
    step = time[1] - time[0]
    span = (time >= edges[0]) & (time < edges[-1])
    both = np.minimum(gate_a, gate_b) > level
    if np.all(both[span]):
        raise MeasureError("both gates above %.3f V for the whole record" % level)
    return float(np.count_nonzero(both & span)) * step / (edges.size - 1)


def figures(time, gate_a, gate_b, threshold):
    """Overlap, dead times, crossing level and edges of two switch gates."""
    f_a = frequency(time, gate_a, threshold)
    f_b = frequency(time, gate_b, threshold)
    if abs(f_a - f_b) > 1e-3 * f_a:
        raise MeasureError("the gates pulse at %.2f and %.2f MHz: a runt or a lost edge" % (
            f_a / 1e6, f_b / 1e6))
    edges = edge_time(time, gate_a) + edge_time(time, gate_b)
    return {
        "overlap_ps": overlap_per_period(time, gate_a, gate_b, threshold) * 1e12,
        "dead_ps": min(dead_time(time, gate_a, gate_b, threshold, f_a),
                       dead_time(time, gate_b, gate_a, threshold, f_a)) * 1e12,
        "v_cross": crossing_level(time, gate_a, gate_b),
        "v_switch_on": threshold,
        "f_lo_mhz": f_a / 1e6,
        "edge_rise_ps": max(edges[0], edges[2]) * 1e12,
        "edge_fall_ps": max(edges[1], edges[3]) * 1e12,
    }


def duties(time, signals, level):
    """Duty cycles in percent of each named signal at one level, for tracing a duty error."""
    return {name: duty_cycle(time, signal, level) * 100 for name, signal in signals.items()}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = load(folder / "overlap.txt")
    names = ["gate_a", "gate_b", "lo_a", "lo_b", "ring_p", "ring_n"]
    grid, signals = uniform(data["time"], [data[name] for name in names], START, STOP, GRID)
    waves = dict(zip(names, signals))
    window = (data["time"] >= START) & (data["time"] <= STOP)
    threshold = float(np.mean(data["v_threshold"][window]))
    results = figures(grid, waves["gate_a"], waves["gate_b"], threshold)
    # where a duty error starts: the gates at the switch threshold, the buffer
    # outputs and the ring's two outputs at vdd/2
    for name, value in duties(grid, {"ga": waves["gate_a"], "gb": waves["gate_b"]},
                              threshold).items():
        results["duty_%s_pct" % name] = value
    for name, value in duties(grid, {"loa": waves["lo_a"], "lob": waves["lo_b"],
                                     "ring_p": waves["ring_p"], "ring_n": waves["ring_n"]},
                              vdd / 2).items():
        results["duty_%s_pct" % name] = value
    for name, value in results.items():
        print("%s = %.4f" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, OSError, KeyError) as error:
        print("overlap_post: %s" % error, file=sys.stderr)
        sys.exit(1)
