"""Static linearity of a 10-bit converter, endpoint-corrected, in LSB."""

from typing import NamedTuple

import numpy as np

from ancad.measure import MeasureError

BITS = 10
CODES = 2**BITS


class Linearity(NamedTuple):
    dnl: np.ndarray  # codes 1 to 1022
    inl: np.ndarray  # codes 1 to 1023


def from_transitions(levels):
    """DNL and INL from transition levels T(1) to T(1023), in any unit."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES - 1,):
        raise MeasureError(f"expected {CODES - 1} transition levels, got shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("a transition level is not finite")
    steps = np.diff(levels)
    if np.any(steps < 0):
        code = int(np.argmax(steps < 0)) + 1
        raise MeasureError(f"transition levels fall after T({code})")

    # A missing code has equal levels on both sides, which we keep as DNL -1
    lsb = (levels[-1] - levels[0]) / (CODES - 2)
    if not lsb > 0:
        raise MeasureError("the transition levels span no range")
    dnl = steps / lsb - 1
    inl = (levels - levels[0]) / lsb - np.arange(CODES - 1)
    return Linearity(dnl, inl)


def from_histogram(counts):
    """DNL and INL from code counts 0 to 1023 of a ramp that overdrives both ends."""
    counts = np.asarray(counts, dtype=float)
    if counts.shape != (CODES,):
        raise MeasureError(f"expected {CODES} code counts, got shape {counts.shape}")
    if not np.all(np.isfinite(counts)) or np.any(counts < 0):
        raise MeasureError("a code count is negative or not finite")

    # The end codes collect the overdrive, so only codes 1 to 1022 have a width
    inner = counts[1:-1]
    if inner.sum() <= 0:
        raise MeasureError("the histogram is empty between the end codes")
    levels = np.concatenate(([0.0], np.cumsum(inner)))
    return from_transitions(levels)


def worst(values):
    """The largest magnitude among the values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("there are no values to pick from")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    return float(np.max(np.abs(values)))
