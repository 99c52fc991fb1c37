import numpy as np
import pytest

from layout import gate_skew
from watnap.measure import MeasureError

PERIOD = 1e-9
STEP = 1e-13


def trapezoid(time, delay, rise=60e-12, fall=25e-12, high=1.8):
    phase = np.mod(time - delay, PERIOD)
    return np.interp(phase, [0.0, rise, PERIOD / 2, PERIOD / 2 + fall, PERIOD],
                     [0.0, high, high, 0.0, 0.0])


def test_known_skew_and_its_sign():
    time = np.arange(0.0, 8 * PERIOD, STEP)
    gate_a = trapezoid(time, 0.0)
    gate_b = trapezoid(time, PERIOD / 2 + 3e-12)
    late_b = gate_skew.skew(time, gate_a, gate_b, PERIOD)
    assert late_b["fall"] == pytest.approx(3e-12, abs=0.05e-12)
    assert late_b["rise"] == pytest.approx(3e-12, abs=0.05e-12)
    early_b = gate_skew.skew(time, gate_a, trapezoid(time, PERIOD / 2 - 3e-12), PERIOD)
    assert early_b["fall"] == pytest.approx(-3e-12, abs=0.05e-12)


def test_fall_and_rise_apart():
    # GB starts 2 ps early; its slower rise (mid-level +2 ps) cancels that, its slower fall (+4 ps) does not
    time = np.arange(0.0, 8 * PERIOD, STEP)
    gate_a = trapezoid(time, 0.0, rise=60e-12, fall=25e-12)
    gate_b = trapezoid(time, PERIOD / 2 - 2e-12, rise=64e-12, fall=33e-12)
    figures = gate_skew.skew(time, gate_a, gate_b, PERIOD)
    assert figures["rise"] == pytest.approx(0.0, abs=0.05e-12)
    assert figures["fall"] == pytest.approx(2e-12, abs=0.05e-12)


def test_a_flat_gate_fails():
    time = np.arange(0.0, 8 * PERIOD, STEP)
    with pytest.raises(MeasureError):
        gate_skew.skew(time, trapezoid(time, 0.0), np.full_like(time, 0.9), PERIOD)


def test_a_garbled_record_fails():
    time = np.arange(0.0, 8 * PERIOD, STEP)
    gate_b = trapezoid(time, PERIOD / 2)
    gate_b[100] = np.nan
    with pytest.raises(MeasureError):
        gate_skew.skew(time, trapezoid(time, 0.0), gate_b, PERIOD)
