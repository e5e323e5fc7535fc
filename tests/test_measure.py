"""Known answers for the bench figures of ancad.measure."""

import math
import pathlib
import subprocess
import sys

import pytest

from ancad import measure

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent


def test_conv_figures_from_log():
    figures = measure.conv(measure.read_measures((CASES / "conv_good.log").read_text()))
    assert figures["code_err_lsb"] == 2
    assert figures["vref_hold_mv"] == pytest.approx(0.05, abs=1e-9)
    assert "vgb_step_lsb" not in figures


def test_code_error_picks_the_worst_in_either_order():
    assert measure.code_error([3, 345, 682, 1020], [3, 341, 682, 1020]) == 4
    assert measure.code_error([7, 341, 682, 1019], [3, 341, 682, 1020]) == 4
    assert measure.code_error([3, 341, 680, 1020], [3, 341, 682, 1020]) == 2


def test_code_error_rejects_what_is_no_code():
    with pytest.raises(measure.MeasureError):
        measure.code_error([3.5], [3])
    with pytest.raises(measure.MeasureError):
        measure.code_error([1024], [1020])
    with pytest.raises(measure.MeasureError):
        measure.code_error([3, 341], [3, 341, 682])


def test_start_clock_counts_rises_after_enable():
    # EN at the fall of clock 4, hold 3 ns after rise 5: the first rise
    assert measure.start_clock(50e-9 + 4.5 * 62.5e-9, 50e-9 + 5 * 62.5e-9 + 3e-9) == 1
    # one clock late
    assert measure.start_clock(50e-9 + 4.5 * 62.5e-9, 50e-9 + 6 * 62.5e-9 + 3e-9) == 2
    with pytest.raises(measure.MeasureError):
        measure.start_clock(400e-9, 300e-9)


WAKE = {"t_en1": 331e-9, "t_hold1": 366e-9, "t_en2": 2623e-9, "t_hold2": 2677e-9,
        "vgb_hold1": 1.55, "vgb_hold2": 1.54, "code_again": 3, "pn_first": 0.4512, "pn_again": 0.4511}


def test_wake_takes_the_worse_of_two_wakes():
    assert measure.wake(WAKE | {"code_a": 3, "code_b": 1017})["code_err_lsb"] == 3
    assert measure.wake(WAKE | {"code_a": 6, "code_b": 1020})["code_err_lsb"] == 3
    late = measure.wake(WAKE | {"code_a": 3, "code_b": 1020, "t_hold2": 2677e-9 + 62.5e-9})
    assert late["start_clock"] == 2
    assert measure.wake(WAKE | {"code_a": 3, "code_b": 1020})["vgb_hold_v"] == 1.54


def test_wake_step_is_the_late_kick_against_the_repeat_in_either_sign():
    figures = measure.wake(WAKE | {"code_a": 3, "code_b": 1020})
    assert figures["vgb_step_lsb"] == pytest.approx(0.1e-3 / 0.886e-3)
    lower = measure.wake(WAKE | {"code_a": 3, "code_b": 1020, "pn_first": 0.4510})
    assert lower["vgb_step_lsb"] == pytest.approx(0.1e-3 / 0.886e-3)
    with pytest.raises(measure.MeasureError):
        measure.wake({key: value for key, value in WAKE.items() if key != "pn_again"} | {"code_a": 3, "code_b": 1020})


def test_wake_step_refers_each_residue_to_its_own_last_threshold():
    # the wake tt run of 2026-12-24: code 4 (last threshold 5) and code 3 (threshold 3), whose
    # samples lie 0.233 LSB apart, not the 1.77 LSB between the two P - N
    lsb = 0.886e-3
    case = WAKE | {"code_b": 1020, "code_a": 4, "pn_first": 1.035 * lsb, "code_again": 3, "pn_again": -0.732 * lsb}
    assert measure.wake(case)["vgb_step_lsb"] == pytest.approx(0.233, abs=1e-9)
    swapped = WAKE | {"code_b": 1020, "code_a": 3, "pn_first": -0.732 * lsb, "code_again": 4, "pn_again": 1.035 * lsb}
    assert measure.wake(swapped)["vgb_step_lsb"] == pytest.approx(0.233, abs=1e-9)
    # a sign slip in the threshold's reference would read 2 - 0.233 or 2 + 0.233
    assert measure.sample_at_last_decision(4, 1.035 * lsb) == pytest.approx(3.965)
    assert measure.sample_at_last_decision(3, -0.732 * lsb) == pytest.approx(3.732)
    with pytest.raises(measure.MeasureError):
        measure.wake(case | {"code_again": 3.5})


def test_wake_vgb_reads_one_conversion_and_the_start_level():
    figures = measure.wake_vgb({"code_a": 5, "vgb_en": 0.02, "vgb_hold1": 1.0})
    assert figures["code_err_lsb"] == 2
    assert figures["vgb_en_v"] == pytest.approx(0.02)
    with pytest.raises(measure.MeasureError):
        measure.wake_vgb({"code_a": 3, "vgb_hold1": 1.0})


def test_power_adds_both_pins():
    figures = measure.power({"p_vdd": 6e-6, "p_vref": 8e-6, "p_vddd": 3e-6})
    assert figures["p_uw"] == pytest.approx(14.0)
    assert figures["p_vddd_uw"] == pytest.approx(3.0)
    with pytest.raises(measure.MeasureError):
        measure.power({"p_vdd": 6e-6, "p_vref": 8e-6})


POWERDOWN = {"i_off_vdd": 2e-9, "i_off_vddd": 5e-9, "i_off_vref": 1e-9,
             "p_idle_vdd": 1e-6, "p_idle_vddd": 0.5e-6, "p_idle_vref": 6e-6}


def test_powerdown_adds_the_three_pins():
    figures = measure.powerdown(POWERDOWN)
    assert figures["i_off_na"] == pytest.approx(8.0)
    assert figures["p_idle_uw"] == pytest.approx(7.5)
    assert figures["i_off_vddd_na"] == pytest.approx(5.0)


def test_powerdown_counts_a_sinking_pin_by_its_magnitude():
    figures = measure.powerdown(POWERDOWN | {"i_off_vref": -3e-9})
    assert figures["i_off_na"] == pytest.approx(10.0)
    assert figures["i_off_vref_na"] == pytest.approx(-3.0)
    with pytest.raises(measure.MeasureError):
        measure.powerdown({key: value for key, value in POWERDOWN.items() if key != "p_idle_vref"})


def test_failed_or_garbled_measures_stop_the_bench():
    measures = measure.read_measures((CASES / "conv_failed.log").read_text())
    assert math.isnan(measures["code2"])
    with pytest.raises(measure.MeasureError):
        measure.conv(measures)
    with pytest.raises(measure.MeasureError):
        measure.conv(measure.read_measures("code0 = 3.0e+00\ncode1 = garbage\n"))


def test_command_line_fails_on_a_missing_log(tmp_path):
    done = subprocess.run([sys.executable, "-m", "ancad.measure", "conv"], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode != 0
    (tmp_path / "run.log").write_text((CASES / "conv_good.log").read_text())
    done = subprocess.run([sys.executable, "-m", "ancad.measure", "conv"], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode == 0
    assert "code_err_lsb = 2" in done.stdout


TERMINALS = {"vref_level": 1.0, "vgb_peak": 1.56, "p_peak": 1.49, "xb_low": 0.0, "xb_high": 1.0,
             "top_high": 1.2, "top_low": 0.5}


def test_terminal_peak_takes_the_worst_pair_in_any_order():
    assert measure.terminal_peak(TERMINALS) == pytest.approx(1.56)
    assert measure.terminal_peak(TERMINALS | {"xb_low": -0.65}) == pytest.approx(1.65)
    assert measure.terminal_peak(TERMINALS | {"xb_high": 1.62}) == pytest.approx(1.62)
    assert measure.terminal_peak(TERMINALS | {"vgb_peak": 1.0, "p_peak": 1.58}) == pytest.approx(1.58)
    assert measure.terminal_peak(TERMINALS | {"top_high": 1.62}) == pytest.approx(1.62)
    assert measure.terminal_peak(TERMINALS | {"top_low": -0.1}) == pytest.approx(1.66)
    with pytest.raises(measure.MeasureError):
        measure.terminal_peak({"vref_level": 1.0, "vgb_peak": 1.56})


def decision_log(rows):
    lines = ["Index   pn_seen         decision        ", "-" * 40]
    lines += [f"{k}\t{level:.9e}\t{decision:.10e}\t" for k, (level, decision) in enumerate(rows)]
    return "\n".join(["Doing analysis", *lines, "", "offset = nothing"]) + "\n"


def test_offset_lies_between_the_last_low_and_the_first_high():
    rows = [(-0.3e-3, 0), (-0.2e-3, 0), (-0.1e-3, 0), (0.0, 1), (0.1e-3, 1)]
    figures = measure.comp_offset(decision_log(rows))
    assert figures["offset_mv"] == pytest.approx(-0.05)
    assert figures["offset_lsb"] == pytest.approx(0.05 / 0.886)
    assert figures["step_mv"] == pytest.approx(0.1)


def test_offset_sign_follows_the_switching_point():
    rows = [(-0.1e-3, 0), (0.0, 0), (0.1e-3, 0), (0.2e-3, 1), (0.3e-3, 1)]
    assert measure.comp_offset(decision_log(rows))["offset_mv"] == pytest.approx(0.15)


def test_offset_counts_lows_so_one_flicker_moves_it_one_step_at_most():
    rows = [(-0.2e-3, 0), (-0.1e-3, 1), (0.0, 0), (0.1e-3, 1), (0.2e-3, 1)]
    assert measure.comp_offset(decision_log(rows))["offset_mv"] == pytest.approx(-0.05)


def test_offset_fails_without_a_change_or_a_table():
    with pytest.raises(measure.MeasureError):
        measure.comp_offset(decision_log([(-0.1e-3, 0), (0.0, 0), (0.1e-3, 0)]))
    with pytest.raises(measure.MeasureError):
        measure.comp_offset("code0 = 3\n")
    with pytest.raises(measure.MeasureError):
        measure.comp_offset(decision_log([(0.1e-3, 0), (0.0, 0), (0.2e-3, 1)]))
