"""Trim search on bias, DAC, ring, buffer and mixer core; frequency at the switch gates."""

import sys

from watnap.measure import MeasureError, duty_cycle, steady_frequency
from watnap.spice import Corner, SimulationError, read_wrdata, run
from watnap.trim import TrimError, best_code, largest_step, range_ends

BAND = (880.0, 960.0)
# each code from the operating point with EN high and the ring kicked from unequal
# phases, as the model's search does; the start from power-down is ring_start's
STOP = 60e-9
WINDOW = 30e-9
STEP = 4e-12

DECK = """
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
IIB VDD IBIAS 20u
XBIAS VDD 0 EN IBIAS ENI ENB NBIAS VMCM VICM VOCM bias
%(trim)s
XLO VDD 0 ENI ENB NBIAS T0 T1 T2 T3 T4 T5 LOA LOB lo_path
* rf and if terminals at the switch common mode
XMIXER VDD 0 LOA LOB VMCM VMCM VMCM VMCM mixer_core
.ic v(xlo.ring_p)=0 v(xlo.ring_n)={vdd}
.save v(xmixer.ga) v(loa)
.control
set num_threads=1
tran %(step)g %(stop)g %(start)g %(step)g
wrdata %(name)s.dat v(xmixer.ga) v(loa)
.endc
"""


def trim_sources(code, vdd):
    # static trim word through 1 kohm, as from a cmos register
    lines = []
    for bit in range(6):
        level = vdd if (code >> bit) & 1 else 0.0
        lines.append("VT%d TS%d 0 %g" % (bit, bit, level))
        lines.append("RT%d TS%d T%d 1k" % (bit, bit, bit))
    return "\n".join(lines)


class Oscillator:
    def __init__(self, corner):
        self.corner = corner
        self.seen = {}
        self.duty = {}

    def __call__(self, code):
        if code in self.seen:
            return self.seen[code]
        corner = self.corner
        name = "lo_trim_code%02d" % code
        body = DECK % dict(trim=trim_sources(code, corner.vdd), step=STEP, stop=STOP,
                           start=STOP - WINDOW, name=name)
        run(corner, name, body, top=True)
        columns = read_wrdata(corner.directory / (name + ".dat"))
        if len(columns) != 4:
            raise SimulationError("%s.dat has %d columns, not 4" % (name, len(columns)))
        time, gate, buffered = columns[0], columns[1], columns[3]
        level = corner.vdd / 2
        try:
            # a ring that stops or starts late inside the window is not running
            hertz = steady_frequency(time, gate, level, STOP - WINDOW, STOP)
            # the LO's duty is the buffer's; the skewed final drivers narrow each gate
            # pulse on purpose, for break before make
            self.duty[code] = 100 * duty_cycle(time, buffered, level, start=STOP - WINDOW,
                                               stop=STOP)
            mhz = hertz / 1e6
        except MeasureError as exc:
            print("code %d: no oscillation (%s), counted as 0 MHz" % (code, exc))
            mhz = 0.0
        print("code %d: %.2f MHz" % (code, mhz))
        self.seen[code] = mhz
        return mhz


def interpolate(seen, code):
    below = max(c for c in seen if c <= code)
    above = min((c for c in seen if c >= code), default=below)
    if above == below:
        return seen[below]
    return seen[below] + (seen[above] - seen[below]) * (code - below) / (above - below)


def main():
    corner = Corner()
    print(corner.describe())
    f = Oscillator(corner)
    try:
        f(0), f(63)
        f_mid = f(32)
        best, _ = best_code(lambda code: f(code) * 1e6)
        f_min, f_max = (hertz / 1e6 for hertz in
                        range_ends({code: mhz * 1e6 for code, mhz in f.seen.items()}))
        # steps measured: best-1/best, best/best+1, and the carries 15/16,
        # 31/32, 47/48 when interpolation puts them near the band
        pairs = [(best - 1, best), (best, best + 1)]
        for low in (15, 31, 47):
            if BAND[0] - 20 <= interpolate(f.seen, low) <= BAND[1] + 20:
                pairs.append((low, low + 1))
        for low, high in pairs:
            if low >= 0 and high <= 63:
                f(low), f(high)
        step = largest_step({code: mhz * 1e6 for code, mhz in f.seen.items()},
                            BAND[0] * 1e6, BAND[1] * 1e6) / 1e6
    except (SimulationError, MeasureError, TrimError) as exc:
        print("lo_trim: %s" % exc, file=sys.stderr)
        return 1
    print("f_best_mhz = %.3f" % f(best))
    print("f_mid_mhz = %.3f" % f_mid)
    print("f_min_mhz = %.3f" % f_min)
    print("f_max_mhz = %.3f" % f_max)
    print("max_step_mhz = %.3f" % step)
    print("best_code = %d" % best)
    if best not in f.duty:
        print("lo_trim: no duty cycle at the best code", file=sys.stderr)
        return 1
    print("duty_pct = %.3f" % f.duty[best])
    return 0


if __name__ == "__main__":
    sys.exit(main())
