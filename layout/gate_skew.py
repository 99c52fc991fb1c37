"""Skew between the two LO phases through the final drivers, from a core bench run.

The core bench drives LOB as LOA delayed by exactly half an LO period, so any
departure of GB's edges from GA's edges plus half a period is the skew that the
drivers and their wiring add: layout asymmetry (extracted) or none (schematic).
    python3 -m layout.gate_skew build/signoff/.../core/tt/core.dat
prints skew_fall_ps and skew_rise_ps (GB late is positive).
"""

import sys

import numpy as np

from benches.core_post import START, STOP, load
from watnap.measure import MeasureError, crossings, spans_to_next
from watnap.spice import SimulationError

T_LO = 1 / 915e6  # the bench's tper


def skew(time, gate_a, gate_b, period):
    """Mean of (GB edge - GA edge - period / 2) over the record, for falls and rises."""
    result = {}
    for gate in (gate_a, gate_b):
        if np.ptp(gate) < 0.5:
            raise MeasureError("a gate swings only %.3f V" % np.ptp(gate))
    level = 0.5 * (max(np.percentile(gate_a, 99), np.percentile(gate_b, 99))
                   + min(np.percentile(gate_a, 1), np.percentile(gate_b, 1)))
    for edge in ("fall", "rise"):
        edges_a = crossings(time, gate_a, level, edge)
        edges_b = crossings(time, gate_b, level, edge)
        spans = spans_to_next(edges_a, edges_b) - period / 2
        if spans.size < 3:
            raise MeasureError("fewer than three %s edges to pair" % edge)
        if np.ptp(spans) > period / 4:
            raise MeasureError("%s edges do not pair half a period apart" % edge)
        result[edge] = float(np.mean(spans))
    return result


def main(path):
    data = load(path)
    window = (data["time"] >= START) & (data["time"] <= STOP)
    figures = skew(data["time"][window], data["gate_a"][window], data["gate_b"][window], T_LO)
    print("skew_fall_ps = %.3f" % (figures["fall"] * 1e12))
    print("skew_rise_ps = %.3f" % (figures["rise"] * 1e12))


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2:
            raise MeasureError("usage: python3 -m layout.gate_skew CORE.dat")
        main(sys.argv[1])
    except (MeasureError, SimulationError, OSError) as error:
        print("gate_skew: %s" % error, file=sys.stderr)
        sys.exit(1)
