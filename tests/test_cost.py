import pytest

import cost


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_minutes_and_seconds_both_count(tmp_path):
    write(tmp_path / "spec" / "loop" / "tt" / "command.log", "cpu_min = 30.5\nwall_min = 31\n")
    write(tmp_path / "spec" / "pfd" / "ss" / "post.log", "up_overlap_ps = 40\ncpu_s = 90\nwall_s = 120\n")
    write(tmp_path / "spec" / "loop" / "tt" / "startup_0" / "loop.log", "Total CPU time (seconds) = 9\n")
    table = cost.runs(tmp_path)
    assert table == {"spec/loop/tt": (30.5, 31.0), "spec/pfd/ss": (1.5, 2.0)}


def test_the_last_value_of_a_log_counts(tmp_path):
    write(tmp_path / "a" / "command.log", "cpu_s = 60\nwall_s = 60\ncpu_s = 120\nwall_s = 180\n")
    assert cost.runs(tmp_path) == {"a": (2.0, 3.0)}


def test_a_run_without_its_wall_time_fails(tmp_path):
    write(tmp_path / "a" / "command.log", "cpu_s = 60\nwall_s = 60\n")
    write(tmp_path / "b" / "command.log", "cpu_s = 60\n")
    with pytest.raises(ValueError, match="wall"):
        cost.runs(tmp_path)


def test_no_runs_or_no_folder_fails(tmp_path):
    write(tmp_path / "a" / "command.log", "cpu_s = many\n")
    with pytest.raises(ValueError):
        cost.runs(tmp_path)
    with pytest.raises(ValueError):
        cost.runs(tmp_path / "missing")


def test_command_line_prints_the_sum(tmp_path, capsys):
    write(tmp_path / "a" / "command.log", "cpu_s = 60\nwall_s = 60\n")
    write(tmp_path / "b" / "command.log", "cpu_min = 2.5\nwall_min = 3\n")
    assert cost.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1].split()[-1] == "3.5"
    with pytest.raises(SystemExit):
        cost.main([str(tmp_path / "missing")])
