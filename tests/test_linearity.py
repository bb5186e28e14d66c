import pytest

from hagstone.linearity import backsteps, codes_seen, dnl_inl, fit_step, peak

LEVELS = 31


def ideal(step=0.031, offset=-0.46):
    return [offset + index * step for index in range(LEVELS)]


def test_codes_seen_counts_distinct_codes():
    assert codes_seen([0, 0, 1, 3, 3, 31]) == 4


def test_backsteps_on_a_rising_staircase():
    assert backsteps([0, 0, 1, 2, 2, 3]) == 0


def test_backsteps_counts_each_decrease():
    assert backsteps([0, 1, 2, 1, 2, 3, 2]) == 2


def test_backsteps_sees_a_falling_ramp():
    assert backsteps(list(range(31, -1, -1))) == 31


def test_ideal_levels_give_zero_dnl_and_inl():
    dnl, inl = dnl_inl(ideal())
    assert peak(dnl) < 1e-6
    assert peak(inl) < 1e-6


def test_gain_error_is_fitted_out():
    step, _ = fit_step(ideal(step=0.034))
    assert step == pytest.approx(0.034, rel=1e-6)
    dnl, inl = dnl_inl(ideal(step=0.034))
    assert peak(inl) < 1e-6


def test_one_late_transition():
    levels = ideal(step=1.0, offset=0.0)
    levels[10] += 0.3
    dnl, inl = dnl_inl(levels)
    assert dnl[9] == pytest.approx(0.3, abs=1e-3)
    assert dnl[10] == pytest.approx(-0.3, abs=1e-3)
    assert inl[10] == pytest.approx(0.15, abs=1e-3)
    assert peak(inl) == pytest.approx(0.15, abs=1e-3)


def test_early_transition_has_the_other_sign():
    levels = ideal(step=1.0, offset=0.0)
    levels[10] -= 0.3
    dnl, inl = dnl_inl(levels)
    assert dnl[9] == pytest.approx(-0.3, abs=1e-3)
    assert inl[10] == pytest.approx(-0.15, abs=1e-3)


def test_bow_is_halved_by_the_fitted_line():
    middle = (LEVELS - 1) / 2
    levels = [index + 0.4 * (1 - ((index - middle) / middle) ** 2) for index in range(LEVELS)]
    _, inl = dnl_inl(levels)
    assert peak(inl) == pytest.approx(0.2, abs=2e-3)


@pytest.mark.parametrize("values", [[0.1, -0.5, 0.3], [0.3, -0.5, 0.1], [-0.5, 0.3, 0.1]])
def test_peak_takes_the_largest_magnitude_in_any_order(values):
    assert peak(values) == 0.5


def test_falling_levels_are_refused():
    levels = ideal()
    levels[5], levels[6] = levels[6], levels[5]
    with pytest.raises(ValueError, match="rise"):
        dnl_inl(levels)


def test_too_few_levels_are_refused():
    with pytest.raises(ValueError, match="three"):
        fit_step([0.0, 1.0])
