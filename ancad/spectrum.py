"""Dynamic figures of a coherently sampled ADC record, taken without a window."""

import math

import numpy as np

from ancad.measure import MeasureError

# Fewer samples than this leave too few bins to tell signal from noise
MIN_SAMPLES = 64

# A frequency this close to a bin centre (in bins) counts as coherent
BIN_TOLERANCE = 1e-6


def coherent_frequency(fs, n, near):
    """The frequency of an odd number of cycles, prime to n, in n samples at fs, nearest to near."""
    if not (math.isfinite(fs) and fs > 0):
        raise MeasureError(f"sample rate {fs} is not positive")
    if int(n) != n or n < MIN_SAMPLES:
        raise MeasureError(f"record length {n} is shorter than {MIN_SAMPLES} samples")
    n = int(n)
    if not (math.isfinite(near) and 0 < near < fs / 2):
        raise MeasureError(f"frequency {near} is not between DC and Nyquist")

    target = near * n / fs
    candidates = [cycles for cycles in range(1, (n + 1) // 2, 2)
                  if math.gcd(cycles, n) == 1 and 2 * cycles < n]
    if not candidates:
        raise MeasureError(f"no odd cycle count prime to {n} fits below Nyquist")
    cycles = min(candidates, key=lambda count: (abs(count - target), count))
    return cycles * fs / n


def _power_spectrum(codes, fs, frequency):
    """Folded power by bin (0 to n/2) with DC removed, and the signal bin."""
    record = np.asarray(codes, dtype=float)
    if record.ndim != 1 or record.size == 0:
        raise MeasureError("the record is empty or not one-dimensional")
    if record.size < MIN_SAMPLES:
        raise MeasureError(f"the record has {record.size} samples, fewer than {MIN_SAMPLES}")
    if not np.all(np.isfinite(record)):
        raise MeasureError("the record holds a value that is not finite")
    if not (math.isfinite(fs) and fs > 0 and math.isfinite(frequency)):
        raise MeasureError("sample rate or frequency is not a positive number")

    n = record.size
    exact = frequency * n / fs
    signal = round(exact)
    if abs(exact - signal) > BIN_TOLERANCE:
        raise MeasureError(f"{frequency} Hz is {exact:.6f} cycles in {n} samples, not coherent")
    if not 0 < signal < n / 2:
        raise MeasureError(f"{frequency} Hz falls at DC or Nyquist or above")

    spectrum = np.abs(np.fft.fft(record - record.mean())) ** 2
    folded = spectrum[: n // 2 + 1].copy()
    folded[1 : (n + 1) // 2] += spectrum[n - 1 : n // 2 : -1]
    folded[0] = 0.0
    if folded[signal] <= 0:
        raise MeasureError("there is no signal at the signal bin")
    return folded, signal


def sndr_db(codes, fs, frequency):
    """Signal over noise plus distortion in dB, every bin but DC counted."""
    power, signal = _power_spectrum(codes, fs, frequency)
    rest = power.sum() - power[signal]
    if rest <= 0:
        raise MeasureError("the record has no noise or distortion to measure")
    return 10 * math.log10(power[signal] / rest)


def sfdr_db(codes, fs, frequency):
    """Signal over the largest other bin in dB. Harmonics above Nyquist land on their folded bin."""
    power, signal = _power_spectrum(codes, fs, frequency)
    spurs = np.delete(power, [0, signal])
    largest = spurs.max()
    if largest <= 0:
        raise MeasureError("the record has no spur to measure")
    return 10 * math.log10(power[signal] / largest)
