import math

import numpy as np
import pytest

from hagstone.spectrum import sfdr_db, sndr_db

POINTS = 128
CYCLES = 61


def tone(cycles, amplitude, phase=0.3):
    index = np.arange(POINTS)
    return amplitude * np.sin(2 * np.pi * cycles * index / POINTS + phase)


def test_sndr_of_one_spur():
    record = tone(CYCLES, 1.0) + tone(17, 0.01)
    assert sndr_db(record, CYCLES) == pytest.approx(40.0, abs=0.01)


def test_sndr_catches_a_doubled_spur():
    record = tone(CYCLES, 1.0) + tone(17, 0.02)
    assert sndr_db(record, CYCLES) == pytest.approx(40.0 - 20 * math.log10(2), abs=0.01)


def test_sndr_sums_every_spur():
    record = tone(CYCLES, 1.0) + tone(17, 0.01) + tone(40, 0.003)
    expected = -10 * math.log10(0.01**2 + 0.003**2)
    assert sndr_db(record, CYCLES) == pytest.approx(expected, abs=0.01)


def test_sndr_ignores_offset():
    record = tone(CYCLES, 1.0) + tone(17, 0.01) + 0.4
    assert sndr_db(record, CYCLES) == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("low, high", [(0.01, 0.003), (0.003, 0.01)])
def test_sfdr_takes_the_largest_spur_in_either_order(low, high):
    record = tone(CYCLES, 1.0) + tone(9, low) + tone(50, high)
    assert sfdr_db(record, CYCLES) == pytest.approx(40.0, abs=0.01)


def test_sfdr_reads_the_tone_at_its_own_bin():
    record = tone(CYCLES, 1.0) + tone(9, 0.01)
    assert sfdr_db(record, 9) == pytest.approx(-40.0, abs=0.01)


def test_ideal_five_bit_quantizer():
    amplitude = 16 * 10 ** (-0.5 / 20)
    codes = np.clip(np.floor(tone(CYCLES, amplitude) + 16), 0, 31)
    assert 29.5 < sndr_db(codes, CYCLES) < 33.0


def test_incoherent_record_is_refused():
    with pytest.raises(ValueError, match="coherent"):
        sndr_db(tone(32, 1.0), 32)


def test_short_record_is_refused():
    with pytest.raises(ValueError, match="too few"):
        sfdr_db([0.0, 1.0, 0.0], 1)


def test_record_without_the_tone_is_refused():
    with pytest.raises(ValueError, match="no signal"):
        sndr_db(tone(17, 1.0), CYCLES)
