"""Known answers of the spectrum code."""

import math

import numpy as np
import pytest

from measure import spectrum

COUNT = 4096
CYCLES = 301


def tone(cycles, amplitude=1.0, phase=0.0):
    n = np.arange(COUNT)
    return amplitude * np.sin(2 * math.pi * cycles * n / COUNT + phase)


def test_one_spur_sets_both_figures():
    record = tone(CYCLES) + tone(3 * CYCLES, 10 ** (-60 / 20), 0.3)
    sndr, sfdr = spectrum.sndr_sfdr(record, CYCLES)
    assert sndr == pytest.approx(60.0, abs=0.01)
    assert sfdr == pytest.approx(60.0, abs=0.01)


def test_two_spurs_in_either_order():
    for first, second in ((-55, -70), (-70, -55)):
        record = tone(CYCLES) + tone(700, 10 ** (first / 20)) + tone(1500, 10 ** (second / 20))
        sndr, sfdr = spectrum.sndr_sfdr(record, CYCLES)
        expected = -10 * math.log10(10 ** (first / 10) + 10 ** (second / 10))
        assert sfdr == pytest.approx(55.0, abs=0.01)
        assert sndr == pytest.approx(expected, abs=0.01)


def test_ten_bit_quantisation():
    amplitude = 511.5
    record = np.round(tone(CYCLES, amplitude))
    sndr, _ = spectrum.sndr_sfdr(record, CYCLES)
    assert sndr == pytest.approx(6.02 * 10 + 1.76, abs=0.3)


def test_offset_is_not_an_error():
    sndr, sfdr = spectrum.sndr_sfdr(tone(CYCLES) + 5.0 + tone(900, 1e-3), CYCLES)
    assert sndr == pytest.approx(60.0, abs=0.01)
    assert sfdr == pytest.approx(60.0, abs=0.01)


def test_coherent_cycles():
    assert spectrum.coherent_cycles(8192, 1 / 8) == 1025
    assert spectrum.coherent_cycles(8192, 0.45) == 3687
    with pytest.raises(ValueError):
        spectrum.coherent_cycles(1000, 0.1)


@pytest.mark.parametrize("record, cycles", [
    (np.array([]), CYCLES),
    (np.full(COUNT, np.nan), CYCLES),
    (tone(CYCLES)[:-1], CYCLES),
    (tone(256), 256),
    (np.zeros(COUNT), CYCLES),
])
def test_bad_records_fail(record, cycles):
    with pytest.raises(ValueError):
        spectrum.sndr_sfdr(record, cycles)
