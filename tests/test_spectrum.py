"""Known answers for ancad.spectrum."""

import math

import numpy as np
import pytest

from ancad import spectrum
from ancad.measure import MeasureError

FS = 1e6
N = 4096


def sine(amplitude, frequency, n=N, phase=0.3):
    return amplitude * np.sin(2 * np.pi * frequency / FS * np.arange(n) + phase)


def quantise(wave):
    return np.clip(np.floor(wave + 512), 0, 1023)


def test_coherent_frequency_is_odd_and_prime_to_the_length():
    frequency = spectrum.coherent_frequency(FS, N, 490e3)
    cycles = frequency * N / FS
    assert cycles == round(cycles)
    assert round(cycles) % 2 == 1 and math.gcd(round(cycles), N) == 1
    assert abs(frequency - 490e3) <= FS / N

    # 1000 samples: 3 cycles is nearest to 2.9, and 5 is skipped for 7 near 5.2
    assert spectrum.coherent_frequency(FS, 1000, 2.9e3) == pytest.approx(3e3)
    assert spectrum.coherent_frequency(FS, 1000, 5.2e3) == pytest.approx(7e3)


def test_ideal_quantised_sine_at_minus_one_dbfs():
    frequency = spectrum.coherent_frequency(FS, N, 490e3)
    codes = quantise(sine(512 * 10 ** (-1 / 20), frequency))
    assert spectrum.sndr_db(codes, FS, frequency) == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.3)


def test_known_harmonic_sets_the_sfdr():
    # third harmonic of 1503 cycles is 4509, which folds to bin 4096 - 4509 + 4096 = 3683 -> 413
    frequency = 1503 * FS / N
    wave = sine(400, frequency) + sine(400 * 10 ** (-63 / 20), 3 * frequency, phase=1.1)
    assert spectrum.sfdr_db(wave, FS, frequency) == pytest.approx(63, abs=0.01)
    assert spectrum.sndr_db(wave, FS, frequency) == pytest.approx(63, abs=0.01)

    wave += sine(400 * 10 ** (-70 / 20), 11 * FS / N)
    assert spectrum.sfdr_db(wave, FS, frequency) == pytest.approx(63, abs=0.01)
    expected = -10 * math.log10(10 ** (-63 / 10) + 10 ** (-70 / 10))
    assert spectrum.sndr_db(wave, FS, frequency) == pytest.approx(expected, abs=0.01)


def test_clipping_lowers_the_sndr():
    frequency = spectrum.coherent_frequency(FS, N, 100e3)
    clean = spectrum.sndr_db(quantise(sine(500, frequency)), FS, frequency)
    clipped = spectrum.sndr_db(quantise(sine(560, frequency)), FS, frequency)
    assert clipped < clean - 10


@pytest.mark.parametrize("codes, frequency", [
    (quantise(sine(400, 100.5 * FS / N)), 100.5 * FS / N),
    (quantise(sine(400, 101 * FS / N))[:32], 101 * FS / 32),
    (np.where(np.arange(N) == 7, np.nan, quantise(sine(400, 101 * FS / N))), 101 * FS / N),
    ([], 101 * FS / N),
    (quantise(sine(400, 101 * FS / N)), 0.0),
    (quantise(sine(400, 101 * FS / N)), FS / 2),
])
def test_bad_records_fail(codes, frequency):
    with pytest.raises(MeasureError):
        spectrum.sndr_db(codes, FS, frequency)
    with pytest.raises(MeasureError):
        spectrum.sfdr_db(codes, FS, frequency)


def test_bad_coherent_requests_fail():
    for fs, n, near in [(FS, 16, 1e3), (0.0, N, 1e3), (FS, N, 0.0), (FS, N, FS / 2), (FS, N, math.nan)]:
        with pytest.raises(MeasureError):
            spectrum.coherent_frequency(fs, n, near)
