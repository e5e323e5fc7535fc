"""Known answers for the CPU-time table of a sign-off run."""

import pytest

from ancad import cpu_time


def write_log(folder, bench, point, seconds):
    log = folder / "spec" / bench / point / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("".join(f"Total elapsed time (seconds) = {value} \n" for value in seconds))


def test_times_add_up_per_bench_and_find_the_longest(tmp_path):
    write_log(tmp_path, "conv", "tt", [300.0])
    write_log(tmp_path, "conv", "ss_cold", [500.0])
    write_log(tmp_path, "comp_delay", "ss_cold", [20.0, 22.0])
    found = cpu_time.bench_times(tmp_path)
    assert sorted(found["conv"]) == [300.0, 500.0]
    assert found["comp_delay"] == [42.0]
    text = cpu_time.table(found)
    assert "| conv | 2 | 800 | 500 |" in text
    assert "| all | 3 | 842 | 500 |" in text
    assert text.index("| conv") < text.index("| comp_delay")


def test_a_log_without_a_time_or_a_missing_run_fails(tmp_path):
    with pytest.raises(cpu_time.TimeError):
        cpu_time.run_seconds("No. of Data Rows : 10\n")
    with pytest.raises(cpu_time.TimeError):
        cpu_time.bench_times(tmp_path)
