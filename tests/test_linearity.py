"""Known answers for ancad.linearity."""

import numpy as np
import pytest

from ancad import linearity
from ancad.measure import MeasureError


def levels_from_widths(widths, start=0.25, lsb=1.0):
    """T(1) to T(1023) for code widths of codes 1 to 1022, in LSB."""
    return start + lsb * np.concatenate(([0.0], np.cumsum(widths)))


def test_ideal_levels_read_zero_in_any_unit():
    dnl, inl = linearity.from_transitions(levels_from_widths(np.ones(1022), start=-0.5, lsb=0.98e-3))
    assert dnl.shape == (1022,) and inl.shape == (1023,)
    assert linearity.worst(dnl) < 1e-9 and linearity.worst(inl) < 1e-9


def test_missing_code_reads_minus_one_at_that_code():
    widths = np.ones(1022)
    widths[300 - 1] = 0.0
    widths[301 - 1] = 2.0
    dnl, inl = linearity.from_transitions(levels_from_widths(widths))
    assert dnl[300 - 1] == pytest.approx(-1)
    assert dnl[301 - 1] == pytest.approx(1)
    assert dnl[299 - 1] == pytest.approx(0)
    assert inl[301 - 1] == pytest.approx(-1)
    assert inl[302 - 1] == pytest.approx(0)


def test_wide_and_narrow_codes_read_their_sign_at_their_code():
    widths = np.ones(1022)
    widths[700 - 1] = 1.5
    widths[800 - 1] = 0.5
    dnl, inl = linearity.from_transitions(levels_from_widths(widths))
    assert dnl[700 - 1] == pytest.approx(0.5)
    assert dnl[800 - 1] == pytest.approx(-0.5)
    assert dnl[699 - 1] == pytest.approx(0) and dnl[701 - 1] == pytest.approx(0)
    assert inl[700 - 1] == pytest.approx(0)
    assert inl[701 - 1] == pytest.approx(0.5)
    assert inl[800 - 1] == pytest.approx(0.5)
    assert inl[801 - 1] == pytest.approx(0)


def test_endpoint_correction_removes_gain_and_offset():
    widths = np.ones(1022)
    widths[500 - 1] = 1.4
    dnl, inl = linearity.from_transitions(levels_from_widths(widths, start=3.0, lsb=2.5))
    lsb = 1022.4 / 1022
    assert dnl[500 - 1] == pytest.approx(1.4 / lsb - 1)
    assert dnl[10 - 1] == pytest.approx(1 / lsb - 1)
    assert inl[0] == pytest.approx(0) and inl[-1] == pytest.approx(0)


def test_histogram_reads_missing_and_wide_codes():
    counts = np.full(1024, 64.0)
    counts[0] = counts[1023] = 5000
    counts[300] = 0
    counts[700] = 96
    dnl, inl = linearity.from_histogram(counts)
    average = (64 * 1022 - 64 + 32) / 1022
    assert dnl[300 - 1] == pytest.approx(-1)
    assert dnl[700 - 1] == pytest.approx(96 / average - 1)
    assert dnl[700 - 1] == pytest.approx(0.5, abs=0.01)
    assert dnl[699 - 1] == pytest.approx(64 / average - 1)
    assert inl.shape == (1023,) and inl[0] == 0 and inl[-1] == pytest.approx(0)
    assert inl[701 - 1] - inl[700 - 1] == pytest.approx(dnl[700 - 1])


def test_histogram_ignores_the_end_codes():
    counts = np.full(1024, 64.0)
    first = linearity.from_histogram(counts)
    counts[0], counts[1023] = 1e6, 3
    second = linearity.from_histogram(counts)
    assert np.array_equal(first.dnl, second.dnl) and np.array_equal(first.inl, second.inl)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert linearity.worst([0.2, -0.7, 0.5]) == pytest.approx(0.7)
    assert linearity.worst([0.5, -0.7, 0.2][::-1]) == pytest.approx(0.7)
    assert linearity.worst([0.9, -0.3]) == pytest.approx(0.9)
    assert linearity.worst([-0.3, 0.9]) == pytest.approx(0.9)


@pytest.mark.parametrize("levels", [
    np.arange(1022.0),
    np.arange(1024.0),
    np.concatenate((np.arange(500.0), [498.0], np.arange(501.0, 1023.0))),
    np.where(np.arange(1023) == 40, np.nan, np.arange(1023.0)),
    np.zeros(1023),
    [],
])
def test_bad_levels_fail(levels):
    with pytest.raises(MeasureError):
        linearity.from_transitions(levels)


@pytest.mark.parametrize("counts", [
    np.zeros(1024),
    np.concatenate(([9.0], np.zeros(1022), [9.0])),
    np.full(1023, 64.0),
    np.where(np.arange(1024) == 9, np.nan, 64.0),
    np.where(np.arange(1024) == 9, -1.0, 64.0),
    [],
])
def test_bad_histograms_fail(counts):
    with pytest.raises(MeasureError):
        linearity.from_histogram(counts)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(MeasureError):
        linearity.worst([])
    with pytest.raises(MeasureError):
        linearity.worst([0.1, np.nan])
