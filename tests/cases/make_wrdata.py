"""Writes wrdata_good.txt and wrdata_garbled.txt in the layout of ngspice's wrdata."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent


def main():
    time = np.arange(0, 20e-9, 10e-12)
    clock = np.where((time * 1e9) % 2 < 1, 1.8, 0.0)
    lines = [" %.6e  %.6e\n" % pair for pair in zip(time, clock)]
    (HERE / "wrdata_good.txt").write_text("".join(lines))
    garbled = lines[:50]
    garbled[20] = " %.6e  nan(ind)x\n" % time[20]
    (HERE / "wrdata_garbled.txt").write_text("".join(garbled))


if __name__ == "__main__":
    main()
