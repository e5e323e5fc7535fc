"""The datasheet's table reads every row of a report, stretch rows from its notes."""

import pytest

from ancad import datasheet


def report(items, notes):
    return {"checks": {"spec": {"items": items, "notes": notes}}}


def test_items_and_stretch_notes_are_both_read():
    found = datasheet.judged(report(
        [{"name": "dnl", "status": "fail", "text": "1.1 LSB (at most 0.8) at ff_hot_low"}],
        ["codes_typ: the specification sets the tighter bound at the typical corner only",
         "stretch row power_stretch, missed on the schematic: 21.47 uW (at most 20) at tt",
         "stretch row offset, measured on the schematic: -8.4 LSB (no limit) at tt"]))
    assert found["dnl"] == ("fail", "1.1 LSB (at most 0.8) at ff_hot_low")
    assert found["power_stretch"] == ("missed", "21.47 uW (at most 20) at tt")
    assert found["offset"] == ("measured", "-8.4 LSB (no limit) at tt")
    assert "codes_typ" not in found


def test_a_report_without_its_spec_check_fails():
    with pytest.raises(KeyError):
        datasheet.judged({"checks": {}})
