"""The block-LO quad as a linear periodically time-variant circuit.

Equation numbers are those of "Analytical passive mixer power gain models"
(Lont et al., ISCAS 2010). R_S is the differential source resistance, R_L
the differential IF load and C_L the differential IF capacitor.
"""

import numpy as np


class ModelError(ValueError):
    pass


def _finite(value, name):
    array = np.asarray(value, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError("%s must be finite numbers" % name)
    return array


def _conductance(value, name="conductance"):
    array = _finite(value, name)
    if np.any(array < 0):
        raise ModelError("negative %s: %g S" % (name, float(np.min(array))))
    return array


def _resistance(value, name):
    array = _finite(value, name)
    if np.any(array <= 0):
        raise ModelError("%s must be positive, not %g ohm" % (name, float(np.min(array))))
    return array if array.ndim else float(array)


def _rising(time, signal, level):
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


class SwitchConductance:
    """g(V_G) of one switch, source and drain at the switch common mode.

    Taken from a DC sweep; between points it is interpolated linearly and
    beyond the sweep it is held at the end values.
    """

    def __init__(self, gate_voltage, conductance):
        gate_voltage = _finite(gate_voltage, "gate voltage")
        conductance = _conductance(conductance, "switch conductance")
        if gate_voltage.ndim != 1 or gate_voltage.shape != conductance.shape:
            raise ModelError("gate voltage and conductance must be equal-length vectors")
        if gate_voltage.size < 2:
            raise ModelError("a conductance sweep needs at least two points")
        order = np.argsort(gate_voltage)
        gate_voltage, conductance = gate_voltage[order], conductance[order]
        if np.any(np.diff(gate_voltage) <= 0):
            raise ModelError("gate voltages of the sweep repeat")
        self.gate_voltage = gate_voltage
        self.conductance = conductance

    def __call__(self, gate):
        return np.interp(gate, self.gate_voltage, self.conductance)

    @classmethod
    def square_law(cls, k, threshold, top, points=200):
        """Equation 1: g = k W/L (V_G - V_b) above V_b, zero below (k W/L lumped in k)."""
        voltage = np.linspace(0.0, top, points)
        return cls(voltage, k * np.clip(voltage - threshold, 0.0, None))


class Switching:
    """Conductances g_a(t), g_b(t) of the two switch phases over whole LO periods.

    Phase a joins RFP to IFP and RFN to IFN, phase b crosses them. The grid
    is uniform and spans exactly `periods` periods from time[0].
    """

    def __init__(self, time, g_a, g_b, periods=1):
        time = _finite(time, "time")
        self.g_a = _conductance(g_a, "switch conductance")
        self.g_b = _conductance(g_b, "switch conductance")
        if not (time.shape == self.g_a.shape == self.g_b.shape) or time.ndim != 1:
            raise ModelError("time and conductances must be equal-length vectors")
        if time.size < 16 or np.any(np.diff(time) <= 0):
            raise ModelError("time must rise through at least 16 points")
        step = time[1] - time[0]
        if not np.allclose(np.diff(time), step, rtol=1e-6, atol=0):
            raise ModelError("time grid must be uniform")
        if int(periods) != periods or periods < 1:
            raise ModelError("periods must be a whole positive number")
        self.time = time
        self.periods = int(periods)
        self.frequency = self.periods / (time.size * step)

    @classmethod
    def block(cls, g_max, frequency=1e9, points=4000):
        """Equation 3 for phase a, and phase b half a period later."""
        g_max = float(_conductance(g_max, "switch conductance"))
        time = np.arange(points) / (points * frequency)
        first_half = np.arange(points) < points // 2
        return cls(time, np.where(first_half, g_max, 0.0), np.where(first_half, 0.0, g_max))

    @classmethod
    def from_gates(cls, time, gate_a, gate_b, switch, level, start=None, stop=None,
                   points_per_period=1000):
        """Switch conductances from recorded gate waveforms and g(V_G).

        Whole LO periods are cut from the first to the last rising crossing
        of gate a at level inside [start, stop] and resampled uniformly.
        """
        time = _finite(time, "time")
        gate_a, gate_b = _finite(gate_a, "gate a"), _finite(gate_b, "gate b")
        if not (time.shape == gate_a.shape == gate_b.shape) or time.ndim != 1:
            raise ModelError("time and gate records must be equal-length vectors")
        if time.size < 4 or np.any(np.diff(time) <= 0):
            raise ModelError("gate record time must rise strictly")
        low = time[0] if start is None else start
        high = time[-1] if stop is None else stop
        inside = (time >= low) & (time <= high)
        for name, gate in (("a", gate_a), ("b", gate_b)):
            edges = _rising(time[inside], gate[inside], level)
            if edges.size < 2:
                raise ModelError("gate %s has fewer than two rising edges through %.3f V in "
                                 "%g to %g s: no LO to integrate" % (name, level, low, high))
        edges = _rising(time[inside], gate_a[inside], level)
        periods = edges.size - 1
        points = periods * int(points_per_period)
        grid = edges[0] + np.arange(points) * (edges[-1] - edges[0]) / points
        return cls(grid, switch(np.interp(grid, time, gate_a)),
                   switch(np.interp(grid, time, gate_b)), periods)


def thevenin_conductance(g_a, g_b, r_source):
    """g_T(t) seen from the IF port, equation 4.

    Equation 4 holds while one phase conducts; while both do, the quad is a
    lattice, g_T = (g_a + g_b + 2 R_S g_a g_b) / (2 + R_S (g_a + g_b)),
    which is equation 4 again when either conductance is zero.
    """
    g_a, g_b = _conductance(g_a), _conductance(g_b)
    r_source = _resistance(r_source, "source resistance")
    return (g_a + g_b + 2 * r_source * g_a * g_b) / (2 + r_source * (g_a + g_b))


def mixing_function(g_a, g_b, r_source):
    """m(t), equation 6: the Thevenin EMF is m(t) v_rf(t) (equation 5).

    For the lattice m = (g_a - g_b) / (g_a + g_b + 2 R_S g_a g_b); it is
    1 or -1 with one phase on and 0 with neither.
    """
    g_a, g_b = _conductance(g_a), _conductance(g_b)
    r_source = _resistance(r_source, "source resistance")
    total = g_a + g_b + 2 * r_source * g_a * g_b
    return np.where(total > 0, (g_a - g_b) / np.where(total > 0, total, 1.0), 0.0)


def average_thevenin_conductance(switching, r_source):
    """Mean of g_T(t) over whole LO periods, equation 7.

    switching is a Switching record, or a number g_max for the ideal block
    LO, which gives equation 8.
    """
    if isinstance(switching, Switching):
        return float(np.mean(thevenin_conductance(switching.g_a, switching.g_b, r_source)))
    g_max = float(_conductance(switching, "switch conductance"))
    r_source = _resistance(r_source, "source resistance")
    return g_max / (2 + g_max * r_source)  # (8)


def _fundamental(switching, r_source):
    """Complex fundamental c1 of g_T(t) m(t) at the LO, mean of g_T m exp(-j w t)."""
    drive = (thevenin_conductance(switching.g_a, switching.g_b, r_source)
             * mixing_function(switching.g_a, switching.g_b, r_source))
    phase = 2 * np.pi * switching.frequency * (switching.time - switching.time[0])
    return complex(np.mean(drive * np.exp(-1j * phase)))


def m_prime(switching, r_source, phase=None):
    """m'(t) of equation 15 with the RF at the LO frequency.

    phase is the RF's phase against the LO record; by default the phase that
    puts the most signal through (|M'(0)| largest, as equation 18 takes it).
    Returns m'(t) on the switching record's grid; its mean is M'(0).
    """
    if not isinstance(switching, Switching):
        raise ModelError("m_prime needs a Switching record")
    g_t = thevenin_conductance(switching.g_a, switching.g_b, r_source)
    m = mixing_function(switching.g_a, switching.g_b, r_source)
    if phase is None:
        phase = np.pi / 2 + np.angle(_fundamental(switching, r_source))
    omega_t = 2 * np.pi * switching.frequency * (switching.time - switching.time[0])
    return g_t / np.mean(g_t) * m * np.sin(omega_t + phase)  # (15)


def _low_pass(g_t_average, r_load, c_load, f_if):
    c_load = float(_conductance(c_load, "load capacitance"))
    if c_load == 0:
        return 1.0
    corner = (g_t_average + 1.0 / r_load) / c_load  # (13)
    return 1.0 / abs(1 + 1j * 2 * np.pi * f_if / corner)


def load_transfer(g_t_average, r_load, c_load=0.0, f_if=0.0):
    """|H_load| of equation 16 with the IF low-pass of equation 13."""
    g_t_average = float(_conductance(g_t_average, "Thevenin conductance"))
    r_load = _resistance(r_load, "load resistance")
    held = g_t_average / (g_t_average + 1.0 / r_load)  # (16)
    return held * _low_pass(g_t_average, r_load, c_load, f_if)


def conversion_gain(switching, r_source, r_load, c_load=0.0, f_if=0.0):
    """Voltage conversion gain G_c from the source EMF to the IF, equation 10.

    With a number g_max it is equation 19 (ideal block LO). With a
    Switching record it is equation 18, H_load |M'(0)|, over the real g(t).
    """
    r_source = _resistance(r_source, "source resistance")
    r_load = _resistance(r_load, "load resistance")
    if not isinstance(switching, Switching):
        g_max = float(_conductance(switching, "switch conductance"))
        if g_max == 0:
            return 0.0
        low_pass = _low_pass(average_thevenin_conductance(g_max, r_source), r_load,
                             c_load, f_if)
        return 2 * r_load / np.pi / (2 / g_max + r_source + r_load) * low_pass  # (19)
    g_t = average_thevenin_conductance(switching, r_source)
    if g_t == 0:
        return 0.0
    m_prime_dc = abs(_fundamental(switching, r_source)) / g_t  # |M'(0)|
    return load_transfer(g_t, r_load, c_load, f_if) * m_prime_dc  # (18)


def transducer_gain(g_c, r_source, r_load):
    """Equation 22: G_T = 4 G_c^2 R_S / R_L (a power ratio)."""
    g_c = float(_conductance(g_c, "conversion gain"))
    return 4 * g_c ** 2 * _resistance(r_source, "source resistance") / _resistance(
        r_load, "load resistance")


def available_gain(g_c, r_source, r_load, r_out):
    """Equation 23."""
    g_c = float(_conductance(g_c, "conversion gain"))
    r_source = _resistance(r_source, "source resistance")
    r_load = _resistance(r_load, "load resistance")
    r_out = _resistance(r_out, "output resistance")
    return g_c ** 2 * r_source / r_load * (r_out + r_load) ** 2 / (r_out * r_load)


def input_resistance(g_t_average, g_c, r_source):
    """Equation 27, R_in = 1 / (g_T (1 - 4 G_c / pi)) - R_S.

    The paper's result for the RF at the LO frequency and in phase with it,
    where the IF is a DC level held by C_L.
    """
    g_t_average = float(_conductance(g_t_average, "Thevenin conductance"))
    g_c = float(_conductance(g_c, "conversion gain"))
    r_source = _resistance(r_source, "source resistance")
    held = 1 - 4 * g_c / np.pi
    if g_t_average <= 0 or held <= 0:
        raise ModelError("no finite input resistance for g_T %g S and G_c %g" % (
            g_t_average, g_c))
    return 1 / (g_t_average * held) - r_source  # (27)


def output_impedance(g_t_average, c_load=0.0, f_if=0.0):
    """Equation 28, the mean output impedance with C_L in parallel (complex ohm)."""
    g_t_average = float(_conductance(g_t_average, "Thevenin conductance"))
    c_load = float(_conductance(c_load, "load capacitance"))
    admittance = g_t_average + 1j * 2 * np.pi * f_if * c_load
    if admittance == 0:
        raise ModelError("the output is open: no switch conducts")
    return 1 / admittance


def matched_source_load(g_max):
    """Table I, block LO: the one (R_S, R_L) that matches input and output.

    R_S = (1/g_max) 2 pi^2 / (pi^2 - 8) and R_L = R_S + 2/g_max.
    """
    g_max = float(_conductance(g_max, "switch conductance"))
    if g_max == 0:
        raise ModelError("no match with the switches off")
    r_source = 2 * np.pi ** 2 / (np.pi ** 2 - 8) / g_max
    return r_source, r_source + 2 / g_max


def reflection_db(r_in, r_reference):
    """|S11| in dB of a real input resistance against a real reference."""
    r_in = float(_finite(r_in, "input resistance"))
    r_reference = _resistance(r_reference, "reference resistance")
    gamma = abs((r_in - r_reference) / (r_in + r_reference))
    return 20 * np.log10(gamma) if gamma > 0 else -np.inf


def one_period(switching):
    """The record folded onto one LO period (the mean of its periods)."""
    points = switching.time.size // switching.periods
    fold = lambda g: g.reshape(switching.periods, points).mean(axis=0)
    time = switching.time[:points]
    return Switching(time, fold(switching.g_a), fold(switching.g_b), 1)


def if_response(switching, r_source, r_load, c_load, f_if, if_periods=2, settle=20e-9):
    """Equation 11 solved in time, with C_L finite and the RF at f_LO + f_if.

    The IF node is not held over an LO period here, so the ripple that C_L
    leaves and the IF that finite edges lose are in the result. The switch
    conductances repeat the record's mean period. Returns the conversion
    gain G_c (equation 10, EMF to IF) and the input impedance from the port
    current of equation 25 by equation 26.
    """
    r_source = _resistance(r_source, "source resistance")
    r_load = _resistance(r_load, "load resistance")
    c_load = float(_conductance(c_load, "load capacitance"))
    f_if = float(_finite(f_if, "IF"))
    if c_load <= 0 or f_if <= 0:
        raise ModelError("the time solution needs C_L > 0 and an IF above zero")
    period = one_period(switching)
    points = period.time.size
    f_lo = switching.frequency
    f_rf = f_lo + f_if
    step = 1.0 / (f_lo * points)
    window = if_periods / f_if
    count = int(np.ceil((settle + window) * f_lo)) * points
    time = np.arange(count) * step
    g_t = np.tile(thevenin_conductance(period.g_a, period.g_b, r_source), count // points)
    m = np.tile(mixing_function(period.g_a, period.g_b, r_source), count // points)
    v_rf = np.cos(2 * np.pi * f_rf * time)
    # (11) over each step with g_T held: exact decay towards the step's target
    rate = (g_t + 1.0 / r_load) / c_load
    decay = np.exp(-rate * step)
    target = g_t * m * v_rf / (g_t + 1.0 / r_load)
    v_if = np.empty(count)
    level = 0.0
    for index, (keep, aim) in enumerate(zip(decay.tolist(), target.tolist())):
        level = aim + (level - aim) * keep
        v_if[index] = level
    inside = time >= time[-1] - window
    span = time[inside]
    if_phasor = 2 * np.mean(v_if[inside] * np.exp(-2j * np.pi * f_if * span))
    current = (v_rf - m * v_if) * g_t  # (25)
    rf_phasor = 2 * np.mean(current[inside] * np.exp(-2j * np.pi * f_rf * span))
    if abs(rf_phasor) == 0:
        raise ModelError("no RF current flows: no switch conducts")
    return {"conversion_gain": abs(if_phasor), "z_in": 1.0 / rf_phasor - r_source}  # (26)
