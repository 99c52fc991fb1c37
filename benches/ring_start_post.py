"""Time from EN to the first full-swing LO period, from the ring_start deck's gate record."""

import os
import sys
from pathlib import Path

from watnap.measure import MeasureError, full_swing_start
from watnap.spice import SimulationError, read_record

EN_EDGE = 2e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = read_record(folder / "ring_start.txt", ["time", "gate_a"], 0.0, 56e-9)
    start = full_swing_start(data["time"], data["gate_a"], 0.1 * vdd, 0.9 * vdd, start=EN_EDGE)
    print("t_start_ns = %.3f" % (start * 1e9))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, OSError, KeyError) as error:
        print("ring_start_post: %s" % error, file=sys.stderr)
        sys.exit(1)
