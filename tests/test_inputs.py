"""Known answers for the figures of the bad_input and abort benches."""

import os
import pathlib
import subprocess
import sys

import pytest

from ancad import inputs, measure

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent


def bad_input_case():
    return measure.read_measures((CASES / "bad_input_good.log").read_text())


ABORT = {"code_next": 3, "done_before": 0.001, "done_after": 1.199, "vdd_level": 1.2,
         "vref_level": 1.0, "vgb_peak": 1.55, "p_peak": 1.49, "xb_low": -0.2, "xb_high": 1.1,
         "top_high": 1.45, "top_low": 0.4}


def test_bad_input_figures_from_log():
    figures = inputs.bad_input(bad_input_case())
    assert figures["code_low"] == 0
    assert figures["code_high"] == 1023
    assert figures["clip_err_lsb"] == 0
    assert figures["neighbour_err_lsb"] == 1
    # P at 1.581 V is the highest, above VGB and the LSB bottoms (1.2 + 0.23)
    assert figures["terminal_peak_v"] == pytest.approx(1.581)
    assert figures["vgs_sample_v"] == pytest.approx(1.652)


def test_bad_input_neighbour_error_in_either_channel():
    case = bad_input_case()
    assert inputs.bad_input(case | {"code_ch1": 339.0})["neighbour_err_lsb"] == 2
    assert inputs.bad_input(case | {"code_ch1": 341.0, "code_ch2": 685.0})["neighbour_err_lsb"] == 3


def test_bad_input_clipped_codes_short_of_the_ends():
    case = bad_input_case()
    assert inputs.bad_input(case | {"code_low": 2.0})["clip_err_lsb"] == 2
    assert inputs.bad_input(case | {"code_high": 1020.0})["clip_err_lsb"] == 3


def test_stale_code_is_refused():
    # DONE still high before the rise: the code may be the last conversion's
    with pytest.raises(measure.MeasureError):
        inputs.bad_input(bad_input_case() | {"done_before2": 1.19})
    # DONE never rose
    with pytest.raises(measure.MeasureError):
        inputs.abort(ABORT | {"done_after": 0.002})


def test_abort_figures():
    figures = inputs.abort(ABORT)
    assert figures["code_err_lsb"] == 0
    assert figures["terminal_peak_v"] == pytest.approx(1.55)
    assert inputs.abort(ABORT | {"code_next": 6})["code_err_lsb"] == 3
    assert inputs.abort(ABORT | {"code_next": 1})["code_err_lsb"] == 2
    # a D' bottom 0.65 V below VSS puts 1.65 V across its driver, whose gate is at VREF
    assert inputs.abort(ABORT | {"xb_low": -0.65})["terminal_peak_v"] == pytest.approx(1.65)


def test_missing_or_failed_measure_fails():
    case = bad_input_case()
    del case["vgs_peak"]
    with pytest.raises(measure.MeasureError):
        inputs.bad_input(case)
    with pytest.raises(measure.MeasureError):
        inputs.abort(ABORT | {"code_next": float("nan")})


def post(tmp_path, bench, text):
    (tmp_path / "run.log").write_text(text)
    return subprocess.run([sys.executable, "-m", "ancad.inputs", bench], cwd=ROOT,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)


def test_post_script_prints_figures(tmp_path):
    result = post(tmp_path, "bad_input", (CASES / "bad_input_good.log").read_text())
    assert result.returncode == 0, result.stderr
    assert "code_high = 1023" in result.stdout
    assert "neighbour_err_lsb = 1" in result.stdout


def test_post_script_fails_on_garbled_or_failed_log(tmp_path):
    text = (CASES / "bad_input_good.log").read_text()
    assert post(tmp_path, "bad_input", text.replace("code_high           =  1.023000e+03",
                                                    "code_high           =  1.0#3e+03")).returncode != 0
    assert post(tmp_path, "bad_input", text + "\nError: measure  vgs_peak  :\n").returncode != 0
    assert post(tmp_path, "abort", "").returncode != 0
    assert post(tmp_path, "nobench", text).returncode != 0
