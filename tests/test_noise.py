import math

import pytest

from model import noise

R_S = 100.0


def test_ideal_block_lo_folds_all_source_noise():
    # ideal switches, square LO: F_dsb = pi^2 / 8, 0.91 dB
    g = 1 / R_S
    factor = noise.noise_factor_dsb(R_S, g, g * g, 2 / math.pi, 0.0, 27)
    assert factor == pytest.approx(math.pi ** 2 / 8, rel=1e-9)
    assert noise.noise_figure_db(factor) == pytest.approx(0.912, abs=1e-3)


def test_switch_resistance_adds_its_own_noise():
    # static r_on: F_dsb = pi^2 / 8 (1 + 2 r_on / R_S)
    r_on = 20.0
    g = 1 / (R_S + 2 * r_on)
    factor = noise.noise_factor_dsb(R_S, g, g * g, 2 / math.pi, 0.0, 27)
    assert factor == pytest.approx(math.pi ** 2 / 8 * 1.4, rel=1e-9)
    quiet = noise.noise_factor_dsb(R_S, g, g * g, 2 / math.pi, 0.0, 27, excess=0.5)
    assert quiet == pytest.approx(math.pi ** 2 / 8 * 1.2, rel=1e-9)


def test_if_chain_noise_adds_as_a_resistance():
    # an IF chain whose noise is that of 1 kohm behind the quad
    g = 1 / R_S
    chain = noise.thermal_voltage_density(1000.0, 27)
    factor = noise.noise_factor_dsb(R_S, g, g * g, 2 / math.pi, chain, 27)
    assert factor == pytest.approx(1100 / (2 * R_S * 4 / math.pi ** 2), rel=1e-9)


def test_thermal_density_is_4ktr():
    assert noise.thermal_voltage_density(50.0, 26.85) == pytest.approx(
        4 * 1.380649e-23 * 300.0 * 50.0, rel=1e-12)


def test_period_jitter_from_white_frequency_noise():
    # S_f = 2 f^3 sigma^2 for sigma = 1 ps at 1 GHz
    assert noise.period_jitter(2000.0, 1e9) == pytest.approx(1e-12, rel=1e-9)
    assert noise.period_jitter(8000.0, 1e9) == pytest.approx(2e-12, rel=1e-9)


def test_jitter_loses_signal_only_as_exp():
    sigma = math.sqrt(math.log(2)) / (2 * math.pi * 1e9)
    assert noise.jitter_signal_loss(sigma, 1e9) == pytest.approx(0.5, rel=1e-9)
    assert noise.jitter_signal_loss(0.0, 1e9) == 1.0


def test_impossible_records_fail():
    with pytest.raises(ValueError):
        noise.thermal_voltage_density(-1.0, 27)
    with pytest.raises(ValueError):
        noise.switch_excess(1e-9, -5.0)
    # a g_T that swings to twice the source's conductance half the time
    # would need negative switch noise
    with pytest.raises(ValueError):
        noise.thevenin_noise_resistance(R_S, 1 / R_S, 2 / R_S ** 2)
    with pytest.raises(ValueError):
        noise.noise_factor_dsb(R_S, 1 / R_S, 1 / R_S ** 2, 1.2, 0.0, 27)
    with pytest.raises(ValueError):
        noise.noise_factor_dsb(R_S, 1 / R_S, 1 / R_S ** 2, 0.6, -1e-18, 27)
    with pytest.raises(ValueError):
        noise.noise_figure_db(0.5)
