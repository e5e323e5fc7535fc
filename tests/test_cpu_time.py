"""Known answers for the CPU-time table of a sign-off run."""

import os

import pytest

from ancad import cpu_time


def write_run(folder, bench, point, seconds):
    run = folder / "spec" / bench / point
    run.mkdir(parents=True)
    (run / "run.sp").write_text("* deck\n")
    (run / "run.log").write_text("log\n")
    os.utime(run / "run.sp", (1000, 1000))
    os.utime(run / "run.log", (1000 + seconds, 1000 + seconds))


def test_times_add_up_per_bench_and_find_the_longest(tmp_path):
    write_run(tmp_path, "conv", "tt", 300)
    write_run(tmp_path, "conv", "ss_cold", 500)
    write_run(tmp_path, "comp_delay", "ss_cold", 42)
    found = cpu_time.bench_times(tmp_path)
    assert sorted(found["conv"]) == [300, 500]
    assert found["comp_delay"] == [42]
    text = cpu_time.table(found)
    assert "| conv | 2 | 800 | 500 |" in text
    assert "| all | 3 | 842 | 500 |" in text
    assert text.index("| conv") < text.index("| comp_delay")


def test_a_run_without_its_log_or_no_run_fails(tmp_path):
    (tmp_path / "spec" / "conv" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "conv" / "tt" / "run.sp").write_text("* deck\n")
    with pytest.raises(cpu_time.TimeError):
        cpu_time.run_seconds(tmp_path / "spec" / "conv" / "tt")
    with pytest.raises(cpu_time.TimeError):
        cpu_time.bench_times(tmp_path / "nothing")
    write_run(tmp_path, "wake", "tt", -5)
    with pytest.raises(cpu_time.TimeError):
        cpu_time.run_seconds(tmp_path / "spec" / "wake" / "tt")
