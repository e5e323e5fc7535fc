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
    assert figures["vgb_margin_v"] == pytest.approx(0.052, abs=1e-9)
    assert "vgb_step_lsb" not in figures


HOLD = {"vref_before": 1.0, "vref_high": 1.0002, "vref_low": 0.9995, "t_hold": 1863.9e-9,
        "vref_from": 1862.5e-9, "vref_to": 1868.5e-9}


def test_vref_at_hold_takes_the_larger_move_either_way():
    assert measure.vref_at_hold(HOLD) == pytest.approx(0.5e-3)
    assert measure.vref_at_hold(HOLD | {"vref_high": 1.0007}) == pytest.approx(0.7e-3)
    # VREF that sits still reads zero, and one that only rises reads the rise
    assert measure.vref_at_hold(HOLD | {"vref_high": 1.0, "vref_low": 1.0}) == 0
    assert measure.vref_at_hold(HOLD | {"vref_high": 1.0003, "vref_low": 1.0001}) == pytest.approx(0.3e-3)


def test_vref_at_hold_needs_the_hold_inside_its_window():
    with pytest.raises(measure.MeasureError):
        measure.vref_at_hold(HOLD | {"t_hold": 1861e-9})
    # a hold with less than 3 ns of the window after it
    with pytest.raises(measure.MeasureError):
        measure.vref_at_hold(HOLD | {"t_hold": 1866e-9})
    with pytest.raises(measure.MeasureError):
        measure.vref_at_hold({key: value for key, value in HOLD.items() if key != "vref_before"})
    with pytest.raises(measure.MeasureError):
        measure.vref_at_hold(HOLD | {"vref_high": 0.99, "vref_low": 1.0})


def test_vgb_margin_takes_the_worst_conversion_in_either_order():
    low_first = {"vgb_low1": 1.540, "node_high1": 1.500, "vgb_low2": 1.550, "node_high2": 1.450}
    low_last = {"vgb_low1": 1.550, "node_high1": 1.450, "vgb_low2": 1.540, "node_high2": 1.500}
    assert measure.vgb_margin(low_first, 2) == pytest.approx(0.040)
    assert measure.vgb_margin(low_last, 2) == pytest.approx(0.040)
    # a node above VGB gives a negative margin, not its magnitude
    assert measure.vgb_margin(low_first | {"node_high2": 1.58}, 2) == pytest.approx(-0.030)
    with pytest.raises(measure.MeasureError):
        measure.vgb_margin(low_first, 3)
    with pytest.raises(measure.MeasureError):
        measure.vgb_margin(low_first | {"vgb_low2": math.nan}, 2)


def test_threshold_of_each_decision():
    assert measure.threshold(3, 1) == 512
    assert [measure.threshold(3, k) for k in (4, 5, 9, 10)] == [64, 32, 2, 3]
    assert measure.threshold(4, 10) == 5
    assert [measure.threshold(1020, k) for k in (1, 4, 5, 10)] == [512, 960, 992, 1021]
    with pytest.raises(measure.MeasureError):
        measure.threshold(3, 11)
    with pytest.raises(measure.MeasureError):
        measure.threshold(1024, 5)


def test_lsb_at_p_from_the_steps_before_c4_and_c5():
    lsb = 0.854e-3
    assert measure.lsb_at_p(3, (64 - 3.5) * lsb, (32 - 3.5) * lsb) == pytest.approx(lsb)
    # above both thresholds P - N is negative and rises from c4 to c5
    assert measure.lsb_at_p(1020, (960 - 1020.5) * lsb, (992 - 1020.5) * lsb) == pytest.approx(lsb)
    with pytest.raises(measure.MeasureError):
        measure.lsb_at_p(3, (32 - 3.5) * lsb, (64 - 3.5) * lsb)
    with pytest.raises(measure.MeasureError):
        measure.lsb_at_p(3, 0.01, 0.01)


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


# One LSB at P of 0.854 mV in both conversions of code 3, from P - N before c4 and c5
LSB_P = 0.854e-3
WAKE = {"t_en1": 331e-9, "t_hold1": 366e-9, "t_en2": 2623e-9, "t_hold2": 2677e-9,
        "vgb_hold1": 1.55, "vgb_hold2": 1.54, "code_again": 3, "pn_first": 0.4512, "pn_again": 0.4511,
        "pn4_first": 60.5 * LSB_P, "pn5_first": 28.5 * LSB_P, "pn4_again": 60.5 * LSB_P,
        "pn5_again": 28.5 * LSB_P, "vref_level": 1.0, "vgb_low1": 1.55, "node_high1": 1.49,
        "vgb_low2": 1.54, "node_high2": 1.46, "vgb_low3": 1.545, "node_high3": 1.47}


def test_wake_takes_the_worse_of_two_wakes():
    assert measure.wake(WAKE | {"code_a": 3, "code_b": 1017})["code_err_lsb"] == 3
    assert measure.wake(WAKE | {"code_a": 6, "code_b": 1020})["code_err_lsb"] == 3
    late = measure.wake(WAKE | {"code_a": 3, "code_b": 1020, "t_hold2": 2677e-9 + 62.5e-9})
    assert late["start_clock"] == 2
    assert measure.wake(WAKE | {"code_a": 3, "code_b": 1020})["vgb_hold_v"] == 1.54


def test_wake_step_is_the_late_kick_against_the_repeat_in_either_sign():
    figures = measure.wake(WAKE | {"code_a": 3, "code_b": 1020})
    assert figures["vgb_step_lsb"] == pytest.approx(0.1e-3 / LSB_P)
    assert figures["lsb_p_mv"] == pytest.approx(0.854)
    assert figures["g"] == pytest.approx(0.854 * 1.024)
    lower = measure.wake(WAKE | {"code_a": 3, "code_b": 1020, "pn_first": 0.4510})
    assert lower["vgb_step_lsb"] == pytest.approx(0.1e-3 / LSB_P)
    with pytest.raises(measure.MeasureError):
        measure.wake({key: value for key, value in WAKE.items() if key != "pn_again"} | {"code_a": 3, "code_b": 1020})
    with pytest.raises(measure.MeasureError):
        measure.wake({key: value for key, value in WAKE.items() if key != "pn5_again"} | {"code_a": 3, "code_b": 1020})


def test_wake_step_takes_each_conversion_at_its_own_lsb():
    # the same residues with the repeat's LSB at P 10 % larger: 0.1 mV apart at one LSB, but the
    # repeat's sample reads 0.4511 / (1.1 LSB_P) below its threshold
    case = WAKE | {"code_a": 3, "code_b": 1020, "pn4_again": 60.5 * 1.1 * LSB_P, "pn5_again": 28.5 * 1.1 * LSB_P}
    expected = abs(0.4512 / LSB_P - 0.4511 / (1.1 * LSB_P))
    assert measure.wake(case)["vgb_step_lsb"] == pytest.approx(expected)


def test_wake_step_refers_each_residue_to_its_own_last_threshold():
    # the wake tt run of 2026-12-24: code 4 (last threshold 5) and code 3 (threshold 3), whose
    # samples lie 0.233 LSB apart, not the 1.77 LSB between the two P - N
    lsb = LSB_P
    case = WAKE | {"code_b": 1020, "code_a": 4, "pn_first": 1.035 * lsb, "code_again": 3, "pn_again": -0.732 * lsb,
                   "pn4_first": 59.5 * lsb, "pn5_first": 27.5 * lsb}
    assert measure.wake(case)["vgb_step_lsb"] == pytest.approx(0.233, abs=1e-9)
    swapped = WAKE | {"code_b": 1020, "code_a": 3, "pn_first": -0.732 * lsb, "code_again": 4, "pn_again": 1.035 * lsb,
                      "pn4_again": 59.5 * lsb, "pn5_again": 27.5 * lsb}
    assert measure.wake(swapped)["vgb_step_lsb"] == pytest.approx(0.233, abs=1e-9)
    # a sign slip in the threshold's reference would read 2 - 0.233 or 2 + 0.233
    assert measure.sample_at_last_decision(4, 1.035 * lsb, lsb) == pytest.approx(3.965)
    assert measure.sample_at_last_decision(3, -0.732 * lsb, lsb) == pytest.approx(3.732)
    with pytest.raises(measure.MeasureError):
        measure.wake(case | {"code_again": 3.5})


def test_wake_margin_is_the_worst_of_its_three_conversions():
    assert measure.wake(WAKE | {"code_a": 3, "code_b": 1020})["vgb_margin_v"] == pytest.approx(0.06)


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


def decision_log(rows, cal=(0.21e-3, 0.21e-3 + 8.75e-3)):
    """The comp_offset log: P - N before and after the bottoms' 10 mV step, then the table."""
    measures = []
    if cal:
        measures = [f"pn_base             =  {cal[0]:.6e} at=  1.650000e-07",
                    f"pn_cal              =  {cal[1]:.6e} at=  2.050000e-07",
                    "bottom_base         =  1.000000e+00 at=  1.650000e-07",
                    "bottom_cal          =  1.010000e+00 at=  2.050000e-07",
                    "vref_level          =  1.000000e+00 at=  1.650000e-07"]
    lines = ["Index   pn_seen         decision        ", "-" * 40]
    lines += [f"{k}\t{level:.9e}\t{decision:.10e}\t" for k, (level, decision) in enumerate(rows)]
    return "\n".join(["Doing analysis", *measures, *lines, "", "offset = nothing"]) + "\n"


def test_offset_lies_between_the_last_low_and_the_first_high():
    rows = [(-0.3e-3, 0), (-0.2e-3, 0), (-0.1e-3, 0), (0.0, 1), (0.1e-3, 1)]
    figures = measure.comp_offset(decision_log(rows))
    assert figures["offset_mv"] == pytest.approx(-0.05)
    assert figures["step_mv"] == pytest.approx(0.1)


def test_offset_in_lsb_takes_the_decks_own_g():
    # 8.75 mV on P for a 10 mV step of the bottoms: g 0.875, one LSB 0.8545 mV at P
    rows = [(-0.3e-3, 0), (-0.2e-3, 0), (-0.1e-3, 0), (0.0, 1), (0.1e-3, 1)]
    figures = measure.comp_offset(decision_log(rows))
    assert figures["g"] == pytest.approx(0.875)
    assert figures["offset_lsb"] == pytest.approx(0.05 / (0.875 / 1.024))
    # the step read the other way round is no charge share
    with pytest.raises(measure.MeasureError):
        measure.comp_offset(decision_log(rows, cal=(0.21e-3 + 8.75e-3, 0.21e-3)))
    with pytest.raises(measure.MeasureError):
        measure.comp_offset(decision_log(rows, cal=None))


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
