"""Double-sideband noise figure, an estimate from the block-LO model and .noise runs."""

import math
import sys

from benches.lo_trim import trim_sources
from benches.model import sweep, monotonic
from model import blocklo, noise
from watnap import spice
from watnap.measure import MeasureError, frequency

F_IF = 10e6
R_SOURCE = 100.0

# KLU gives wrong .noise results in ngspice 45; these decks use Sparse.
# ngspice prints noise spectra in V/sqrt(Hz) (A/sqrt(Hz) across the 1 ohm sense)
SOLVER = ".options sparse\n"

BIAS = """vdd vdd 0 {vdd}
ven en 0 {vdd}
ibias vdd ibias 20u
xbias vdd 0 en ibias eni enb nbias vmcm vicm vocm bias
"""

# impedance and open-circuit noise across one port, driven by itest
PORT = """.control
set num_threads=1
ac lin 1 %(f)g %(f)g
let z = v(%(plus)s) - v(%(minus)s)
let z_re = real(z)
echo z_re_ohm = $&z_re
noise v(%(plus)s,%(minus)s) itest lin 1 %(f)g %(f)g
setplot noise1
let density = onoise_spectrum
echo noise_v = $&density
.endc
"""

SWITCH = BIAS + SOLVER + """
* static lo: LOA low puts GA high, so M1 (RFP to IFP) conducts and M3 is off
vloa loa 0 0
vlob lob 0 {vdd}
xcore vdd 0 loa lob rfp rfn ifp ifn mixer_core
* every other terminal at the tap; rfp kept there by a noiseless 1 Mohm
vifp ifp vmcm 0
vifn ifn vmcm 0
vrfn rfn vmcm 0
rhold rfp vmcm 1meg noisy=0
itest vmcm rfp dc 0 ac 1
""" + PORT % dict(f=F_IF, plus="rfp", minus="ifp")

LOAD = BIAS + SOLVER + """
xload 0 ifp ifn vmcm if_load
itest ifn ifp dc 0 ac 1
""" + PORT % dict(f=F_IF, plus="ifp", minus="ifn")

# the quad seen from the IF: an EMF behind 1/<g_T>, split across the pair
# by an ideal balun; its resistors are noiseless because the model counts
# the quad's noise itself
CHAIN = BIAS + SOLVER + """
vin vin 0 dc 0 ac 1
ebalunp emfp vmcm vin 0 0.5
ebalunn emfn vmcm vin 0 -0.5
rtp emfp mixp %(half)g noisy=0
rtn emfn mixn %(half)g noisy=0
xload 0 mixp mixn vmcm if_load
xamp vdd 0 eni enb nbias vicm vocm mixp mixn ifp ifn if_amp
cifp ifp 0 0.5p
cifn ifn 0 0.5p
.control
set num_threads=1
noise v(ifp,ifn) vin lin 1 %(f)g %(f)g
setplot noise1
let s_in = inoise_spectrum
let s_out = onoise_spectrum
echo s_chain_in_v = $&s_in
echo s_chain_out_v = $&s_out
.endc
"""

STARVING = BIAS + SOLVER + """
%(trim)s
xdac vdd 0 eni enb nbias t0 t1 t2 t3 t4 t5 idac lo_trim_dac
* the ring's diode held at its running voltage; 1 ohm, noiseless, senses the current
rsense idac sense 1 noisy=0
vdiode sense 0 dc %(v_diode)g ac 1
.control
set num_threads=1
op
let i_dac = i(vdiode)
echo i_dac_a = $&i_dac
noise v(idac,sense) vdiode lin 1 %(f)g %(f)g
setplot noise1
let s_current = onoise_spectrum
echo s_current_a = $&s_current
.endc
"""


def port_noise(corner, name, deck):
    """Resistance across a port and its noise density, V^2/Hz."""
    figures = spice.run(corner, name, deck, expect=["z_re_ohm", "noise_v"])
    return figures["z_re_ohm"], figures["noise_v"] ** 2


def chain_noise(corner, r_thevenin):
    figures = spice.run(corner, "noise_chain", CHAIN % dict(f=F_IF, half=r_thevenin / 2),
                        expect=["s_chain_in_v", "s_chain_out_v"])
    return figures["s_chain_in_v"] ** 2


def starving_noise(corner, code, v_diode):
    body = STARVING % dict(f=F_IF, trim=trim_sources(code, corner.vdd), v_diode=v_diode)
    figures = spice.run(corner, "noise_starving_code%02d" % code, body,
                        expect=["i_dac_a", "s_current_a"])
    return abs(figures["i_dac_a"]), figures["s_current_a"] ** 2

LO = """
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})
ibias vdd ibias pwl(0 0 0.5n 0 0.6n 20u)
xbias vdd 0 en ibias eni enb nbias vmcm vicm vocm bias
%(trim)s
xlo vdd 0 eni enb nbias t0 t1 t2 t3 t4 t5 loa lob lo_path
xcore vdd 0 loa lob vmcm vmcm vmcm vmcm mixer_core
.save v(xcore.ga) v(xcore.gb) v(xlo.idac) v(vmcm)
.control
set num_threads=1
tran %(step)g %(stop)g 0 %(step)g
linearize
wrdata %(name)s.txt v(xcore.ga) v(xcore.gb) v(xlo.idac) v(vmcm)
.endc
"""
LO_STOP = 100e-9
# the estimate takes the shape of the gate records, not their frequency, so
# the LO runs at mid code and the bench needs no trim search
MID_CODE = 32
LO_WINDOW = 40e-9


def lo_run(corner, code):
    """Frequency, gate waveforms, the ring's diode voltage and the tap at one code."""
    name = "noise_lo_code%02d" % code
    body = LO % dict(trim=trim_sources(code, corner.vdd), step=4e-12, stop=LO_STOP, name=name)
    spice.run(corner, name, body, top=True)
    record = spice.read_record(corner.directory / (name + ".txt"),
                               ["time", "ga", "time_b", "gb", "time_i", "idac", "time_m",
                                "vmcm"],
                               LO_STOP - LO_WINDOW, LO_STOP)
    window = record["time"] >= LO_STOP - LO_WINDOW
    f_lo = frequency(record["time"], record["ga"], corner.vdd / 2,
                     start=LO_STOP - LO_WINDOW, stop=LO_STOP)
    return f_lo, record, float(record["idac"][window].mean()), float(record["vmcm"][window].mean())


def main():
    corner = spice.Corner()
    print(corner.describe(), flush=True)
    kt = noise.thermal_voltage_density(1.0, corner.temp)

    # LO at mid code and eight codes up: gate records, and f against the
    # starving current for the ring's FM sensitivity
    f_lo, record, v_diode, v_mcm = lo_run(corner, MID_CODE)
    f_up, _, v_diode_up, _ = lo_run(corner, MID_CODE + 8)
    print("LO %.2f MHz at code %d, %.2f MHz at code %d" % (
        f_lo / 1e6, MID_CODE, f_up / 1e6, MID_CODE + 8), flush=True)

    # the quad from the model: g(V_G), the gate records, R_L and C_L
    gate, conductance, r_load, c_load = sweep(corner, v_mcm)
    switch = blocklo.SwitchConductance(*monotonic(gate, conductance))
    switching = blocklo.Switching.from_gates(record["time"], record["ga"], record["gb"], switch,
                                             corner.vdd / 2, LO_STOP - LO_WINDOW, LO_STOP)
    g_t = blocklo.thevenin_conductance(switching.g_a, switching.g_b, R_SOURCE)
    gt_mean, gt_square_mean = float(g_t.mean()), float((g_t ** 2).mean())
    m_prime_0 = abs(float(blocklo.m_prime(switching, R_SOURCE).mean()))

    # one conducting switch: its noise against its resistance
    r_on, s_switch = port_noise(corner, "noise_switch", SWITCH)
    excess = noise.switch_excess(s_switch / kt, r_on)

    # the load's resistor noise must be there: ngspice can drop a resistor's noise
    z_load, s_load = port_noise(corner, "noise_load", LOAD)
    load_ratio = s_load / (kt * z_load)
    if not 0.8 < load_ratio < 1.25:
        raise spice.SimulationError("if_load makes %.2f of its thermal noise" % load_ratio)

    # if_load and if_amp behind the quad's Thevenin resistance
    s_chain = chain_noise(corner, 1.0 / gt_mean)

    # LO jitter from the starving current's own noise
    i_dac, s_current = starving_noise(corner, MID_CODE, v_diode)
    i_up, _ = starving_noise(corner, MID_CODE + 8, v_diode_up)
    sensitivity = math.log(f_up / f_lo) / math.log(i_up / i_dac)
    s_frequency = (sensitivity * f_lo / i_dac) ** 2 * s_current
    jitter = noise.period_jitter(s_frequency, f_lo)
    loss = noise.jitter_signal_loss(jitter, f_lo)

    factor = noise.noise_factor_dsb(R_SOURCE, gt_mean, gt_square_mean, m_prime_0, s_chain,
                                    corner.temp, excess, loss)
    mixer_only = noise.noise_factor_dsb(R_SOURCE, gt_mean, gt_square_mean, m_prime_0, 0.0,
                                        corner.temp, excess, loss)
    print("r_thevenin_ohm = %.2f" % (1 / gt_mean))
    print("m_prime_0 = %.4f" % m_prime_0)
    print("r_on_ohm = %.3f" % r_on)
    print("switch_excess = %.3f" % excess)
    print("r_load_ohm = %.2f" % r_load)
    print("load_noise_ratio = %.3f" % load_ratio)
    print("chain_noise_nv = %.3f" % (math.sqrt(s_chain) * 1e9))
    print("lo_fm_sensitivity = %.3f" % sensitivity)
    print("lo_jitter_fs = %.1f" % (jitter * 1e15))
    print("nf_mixer_db = %.3f" % noise.noise_figure_db(mixer_only))
    print("nf_dsb_db = %.3f" % noise.noise_figure_db(factor))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, blocklo.ModelError, ValueError) as error:
        print("noise: %s" % error, file=sys.stderr)
        sys.exit(1)
