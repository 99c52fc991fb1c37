"""Known answers of the block-LO model, "Analytical passive mixer power gain models"
(Lont et al., ISCAS 2010)."""

import json

import numpy as np
import pytest

from model import blocklo, parameters
from model.blocklo import ModelError, SwitchConductance, Switching

F_LO = 915e6


def db(ratio):
    return 10 * np.log10(ratio)


def trapezoid_gates(edge, vdd=1.8, frequency=F_LO, periods=4, step=0.2e-12):
    """Complementary 50% gates with linear edges of `edge` seconds, crossing at VDD/2."""
    period = 1 / frequency
    time = np.arange(0, periods * period, step)
    phase = np.mod(time, period)
    half = period / 2

    def pulse(start):
        t = np.mod(phase - start, period)
        rise = np.clip((t + edge / 2) / edge, 0, 1) if edge > 0 else (t >= 0) * 1.0
        fall = np.clip((half + edge / 2 - t) / edge, 0, 1) if edge > 0 else (t < half) * 1.0
        return vdd * np.minimum(rise, fall) * (t < half + edge / 2) + vdd * (
            t > period - edge / 2) * np.clip((t - period + edge / 2) / edge, 0, 1)

    return time, pulse(0.0), pulse(half)


# section V-B, Table I: the block LO's one simultaneous match
def test_table_one_match_at_9_47_ohm():
    g_max = 1 / 9.47
    r_source, r_load = blocklo.matched_source_load(g_max)
    assert r_source == pytest.approx(100.0, abs=0.05)
    assert r_load == pytest.approx(118.9, abs=0.05)


def test_table_one_pair_matches_both_ports():
    g_max = 1 / 9.47
    r_source, r_load = blocklo.matched_source_load(g_max)
    g_t = blocklo.average_thevenin_conductance(g_max, r_source)
    g_c = blocklo.conversion_gain(g_max, r_source, r_load)
    assert blocklo.input_resistance(g_t, g_c, r_source) == pytest.approx(r_source, rel=1e-9)
    assert blocklo.output_impedance(g_t).real == pytest.approx(r_load, rel=1e-9)
    # matched output: available and transducer gains agree (section III-B)
    r_out = blocklo.output_impedance(g_t).real
    assert blocklo.available_gain(g_c, r_source, r_load, r_out) == pytest.approx(
        blocklo.transducer_gain(g_c, r_source, r_load), rel=1e-9)


def test_block_conversion_gain_known_value():
    # (19) with 27 ohm switches, 100 ohm source and 144 ohm load
    g_c = blocklo.conversion_gain(1 / 27, 100, 144)
    assert g_c == pytest.approx(2 * 144 / np.pi / (54 + 100 + 144), rel=1e-12)
    assert g_c == pytest.approx(0.30763, abs=1e-5)
    assert db(blocklo.transducer_gain(g_c, 100, 144)) == pytest.approx(-5.804, abs=0.002)


def test_ideal_switch_limit_is_four_over_pi_squared():
    for g_max in (1e3, 1e6):
        g_c = blocklo.conversion_gain(g_max, 100, 100)
        assert blocklo.transducer_gain(g_c, 100, 100) == pytest.approx(4 / np.pi ** 2, rel=1e-3)
    switching = Switching.block(1e6)
    g_c = blocklo.conversion_gain(switching, 100, 100)
    assert blocklo.transducer_gain(g_c, 100, 100) == pytest.approx(4 / np.pi ** 2, rel=1e-3)
    # a finite switch is below the limit
    assert blocklo.transducer_gain(blocklo.conversion_gain(1 / 10, 100, 100), 100, 100) < (
        0.9 * 4 / np.pi ** 2)


def test_block_record_equals_closed_forms():
    g_max = 1 / 27
    switching = Switching.block(g_max)
    assert blocklo.average_thevenin_conductance(switching, 100) == pytest.approx(
        g_max / (2 + 100 * g_max), rel=1e-9)
    assert blocklo.conversion_gain(switching, 100, 144) == pytest.approx(
        blocklo.conversion_gain(g_max, 100, 144), rel=1e-5)
    assert np.mean(blocklo.m_prime(switching, 100)) == pytest.approx(2 / np.pi, rel=1e-5)


def test_thevenin_conductance_and_mixing_function_signs():
    assert blocklo.mixing_function(0.05, 0.0, 100) == 1.0
    assert blocklo.mixing_function(0.0, 0.05, 100) == -1.0
    assert blocklo.mixing_function(0.0, 0.0, 100) == 0.0
    # (4): R_S and two switches in series
    assert blocklo.thevenin_conductance(0.05, 0.0, 100) == pytest.approx(1 / (100 + 40))
    # both phases equally on: a balanced lattice, no EMF, g seen at the IF port
    assert blocklo.mixing_function(0.05, 0.05, 100) == 0.0
    assert blocklo.thevenin_conductance(0.05, 0.05, 100) == pytest.approx(0.05)


def test_dead_time_raises_the_held_gain():
    # each phase on for 40% of the period: |M'(0)| = sin(0.4 pi) (2/pi) / 0.8,
    # g_T average 0.8 g_T, so G_c = g_T0 (2/pi) sin(0.4 pi) / (0.8 g_T0 + G_L)
    g_max, points = 1 / 27, 10000
    time = np.arange(points) / (points * F_LO)
    phase = np.arange(points) / points
    g_a = np.where((phase >= 0.05) & (phase < 0.45), g_max, 0.0)
    g_b = np.where((phase >= 0.55) & (phase < 0.95), g_max, 0.0)
    switching = Switching(time, g_a, g_b)
    g_t0 = g_max / (2 + 100 * g_max)
    expected = g_t0 * 2 / np.pi * np.sin(0.4 * np.pi) / (0.8 * g_t0 + 1 / 144)
    assert blocklo.conversion_gain(switching, 100, 144) == pytest.approx(expected, rel=1e-4)
    assert expected > blocklo.conversion_gain(g_max, 100, 144)


def test_time_varying_converges_to_static_as_edges_vanish():
    switch = SwitchConductance.square_law(k=0.035, threshold=0.45, top=1.8)
    g_max = float(switch(1.8))
    static = db(blocklo.transducer_gain(blocklo.conversion_gain(g_max, 100, 144), 100, 144))
    errors = []
    for edge in (100e-12, 30e-12, 10e-12, 2e-12):
        time, gate_a, gate_b = trapezoid_gates(edge)
        switching = Switching.from_gates(time, gate_a, gate_b, switch, 0.9,
                                         points_per_period=5000)
        g_c = blocklo.conversion_gain(switching, 100, 144)
        errors.append(abs(db(blocklo.transducer_gain(g_c, 100, 144)) - static))
    assert errors[0] > 0.05
    assert all(later < earlier for earlier, later in zip(errors, errors[1:]))
    assert errors[-1] < 0.01


def test_time_solution_meets_equation_19_with_a_large_capacitor():
    switching = Switching.block(1 / 27, F_LO, 200)
    solved = blocklo.if_response(switching, 100, 144, 200e-12, 0.5e6, if_periods=1,
                                 settle=0.2e-6)
    assert solved["conversion_gain"] == pytest.approx(
        blocklo.conversion_gain(1 / 27, 100, 144), rel=2e-3)
    # with the RF off the LO, the image takes half of what equation 27 sends
    # back at the RF: R_in = 1 / (g_T (1 - 2 G_c / pi)) - R_S
    g_t = blocklo.average_thevenin_conductance(1 / 27, 100)
    g_c = blocklo.conversion_gain(1 / 27, 100, 144)
    assert solved["z_in"].real == pytest.approx(1 / (g_t * (1 - 2 * g_c / np.pi)) - 100,
                                                rel=5e-3)


def test_without_a_capacitor_the_input_sees_two_switches_and_the_load():
    # an ideal block LO keeps g_T constant, so the gain does not depend on C_L,
    # but with no C_L the IF follows the RF and R_in tends to 2 r_on + R_L
    switching = Switching.block(1 / 27, F_LO, 400)
    solved = blocklo.if_response(switching, 100, 144, 1e-14, 1e6, if_periods=1, settle=0)
    assert solved["conversion_gain"] == pytest.approx(0.30763, abs=1e-4)
    assert solved["z_in"].real == pytest.approx(2 * 27 + 144, rel=2e-3)


def test_negative_conductance_fails():
    with pytest.raises(ModelError, match="negative"):
        SwitchConductance([0.0, 0.9, 1.8], [0.0, -0.01, 0.03])
    with pytest.raises(ModelError, match="negative"):
        blocklo.thevenin_conductance(-0.01, 0.0, 100)
    with pytest.raises(ModelError, match="negative"):
        blocklo.conversion_gain(-0.04, 100, 144)


def test_gate_record_without_an_edge_fails():
    switch = SwitchConductance.square_law(k=0.035, threshold=0.45, top=1.8)
    time = np.linspace(0, 10e-9, 2001)
    stuck = np.full_like(time, 1.8)
    _, gate_a, _ = trapezoid_gates(30e-12, step=5e-12)
    with pytest.raises(ModelError, match="rising edges"):
        Switching.from_gates(time, stuck, np.zeros_like(time), switch, 0.9)
    with pytest.raises(ModelError, match="gate b"):
        Switching.from_gates(time, np.interp(time, np.arange(gate_a.size) * 5e-12, gate_a),
                             np.zeros_like(time), switch, 0.9)


def test_missing_and_garbled_parameters_fail(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        parameters.load_parameters(tmp_path)
    record = dict(corner="tt", r_source=100, r_load=144, c_load=1e-11, v_mcm=0.25, level=0.9,
                  start=0, stop=1e-8, f_if=1e7, sweep="sweep.txt", gates="gates.txt")
    (tmp_path / "model.json").write_text(json.dumps(record))
    with pytest.raises(ModelError, match="sweep.txt is missing"):
        parameters.load_parameters(tmp_path)
    (tmp_path / "sweep.txt").write_text("0 0\n0.9 0.01\n1.8 nan-ish\n")
    with pytest.raises(ModelError, match="not numbers"):
        parameters.load_parameters(tmp_path)


def test_parameters_round_trip(tmp_path):
    switch = SwitchConductance.square_law(k=0.035, threshold=0.45, top=1.8)
    time, gate_a, gate_b = trapezoid_gates(20e-12, step=1e-12)
    np.savetxt(tmp_path / "sweep.txt", np.column_stack([switch.gate_voltage,
                                                        switch.conductance]))
    np.savetxt(tmp_path / "gates.txt", np.column_stack([time, gate_a, gate_b]))
    record = dict(corner="tt", r_source=100, r_load=144, c_load=1e-11, v_mcm=0.25, level=0.9,
                  start=0, stop=float(time[-1]), f_if=1e7, sweep="sweep.txt",
                  gates="gates.txt")
    (tmp_path / "model.json").write_text(json.dumps(record))
    loaded = parameters.load_parameters(tmp_path)
    switching = loaded.switching()
    assert switching.frequency == pytest.approx(F_LO, rel=1e-6)
    assert switching.periods == 3
