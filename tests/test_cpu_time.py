"""Known answers for the CPU-time table of a sign-off run."""

import os

import pytest

from ancad import cpu_time


def write_run(folder, bench, point, seconds, deck="run.sp", log="run.log"):
    """A run folder whose log was last written the given seconds after its deck (or command line)."""
    run = folder / "spec" / bench / point
    run.mkdir(parents=True)
    (run / deck).write_text("* deck\n")
    (run / log).write_text("log\n")
    os.utime(run / deck, (1000, 1000))
    os.utime(run / log, (1000 + seconds, 1000 + seconds))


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


def write_command_run(folder, bench, point, seconds):
    write_run(folder, bench, point, seconds, deck="command.log.cmd", log="command.log")


def test_command_benches_count_from_their_command_line(tmp_path):
    write_command_run(tmp_path, "model", "tt_sample_1", 27)
    write_command_run(tmp_path, "model", "tt_sample_2", 35)
    write_run(tmp_path, "conv", "tt", 30)
    found = cpu_time.bench_times(tmp_path)
    assert sorted(found["model"]) == [27, 35]
    text = cpu_time.table(found)
    assert "| model | 2 | 62 | 35 |" in text
    assert text.index("| model") < text.index("| conv")


def test_a_command_run_without_its_log_fails(tmp_path):
    run = tmp_path / "spec" / "agree" / "tt"
    run.mkdir(parents=True)
    (run / "command.log.cmd").write_text("python3 -m ancad.agree\n")
    with pytest.raises(cpu_time.TimeError):
        cpu_time.bench_times(tmp_path)
