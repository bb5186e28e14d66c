import numpy as np
import pytest

from hagstone.linearity import dnl_inl, levels_from_counts, peak
from hagstone.model import GROUPS, fit_gain, percentile_95, random_sigma, systematic_offsets


def test_groups_cover_every_comparator_once():
    positions = [k for group in GROUPS for k in group]
    assert sorted(positions) == list(range(1, 32))
    assert GROUPS[0][:4] == [1, 2, 3, 4]


def test_levels_from_counts_of_an_ideal_ramp():
    counts = [50] + [128] * 30 + [70]
    levels = levels_from_counts(counts)
    assert len(levels) == 31
    assert levels[0] == 50
    assert levels[1] - levels[0] == 128
    dnl, inl = dnl_inl(levels)
    assert peak(dnl) < 1e-9 and peak(inl) < 1e-9


def test_levels_from_counts_gives_the_dnl_of_a_wide_code():
    counts = [50] + [128] * 30 + [70]
    counts[10] = 192
    counts[11] = 64
    dnl, _ = dnl_inl(levels_from_counts(counts))
    assert dnl[9] == pytest.approx(0.5, abs=0.01)
    assert dnl[10] == pytest.approx(-0.5, abs=0.01)


def test_levels_from_counts_refuses_missing_codes_and_bad_input():
    counts = [50] + [128] * 30 + [70]
    counts[5] = 0
    with pytest.raises(ValueError, match="missing"):
        levels_from_counts(counts)
    with pytest.raises(ValueError):
        levels_from_counts([0] + [128] * 31)
    with pytest.raises(ValueError):
        levels_from_counts([10, -1, 5, 10])
    with pytest.raises(ValueError):
        levels_from_counts(["a"] * 32)


def test_fit_gain_known_slope_and_sign():
    inputs = [-0.35, -0.1, 0.1, 0.35]
    held = [0.86 * value + 0.002 for value in inputs]
    assert fit_gain(inputs, held) == pytest.approx(0.86, rel=1e-9)
    assert fit_gain(inputs, [-value for value in held]) == pytest.approx(-0.86, rel=1e-9)


def test_fit_gain_refuses_too_few_or_flat_inputs():
    with pytest.raises(ValueError):
        fit_gain([0.1, 0.2], [0.08, 0.17])
    with pytest.raises(ValueError):
        fit_gain([0.1, 0.1, 0.1], [0.08, 0.09, 0.1])


def test_systematic_offsets_average_repeats_and_need_every_comparator():
    offsets = {k: [0.001 * k] for k in range(1, 32)}
    offsets[28] = [0.028, 0.030]
    result = systematic_offsets(offsets)
    assert result[0] == pytest.approx(0.001)
    assert result[27] == pytest.approx(0.029)
    del offsets[7]
    with pytest.raises(ValueError, match="7"):
        systematic_offsets(offsets)


def test_random_sigma_known_answer_without_the_systematic_part():
    rng = np.random.default_rng(3)
    systematic = [0.002 * np.sin(k) for k in range(1, 32)]
    draws = rng.normal(0.0, 0.004, size=(2, 31))
    seeded = {k: [systematic[k - 1] + draws[0, k - 1], systematic[k - 1] + draws[1, k - 1]] for k in range(1, 32)}
    sigma, count = random_sigma(seeded, systematic)
    assert count == 62
    assert sigma == pytest.approx(np.std(draws, ddof=1), rel=1e-9)
    assert 0.003 < sigma < 0.005


def test_random_sigma_needs_62_offsets():
    systematic = [0.0] * 31
    with pytest.raises(ValueError, match="62"):
        random_sigma({k: [0.001] for k in range(1, 32)}, systematic)


def test_percentile_95_both_orders_and_known_answer():
    values = list(np.linspace(0.0, 1.0, 101))
    assert percentile_95(values) == pytest.approx(0.95)
    assert percentile_95(values[::-1]) == pytest.approx(0.95)
    assert percentile_95([0.1] * 99 + [5.0]) == pytest.approx(0.1)


def test_percentile_95_refuses_few_or_garbled_values():
    with pytest.raises(ValueError):
        percentile_95([0.1] * 10)
    with pytest.raises(ValueError):
        percentile_95([0.1] * 99 + [float("nan")])
