"""Waveform measurements: tone fit, S11 and gain, frequency, duty cycle, settling."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 4:
        raise MeasureError("need a time axis of at least four points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("time must be finite and strictly increasing")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError("signal and time differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("signal holds a non-finite value")
        arrays.append(signal)
    return (time, *arrays)


def crossings(time, signal, level, edge="rise"):
    """Times at which signal crosses level, linearly interpolated."""
    time, signal = _checked(time, signal)
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError("edge must be 'rise' or 'fall'")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def spans_to_next(starts, ends):
    """Time from each start to the first end after it, for sorted crossing times.

    Starts with no later end are left out.
    """
    starts, ends = np.asarray(starts, dtype=float), np.asarray(ends, dtype=float)
    index = np.searchsorted(ends, starts, side="right")
    keep = index < ends.size
    return ends[index[keep]] - starts[keep]


def edges_per_period(fast, slow):
    """Edges of fast within each period of slow, from sorted crossing times.

    Each period runs from one slow edge to the next; a fast edge at its end
    counts in it, one at its start in the one before. The fast edges must
    reach past both ends of the slow ones, so that no period is cut short.
    """
    fast, slow = np.asarray(fast, dtype=float), np.asarray(slow, dtype=float)
    if slow.ndim != 1 or slow.size < 2:
        raise MeasureError("need at least two slow edges, one whole period")
    if np.any(np.diff(slow) <= 0) or (fast.size > 1 and np.any(np.diff(fast) <= 0)):
        raise MeasureError("edge times must be strictly increasing")
    if fast.size == 0 or fast[0] > slow[0] or fast[-1] < slow[-1]:
        raise MeasureError("the fast edges do not cover the slow periods")
    return np.diff(np.searchsorted(fast, slow, side="right"))


def frequency(time, signal, level, start=None, stop=None):
    """Mean frequency from the rising crossings inside [start, stop]."""
    edges = crossings(time, signal, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise MeasureError("fewer than three rising crossings in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def steady_frequency(time, signal, level, start, stop, drift=0.01):
    """Mean frequency over [start, stop], which must agree between its halves.

    A ring that starts late or stops inside the window reads differently in
    its two halves; more than drift of the mean between them raises.
    """
    hertz = frequency(time, signal, level, start, stop)
    middle = (start + stop) / 2
    early = frequency(time, signal, level, start, middle)
    late = frequency(time, signal, level, middle, stop)
    if abs(early - late) > drift * hertz:
        raise MeasureError("frequency drifts in the window")
    return hertz


def duty_cycle(time, signal, level, start=None, stop=None):
    """Share of each period spent above level, averaged over whole periods."""
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    if start is not None:
        rises, falls = rises[rises >= start], falls[falls >= start]
    if stop is not None:
        rises, falls = rises[rises <= stop], falls[falls <= stop]
    if rises.size < 2:
        raise MeasureError("fewer than two rising crossings in the window")
    high = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasureError("not one falling crossing between two rising ones")
        high.append((inside[0] - first) / (second - first))
    return float(np.mean(high))


def settling_time(time, signal, final, tolerance, start=0.0):
    """Time after start from which signal stays within tolerance of final.

    Fails when the signal is still outside the band at the last sample, so a
    waveform that never settles is never reported as settled.
    """
    time, signal = _checked(time, signal)
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    outside = np.abs(signal - final) > tolerance
    if outside[-1]:
        raise MeasureError("not settled by the end of the record")
    index = np.nonzero(outside)[0]
    if index.size == 0:
        return 0.0
    last = index[-1]
    t0, t1 = time[last], time[last + 1]
    v0, v1 = signal[last] - final, signal[last + 1] - final
    edge = tolerance if v0 > 0 else -tolerance
    crossing = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return max(crossing - start, 0.0)


def full_swing_start(time, signal, low, high, start=0.0, periods=5):
    """Start of the first period that swings from below low to above high.

    A period runs from one fall through low to the next; it is full when the
    signal rises through high inside it. Every period from the first full one
    to the end of the record must be full and no more than 1.5 times as long
    as the one before it, at least periods
    of them, and the last must end within two periods of the record's end, so
    that a ring that stalls, or swings full only now and then, raises instead
    of passing.
    """
    time, signal = _checked(time, signal)
    if not low < high:
        raise MeasureError("low must lie under high")
    falls = crossings(time, signal, low, "fall")
    rises = crossings(time, signal, high, "rise")
    falls = falls[falls >= start]
    full = np.array([np.any((rises > first) & (rises < second))
                     for first, second in zip(falls[:-1], falls[1:])], dtype=bool)
    if not np.any(full):
        raise MeasureError("no full-swing period after %.3g s" % start)
    first = int(np.argmax(full))
    if full.size - first < periods:
        raise MeasureError("fewer than %d full-swing periods" % periods)
    # a fall hidden by a short swing merges two periods into one twice as long
    # as the one before it; a starting ring's periods only shorten. A ripple
    # at high on one edge is no fault, so rises are not counted
    lengths = np.diff(falls[first:])
    if not np.all(full[first:]) or np.any(lengths[1:] > 1.5 * lengths[:-1]):
        raise MeasureError("the swing falls short again after the first full period")
    period = float(np.median(lengths))
    if time[-1] - falls[-1] > 2 * period:
        raise MeasureError("no full-swing period in the last %.3g s" % (time[-1] - falls[-1]))
    return float(falls[first] - start)


def uniform(time, signals, start, stop, step):
    """Resample signals onto a uniform grid inside [start, stop]."""
    time = np.asarray(time, dtype=float)
    slack = max(1e-6 * (time[-1] - time[0]), 2 * (time[-1] - time[-2]))
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise MeasureError("window [%g, %g] is not inside the record" % (start, stop))
    grid = np.arange(max(start, time[0]), min(stop, time[-1]), step)
    return grid, [np.interp(grid, time, np.asarray(signal, dtype=float)) for signal in signals]


def fit_tones(time, signal, frequencies):
    """Least-squares phasors of known tones plus DC.

    Returns (dc, phasors) with signal ~ dc + sum Re(A_k exp(j 2 pi f_k t)).
    Tones closer than one bin of the record cannot be told apart and raise.
    """
    time, signal = _checked(time, signal)
    frequencies = [float(f) for f in frequencies]
    if not frequencies or any(f <= 0 for f in frequencies):
        raise MeasureError("tone frequencies must be positive")
    span = time[-1] - time[0]
    ordered = sorted(frequencies)
    if any(b - a < 1.0 / span for a, b in zip(ordered[:-1], ordered[1:])):
        raise MeasureError("two tones closer than 1/record")
    columns = [np.ones_like(time)]
    for f in frequencies:
        columns += [np.cos(2 * np.pi * f * time), np.sin(2 * np.pi * f * time)]
    matrix = np.column_stack(columns)
    weights = np.gradient(time)
    root = np.sqrt(weights / weights.mean())
    coefficients, _, rank, _ = np.linalg.lstsq(matrix * root[:, None], signal * root, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError("tone fit is rank deficient")
    phasors = [complex(coefficients[1 + 2 * k], -coefficients[2 + 2 * k])
               for k in range(len(frequencies))]
    return float(coefficients[0]), phasors


def gate_lo_frequency(time, gate, level, start=None, stop=None):
    """LO frequency from the rising crossings of a switch gate."""
    return frequency(time, gate, level, start, stop)


def reflection(z_in, r_reference):
    """Reflection coefficient of z_in against a real reference."""
    return (z_in - r_reference) / (z_in + r_reference)


def rf_figures(time, emf, v_port, i_port, v_if, r_source, r_load, f_rf, gate, level,
               start, stop, v_out=None, if_range=(9e6, 11e6)):
    """Transducer gain, S11 and conversion gain of a mixer from one transient.

    emf is the differential source EMF, v_port and i_port the differential
    voltage and current into the RF pins, v_if the differential voltage on
    the IF load of resistance r_load, gate one switch gate. The LO frequency
    comes from the gate crossings inside the window, so the fit runs at the
    IF that the run really made. v_out, when given, is the amplifier's
    differential output, for the conversion gain; otherwise v_if serves.
    """
    f_lo = gate_lo_frequency(time, gate, level, start, stop)
    step = 1.0 / (40.0 * f_rf)
    grid, (emf, v_port, i_port, v_if) = uniform(
        time, [emf, v_port, i_port, v_if], start, stop, step)
    f_if = f_rf - f_lo
    if not if_range[0] <= f_if <= if_range[1]:
        raise MeasureError("IF %.3f MHz outside %.1f to %.1f MHz" % (
            f_if / 1e6, if_range[0] / 1e6, if_range[1] / 1e6))
    tones = [f_rf, f_if, 2 * f_lo - f_rf, f_lo]
    source = fit_tones(grid, emf, tones)[1][0]
    voltage = fit_tones(grid, v_port, tones)[1][0]
    current = fit_tones(grid, i_port, tones)[1][0]
    output = fit_tones(grid, v_if, tones)[1][1]
    if abs(source) == 0 or abs(current) == 0:
        raise MeasureError("no RF tone in the source or the port current")
    gamma = reflection(voltage / current, r_source)
    available = abs(source) ** 2 / (8.0 * r_source)
    delivered = abs(output) ** 2 / (2.0 * r_load)
    if v_out is None:
        converted = output
    else:
        converted = fit_tones(grid, np.interp(grid, time, v_out), tones)[1][1]
    return {
        "gt_db": 10 * np.log10(delivered / available),
        "s11_db": 20 * np.log10(abs(gamma)),
        "conv_gain_db": 20 * np.log10(abs(converted) / abs(source)),
        "z_in": voltage / current,
        "f_lo": f_lo,
        "f_if": f_if,
    }


def average_power(time, supply, vdd):
    """Mean power that a supply of voltage vdd delivers over the run.

    supply is the current out of the supply into the circuit; everything the
    supply feeds, bias sources of the bench included, is in it once.
    """
    time, supply = _checked(time, supply)
    return vdd * np.trapezoid(supply, time) / (time[-1] - time[0])


def worst(values, pick=max):
    """The worst of several named figures, with its name; all must be present."""
    if not values:
        raise MeasureError("no figures to pick from")
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            raise MeasureError("figure %s is missing" % name)
    name = pick(values, key=values.get)
    return name, values[name]
