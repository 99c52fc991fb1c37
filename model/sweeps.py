"""The block-LO model away from the measured point: other LO frequencies, IFs,
switch widths and loads, from one block run's parameters."""

import numpy as np

from model.blocklo import (ModelError, Switching, average_thevenin_conductance,
                           conversion_gain, if_response, one_period, transducer_gain)


def _hand_over(time, falling, rising):
    """Midpoint between one phase's turn-off and the other's turn-on (half conductance)."""
    def crossing(g, sense):
        half = 0.5 * np.max(g)
        above = g > half
        index = np.nonzero((above[:-1] & ~above[1:]) if sense < 0 else (~above[:-1] & above[1:]))[0]
        if index.size != 1:
            raise ModelError("a phase does not switch exactly once each way in one period")
        i = index[0]
        return time[i] + (half - g[i]) * (time[i + 1] - time[i]) / (g[i + 1] - g[i])
    return 0.5 * (crossing(falling, -1) + crossing(rising, +1))


def stretched(switching, frequency, keep=60e-12):
    """The switching at another LO frequency with the same edges.

    The measured mean period is cut into its two hand-overs, each kept as it
    is over +-keep, and the plateaus between them, which are stretched or
    shrunk, so that edge times and dead time stay those of the drivers.
    """
    period = one_period(switching)
    points = period.time.size
    old_period = 1.0 / switching.frequency
    new_period = 1.0 / frequency
    time = period.time - period.time[0]
    # start the period halfway through the a plateau
    a_to_b = _hand_over(time, period.g_a, period.g_b)
    b_to_a = _hand_over(time, period.g_b, period.g_a)
    start = np.mod(b_to_a + 0.5 * np.mod(a_to_b - b_to_a, old_period), old_period)
    shift = int(round(start / old_period * points))
    g_a, g_b = np.roll(period.g_a, -shift), np.roll(period.g_b, -shift)
    first = np.mod(a_to_b - shift * old_period / points, old_period)
    second = np.mod(b_to_a - shift * old_period / points, old_period)
    if not keep < first - keep and first + keep < second - keep and second + keep < old_period:
        raise ModelError("hand-overs too close together to keep %g s around each" % keep)
    plateau = old_period - 4 * keep
    scale = (new_period - 4 * keep) / plateau
    if scale <= 0:
        raise ModelError("LO period %g s is shorter than its kept edges" % new_period)
    old = np.array([0, first - keep, first + keep, second - keep, second + keep, old_period])
    lengths = np.diff(old) * np.array([scale, 1, scale, 1, scale])
    new = np.concatenate([[0], np.cumsum(lengths)])
    grid = np.arange(points) * new_period / points
    source = np.interp(grid, new, old)
    wrapped = np.concatenate([time, [old_period]])
    pick = lambda g: np.interp(source, wrapped, np.concatenate([g, g[:1]]))
    return Switching(grid, pick(g_a), pick(g_b), 1)


def scaled(switching, factor):
    """Both phases' conductances times factor (a wider switch under the same gates)."""
    if factor <= 0:
        raise ModelError("width factor must be positive")
    return Switching(switching.time, switching.g_a * factor, switching.g_b * factor,
                     switching.periods)


def figures(switching, r_source, r_load, c_load, f_if):
    """GT and S11 from the time solution of equation 11, and GT from equation 18."""
    solved = if_response(switching, r_source, r_load, c_load, f_if)
    z_in = solved["z_in"]
    gamma = abs((z_in - r_source) / (z_in + r_source))
    held = conversion_gain(switching, r_source, r_load, c_load, f_if)
    return {
        "gt_db": 10 * np.log10(transducer_gain(solved["conversion_gain"], r_source, r_load)),
        "gt_held_db": 10 * np.log10(transducer_gain(held, r_source, r_load)),
        "s11_db": 20 * np.log10(gamma),
        "r_in_ohm": z_in.real,
        "g_t_average": average_thevenin_conductance(switching, r_source),
    }
