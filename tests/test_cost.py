# ------------------------------------------------------------------------------------------
# test_cost.py  core-minutes per bench
# ------------------------------------------------------------------------------------------
import pytest

from marten import cost
from marten.errors import MeasurementError


def write_run(root, *parts, text, log="run.log"):
    folder = root.joinpath(*parts)
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


def test_sums_per_bench_and_keeps_the_longest(tmp_path):
    write_run(tmp_path, "spec", "whole", "tt", text="code_err = 0.5\ncpu_s = 600\n")
    write_run(tmp_path, "spec", "whole", "ss_cold", text="cpu_s = 2400\n")
    write_run(tmp_path, "spec", "power", "tt", text="cpu_s = 30\n")
    table = cost.collect(tmp_path)
    assert table[("rows", "whole")] == ([2400.0, 600.0], 0)
    assert table[("rows", "power")] == ([30.0], 0)
    text = cost.report([tmp_path])
    assert "whole" in text and "50.0" in text and "40.0" in text


def test_longest_in_either_order(tmp_path):
    write_run(tmp_path, "spec", "agree", "a", text="cpu_s = 120\n")
    write_run(tmp_path, "spec", "agree", "b", text="cpu_s = 60\n")
    assert max(cost.collect(tmp_path)[("rows", "agree")][0]) == 120.0
    other = tmp_path / "other"
    write_run(other, "spec", "agree", "a", text="cpu_s = 60\n")
    write_run(other, "spec", "agree", "b", text="cpu_s = 120\n")
    assert max(cost.collect(other)[("rows", "agree")][0]) == 120.0


def test_last_figure_of_a_log_counts(tmp_path):
    write_run(tmp_path, "spec", "tsweep", "tt", text="cpu_s = 1\nmore\ncpu_s = 90\n")
    assert cost.collect(tmp_path)[("rows", "tsweep")] == ([90.0], 0)


def test_a_run_without_cpu_s_is_not_counted_as_zero(tmp_path):
    write_run(tmp_path, "spec", "whole", "tt", text="Timestep too small\n")
    write_run(tmp_path, "spec", "whole", "ss", text="cpu_s = 60\n")
    assert cost.collect(tmp_path)[("rows", "whole")] == ([60.0], 1)
    assert "1 run(s) printed no cpu_s" in cost.report([tmp_path])


def test_fault_runs_are_grouped_apart(tmp_path):
    write_run(tmp_path, "faults", "ref_stage_length", "spec", "convtime", "tt", text="cpu_s = 12\n")
    write_run(tmp_path, "spec", "convtime", "tt", text="cpu_s = 10\n")
    table = cost.collect(tmp_path)
    assert table[("faults/ref_stage_length", "convtime")] == ([12.0], 0)
    assert table[("rows", "convtime")] == ([10.0], 0)


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "spec", "whole", "tt", text="cpu_s = 1:02:03\n")
    with pytest.raises(MeasurementError):
        cost.collect(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(MeasurementError):
        cost.collect(tmp_path / "absent")
    assert cost.main([str(tmp_path / "absent")]) == 1


def test_process_seconds_grows():
    first = cost.process_seconds()
    sum(i * i for i in range(200000))
    assert cost.process_seconds() >= first > 0


def test_command_bench_logs_count_too(tmp_path):
    write_run(tmp_path, "spec", "seq", "tt", text="failures = 0\ncpu_s = 9.9\n", log="command.log")
    write_run(tmp_path, "spec", "whole", "tt", text="cpu_s = 30\n")
    table = cost.collect(tmp_path)
    assert table[("rows", "seq")] == ([9.9], 0)
    assert table[("rows", "whole")] == ([30.0], 0)
