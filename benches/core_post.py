"""Figures of the core bench from the waveforms that benches/core.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

from watnap.measure import MeasureError, crossings, rf_figures, spans_to_next, uniform
from watnap.spice import SimulationError, read_record

F_RF = 925e6
R_SOURCE = 100.0
START, STOP = 300e-9, 700e-9
COLUMNS = ["time", "emf", "v_port", "i_port", "v_if", "r_load", "gate_a", "gate_b",
           "v_threshold", "i_supply"]


def load(path):
    return read_record(path, COLUMNS, START, STOP)


def overlap_time(time, gate_a, gate_b, level, f_lo):
    """Time per LO period during which both gates are above level."""
    both = np.minimum(gate_a, gate_b)
    if np.all(both > level):
        raise MeasureError("both gates above %.3f V for the whole record" % level)
    rises = crossings(time, both, level, "rise")
    falls = crossings(time, both, level, "fall")
    total = float(np.sum(spans_to_next(rises, falls)))
    periods = (time[-1] - time[0]) * f_lo
    return total / periods


def crossing_level(time, gate_a, gate_b):
    """Mean voltage at which the two gate phases cross."""
    levels = []
    for first, second in ((gate_a, gate_b), (gate_b, gate_a)):
        for moment in crossings(time, first - second, 0.0, "rise"):
            levels.append(np.interp(moment, time, first))
    if len(levels) < 4:
        raise MeasureError("the gate phases cross fewer than four times")
    return float(np.mean(levels))


def edge_time(time, gate):
    """Mean 20-80% rise and fall times of a rail-to-rail gate."""
    low, high = np.percentile(gate, 1), np.percentile(gate, 99)
    if high - low < 0.5:
        raise MeasureError("gate swings only %.3f V" % (high - low))
    level20, level80 = low + 0.2 * (high - low), low + 0.8 * (high - low)
    times = {}
    for edge, first, last in (("rise", level20, level80), ("fall", level80, level20)):
        starts = crossings(time, gate, first, edge)
        ends = crossings(time, gate, last, edge)
        spans = spans_to_next(starts, ends)
        if spans.size < 3:
            raise MeasureError("fewer than three %s edges" % edge)
        times[edge] = float(np.mean(spans))
    return times["rise"], times["fall"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = load(folder / "core.dat")
    time = data["time"]
    r_load = float(np.mean(data["r_load"]))
    threshold = float(np.mean(data["v_threshold"]))
    figures = rf_figures(time, data["emf"], data["v_port"], data["i_port"], data["v_if"],
                         R_SOURCE, r_load, F_RF, data["gate_a"], threshold, START, STOP)
    step = np.median(np.diff(time))
    grid, (gate_a, gate_b) = uniform(time, [data["gate_a"], data["gate_b"]],
                                     START, STOP, step)
    overlap = overlap_time(grid, gate_a, gate_b, threshold, figures["f_lo"])
    edges = edge_time(grid, gate_a) + edge_time(grid, gate_b)
    cross = crossing_level(grid, gate_a, gate_b)
    supply = float(np.mean(data["i_supply"][(time >= START) & (time <= STOP)]))
    z_in = figures["z_in"]
    print("gt_db = %.3f" % figures["gt_db"])
    print("s11_db = %.3f" % figures["s11_db"])
    print("conv_gain_db = %.3f" % figures["conv_gain_db"])
    print("r_in_ohm = %.2f" % z_in.real)
    print("x_in_ohm = %.2f" % z_in.imag)
    print("f_lo_mhz = %.4f" % (figures["f_lo"] / 1e6))
    print("f_if_mhz = %.4f" % (figures["f_if"] / 1e6))
    print("r_load_ohm = %.2f" % r_load)
    print("v_switch_on = %.4f" % threshold)
    print("v_cross = %.4f" % cross)
    print("i_core_ma = %.4f" % (supply * 1e3))
    print("overlap_ps = %.2f" % (overlap * 1e12))
    print("edge_rise_ps = %.2f" % (max(edges[0], edges[2]) * 1e12))
    print("edge_fall_ps = %.2f" % (max(edges[1], edges[3]) * 1e12))
    print("edge_ps = %.2f" % (max(edges) * 1e12))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, OSError) as error:
        print("core_post: %s" % error, file=sys.stderr)
        sys.exit(1)
