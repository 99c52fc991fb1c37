import numpy as np
import pytest

from benches import overlap_post
from watnap.measure import MeasureError

PERIOD = 1e-9
STEP = 1e-13


def trapezoid(time, rise, fall, delay=0.0, width=PERIOD / 2, high=1.8):
    """Gate whose 0-100% edges start at delay and at delay + width."""
    phase = np.mod(time - delay, PERIOD)
    points = [0.0, rise, width, width + fall, PERIOD]
    levels = [0.0, high, high, 0.0, 0.0]
    return np.interp(phase, points, levels)


def test_dead_time_is_negative_below_the_crossing():
    time = np.arange(0.0, 8 * PERIOD, STEP)
    gate_a = trapezoid(time, 100e-12, 100e-12)
    gate_b = trapezoid(time, 100e-12, 100e-12, delay=PERIOD / 2)
    # at 0.6 V, a falls through the level 2/3 into its edge, b rises 1/3 into its own
    gap = overlap_post.dead_time(time, gate_a, gate_b, 0.6, 1 / PERIOD)
    assert gap == pytest.approx(-100e-12 / 3, rel=0.02)
    gap = overlap_post.dead_time(time, gate_a, gate_b, 1.2, 1 / PERIOD)
    assert gap == pytest.approx(100e-12 / 3, rel=0.02)


def test_dead_time_ignores_a_partner_beyond_the_record():
    # the record ends 50 ps after a's last fall, before b's matching rise at 300 ps
    time = np.arange(0.0, 6.5e-9 + 0.05e-9, STEP)
    gate_a = trapezoid(time, 50e-12, 50e-12)
    gate_b = trapezoid(time, 50e-12, 50e-12, delay=PERIOD / 2 + 300e-12, width=0.2e-9)
    gap = overlap_post.dead_time(time, gate_a, gate_b, 0.9, 1 / PERIOD)
    assert gap == pytest.approx(300e-12, rel=0.02)


def test_figures_of_two_wide_pulses():
    time = np.arange(0.0, 8 * PERIOD, STEP)
    # a is high for 55% of the period: b rises 50 ps before a falls, and falls
    # through the level 5 ps before a rises, so the overlap is 50 ps a period
    gate_a = trapezoid(time, 20e-12, 20e-12, width=0.55e-9)
    gate_b = trapezoid(time, 20e-12, 10e-12, delay=PERIOD / 2)
    result = overlap_post.figures(time, gate_a, gate_b, 0.9)
    assert result["overlap_ps"] == pytest.approx(50.0, rel=0.02)
    assert result["dead_ps"] == pytest.approx(-50.0, rel=0.02)
    assert result["f_lo_mhz"] == pytest.approx(1000.0, rel=1e-3)


def test_figures_refuse_gates_at_two_frequencies():
    time = np.arange(0.0, 8 * PERIOD, STEP)
    gate_a = trapezoid(time, 20e-12, 20e-12)
    gate_b = trapezoid(time * 1.01, 20e-12, 20e-12, delay=PERIOD / 2)
    with pytest.raises(MeasureError):
        overlap_post.figures(time, gate_a, gate_b, 0.9)


def test_overlap_does_not_depend_on_where_the_window_cuts():
    # 8.3 periods, cut inside an overlap at both ends
    time = np.arange(0.53e-9, 8.83e-9, STEP)
    gate_a = trapezoid(time, 20e-12, 20e-12, width=0.55e-9)
    gate_b = trapezoid(time, 20e-12, 10e-12, delay=PERIOD / 2)
    overlap = overlap_post.overlap_per_period(time, gate_a, gate_b, 0.9)
    assert overlap == pytest.approx(50e-12, rel=0.01)
