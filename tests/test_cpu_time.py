"""Bench CPU report"""

import pytest

from knitclock import cpu_time


def write(folder, name, text):
    path = folder / name / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_sums_every_log(tmp_path, capsys):
    write(tmp_path, "spec/lock/tt", "cycle 0\ncpu_s = 1500.5\n")
    write(tmp_path, "spec/oscillator/ss", "cpu_s = 250\n")
    write(tmp_path, "faults/tdc_sign_swap/spec/model/ff", "cpu_s = 3e2\n")
    assert cpu_time.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "sum of bench CPU time: 2050.5 s" in out


def test_log_without_figure_is_listed_not_counted(tmp_path, capsys):
    write(tmp_path, "spec/lock/tt", "lock bench failed: no divider edge\n")
    write(tmp_path, "spec/oscillator/tt", "cpu_s = 100\n")
    found = cpu_time.collect(tmp_path)
    assert found["spec/lock/tt"] is None and found["spec/oscillator/tt"] == 100.0
    assert cpu_time.main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "sum of bench CPU time: 100.0 s" in out and "1 logs without a cpu_s line" in out


def test_missing_folder_or_logs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        cpu_time.collect(tmp_path / "absent")
    with pytest.raises(FileNotFoundError):
        cpu_time.collect(tmp_path)
    assert cpu_time.main([str(tmp_path)]) == 1
