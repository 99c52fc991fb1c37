"""Double-sideband noise estimate of the block-LO quad and the IF chain behind it.

ngspice has no periodic noise analysis, so this is an estimate: the mixer's
part comes from the Thevenin picture of "Analytical passive mixer power gain
models" (section II.B), the rest from .noise runs of time-invariant blocks.
"""

import math

BOLTZMANN = 1.380649e-23


def thermal_voltage_density(resistance, temp_c):
    """Open-circuit thermal noise of a resistor, V^2/Hz."""
    if resistance < 0:
        raise ValueError("negative resistance %g ohm" % resistance)
    return 4 * BOLTZMANN * (temp_c + 273.15) * resistance


def switch_excess(r_noise, r_on):
    """Ratio of an on-state switch's noise resistance to its resistance.

    A switch in deep triode makes the thermal noise of its channel
    conductance, so the ratio is near one; the bench measures it.
    """
    if r_on <= 0 or r_noise <= 0:
        raise ValueError("switch resistance %g and noise resistance %g must be positive"
                         % (r_on, r_noise))
    return r_noise / r_on


def thevenin_noise_resistance(r_source, gt_mean, gt_square_mean, excess=1.0):
    """Noise resistance of the quad's Thevenin source at the IF.

    The output noise current is 4kT g_T(t) while one switch pair conducts,
    R_S g_T^2 of it from the source; averaged over the LO period and
    referred to an EMF behind 1/<g_T>. Source noise switched by m(t) = +-1
    stays white, so all of it arrives, folded from every odd harmonic of
    the LO. The switches' part is scaled by their excess noise.
    """
    if gt_mean <= 0 or gt_square_mean <= 0:
        raise ValueError("Thevenin conductance %g S, mean square %g S^2 must be positive"
                         % (gt_mean, gt_square_mean))
    source = r_source * gt_square_mean
    switches = gt_mean - source
    if switches < 0:
        raise ValueError("Thevenin conductance %g S above the source's alone" % gt_mean)
    return (source + excess * switches) / gt_mean ** 2


def noise_factor_dsb(r_source, gt_mean, gt_square_mean, m_prime_0, input_noise, temp_c,
                     excess=1.0, signal_loss=1.0):
    """Double-sideband noise factor at the IF.

    The quad's noise EMF against the wanted EMF of both sidebands,
    2 x 4kT R_S |M'(0)|^2 (equations 15 to 18). input_noise is the IF
    chain's noise (the load resistor and the amplifier), referred to an EMF
    behind 1/<g_T>. signal_loss scales the wanted power (LO jitter).
    """
    if m_prime_0 <= 0 or m_prime_0 > 1:
        raise ValueError("|M'(0)| of %g is outside (0, 1]" % m_prime_0)
    if input_noise < 0:
        raise ValueError("negative input noise %g V^2/Hz" % input_noise)
    if not 0 < signal_loss <= 1:
        raise ValueError("signal loss %g is outside (0, 1]" % signal_loss)
    mixer = thermal_voltage_density(
        thevenin_noise_resistance(r_source, gt_mean, gt_square_mean, excess), temp_c)
    wanted = 2 * thermal_voltage_density(r_source, temp_c) * m_prime_0 ** 2 * signal_loss
    return (mixer + input_noise) / wanted


def noise_figure_db(factor):
    if factor < 1:
        raise ValueError("noise factor %g is below one" % factor)
    return 10 * math.log10(factor)


def period_jitter(frequency_noise, f_lo):
    """RMS period jitter from white frequency noise, S_f in Hz^2/Hz one-sided.

    The fractional frequency averaged over one period T has a variance of
    S_y / (2 T), so sigma_T = sqrt(S_f / (2 f^3)).
    """
    if frequency_noise < 0 or f_lo <= 0:
        raise ValueError("frequency noise %g and LO %g Hz" % (frequency_noise, f_lo))
    return math.sqrt(frequency_noise / (2 * f_lo ** 3))


def jitter_signal_loss(sigma_t, f_lo):
    """Fraction of the wanted power that stays at the IF with jittered LO edges.

    A timing error t shifts the LO's fundamental by 2 pi f_LO t; with a
    Gaussian error the fundamental keeps exp(-(2 pi f_LO sigma)^2) of its
    power. The source noise is switched by +-1 whatever the edges do, so
    jitter moves only the wanted signal.
    """
    if sigma_t < 0:
        raise ValueError("negative jitter %g s" % sigma_t)
    return math.exp(-(2 * math.pi * f_lo * sigma_t) ** 2)
