import json
from pathlib import Path

import numpy as np
import pytest

from watnap import measure
from watnap.spice import SimulationError, read_wrdata

CASES = Path(__file__).parent / "cases"


def load(name):
    return json.loads((CASES / name).read_text())


def mixer_waveforms(case, step=1e-12):
    time = np.arange(0, case["stop"] + step, step)
    f_rf, f_lo = case["f_rf"], case["f_lo"]
    f_if = f_rf - f_lo
    z_in = complex(*case["z_in"])
    source = case["emf"] * np.exp(1j * case["emf_phase"])
    current = source / (case["r_source"] + z_in)
    rf = np.exp(2j * np.pi * f_rf * time)
    emf = np.real(source * rf)
    v_port = np.real(current * z_in * rf)
    i_port = np.real(current * rf)
    v_if = (case["dc"]
            + case["if_amplitude"] * np.cos(2 * np.pi * f_if * time + case["if_phase"])
            + case["lo_feedthrough"] * np.cos(2 * np.pi * f_lo * time)
            + case["image_amplitude"] * np.cos(2 * np.pi * (2 * f_lo - f_rf) * time))
    gate = 0.9 + 0.9 * np.tanh(np.sin(2 * np.pi * f_lo * time) / 0.1)
    return time, emf, v_port, i_port, v_if, gate


def figures(case, **changes):
    time, emf, v_port, i_port, v_if, gate = mixer_waveforms(case)
    arguments = dict(time=time, emf=emf, v_port=v_port, i_port=i_port, v_if=v_if,
                     r_source=case["r_source"], r_load=case["r_load"], f_rf=case["f_rf"],
                     gate=gate, level=0.9, start=case["start"], stop=case["stop"])
    arguments.update(changes)
    return measure.rf_figures(**arguments)


def test_fit_recovers_gain_and_match_with_the_if_1_mhz_off_nominal():
    case = load("rf_if_offset.json")
    result = figures(case)
    assert result["f_if"] == pytest.approx(11e6, rel=1e-3)
    assert result["gt_db"] == pytest.approx(case["expect_gt_db"], abs=0.05)
    assert result["s11_db"] == pytest.approx(case["expect_s11_db"], abs=0.05)
    assert result["conv_gain_db"] == pytest.approx(case["expect_conv_gain_db"], abs=0.05)
    assert result["z_in"] == pytest.approx(complex(*case["z_in"]), rel=1e-3)


def test_fit_at_the_nominal_if_reads_low_when_the_lo_has_moved():
    case = load("rf_if_offset.json")
    time, _, _, _, v_if, _ = mixer_waveforms(case)
    window = (time >= case["start"]) & (time <= case["stop"])
    _, phasors = measure.fit_tones(time[window], v_if[window], [10e6])
    assert 20 * np.log10(abs(phasors[0]) / case["if_amplitude"]) < -1.0


def test_swapped_voltage_and_current_is_caught():
    case = load("rf_if_offset.json")
    time, emf, v_port, i_port, v_if, gate = mixer_waveforms(case)
    swapped = figures(case, v_port=i_port, i_port=v_port)
    assert swapped["s11_db"] > -1.0


def test_halved_load_voltage_reads_6_db_lower():
    case = load("rf_if_offset.json")
    time, emf, v_port, i_port, v_if, gate = mixer_waveforms(case)
    half = figures(case, v_if=case["dc"] + (v_if - case["dc"]) / 2)
    assert half["gt_db"] == pytest.approx(case["expect_gt_db"] - 6.0206, abs=0.05)


def test_doubled_load_resistance_reads_3_db_lower():
    case = load("rf_if_offset.json")
    result = figures(case, r_load=2 * case["r_load"])
    assert result["gt_db"] == pytest.approx(case["expect_gt_db"] - 3.0103, abs=0.05)


def test_if_outside_its_window_fails():
    case = load("rf_if_far.json")
    with pytest.raises(measure.MeasureError):
        figures(case)


def test_window_outside_the_record_fails():
    case = load("rf_if_offset.json")
    with pytest.raises(measure.MeasureError):
        figures(case, stop=case["stop"] + 100e-9)


def test_fit_rejects_tones_closer_than_the_record_resolves():
    time = np.arange(0, 100e-9, 1e-11)
    with pytest.raises(measure.MeasureError):
        measure.fit_tones(time, np.cos(2 * np.pi * 1e8 * time), [100e6, 105e6])


def test_fit_rejects_garbled_input():
    time = np.arange(0, 100e-9, 1e-11)
    signal = np.cos(2 * np.pi * 1e8 * time)
    signal[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.fit_tones(time, signal, [100e6])
    with pytest.raises(measure.MeasureError):
        measure.fit_tones(time, signal[:-1], [100e6])
    with pytest.raises(measure.MeasureError):
        measure.fit_tones(time[::-1], signal[::-1], [100e6])


def clock(case):
    period = 1 / case["frequency"]
    time = np.arange(0, case["periods"] * period, case["step"])
    phase = (time % period) / period
    rise = case["edge"] / period
    high_end = case["duty"]
    level = np.clip(phase / rise, 0, 1)
    level = np.where(phase > high_end, np.clip(1 - (phase - high_end) / rise, 0, 1), level)
    return time, case["high"] * level


def test_frequency_and_duty_of_a_known_clock():
    case = load("clock_duty40.json")
    time, signal = clock(case)
    assert measure.frequency(time, signal, 0.9) == pytest.approx(case["frequency"], rel=1e-4)
    assert measure.duty_cycle(time, signal, 0.9) == pytest.approx(case["duty"], abs=0.002)
    inverted = case["high"] - signal
    assert measure.duty_cycle(time, inverted, 0.9) == pytest.approx(1 - case["duty"], abs=0.002)


def test_frequency_of_a_flat_line_fails():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.zeros_like(time), 0.9)


def test_settling_time_of_an_exponential():
    case = load("settle_exponential.json")
    time = np.arange(0, case["stop"], 0.1e-9)
    after = np.clip(time - case["start"], 0, None)
    signal = case["final"] + case["step_size"] * np.exp(-after / case["tau"])
    settled = measure.settling_time(time, signal, case["final"], case["tolerance"], case["start"])
    assert settled == pytest.approx(case["expect_time"], rel=2e-3)
    rising = case["final"] - case["step_size"] * np.exp(-after / case["tau"])
    assert measure.settling_time(time, rising, case["final"], case["tolerance"],
                                 case["start"]) == pytest.approx(case["expect_time"], rel=2e-3)


def test_unsettled_record_fails():
    case = load("settle_exponential.json")
    time = np.arange(0, 300e-9, 0.1e-9)
    signal = case["final"] + case["step_size"] * np.exp(-time / case["tau"])
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, signal, case["final"], case["tolerance"])


def test_worst_picks_the_largest_in_either_order():
    assert measure.worst({"tap": 200.0, "freq": 450.0}) == ("freq", 450.0)
    assert measure.worst({"freq": 450.0, "tap": 200.0}) == ("freq", 450.0)
    assert measure.worst({"a": -3.0, "b": -1.0}, pick=min) == ("a", -3.0)
    assert measure.worst({"b": -1.0, "a": -3.0}, pick=min) == ("a", -3.0)


def test_worst_of_a_missing_figure_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst({"tap": 200.0, "freq": None})
    with pytest.raises(measure.MeasureError):
        measure.worst({})


def test_wrdata_reads_and_measures():
    time, signal = read_wrdata(CASES / "wrdata_good.txt")
    assert measure.frequency(time, signal, 0.9) == pytest.approx(500e6, rel=1e-3)


def test_garbled_wrdata_fails():
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "wrdata_garbled.txt")


def test_spans_to_next_pairs_each_start_with_the_first_later_end():
    # the end at 1.0 equals a start and does not pair with it; the last start has no end
    spans = measure.spans_to_next([1.0, 2.0, 5.0], [0.5, 1.0, 1.5, 2.5, 3.0])
    assert list(spans) == pytest.approx([0.5, 0.5])


def clock_edges(frequency, stop, delay=0.0):
    return np.arange(1, int(stop * frequency)) / frequency + delay


def test_edges_per_period_of_a_divider_by_8():
    lo = clock_edges(1.2e9, 100e-9)
    divided = lo[3::8] + 150e-12
    counts = measure.edges_per_period(lo, divided[divided < lo[-1]])
    assert counts.size >= 10
    assert np.all(counts == 8)


def test_edges_per_period_catches_a_lost_and_a_doubled_edge():
    lo = clock_edges(1.0e9, 60e-9)
    divided = list(lo[2::8] + 100e-12)
    lost = divided[:3] + divided[4:]
    assert sorted(measure.edges_per_period(lo, np.array(lost)[:-1]))[-1] == 16
    doubled = sorted(divided + [divided[2] + 4e-9])
    counts = measure.edges_per_period(lo, np.array(doubled)[:-1])
    assert sorted(counts)[:2] == [4, 4]


def test_edges_per_period_by_4_reads_4_not_8():
    lo = clock_edges(1.0e9, 50e-9)
    counts = measure.edges_per_period(lo, lo[1::4][:-1] + 50e-12)
    assert np.all(counts == 4)


def test_edges_per_period_rejects_bad_input():
    lo = clock_edges(1.0e9, 50e-9)
    with pytest.raises(measure.MeasureError):
        measure.edges_per_period(lo, lo[:1])
    with pytest.raises(measure.MeasureError):
        measure.edges_per_period(lo[10:], lo[::8])
    with pytest.raises(measure.MeasureError):
        measure.edges_per_period(lo, lo[::8][::-1])
    with pytest.raises(measure.MeasureError):
        measure.edges_per_period([], lo[::8])


def square_wave(time, frequency):
    return np.where((time * frequency) % 1 < 0.5, 1.8, 0.0)


def test_steady_frequency_of_a_running_clock():
    time = np.arange(0, 40e-9, 1e-12)
    signal = square_wave(time, 915e6)
    assert measure.steady_frequency(time, signal, 0.9, 0, 40e-9) == pytest.approx(915e6, rel=1e-3)


def test_steady_frequency_refuses_a_drifting_clock_either_way():
    time = np.arange(0, 40e-9, 1e-12)
    first, second = square_wave(time, 900e6), square_wave(time, 930e6)
    speeding = np.where(time < 20e-9, first, second)
    slowing = np.where(time < 20e-9, second, first)
    for signal in (speeding, slowing):
        with pytest.raises(measure.MeasureError):
            measure.steady_frequency(time, signal, 0.9, 0, 40e-9)
    # 3.3% apart passes a looser bound
    assert measure.steady_frequency(time, speeding, 0.9, 0, 40e-9, drift=0.05) == pytest.approx(
        915e6, rel=0.02)


def ring_start(t_on, stall=None, gap=None):
    """A 1 GHz gate from 1.8 V, silent until t_on, then 40 ns of growing swing.

    Its amplitude doubles every 2 ns from 10 mV about 0.9 V until it clips at
    the rails; stall cuts the swing to 0.2 V from that time, gap makes the one
    period holding it a small one.
    """
    time = np.arange(0, 80e-9, 2e-12)
    grow = np.clip(0.01 * 2 ** ((time - t_on) / 2e-9), 0, 2.0)
    wave = 0.9 + 0.9 * grow * np.sin(2 * np.pi * 1e9 * (time - t_on))
    wave = np.where(time < t_on, 1.8, np.clip(wave, 0, 1.8))
    if stall is not None:
        wave = np.where(time > stall, 0.9 + 0.1 * np.sin(2 * np.pi * 1e9 * time), wave)
    if gap is not None:
        inside = (time > gap) & (time < gap + 1e-9)
        wave = np.where(inside, 0.9 + 0.1 * np.sin(2 * np.pi * 1e9 * time), wave)
    return time, wave


def test_full_swing_start_of_a_growing_ring():
    # 10 mV to 0.72 V of amplitude (the 10% and 90% levels' distance from
    # mid-rail) takes log2(72) x 2 ns = 12.34 ns; the first fall through 0.18 V
    # in a full period follows within one period
    time, wave = ring_start(10e-9)
    start = measure.full_swing_start(time, wave, 0.18, 1.62, start=2e-9)
    assert 8e-9 + 12.3e-9 < start < 8e-9 + 12.34e-9 + 1.01e-9


def test_full_swing_start_moves_with_the_start():
    early = measure.full_swing_start(*ring_start(10e-9), 0.18, 1.62, start=2e-9)
    late = measure.full_swing_start(*ring_start(20e-9), 0.18, 1.62, start=2e-9)
    assert late - early == pytest.approx(10e-9, abs=1.01e-9)


def test_full_swing_start_from_another_reference():
    time, wave = ring_start(10e-9)
    assert (measure.full_swing_start(time, wave, 0.18, 1.62, start=2e-9)
            - measure.full_swing_start(time, wave, 0.18, 1.62, start=5e-9)) == pytest.approx(3e-9)


def test_a_stalling_ring_fails():
    with pytest.raises(measure.MeasureError, match="last"):
        measure.full_swing_start(*ring_start(10e-9, stall=50e-9), 0.18, 1.62)


def test_a_short_period_after_the_start_fails():
    with pytest.raises(measure.MeasureError, match="short again"):
        measure.full_swing_start(*ring_start(10e-9, gap=40e-9), 0.18, 1.62)


def test_a_ring_that_never_starts_fails():
    time = np.arange(0, 80e-9, 2e-12)
    with pytest.raises(measure.MeasureError, match="no full-swing"):
        measure.full_swing_start(time, np.full(time.size, 1.8), 0.18, 1.62)


def test_full_swing_start_refuses_garbled_input():
    time, wave = ring_start(10e-9)
    with pytest.raises(measure.MeasureError):
        measure.full_swing_start(time, wave[:-3], 0.18, 1.62)
    with pytest.raises(measure.MeasureError):
        measure.full_swing_start(time, wave, 1.62, 0.18)
    wave = wave.copy()
    wave[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.full_swing_start(time, wave, 0.18, 1.62)


def test_a_ripple_at_the_high_level_is_no_fault():
    time, wave = ring_start(10e-9)
    rippled = wave.copy()
    edge = np.nonzero((time > 30e-9) & (wave > 1.62))[0][0]
    rippled[edge + 3:edge + 6] = 1.6
    assert measure.full_swing_start(time, rippled, 0.18, 1.62, start=2e-9) == pytest.approx(
        measure.full_swing_start(time, wave, 0.18, 1.62, start=2e-9))
