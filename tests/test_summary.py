"""The summary that `make` prints from a conv run."""

import pytest

from ancad import summary
from ancad.measure import MeasureError

DECK = """* run at tt, 1.2 V, 27 C
.param vdd=1.2
.param vref=1.0
Vin0 vin0_source 0 {3.5*lsb}
Vin1 vin1_source 0 {341.5*lsb}
Vin2 vin2_source 0 {682.5*lsb}
Vin3 vin3_source 0 {1020.5*lsb}
"""
CELLS = """* The cells of bench conv
* ancad_core, extracted by Magic
.subckt ancad_core B0 VSS
.ends
* carray
.subckt carray TOP B0
.ends
* gboost
.subckt level_shift IN OUT
* kick
.ends
.subckt gboost VGB
.ends
* sg13g2_inv_1
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
"""
FIGURES = {"code0": 3, "code1": 342, "code2": 682, "code3": 1020, "code_err_lsb": 1, "vref_hold_mv": 0.0123,
           "vgb_margin_v": 0.052, "terminal_peak_v": 1.5596}


def run_folder(tmp_path, figures=FIGURES, deck=DECK):
    folder = tmp_path / "spec" / "conv" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(CELLS)
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return tmp_path


def test_codes_beside_their_inputs_and_ideal_codes(tmp_path):
    text, passed = summary.summary(run_folder(tmp_path))
    assert passed
    lines = text.splitlines()
    assert "tt, 1.2 V, 27 C, VREF 1 V" in lines[0]
    channel1 = next(line for line in lines if line.startswith("1 "))
    assert channel1.split() == ["1", "333.496", "341.5", "341", "342", "+1"]
    assert "Extracted from layout: ancad_core (build/layout/ancad_core.gds, Magic, capacitance only)." in text
    assert "From their schematics in cells/: carray, gboost." in text
    assert "Kit standard cells from their SPICE netlists: sg13g2_inv_1." in text


def test_rows_with_their_units_and_verdicts(tmp_path):
    text, passed = summary.summary(run_folder(tmp_path, FIGURES | {"code_err_lsb": 3, "vgb_margin_v": -0.01}),
                                   open_rows={"review_vgb_margin"})
    row = {line.split()[0]: line for line in text.splitlines() if line.startswith(("codes", "review_"))}
    assert row["codes_typ"].split()[1:] == ["3", "LSB", "at", "most", "2", "LSB", "missed"]
    assert row["codes"].endswith("met")
    assert row["review_vgb_margin"].split()[1:] == ["-0.01", "V", "at", "least", "0", "V", "missed,", "open",
                                                    "in", "signoff/pending"]
    assert row["review_vref_hold"].split()[1:3] == ["0.0123", "mV"]
    assert not passed


def test_a_missed_row_that_is_open_still_passes(tmp_path):
    figures = FIGURES | {"vref_hold_mv": 6.0}
    assert summary.summary(run_folder(tmp_path / "a", figures), open_rows={"review_vref_hold"})[1]
    assert not summary.summary(run_folder(tmp_path / "b", figures))[1]


def test_a_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        summary.summary(tmp_path)
    missing = {name: value for name, value in FIGURES.items() if name != "code2"}
    with pytest.raises(MeasureError):
        summary.summary(run_folder(tmp_path / "a", missing))
    with pytest.raises(MeasureError):
        summary.summary(run_folder(tmp_path / "b", deck=DECK.replace("Vin3", "* Vin3")))
    with pytest.raises(MeasureError):
        summary.summary(run_folder(tmp_path / "c", FIGURES | {"code1": 341.5}))
