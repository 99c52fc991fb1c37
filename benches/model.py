"""The block-LO model against the transistors, both from this corner's own runs."""

import json
import sys

import numpy as np

from benches.lo_trim import trim_sources
from model import blocklo
from watnap import measure, spice, trim

F_IF = 10e6
EMF = 0.01
R_SOURCE = 100.0
START = 120e-9
STOP = 270e-9
SEARCH_STOP = 60e-9
SEARCH_WINDOW = 24e-9
SWEEP_STEP = 1e-3
DV = 2e-3
IF_RANGE = (9e6, 11e6)

# bias, LO path, core and load with the bench's 100 ohm source and 22 pF a pin;
# the if amplifier is left out and its input stands in as 0.3 pF a side
TRANSIENT = """vdd vdd 0 {vdd}
ven en 0 {vdd}
ibias vdd ibias 20u
xbias vdd 0 en ibias eni enb nbias vmcm vicm vocm bias
%(trim)s
xlo vdd 0 eni enb nbias t0 t1 t2 t3 t4 t5 loa lob lo_path
xcore vdd 0 loa lob rfp rfn mixp mixn mixer_core
xload 0 mixp mixn vmcm if_load
* wiring and next stage as in the top level
cwire_rfp rfp 0 20f
cwire_rfn rfn 0 20f
cwire_mixp mixp 0 10f
cwire_mixn mixn 0 10f
cwire_vmcm vmcm 0 30f
cwire_nbias nbias 0 30f
cwire_eni eni 0 30f
cwire_enb enb 0 30f
cifp mixp 0 0.3p
cifn mixn 0 0.3p
* 100 ohm differential source, 22 pF coupling a pin
vemfp emfp 0 sin(0 %(half)g %(f_rf)g)
vemfn emfn 0 sin(0 %(minus)g %(f_rf)g)
rsp emfp srcp 50
rsn emfn srcn 50
ccp srcp rfp 22p
ccn srcn rfn 22p
* start the ring from unequal phases
.ic v(xlo.ring_p)=0 v(xlo.ring_n)={vdd}
.save v(emfp) v(emfn) v(srcp) v(srcn) v(rfp) v(rfn) v(mixp) v(mixn)
+ v(xcore.ga) v(xcore.gb) v(vmcm)
.tran 5p %(stop)g %(start)g 5p
.control
set num_threads=1
run
linearize
let emf = v(emfp) - v(emfn)
let v_port = v(rfp) - v(rfn)
let i_port = (v(emfp) - v(srcp) - v(emfn) + v(srcn)) / 100
let v_load = v(mixp) - v(mixn)
let gate_a = v(xcore.ga)
let gate_b = v(xcore.gb)
let tap = v(vmcm)
set wr_singlescale
wrdata %(name)s.txt emf v_port i_port v_load gate_a gate_b tap
.endc"""

# g(V_G) of switch M1 (RFP to IFP, gate GA) with DV across it about V_MCM: the
# sweep of LOA runs GA from VDD to 0 through the final inverter, and LOB high
# holds GB and the crossed switches off. A second if_load, driven
# differentially at the IF, gives R_L and C_L.
SWEEP = """vdd vdd 0 {vdd}
vloa loa 0 0
vlob lob 0 {vdd}
xcore vdd 0 loa lob rfp rfn ifp ifn mixer_core
vrfp rfp 0 %(high)g
vifp ifp 0 %(low)g
vrfn rfn 0 %(vmcm)g
vifn ifn 0 %(vmcm)g
xload 0 lp ln ltap if_load
vtap ltap 0 %(vmcm)g
vlp lp 0 dc %(vmcm)g ac 0.5
vln ln 0 dc %(vmcm)g ac -0.5
.control
set num_threads=1
dc vloa 0 %(vdd)g %(step)g
let gate = v(xcore.ga)
let conductance = -i(vrfp) / %(dv)g
set wr_singlescale
wrdata %(name)s_sweep.txt gate conductance
ac lin 1 %(f_if)g %(f_if)g
let admittance = -i(vlp)
let g_load = real(admittance)
let b_load = imag(admittance)
print g_load b_load
.endc"""


def transient(corner, code, f_rf, emf=EMF, start=START, stop=STOP, name="model_tran"):
    body = TRANSIENT % dict(trim=trim_sources(code, corner.vdd), half=emf / 2,
                            minus=-emf / 2, f_rf=f_rf, start=start, stop=stop, name=name)
    spice.run(corner, name, body, top=True)
    return spice.read_record(corner.directory / (name + ".txt"),
                             ["time", "emf", "v_port", "i_port", "v_load", "gate_a", "gate_b",
                              "tap"], start, stop)


class LoFrequency:
    """LO frequency at a code, from a short run of the same circuit as the long one.

    lo_trim's runs start from power-down and read the ring about 0.2% away
    from where it runs after its operating point, which would move the IF
    of the long run out of its window; these start as the long run does.
    """

    def __init__(self, corner):
        self.corner = corner
        self.seen = {}

    def __call__(self, code):
        if code not in self.seen:
            record = transient(self.corner, code, 1e9, emf=0.0, start=0.0, stop=SEARCH_STOP,
                               name="model_code%02d" % code)
            time, gate = record["time"], record["gate_a"]
            level, start = self.corner.vdd / 2, SEARCH_STOP - SEARCH_WINDOW
            try:
                hertz = measure.steady_frequency(time, gate, level, start, SEARCH_STOP)
            except measure.MeasureError as error:
                print("code %d: no oscillation (%s), counted as 0 MHz" % (code, error))
                hertz = 0.0
            print("code %d: %.2f MHz" % (code, hertz / 1e6), flush=True)
            self.seen[code] = hertz
        return self.seen[code]


def sweep(corner, v_mcm):
    name = "model_dc"
    body = SWEEP % dict(vdd=corner.vdd, high=v_mcm + DV / 2, low=v_mcm - DV / 2, vmcm=v_mcm,
                        step=SWEEP_STEP, dv=DV, f_if=F_IF, name=name)
    figures = spice.run(corner, name, body, expect=["g_load", "b_load"])
    columns = spice.read_wrdata(corner.directory / (name + "_sweep.txt"))
    if len(columns) != 3:
        raise spice.SimulationError("%s_sweep.txt has %d columns, not 3" % (name, len(columns)))
    gate, conductance = np.asarray(columns[1]), np.asarray(columns[2])
    if figures["g_load"] <= 0 or figures["b_load"] <= 0:
        raise spice.SimulationError("if_load reads %g S and %g S at %g Hz" % (
            figures["g_load"], figures["b_load"], F_IF))
    r_load = 1.0 / figures["g_load"]
    c_load = figures["b_load"] / (2 * np.pi * F_IF)
    return gate, conductance, r_load, c_load


def monotonic(gate, conductance):
    """The sweep ordered by gate voltage, one point for each distinct voltage."""
    order = np.argsort(gate, kind="stable")
    gate, conductance = gate[order], conductance[order]
    keep = np.concatenate([[True], np.diff(gate) > 1e-6])
    return gate[keep], conductance[keep]


def main():
    corner = spice.Corner()
    print(corner.describe(), flush=True)
    print("trim search: a %.0f ns run of the long run's circuit a code" % (SEARCH_STOP * 1e9),
          flush=True)
    lo_frequency = LoFrequency(corner)
    code, _ = trim.best_code(lo_frequency)
    f_search = lo_frequency(code)
    print("code %d chosen; long run to %d ns, RF at %.2f MHz" % (
        code, STOP * 1e9, (f_search + F_IF) / 1e6), flush=True)

    record = transient(corner, code, f_search + F_IF)
    time = record["time"]
    v_mcm = float(np.mean(record["tap"]))
    level = corner.vdd / 2
    gate, conductance, r_load, c_load = sweep(corner, v_mcm)
    gate, conductance = monotonic(gate, conductance)

    # transistors, from the same transient
    rf = measure.rf_figures(time, record["emf"], record["v_port"], record["i_port"],
                            record["v_load"], R_SOURCE, r_load, f_search + F_IF,
                            record["gate_a"], level, START, STOP, if_range=IF_RANGE)

    # model
    switch = blocklo.SwitchConductance(gate, conductance)
    switching = blocklo.Switching.from_gates(time, record["gate_a"], record["gate_b"], switch,
                                             level, START, STOP)
    g_t = blocklo.average_thevenin_conductance(switching, R_SOURCE)
    g_c_held = blocklo.conversion_gain(switching, R_SOURCE, r_load, c_load, rf["f_if"])
    solved = blocklo.if_response(switching, R_SOURCE, r_load, c_load, rf["f_if"])
    g_on = float(switch(corner.vdd))
    g_c_static = blocklo.conversion_gain(g_on, R_SOURCE, r_load)
    db = lambda g_c: 10 * np.log10(blocklo.transducer_gain(g_c, R_SOURCE, r_load))
    gt_model = db(solved["conversion_gain"])

    parameters = dict(corner=corner.name, r_source=R_SOURCE, r_load=r_load, c_load=c_load,
                      v_mcm=v_mcm, level=level, start=START, stop=STOP, f_if=rf["f_if"],
                      sweep="model_switch.txt", gates="model_gates.txt")
    np.savetxt(corner.directory / "model_switch.txt", np.column_stack([gate, conductance]))
    np.savetxt(corner.directory / "model_gates.txt",
               np.column_stack([time, record["gate_a"], record["gate_b"]]))
    (corner.directory / "model.json").write_text(json.dumps(parameters, indent=1) + "\n")

    print("best_code = %d" % code)
    print("f_lo_mhz = %.3f" % (rf["f_lo"] / 1e6))
    print("f_if_mhz = %.4f" % (rf["f_if"] / 1e6))
    print("v_mcm = %.4f" % v_mcm)
    print("r_on_ohm = %.3f" % (1 / g_on))
    print("r_load_ohm = %.3f" % r_load)
    print("c_load_pf = %.4f" % (c_load * 1e12))
    print("g_t_average_ms = %.5f" % (g_t * 1e3))
    print("gt_static_db = %.3f" % db(g_c_static))
    print("gt_held_db = %.3f" % db(g_c_held))
    print("gt_db = %.3f" % gt_model)
    print("gt_transistor_db = %.3f" % rf["gt_db"])
    print("gt_error_db = %.3f" % abs(gt_model - rf["gt_db"]))
    print("r_in_ohm = %.2f" % solved["z_in"].real)
    print("r_in_transistor_ohm = %.2f" % rf["z_in"].real)
    print("x_in_transistor_ohm = %.2f" % rf["z_in"].imag)
    print("s11_db = %.3f" % (20 * np.log10(abs(measure.reflection(solved["z_in"], R_SOURCE)))))
    print("s11_transistor_db = %.3f" % rf["s11_db"])


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, trim.TrimError,
            blocklo.ModelError) as error:
        print("model: %s" % error, file=sys.stderr)
        sys.exit(1)
