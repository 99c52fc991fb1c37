"""Gain, match, conversion gain and power of the whole front end at the best code."""

import sys

import numpy as np

from benches.lo_trim import Oscillator, trim_sources
from watnap import measure, spice, trim

F_IF = 10e6
EMF = 0.01
R_SOURCE = 100.0
STOP = 700e-9
START = 300e-9
SETTLE_STOP = 250e-9
SETTLE_START = 150e-9

# The bench's supplies. IBIAS is drawn from vdd, as the radio's bias block
# draws it, so i(vdd) already carries the 20 uA: active power is vdd times the
# mean of i(vdd), with nothing added (review V5).
SUPPLIES = """vdd vdd 0 {vdd}
ven en 0 {vdd}
ibias vdd ibias 20u"""


def simulate(corner, name, code, f_rf, emf, start, stop):
    """One whole-circuit run; returns its waveforms from start to stop and R_L."""
    vdd = corner.vdd
    body = SUPPLIES + """
%(trim)s
* 100 ohm differential source, 22 pF coupling a pin
vemfp emfp 0 sin(0 %(half)g %(f_rf)g)
vemfn emfn 0 sin(0 %(minus)g %(f_rf)g)
rsp emfp srcp 50
rsn emfn srcn 50
ccp srcp rfp 22p
ccn srcn rfn 22p
cifp ifp 0 0.5p
cifn ifn 0 0.5p
* cal low: the radio listens with its stored code; its 32 mhz reference runs
* through 100 ohm with 1 ns edges; the search's outputs loaded as pins
rcal cal 0 100
vrefclk refsrc 0 pulse(0 {vdd} 2n 1n 1n 14.625n 31.25n)
rrefclk refsrc refclk 100
cdone cal_done 0 0.5p
ccode0 code0 0 0.5p
ccode1 code1 0 0.5p
ccode2 code2 0 0.5p
ccode3 code3 0 0.5p
ccode4 code4 0 0.5p
ccode5 code5 0 0.5p
xdut vdd 0 en ibias t0 t1 t2 t3 t4 t5 rfp rfn ifp ifn
+ refclk cal cal_done code0 code1 code2 code3 code4 code5 watnap
* a second load at the corner's resistance, for R_L
itest testn testp 100u
vtap testtap 0 0.25
xtest 0 testp testn testtap if_load
* start the ring from unequal phases
.ic v(xdut.xlo.ring_p)=0 v(xdut.xlo.ring_n)={vdd}
.save v(emfp) v(emfn) v(srcp) v(srcn) v(rfp) v(rfn) v(xdut.mix_p) v(xdut.mix_n)
+ v(ifp) v(ifn) v(xdut.xcore.ga) v(xdut.xcore.gb) i(vdd) v(testp) v(testn)
.tran 5p %(stop)g %(start)g 5p
.control
set num_threads=1
run
linearize
let emf = v(emfp) - v(emfn)
let v_port = v(rfp) - v(rfn)
let i_port = (v(emfp) - v(srcp) - v(emfn) + v(srcn)) / 100
let v_load = v(xdut.mix_p) - v(xdut.mix_n)
let v_out = v(ifp) - v(ifn)
let gate = v(xdut.xcore.ga)
let gate_b = v(xdut.xcore.gb)
let supply = -i(vdd)
set wr_singlescale
* gate_b is written for a reader of the run (break-before-make at the real gates)
wrdata %(name)s.txt emf v_port i_port v_load v_out gate supply gate_b
let test_drop = v(testp) - v(testn)
meas tran r_test find test_drop at=%(stop)g
let r_load_ohm = r_test / 1e-4
echo r_load_ohm = $&r_load_ohm
.endc""" % dict(trim=trim_sources(code, vdd), half=emf / 2, minus=-emf / 2,
                f_rf=f_rf, start=start, stop=stop, name=name)
    figures = spice.run(corner, name, body, expect=["r_load_ohm"], top=True)
    columns = spice.read_wrdata(corner.directory / (name + ".txt"))
    if len(columns) != 9:
        raise spice.SimulationError("%s.txt has %d columns, not 9" % (name, len(columns)))
    return [np.asarray(column) for column in columns], figures["r_load_ohm"]


def settled_lo(corner, code):
    """LO frequency of the whole circuit from its own operating point.

    The search's short runs of lo_path start from power-down and read the
    ring about 0.2% away from where it settles in the whole circuit, enough
    to move the IF of the long run out of its window.
    """
    columns, _ = simulate(corner, "rf_settle", code, 1e9, 0.0, SETTLE_START, SETTLE_STOP)
    return measure.frequency(columns[0], columns[6], corner.vdd / 2)


def whole_circuit(corner, code, f_rf):
    vdd = corner.vdd
    columns, r_load = simulate(corner, "rf_code%d" % code, code, f_rf, EMF, START, STOP)
    time, emf, v_port, i_port, v_load, v_out, gate, supply, _ = columns
    result = measure.rf_figures(time, emf, v_port, i_port, v_load, R_SOURCE,
                                r_load, f_rf, gate, vdd / 2, START, STOP, v_out=v_out)
    result["p_active_mw"] = measure.average_power(time, supply, vdd) * 1e3
    result["r_load_ohm"] = r_load
    return result


def main():
    corner = spice.Corner()
    print(corner.describe(), flush=True)
    print("trim search: one short run of the LO path a code", flush=True)
    oscillator = Oscillator(corner)
    code, _ = trim.best_code(lambda code: oscillator(code) * 1e6)
    print("code %d chosen; settling run of the whole circuit to %d ns" % (
        code, SETTLE_STOP * 1e9), flush=True)
    f_lo = settled_lo(corner, code)
    print("code %d: %.2f MHz in the whole circuit" % (code, f_lo / 1e6), flush=True)
    print("long run of the whole circuit to %d ns, RF at %.2f MHz (most of the bench's time)"
          % (STOP * 1e9, (f_lo + F_IF) / 1e6), flush=True)
    result = whole_circuit(corner, code, f_lo + F_IF)
    print("best_code = %d" % code)
    print("gt_db = %.3f" % result["gt_db"])
    print("s11_db = %.3f" % result["s11_db"])
    print("conv_gain_db = %.3f" % result["conv_gain_db"])
    print("p_active_mw = %.4f" % result["p_active_mw"])
    print("f_lo_mhz = %.3f" % (result["f_lo"] / 1e6))
    print("f_if_mhz = %.4f" % (result["f_if"] / 1e6))
    print("r_load_ohm = %.2f" % result["r_load_ohm"])


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, trim.TrimError) as error:
        print("rf: %s" % error, file=sys.stderr)
        sys.exit(1)
