"""Known answers for the die model and the model bench's measurements."""

import copy
import json
import math
import pathlib

import numpy as np
import pytest

from ancad import linearity, model_bench, spectrum
from ancad.model import CHANNEL_REST, CODES, LSB_REST, Die, ModelError, Sampling

CASES = pathlib.Path(__file__).parent / "cases"

# C0, a 10 x 10 um cmim, in fF
UNIT_FF = 151.6


def ss_cold_figures():
    """Block figures of a nominal die at ss_cold, as the model bench measured them."""
    return json.loads((CASES / "model_ss_cold.json").read_text())


def ideal_figures(gain=0.9, lsb_scale=1.0):
    """Figures of a die with exact binary weights: one LSB on X moves N by one LSB at P."""
    figures = {}
    for channel in range(4):
        for k, units in enumerate([8, 4, 2, 1, 1, 8, 4, 2, 1, 1]):
            figures[f"chan{channel}_{k}"] = gain * units / 32
    for k, units in enumerate([16, 8, 4, 2, 1, 16, 8, 4, 2, 1]):
        figures[f"lsb_n{k}"] = gain * lsb_scale * units / 1024
        figures[f"lsb_x{k}"] = gain * lsb_scale * units / 1024 / 0.06
    figures |= {"catt_units": 2, "offset_low": 0, "offset_mid": 0, "offset_high": 0, "cm_low": -0.03,
                "cm_mid": 0, "cm_high": 0.03, "hold_offset": 0, "noise_v": 0, "vref": 1.0,
                "sample_level0": 0, "sample_level1": 1, "sample_tau0": 1e-9, "sample_tau1": 1e-9,
                "t_dec": 3e-9, "cpu_s": 0}
    return figures


def dnl_of(die, channel=0):
    """DNL of codes 1 to 1022 in LSB of VREF / 1024, without endpoint correction."""
    return np.diff(die.transitions(channel)) * CODES / die.vref - 1


# Ideal die

def test_ideal_die_converts_to_floor():
    die = Die.ideal()
    inputs = np.concatenate([np.random.default_rng(3).uniform(0, 1, 3000), [0.0, 0.5, 1 - 1e-9, 3.5 / 1024]])
    expected = np.floor(inputs * 1024).astype(int)
    assert np.array_equal(die.convert_many(2, inputs), expected)
    assert [die.convert(3, vin) for vin in inputs[:200]] == list(expected[:200])


def test_ideal_die_transitions_are_k_lsb():
    levels = Die.ideal().transitions(1)
    assert levels == pytest.approx(np.arange(1, CODES) / 1024, abs=1e-12)
    static = linearity.from_transitions(levels)
    assert linearity.worst(static.dnl) == pytest.approx(0, abs=1e-9)
    assert linearity.worst(static.inl) == pytest.approx(0, abs=1e-9)


def test_ideal_die_sndr_is_the_quantisation_limit():
    # 6.02 N + 1.76 dB at full scale, 1 dB less at -1 dBFS
    codes, frequency = model_bench.sine_record(Die.ideal(), 0)
    assert spectrum.sndr_db(codes, model_bench.SAMPLE_RATE, frequency) == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.3)


def test_decision_polarity():
    die = Die.ideal()
    assert die.decide(0, 0.3, CHANNEL_REST, LSB_REST) == 1
    assert die.decide(0, 0.7, CHANNEL_REST, LSB_REST) == 0
    with pytest.raises(ModelError):
        die.decide(4, 0.3, CHANNEL_REST, LSB_REST)
    with pytest.raises(ModelError):
        die.decide(0, 0.3, CHANNEL_REST[:9], LSB_REST)


# Design review finding 1: bottom-plate sampling keeps every threshold with a top-plate parasitic

@pytest.mark.parametrize("top_ff", [0, 10, 20, 40])
def test_top_plate_parasitic_moves_g_but_no_threshold(top_ff):
    die = Die.ideal()
    for array in die.arrays:
        array.top = top_ff / UNIT_FF
    gain = 32 / (32 + top_ff / UNIT_FF)

    # the range shift lifts P by g (VREF/2 - VIN)
    p = die.p_level(0, np.array([0.2]), np.array([CHANNEL_REST]))
    assert p[0] - 1.0 == pytest.approx(gain * 0.3, rel=1e-12)

    # and the thresholds stay at k VREF / 1024 once N is sized for the same C_P
    die.n_load = _equal_n_load(die)
    assert die.transitions(0) == pytest.approx(np.arange(1, CODES) / 1024, abs=1e-9)


def _equal_n_load(die):
    """C_N other than Catt that makes one unit on X one LSB at P for channel 0."""
    on_x = die.lsb_caps.sum() + die.x_parasitic + die.catt
    c_p = die.arrays[0].caps.sum() + die.arrays[0].top
    return (32 * c_p * die.catt + die.catt**2) / on_x - die.catt


def test_top_plate_parasitic_without_equal_n_makes_the_lsb_steps_heavy():
    # 40 fF on P alone, with N sized for none: an LSB at P shrinks with g, and the 31 LSB steps
    # below each carry come out C_T / 32 C0 heavy
    die = Die.ideal()
    die.arrays[0].top = 40 / UNIT_FF
    assert dnl_of(die)[511 - 1] == pytest.approx(-31 * die.arrays[0].top / 32, rel=1e-9)
    assert dnl_of(die, 1)[511 - 1] == pytest.approx(0, abs=1e-9)


# Design review finding 7: offset moving with N shows at codes 32m - 1

@pytest.mark.parametrize("slope", [0.01, -0.01])
def test_offset_against_common_mode_shows_at_32m_minus_1(slope):
    die = Die.ideal()
    die.offsets = (np.array([-0.03, 0.0, 0.03]), slope * np.array([-0.03, 0.0, 0.03]))
    dnl = dnl_of(die)

    # T(32m) is decided with N at VREF. T(32m - 1) is decided after its lower bits have moved N:
    # down 31 LSB when bit 5 is set (codes 63, 511), up 16 and down 15 when it is clear (31, 95).
    # A switching point of slope x N raises a threshold by -slope x that move.
    assert dnl[63 - 1] == pytest.approx(-31 * slope, abs=1e-9)
    assert dnl[511 - 1] == pytest.approx(-31 * slope, abs=1e-9)
    assert dnl[31 - 1] == pytest.approx(slope, abs=1e-9)
    assert dnl[95 - 1] == pytest.approx(slope, abs=1e-9)
    assert np.max(np.abs(dnl)) == pytest.approx(31 * abs(slope), abs=1e-9)


# Design review finding 2: SNDR at ss_cold with the sampling network's time constant as an input

def sndr_of(die):
    return min(spectrum.sndr_db(*_record(die, channel)) for channel in range(4))


def _record(die, channel):
    codes, frequency = model_bench.sine_record(copy.deepcopy(die), channel)
    return codes, model_bench.SAMPLE_RATE, frequency


def test_sndr_falls_as_the_sampling_time_constant_grows():
    die = Die.from_figures(ss_cold_figures(), model_bench.NOISE_SEED)
    measured = die.sampling.tau
    found = []
    for factor in (0, 1, 4, 16):
        scaled = copy.deepcopy(die)
        scaled.sampling = Sampling(die.sampling.levels, measured * factor)
        found.append(sndr_of(scaled))
    assert found[0] > found[1] > found[2] > found[3]
    assert found[0] - found[3] > 6


def test_a_level_independent_time_constant_is_only_a_delay():
    die = Die.ideal(seed=5)
    late = copy.deepcopy(die)
    late.sampling = Sampling(np.array([0.0, 1.0]), np.array([10e-9, 10e-9]))
    assert sndr_of(late) == pytest.approx(sndr_of(die), abs=0.2)


@pytest.mark.parametrize("spread", [2e-9, -2e-9])
def test_a_spread_of_the_time_constant_costs_its_second_harmonic(spread):
    # With tau = tau0 + spread (vin - VREF/2) over the range, a sine A sin(w t) is sampled with the
    # error tau0 A w cos(w t), a delay, plus spread A^2 w / 2 sin(2 w t). That second harmonic
    # (folded to 2 bins above DC) adds its power to the quantisation noise of LSB^2 / 12, which
    # for 2 ns costs 5.38 dB. Either sign of the spread costs the same; twice the spread, 10.3 dB.
    die = Die.ideal(seed=5)
    spread_die = copy.deepcopy(die)
    spread_die.sampling = Sampling(np.array([0.0, 1.0]), np.array([10e-9 - spread / 2, 10e-9 + spread / 2]))

    frequency = spectrum.coherent_frequency(model_bench.SAMPLE_RATE, model_bench.RECORD, model_bench.SINE_NEAR)
    amplitude = 0.5 * 10 ** (model_bench.SINE_DBFS / 20)
    harmonic = spread * amplitude**2 * 2 * math.pi * frequency / 2
    quantisation = (1 / 1024) ** 2 / 12
    loss = 10 * math.log10(1 + harmonic**2 / 2 / quantisation)
    assert loss == pytest.approx(5.38, abs=0.01)

    found = spectrum.sndr_db(*_record(die, 0)) - spectrum.sndr_db(*_record(spread_die, 0))
    assert found == pytest.approx(loss, abs=0.3)


def test_the_sample_lags_a_rising_input():
    # 10 ns behind an input rising at 1 V/us is 10 mV, about 10 LSB, below it
    die = Die.ideal()
    die.sampling = Sampling(np.array([0.0, 1.0]), np.array([10e-9, 10e-9]))
    assert die.sampling.sample(0.5, 1e6) == pytest.approx(0.49)
    assert die.convert(0, 0.5, 1e6) == 501
    assert die.convert(0, 0.5, -1e6) == 522


# Building a die from the bench's figures

def test_figures_of_an_ideal_die_give_one():
    die = Die.from_figures(ideal_figures(), 0)
    assert die.transitions(3) == pytest.approx(np.arange(1, CODES) / 1024, abs=1e-9)
    assert die.arrays[0].gain == pytest.approx(0.9)


def test_lsb_array_one_percent_heavy_or_light_shows_31_times():
    heavy = dnl_of(Die.from_figures(ideal_figures(lsb_scale=1.01), 0))
    light = dnl_of(Die.from_figures(ideal_figures(lsb_scale=0.99), 0))
    assert heavy[511 - 1] == pytest.approx(-0.31, abs=1e-9)
    assert light[511 - 1] == pytest.approx(0.31, abs=1e-9)


def test_missing_or_garbled_figures_fail():
    figures = ideal_figures()
    del figures["lsb_n3"]
    with pytest.raises(ModelError):
        Die.from_figures(figures, 0)
    with pytest.raises(ModelError):
        Die.from_figures(ideal_figures() | {"offset_mid": math.nan}, 0)
    with pytest.raises(ModelError):
        Die.from_figures(ideal_figures() | {"chan2_0": -0.2}, 0)
    with pytest.raises(ModelError):
        Die.from_figures(ideal_figures() | {"cm_high": -0.05}, 0)


def test_noise_is_drawn_from_the_die_seed():
    figures = ideal_figures() | {"noise_v": 0.5e-3}
    first = Die.from_figures(figures, 7).convert_many(0, np.full(500, 0.3))
    again = Die.from_figures(figures, 7).convert_many(0, np.full(500, 0.3))
    other = Die.from_figures(figures, 8).convert_many(0, np.full(500, 0.3))
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_noise_is_referred_to_p():
    # 0.5 mV rms at P is 0.5 mV / g at the input, so an input that far above T(512) still reads
    # below it in 16 % of the decisions
    die = Die.from_figures(ideal_figures() | {"noise_v": 0.5e-3}, 11)
    vin = 0.5 + 0.5e-3 / 0.9
    below = np.mean([die.decide(0, vin, CHANNEL_REST, LSB_REST) for _ in range(3000)])
    assert below == pytest.approx(0.1587, abs=0.025)


# Measurements of the model bench

def test_worst_of_four_channels_in_either_order():
    for heavy, light in ((1, 3), (3, 1)):
        figures = ideal_figures()
        figures[f"chan{heavy}_0"] *= 1.002
        figures[f"chan{light}_0"] *= 1.001
        report = model_bench.die_figures(Die.from_figures(figures, 0), figures)
        die = Die.from_figures(figures, 0)
        assert report["dnl_lsb"] == pytest.approx(linearity.worst(linearity.from_transitions(die.transitions(heavy)).dnl))
        assert report["dnl_lsb"] > linearity.worst(linearity.from_transitions(die.transitions(light)).dnl)
        assert report["dnl_lsb"] == pytest.approx(0.002 * 256, rel=0.05)


def test_worst_signed_keeps_the_sign():
    assert model_bench.worst_signed([0.2, -0.5, 0.4]) == -0.5
    assert model_bench.worst_signed([-0.2, 0.5, -0.4]) == 0.5


def test_catt_units_from_a_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    lines = ["X1 x XB0 cap_cmim l=10u w=10u", "X2 XB4 x cap_cmim w=10u l=10u", "X3 np x cap_cmim l=10u w=10u",
             "X4 x np cap_cmim l=10u w=10u", "X5 np cfix_up cap_cmim l=10u w=10u", "Cw1 np x 7.4f"]
    netlist.write_text("\n".join(lines) + "\n")
    assert model_bench.catt_units(netlist) == 2
    netlist.write_text("\n".join(lines + ["X6 np x cap_cmim l=10u w=10u"]) + "\n")
    assert model_bench.catt_units(netlist) == 3
    netlist.write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.catt_units(netlist)
    netlist.write_text("X3 np x cap_cmim l=10u\n" + "\n".join(lines[:2]) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.catt_units(netlist)


def decisions(times_at, offset=0.2e-3):
    """Rows of a search whose decision time follows 3 ns - 0.3 ns ln(overdrive / 1 mV)."""
    measures = {}
    for clock, overdrive in enumerate([4e-3, -2e-3, 1e-3, -0.5e-3, 0.25e-3, -0.125e-3]):
        measures[f"pn{clock}"] = offset + overdrive
        measures[f"delay{clock}"] = times_at(abs(overdrive))
    return measures


def test_decision_time_at_half_a_millivolt():
    measures = decisions(lambda overdrive: 3e-9 - 0.3e-9 * math.log(overdrive / 1e-3))
    found = model_bench.decision_time(measures, [(range(6), 0.2e-3)])
    assert found == pytest.approx(3e-9 + 0.3e-9 * math.log(2), rel=1e-6)


def test_decision_time_that_grows_with_overdrive_fails():
    measures = decisions(lambda overdrive: 3e-9 + 0.3e-9 * math.log(overdrive / 1e-3))
    with pytest.raises(model_bench.BenchError):
        model_bench.decision_time(measures, [(range(6), 0.2e-3)])
    with pytest.raises(model_bench.BenchError):
        model_bench.decision_time(measures, [(range(2), 0.2e-3)])


def test_implausible_figures_stop_the_bench():
    figures = ideal_figures()
    report = model_bench.die_figures(Die.from_figures(figures, 0), figures)
    assert report["sndr_db"] == pytest.approx(60.96, abs=0.3)
    with pytest.raises(model_bench.BenchError):
        model_bench.plausible(report | {"g": 1.3})
    with pytest.raises(model_bench.BenchError):
        model_bench.plausible(report | {"t_dec_ns": math.nan})


def test_overlapping_lsb_steps_read_as_missing_codes():
    # LSB steps 10 % heavy put T(32m - 1) 3.1 LSB above T(32m), so the codes between go missing
    heavy = Die.from_figures(ideal_figures(lsb_scale=1.1), 0)
    static, levels = model_bench.static_linearity(heavy, 0)
    assert levels[511 - 1] > levels[512 - 1]
    assert static.dnl.min() == pytest.approx(-1)
    assert linearity.worst(static.dnl) == pytest.approx(1)

    # 10 % light leaves the transfer monotonic, with code 511 3.1 LSB wide
    light = Die.from_figures(ideal_figures(lsb_scale=0.9), 0)
    static, _ = model_bench.static_linearity(light, 0)
    assert static.dnl[511 - 1] == pytest.approx(3.1, abs=0.05)
