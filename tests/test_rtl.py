"""sar_ctrl in Icarus against the ideal array and comparator of tests/rtl/tb_sar_ctrl.sv."""

import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests/rtl/tb_sar_ctrl.sv", ROOT / "rtl/sar_ctrl.sv"]


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("rtl") / "tb_sar_ctrl.vvp"
    # the testbench goes first so that its timescale covers sar_ctrl
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_sar_ctrl", "-o", str(path)]
        + [str(source) for source in SOURCES],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return path


def run(image, test):
    result = subprocess.run(["vvp", "-n", str(image), f"+test={test}"],
                            capture_output=True, text=True, timeout=600)
    print(result.stdout)
    match = re.search(r"RESULT (\w+) checks=(\d+) failures=(\d+) conversions=(\d+) starts=(\d+)",
                      result.stdout)
    assert match, result.stdout + result.stderr
    return {key: int(value) for key, value in
            zip(("checks", "failures", "conversions", "starts"), match.groups()[1:])}


def test_codes_on_every_channel(image):
    result = run(image, "codes")
    assert result["failures"] == 0
    assert result["conversions"] == 48


def test_start_from_every_idle_phase(image):
    result = run(image, "phases")
    assert result["failures"] == 0
    assert result["starts"] == 48
    assert result["conversions"] == 48


def test_reset_mid_conversion(image):
    result = run(image, "reset")
    assert result["failures"] == 0
    assert result["starts"] == 48
    assert result["conversions"] >= 24


def test_soc_held_through_conversions(image):
    result = run(image, "soc_held")
    assert result["failures"] == 0
    assert result["starts"] == 8
    assert result["conversions"] == 8


def test_channel_change_during_conversion(image):
    result = run(image, "channel")
    assert result["failures"] == 0
    assert result["starts"] == 16
    assert result["conversions"] == 16


def test_forced_code_frames(image):
    # 2048 frames over every FCODE, 8 long holds, 36 frames left by TM falling, and 1 + 36 + 8
    # normal conversions around them
    result = run(image, "forced")
    assert result["failures"] == 0
    assert result["starts"] == 2137
    assert result["conversions"] == 45


def test_ctrl_inc_matches_its_script():
    spec = importlib.util.spec_from_file_location("ctrl_inc", ROOT / "tb/ctrl_inc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (ROOT / "tb/ctrl.inc").read_text() == module.render()
