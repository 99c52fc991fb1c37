import numpy as np
import pytest

from benches import core_post
from watnap.measure import MeasureError
from watnap.spice import SimulationError

PERIOD = 1e-9
STEP = 1e-13


def trapezoid(time, rise, fall, delay=0.0, high=1.8):
    """Gate whose 0-100% edges start at delay and at delay + PERIOD / 2."""
    phase = np.mod(time - delay, PERIOD)
    points = [0.0, rise, PERIOD / 2, PERIOD / 2 + fall, PERIOD]
    levels = [0.0, high, high, 0.0, 0.0]
    return np.interp(phase, points, levels)


def gates(rise_a, fall_a, rise_b, fall_b, periods=8):
    time = np.arange(0.0, periods * PERIOD, STEP)
    return (time, trapezoid(time, rise_a, fall_a),
            trapezoid(time, rise_b, fall_b, delay=PERIOD / 2))


def test_overlap_of_symmetric_100_ps_edges():
    time, gate_a, gate_b = gates(100e-12, 100e-12, 100e-12, 100e-12)
    # each crossing spends 1/3 of the edge with both gates above 0.6 V, twice a period
    overlap = core_post.overlap_time(time, gate_a, gate_b, 0.6, 1 / PERIOD)
    assert overlap == pytest.approx(2 * 100e-12 / 3, rel=0.02)
    swapped = core_post.overlap_time(time, gate_b, gate_a, 0.6, 1 / PERIOD)
    assert swapped == pytest.approx(overlap, rel=1e-6)


def test_no_overlap_above_the_crossing():
    time, gate_a, gate_b = gates(100e-12, 100e-12, 100e-12, 100e-12)
    assert core_post.overlap_time(time, gate_a, gate_b, 1.2, 1 / PERIOD) == 0.0


def test_overlap_fails_when_both_gates_stay_on():
    time = np.arange(0.0, 4e-9, STEP)
    high = np.full_like(time, 1.8)
    with pytest.raises(MeasureError):
        core_post.overlap_time(time, high, high, 0.6, 1 / PERIOD)


def test_edges_keep_rise_and_fall_apart():
    time, gate_a, _ = gates(100e-12, 40e-12, 100e-12, 40e-12)
    rise, fall = core_post.edge_time(time, gate_a)
    assert rise == pytest.approx(60e-12, rel=0.02)
    assert fall == pytest.approx(24e-12, rel=0.02)


def test_fast_fall_pulls_the_crossing_down():
    time, gate_a, gate_b = gates(100e-12, 40e-12, 100e-12, 40e-12)
    # falling 1.8 V in 40 ps meets rising 1.8 V in 100 ps at 1.8 x 40 / 140
    level = core_post.crossing_level(time, gate_a, gate_b)
    assert level == pytest.approx(1.8 * 40 / 140, rel=0.02)
    assert core_post.crossing_level(time, gate_b, gate_a) == pytest.approx(level, rel=1e-6)


def test_flat_gate_has_no_edges():
    time = np.arange(0.0, 4e-9, STEP)
    with pytest.raises(MeasureError):
        core_post.edge_time(time, np.full_like(time, 0.9))


def test_garbled_or_short_records_fail(tmp_path):
    narrow = tmp_path / "narrow.dat"
    narrow.write_text("".join("%g 1 2 3\n" % t for t in np.linspace(3e-7, 7e-7, 50)))
    with pytest.raises(SimulationError):
        core_post.load(narrow)
    short = tmp_path / "short.dat"
    short.write_text("".join(" ".join(["%g" % t] + ["1"] * 9) + "\n"
                             for t in np.linspace(3e-7, 6e-7, 50)))
    with pytest.raises(SimulationError):
        core_post.load(short)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("3e-7 1 2 3 4 5 6 7 8 9\n3.1e-7 1 2 x 4 5 6 7 8 9\n")
    with pytest.raises(SimulationError):
        core_post.load(garbled)
