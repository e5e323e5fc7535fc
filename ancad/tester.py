"""Transition levels of one channel from forced-code frames, as a production tester would find them.

A forced frame at FCODE = k holds the DAC where a search compares at transition k, so with the
input at a DC level v every decision on CMPO says whether v lies below T(k) (1) or not (0). For
each k from 1 to 1023 the tester puts its first frame at T(k - 1) + 1 LSB (the ideal level for
k = 1). While every frame has seen all ones or all zeros it walks out in steps of 1/4, 1/2, 1 LSB
and so on, or halves the gap between an all-ones and an all-zeros frame. Once a frame has seen
both, each next frame goes where the frames so far point to: each share of ones is turned into a
distance from the level through a Gaussian decision curve of the comparator noise, weighted by
what it tells. A transition gets a fixed number of frames, so most of its decisions fall within
a fraction of the noise of T(k), where they tell the most.

The frames of the first 32 transitions alternate 1/8 LSB either side of that aim, and the noise
is the width that fits them best. With frames closer together a fitted width comes out low,
because each transition's own level takes up part of the spread. At the end T(k) is the
maximum-likelihood level through that transition's frames, with one width fitted over the whole
sweep. Without noise the frames halve the gap until it is 1/32 LSB wide.

The histogram that the sweep is held against is a slow ramp with a fixed number of conversions
per code, from 2 LSB below the range to 2 LSB above it.
"""

import collections
import math
import numbers
import statistics
from typing import NamedTuple

import numpy as np

from ancad import linearity
from ancad.measure import MeasureError

CODES = 1024
CLOCKS_PER_CONVERSION = 16

# Frame of the forced-code mode: sample, shift, the decisions, then clocks 12 to 15 of a conversion
CLOCKS_PER_FRAME = 6

# frames that a transition may take before the sweep gives up
LIMIT = 40

NORMAL = statistics.NormalDist()


class Frame(NamedTuple):
    code: int
    level: float
    decisions: int
    ones: int


class Sweep(NamedTuple):
    levels: np.ndarray  # T(1) .. T(1023), in the unit of the input
    noise: float  # comparator noise from the first transitions' frames, same unit
    frames: list


def frame_clocks(decisions):
    """Clocks of one forced frame with the given decisions, back to back with the next."""
    if decisions < 2:
        raise MeasureError("a forced frame decides at least twice")
    return decisions + CLOCKS_PER_FRAME


async def sweep(measure, lsb, decisions=23, frames_per_transition=5, codes=range(1, CODES), calibration=32,
                spread=1 / 8, resolution=1 / 32):
    """Levels of the given transitions through measure(code, level, decisions) -> ones, a coroutine."""
    if decisions < 2 or frames_per_transition < 2 or calibration < 1:
        raise MeasureError("the sweep needs frames of two decisions or more and a calibration")
    frames = []
    noise = lsb / 8
    guess = lsb
    for index, code in enumerate(codes):
        if index == calibration:
            _, noise = estimate(frames, lsb)
        own = []
        level = guess
        step = lsb / 4
        side = 1
        while True:
            if abs(level - guess) > 16 * lsb:
                raise MeasureError(f"transition {code} lies more than 16 LSB from where the sweep looked")
            ones = await measure(code, level, decisions)
            if not isinstance(ones, numbers.Integral) or not 0 <= ones <= decisions:
                raise MeasureError(f"frame of transition {code} returned {ones!r} ones in {decisions}")
            own.append(Frame(code, level, decisions, int(ones)))
            mixed = any(0 < frame.ones < frame.decisions for frame in own)
            low = max((frame.level for frame in own if frame.ones == frame.decisions), default=-math.inf)
            high = min((frame.level for frame in own if frame.ones == 0), default=math.inf)
            if len(own) >= frames_per_transition and (mixed or high - low <= resolution * lsb):
                break
            if high - low < -0.5 * lsb:
                raise MeasureError(f"frames of transition {code} contradict each other")
            if len(own) == LIMIT:
                raise MeasureError(f"transition {code} not found within {LIMIT} frames")

            # walk out until a frame sees the transition, then aim at it
            if mixed:
                side = -side
                level = pointed(own, noise) + (side * spread * lsb if index < calibration else 0.0)
            elif high == math.inf:
                level = low + step
                step *= 2
            elif low == -math.inf:
                level = high - step
                step *= 2
            else:
                level = (low + high) / 2
        frames += own
        guess = pointed(own, noise) + lsb

    levels, fitted = estimate(frames, lsb)
    return Sweep(levels, noise if len(codes) > calibration else fitted, frames)


def pointed(frames, noise):
    """Level that a transition's frames point at, each through its share of ones on a Gaussian
    decision curve of the given width, weighted by the information that the share carries."""
    total = weight = 0.0
    for frame in frames:
        share = min(max(frame.ones / frame.decisions, 0.5 / frame.decisions), 1 - 0.5 / frame.decisions)
        z = NORMAL.inv_cdf(share)
        information = frame.decisions * NORMAL.pdf(z) ** 2 / (share * (1 - share))
        total += information * (frame.level + noise * z)
        weight += information
    return total / weight


def estimate(frames, lsb):
    """Maximum-likelihood levels of every transition in the frames, and the common noise width."""
    if not frames:
        raise MeasureError("no frames to estimate from")
    per_code = collections.Counter(frame.code for frame in frames)
    codes = sorted(per_code)
    width = max(per_code.values())
    level = np.zeros((len(codes), width))
    count = np.zeros((len(codes), width))
    ones = np.zeros((len(codes), width))
    filled = dict.fromkeys(codes, 0)
    row = {code: index for index, code in enumerate(codes)}
    for frame in frames:
        if not 0 <= frame.ones <= frame.decisions or frame.decisions <= 0:
            raise MeasureError(f"frame of transition {frame.code} has {frame.ones} ones in {frame.decisions}")
        if not math.isfinite(frame.level):
            raise MeasureError(f"frame of transition {frame.code} has no level")
        i, j = row[frame.code], filled[frame.code]
        level[i, j], count[i, j], ones[i, j] = frame.level, frame.decisions, frame.ones
        filled[frame.code] += 1
    level[count == 0] = np.nan
    level = np.where(np.isnan(level), np.nanmean(level, axis=1, keepdims=True), level)

    # the noise width that gives the sweep its highest likelihood, on a log grid
    best = None
    for noise in lsb * np.geomspace(1e-3, 2.0, 100):
        found = _levels(level, count, ones, noise)
        likelihood = _log_likelihood(found, level, count, ones, noise)
        if best is None or likelihood > best[0]:
            best = (likelihood, noise, found)
    _, noise, found = best

    levels = np.full(CODES - 1, np.nan)
    levels[np.array(codes) - 1] = found
    return levels, float(noise)


def _levels(level, count, ones, noise):
    """Level of each row at which the likelihood's slope is zero, by bisection."""
    low = np.nanmin(level, axis=1) - 10 * noise
    high = np.nanmax(level, axis=1) + 10 * noise
    for _ in range(45):
        middle = (low + high) / 2
        rising = _slope(middle, level, count, ones, noise) > 0
        low = np.where(rising, middle, low)
        high = np.where(rising, high, middle)
    return (low + high) / 2


def _slope(transition, level, count, ones, noise):
    z = (transition[:, None] - level) / noise
    slope = ones * _mills(z) - (count - ones) * _mills(-z)
    return np.sum(slope, axis=1)


def _log_likelihood(transition, level, count, ones, noise):
    z = (transition[:, None] - level) / noise
    return float(np.sum(ones * _log_cdf(z) + (count - ones) * _log_cdf(-z)))


def _erfcx(x):
    """exp(x^2) erfc(x) for x >= 0 (Numerical Recipes' erfcc, relative error below 1.2e-7)."""
    t = 1 / (1 + 0.5 * x)
    poly = (-1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 + t * (-0.18628806 + t * (
        0.27886807 + t * (-1.13520398 + t * (1.48851587 + t * (-0.82215223 + t * 0.17087277)))))))))
    return t * np.exp(poly)


def _log_cdf(z):
    """log of the standard normal distribution function, also far into its lower tail."""
    x = np.abs(z) / math.sqrt(2)
    scaled = _erfcx(x)
    lower = np.log(scaled / 2) - x * x
    upper = np.log1p(-scaled * np.exp(-x * x) / 2)
    return np.where(z < 0, lower, upper)


def _mills(z):
    """Density over distribution function of the standard normal, phi(z) / Phi(z)."""
    x = np.abs(z) / math.sqrt(2)
    scaled = _erfcx(x)
    density = np.exp(-x * x)
    tail = math.sqrt(2 / math.pi) / scaled
    upper = math.sqrt(2 / math.pi) * density / (2 - scaled * density)
    return np.where(z < 0, tail, upper)


def ramp(lsb, hits):
    """Input levels of a slow ramp with the given conversions per code, 2 LSB beyond each end."""
    if hits < 1:
        raise MeasureError("a histogram needs at least one conversion per code")
    steps = np.arange(-2 * hits, (CODES + 2) * hits)
    return (steps + 0.5) * lsb / hits


def histogram(codes):
    """Counts of codes 0 to 1023."""
    codes = np.asarray(codes)
    if codes.size == 0 or np.any((codes < 0) | (codes >= CODES)):
        raise MeasureError("codes must lie from 0 to 1023")
    return np.bincount(codes, minlength=CODES)


def dnl_errors(exact, swept, counts):
    """Largest DNL differences in LSB among the die's exact transitions, the sweep's levels and a
    ramp histogram's counts: sweep against histogram, and each against the die."""
    exact = linearity.from_transitions(exact).dnl
    swept = linearity.from_transitions(swept).dnl
    counted = linearity.from_histogram(counts).dnl
    return {"dnl_diff_lsb": linearity.worst(swept - counted),
            "sweep_dnl_err_lsb": linearity.worst(swept - exact),
            "histogram_dnl_err_lsb": linearity.worst(counted - exact)}


def cycle_ratio(sweep_cycles, conversions):
    """Clocks of the sweep over clocks of a histogram with this many conversions."""
    if not sweep_cycles > 0 or not conversions > 0:
        raise MeasureError("the sweep and the histogram must both take clocks")
    return sweep_cycles / (conversions * CLOCKS_PER_CONVERSION)
