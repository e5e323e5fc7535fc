"""Known answers for the mismatch figures of ancad.mismatch."""

import pathlib

import pytest

from ancad import measure, mismatch
from ancad.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"

UNITS = [8, 4, 2, 1, 1, 8, 4, 2, 1, 1]
LSB_UNITS = [16, 8, 4, 2, 1, 16, 8, 4, 2, 1]


def bench_measures(gain=0.9, lsb_scale=1.0, channel_units=UNITS):
    """What cap_weights prints for an array of the given capacitors: P - N per volt on each bottom."""
    total = sum(channel_units)
    measures = {f"chan{k}": gain * units / total for k, units in enumerate(channel_units)}
    measures.update({f"lsb{k}": -gain * lsb_scale * units / 1024 for k, units in enumerate(LSB_UNITS)})
    return measures


def test_ideal_arrays_weigh_their_units_and_have_no_dnl():
    figures = mismatch.cap_weights(bench_measures())
    assert figures["u8_lsb"] == pytest.approx(256)
    assert figures["d1s_lsb"] == pytest.approx(32)
    assert figures["xu16_lsb"] == pytest.approx(16)
    assert figures["xd1_lsb"] == pytest.approx(1)
    assert figures["gain"] == pytest.approx(0.9)
    assert figures["carry_step_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)


def test_weights_follow_the_channel_sum_not_g():
    # a factor of 2 on the LSB side doubles its weights whatever g is
    for gain in (0.8, 0.95):
        figures = mismatch.cap_weights(bench_measures(gain=gain, lsb_scale=2))
        assert figures["xu1_lsb"] == pytest.approx(2)
        assert figures["lsb_scale_pct"] == pytest.approx(100)


def test_lsb_scale_error_shows_31_times_at_the_carries_either_way():
    heavy = mismatch.cap_weights(bench_measures(lsb_scale=1.01))
    light = mismatch.cap_weights(bench_measures(lsb_scale=0.99))
    assert heavy["carry_step_lsb"] == pytest.approx(0.31)
    assert light["carry_step_lsb"] == pytest.approx(0.31)
    # heavier LSB steps put T(511) higher, so code 511 narrows
    assert heavy["dnl_511_lsb"] == pytest.approx(-0.31)
    assert light["dnl_511_lsb"] == pytest.approx(0.31)


def test_thresholds_of_a_heavy_msb():
    found = dict(mismatch.NOMINAL, u8=256.5)
    levels = mismatch.thresholds(found)
    assert levels[512 - 1] == pytest.approx(512.5)
    assert levels[511 - 1] == pytest.approx(511)
    assert levels[256 - 1] == pytest.approx(256)
    steps = mismatch.dnl(levels)
    assert steps[511] == pytest.approx(0.5)
    assert steps[255] == pytest.approx(0)


def test_dnl_picks_the_worst_code_in_either_order():
    low = mismatch.dnl(mismatch.thresholds(dict(mismatch.NOMINAL, d4=128.3, d2=63.6)))
    assert max(abs(step) for step in low.values()) == pytest.approx(0.4)
    high = mismatch.dnl(mismatch.thresholds(dict(mismatch.NOMINAL, d4=127.6, d2=64.3)))
    assert max(abs(step) for step in high.values()) == pytest.approx(0.4)


def test_weights_from_the_tt_run():
    figures = mismatch.cap_weights(measure.read_measures((CASES / "cap_weights_tt.log").read_text()))
    assert figures["u8_lsb"] == pytest.approx(256, abs=0.05)
    assert figures["xu16_lsb"] == pytest.approx(16.017, abs=0.002)
    assert figures["carry_step_lsb"] == pytest.approx(0.0343, abs=0.0005)


def test_missing_garbled_or_wrong_signed_weights_fail():
    measures = bench_measures()
    with pytest.raises(MeasureError):
        mismatch.cap_weights({name: value for name, value in measures.items() if name != "lsb4"})
    with pytest.raises(MeasureError):
        mismatch.cap_weights(measures | {"chan3": float("nan")})
    with pytest.raises(MeasureError):
        mismatch.cap_weights(measures | {"lsb0": 0.0142})
    with pytest.raises(MeasureError):
        mismatch.cap_weights(measures | {"chan0": -0.227})


def search(point, start, first, count):
    """P - N and decisions of a noiseless successive approximation of a switching point."""
    rows, level, step = [], start, first
    for _ in range(count):
        decision = 1.0 if level > point else 0.0
        rows.append((level, decision))
        level += -step if decision else step
        step /= 2
    return rows


def test_switching_point_of_a_search_either_side():
    # seven decisions from a 4 mV step close the bracket to within the last step, 62.5 uV
    assert mismatch.switching_point(search(2.03e-3, 0.0, 4e-3, 7)) == pytest.approx(2.03e-3, abs=63e-6)
    assert mismatch.switching_point(search(-3.1e-3, 0.0, 4e-3, 7)) == pytest.approx(-3.1e-3, abs=63e-6)


def test_searches_that_miss_or_contradict_fail():
    rows = search(2.0e-3, 0.0, 4e-3, 7)
    with pytest.raises(MeasureError):
        mismatch.switching_point(search(20e-3, 0.0, 4e-3, 7))
    with pytest.raises(MeasureError):
        mismatch.switching_point([(level, 0.5) if k == 3 else (level, decision) for k, (level, decision) in enumerate(rows)])
    with pytest.raises(MeasureError):
        mismatch.switching_point([(level, 1 - decision) if k == 1 else (level, decision) for k, (level, decision) in enumerate(rows)])
