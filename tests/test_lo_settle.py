"""Known answers for the settling figures of benches/lo_settle_post.py."""

import numpy as np
import pytest

from benches.lo_settle_post import period_frequencies, step_settling, time_constant
from watnap.measure import MeasureError

STEP, END = 100e-9, 400e-9


def ring(f_before, f_after, tau, dt=1e-12, stop=END):
    """A square-ish wave whose frequency steps at STEP and settles exponentially."""
    time = np.arange(0, stop, dt)
    freq = np.where(time < STEP, f_before,
                    f_after + (f_before - f_after) * np.exp(-(time - STEP) / tau))
    phase = 2 * np.pi * np.cumsum(freq) * dt
    return time, 0.9 + 0.9 * np.tanh(np.sin(phase) / 0.1), freq


@pytest.mark.parametrize("f_before, f_after", [(1000e6, 900e6), (900e6, 1000e6)])
def test_time_constant_and_settling_of_an_exponential(f_before, f_after):
    tau = 8e-9
    time, gate, _ = ring(f_before, f_after, tau)
    mid, freq = period_frequencies(time, gate, 0.9)
    final, settle = step_settling(mid, freq, STEP, END, 1e-3)
    assert final == pytest.approx(f_after, rel=1e-4)
    # |f - f_after| = 100 MHz e^(-t/tau) reaches 0.1% of f_after at tau ln(100e6 / (1e-3 f_after))
    expected = tau * np.log(abs(f_before - f_after) / (1e-3 * f_after))
    assert settle == pytest.approx(expected, abs=1.5 / f_after)
    assert time_constant(mid, freq, STEP, END, final) == pytest.approx(tau, rel=0.05)


def test_twice_the_time_constant_reads_twice():
    fits = []
    for tau in (5e-9, 10e-9):
        time, gate, _ = ring(1000e6, 900e6, tau)
        mid, freq = period_frequencies(time, gate, 0.9)
        final, _ = step_settling(mid, freq, STEP, END, 1e-3)
        fits.append(time_constant(mid, freq, STEP, END, final))
    assert fits[1] / fits[0] == pytest.approx(2.0, rel=0.05)


def test_a_ring_still_moving_at_the_end_fails():
    time, gate, _ = ring(1000e6, 900e6, 200e-9)
    mid, freq = period_frequencies(time, gate, 0.9)
    with pytest.raises(MeasureError):
        step_settling(mid, freq, STEP, END, 1e-3)


def test_a_stopped_ring_fails():
    time = np.arange(0, END, 1e-12)
    with pytest.raises(MeasureError):
        period_frequencies(time, np.zeros_like(time), 0.9)
