import pytest

from watnap.trim import TrimError, best_code, largest_step, range_ends


def linear(code):
    return 800e6 + code * 4e6


def test_nearest_code_of_a_linear_ring():
    code, seen = best_code(linear)
    assert code == 29
    assert len(seen) <= 8


def test_code_just_above_the_target_wins_when_nearer():
    table = {code: 897e6 + (code - 30) * 19e6 for code in range(64)}
    code, _ = best_code(table.get)
    assert code == 31


def test_code_just_below_the_target_wins_when_nearer():
    table = {code: 913e6 + (code - 30) * 19e6 for code in range(64)}
    code, _ = best_code(table.get)
    assert code == 30


def test_tie_goes_to_the_lower_code():
    table = {code: 905e6 + (code - 30) * 20e6 for code in range(64)}
    code, _ = best_code(table.get)
    assert code == 30


def test_out_of_reach_returns_the_nearest_end():
    assert best_code(lambda code: 700e6 + code * 1e6)[0] == 63
    assert best_code(lambda code: 950e6 + code * 1e6)[0] == 0


def test_dead_low_codes_count_as_zero():
    code, seen = best_code(lambda code: 0.0 if code < 10 else 700e6 + code * 5e6)
    assert code == 43
    assert seen[0] == 0.0


def test_missing_frequency_fails():
    with pytest.raises(TrimError):
        best_code(lambda code: None)


def test_falling_frequency_fails():
    with pytest.raises(TrimError):
        best_code(lambda code: 1000e6 - code * 4e6 if code != 63 else 930e6)


def test_largest_step_in_either_order():
    assert largest_step({30: 900e6, 31: 918e6, 32: 930e6}) == pytest.approx(18e6)
    assert largest_step({30: 900e6, 31: 912e6, 32: 930e6}) == pytest.approx(18e6)


def test_largest_step_needs_a_pair_in_band():
    with pytest.raises(TrimError):
        largest_step({0: 700e6, 63: 1100e6})


def test_range_ends_of_a_running_ring():
    assert range_ends({0: 700e6, 32: 900e6, 63: 1100e6}) == (700e6, 1100e6)


def test_dead_code_zero_fails_at_the_range_end():
    _, seen = best_code(lambda code: 0.0 if code < 10 else 700e6 + code * 5e6)
    with pytest.raises(TrimError, match="code 0 does not oscillate"):
        range_ends(seen)


def test_dead_top_code_fails_at_the_range_end():
    with pytest.raises(TrimError, match="code 63 does not oscillate"):
        range_ends({0: 700e6, 63: 0.0})


def test_unmeasured_end_fails():
    with pytest.raises(TrimError, match="code 63 was not measured"):
        range_ends({0: 700e6})
