"""The tester sweep against converters whose transitions are known."""

import asyncio

import numpy as np
import pytest

from ancad import tester
from ancad.measure import MeasureError

LSB = 1.0 / 1024


def known_levels(shift=0.2137):
    """Ideal levels with code 511 0.5 LSB narrow, code 100 0.7 LSB wide and code 700 missing, off
    the bisection's grid by a fraction of an LSB."""
    widths = np.ones(1022)
    widths[511 - 1] = 0.5
    widths[512 - 1] = 1.5
    widths[100 - 1] = 1.7
    widths[101 - 1] = 0.3
    widths[700 - 1] = 0.0
    widths[701 - 1] = 2.0
    return (1.0 + shift + np.concatenate(([0.0], np.cumsum(widths)))) * LSB


def run(levels, noise=0.0, seed=1, **options):
    rng = np.random.default_rng(seed)

    async def measure(code, level, decisions):
        margin = levels[code - 1] - level + rng.normal(0.0, noise, decisions)
        return int(np.sum(margin > 0))

    return asyncio.run(tester.sweep(measure, LSB, **options))


def test_noiseless_levels_inside_the_last_bracket():
    levels = known_levels()
    found = run(levels)
    assert np.max(np.abs(found.levels - levels)) < LSB / 32
    dnl = np.diff(found.levels) / LSB - 1
    assert dnl[511 - 1] == pytest.approx(-0.5, abs=0.03)
    assert dnl[512 - 1] == pytest.approx(0.5, abs=0.03)
    assert dnl[101 - 1] == pytest.approx(-0.7, abs=0.03)
    assert dnl[700 - 1] == pytest.approx(-1.0, abs=0.03)


def test_noisy_levels_and_noise_width():
    levels = known_levels()
    found = run(levels, noise=0.1 * LSB)
    error = (found.levels - levels) / LSB
    assert np.sqrt(np.mean(error**2)) < 0.015
    assert np.max(np.abs(error)) < 0.06
    assert found.noise / LSB == pytest.approx(0.1, rel=0.3)


def test_frames_gather_at_the_level_with_noise():
    levels = known_levels()
    found = run(levels, noise=0.16 * LSB, codes=range(1, 121))
    distance = np.array([frame.level - levels[frame.code - 1] for frame in found.frames]) / LSB
    assert np.sqrt(np.mean(distance**2)) < 0.15
    assert len(found.frames) < 5.5 * 120
    assert found.noise / LSB == pytest.approx(0.16, rel=0.2)
    error = (found.levels[:120] - levels[:120]) / LSB
    assert np.sqrt(np.mean(error**2)) < 0.025


def test_pointed_level_of_known_shares():
    noise = 0.2 * LSB
    at = 10 * LSB
    half = tester.Frame(5, at, 20, 10)
    assert tester.pointed([half], noise) == pytest.approx(at)

    # 84 % ones lies one noise width below the transition
    above = tester.Frame(5, at, 100, 84)
    below = tester.Frame(5, at, 100, 16)
    assert tester.pointed([above], noise) == pytest.approx(at + 0.2 * LSB, rel=1e-3)
    assert tester.pointed([below], noise) == pytest.approx(at - 0.2 * LSB, rel=1e-3)
    for pair in ([above, half], [half, above]):
        assert at < tester.pointed(pair, noise) < at + 0.2 * LSB


def test_levels_beyond_the_first_bracket_are_found():
    for shift in (5.0, -0.9):
        levels = known_levels(shift)
        found = run(levels, codes=range(1, 40))
        assert np.max(np.abs(found.levels[:39] - levels[:39])) < LSB / 32
        assert np.all(np.isnan(found.levels[39:]))


def test_frames_are_counted_in_clocks():
    found = run(known_levels(), codes=range(1, 11), decisions=8)
    assert all(frame.decisions == 8 for frame in found.frames)
    assert all(sum(frame.code == code for frame in found.frames) >= 5 for code in range(1, 11))
    assert tester.frame_clocks(8) == 14
    with pytest.raises(MeasureError):
        tester.frame_clocks(1)


def test_garbled_frames_fail():
    with pytest.raises(MeasureError):
        tester.estimate([tester.Frame(3, 3 * LSB, 8, 9)], LSB)
    with pytest.raises(MeasureError):
        tester.estimate([tester.Frame(3, float("nan"), 8, 4)], LSB)
    with pytest.raises(MeasureError):
        tester.estimate([], LSB)
    with pytest.raises(MeasureError):
        run(known_levels(20.0), codes=range(1, 3))
    for garbled in (24, -1, None, 2.5):
        async def measure(code, level, decisions, garbled=garbled):
            return garbled
        with pytest.raises(MeasureError):
            asyncio.run(tester.sweep(measure, LSB, codes=range(1, 3)))


def test_ramp_and_histogram():
    levels = tester.ramp(LSB, 64)
    assert len(levels) == 1028 * 64
    assert levels[0] == pytest.approx(-2 * LSB + LSB / 128)
    assert levels[-1] == pytest.approx(1026 * LSB - LSB / 128)
    codes = np.clip(np.floor(levels / LSB), 0, 1023).astype(int)
    counts = tester.histogram(codes)
    assert counts[0] == 192 and counts[1023] == 192 and np.all(counts[1:-1] == 64)
    with pytest.raises(MeasureError):
        tester.histogram([0, 1024])
    with pytest.raises(MeasureError):
        tester.ramp(LSB, 0)


# The sweep against the die and against a histogram

def ramp_counts(levels, hits=64):
    """Code counts of a noiseless ramp with the given hits a code through the given transitions."""
    return tester.histogram(np.searchsorted(levels, tester.ramp(LSB, hits)))


def test_dnl_errors_of_a_level_off_by_a_known_amount():
    exact = known_levels()
    swept = exact.copy()
    swept[300 - 1] += 0.05 * LSB
    errors = tester.dnl_errors(exact, swept, ramp_counts(exact))
    assert errors["sweep_dnl_err_lsb"] == pytest.approx(0.05, abs=1e-3)
    assert errors["histogram_dnl_err_lsb"] < 1 / 64 + 1e-3
    assert errors["dnl_diff_lsb"] == pytest.approx(0.05, abs=1 / 64 + 1e-3)


def test_dnl_errors_of_a_histogram_with_hits_moved():
    exact = known_levels()
    counts = ramp_counts(exact)
    counts[400] -= 10
    counts[401] += 10
    errors = tester.dnl_errors(exact, exact, counts)
    assert errors["histogram_dnl_err_lsb"] == pytest.approx(10 / 64, abs=1 / 64)
    assert errors["sweep_dnl_err_lsb"] == pytest.approx(0, abs=1e-9)


def test_dnl_errors_pick_the_worst_code_in_either_order():
    exact = known_levels()
    counts = ramp_counts(exact)
    for first, second in ((0.03, 0.07), (0.07, 0.03)):
        swept = exact.copy()
        swept[200 - 1] += first * LSB
        swept[600 - 1] -= second * LSB
        assert tester.dnl_errors(exact, swept, counts)["sweep_dnl_err_lsb"] == pytest.approx(0.07, abs=1e-3)


def test_dnl_errors_fail_on_a_missing_or_garbled_input():
    exact = known_levels()
    counts = ramp_counts(exact)
    swept = exact.copy()
    swept[500] = np.nan
    with pytest.raises(MeasureError):
        tester.dnl_errors(exact, swept, counts)
    with pytest.raises(MeasureError):
        tester.dnl_errors(exact, exact[:-1], counts)
    with pytest.raises(MeasureError):
        tester.dnl_errors(exact, exact, counts[:-1])
    bad = counts.copy()
    bad[10] = -1
    with pytest.raises(MeasureError):
        tester.dnl_errors(exact, exact, bad)


def test_cycle_ratio():
    # 14-clock frames over a 64-hit histogram of 1028 codes at 16 clocks a conversion
    assert tester.cycle_ratio(86_320, 1028 * 64) == pytest.approx(86_320 / 1_052_672)
    with pytest.raises(MeasureError):
        tester.cycle_ratio(0, 1028 * 64)
    with pytest.raises(MeasureError):
        tester.cycle_ratio(86_320, 0)
