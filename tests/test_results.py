"""README results writer"""

import json

import pytest

from knitclock import results


def write_log(folder, bench, corner, text):
    log = folder / "spec" / bench / corner / "command.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)


@pytest.fixture
def run(tmp_path):
    for corner, low in (("tt", 3.1), ("ss", 4.2), ("ff", 3.3)):
        write_log(tmp_path, "oscillator", corner, f"low_ghz = {low}\ncpu_s = 200\n")
    write_log(tmp_path, "mismatch", "tt", "period_step_ps = 4.46\ndac_step_min_lsb = 0.55\ncpu_s = 250\n")
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    return tmp_path


def test_each_corner_gets_its_own_figure(run):
    line = next(row for row in results.table(run) if row.startswith("| Lowest output"))
    assert "| 3.10 GHz | 4.20 GHz | 3.30 GHz |" in line


def test_a_figure_that_no_bench_printed_reads_not_given(run):
    line = next(row for row in results.table(run) if row.startswith("| Greatest fine DAC step"))
    assert "| not given |" in line
    line = next(row for row in results.table(run) if row.startswith("| Least fine DAC step"))
    assert "| 0.55 LSB |" in line


def test_a_garbled_figure_raises(run):
    write_log(run, "mismatch", "tt", "period_step_ps = nan-ish\ncpu_s = 1\n")
    with pytest.raises(ValueError):
        results.table(run)


def test_cpu_rows_sum_every_log(run):
    rows = results.cpu_rows(run)
    assert rows[-1] == "| sum | 850 s (14 minutes) |"
    assert "| spec/mismatch/tt | 250 s |" in rows


def test_a_log_without_cpu_time_raises(run):
    write_log(run, "lock", "tt", "step_ps = 60\n")
    with pytest.raises(ValueError, match="spec/lock/tt"):
        results.cpu_rows(run)


@pytest.mark.parametrize("word, sentence", [("OPEN", "SIGNOFF OPEN"), ("PASS", "SIGNOFF PASS")])
def test_the_verdict_sentence_follows_the_report(run, word, sentence):
    (run / "report.json").write_text(json.dumps({"verdict": word}))
    assert sentence in results.verdict(run)


def test_an_unknown_verdict_or_missing_report_fails(run):
    (run / "report.json").write_text(json.dumps({"verdict": "FAIL"}))
    with pytest.raises(ValueError):
        results.verdict(run)
    (run / "report.json").unlink()
    with pytest.raises(OSError):
        results.verdict(run)


def test_a_readme_without_the_section_is_left_alone(run, tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# knitclock\n")
    assert results.main([str(run), "--commit", "abc1234", "--readme", str(readme)]) == 1
    assert readme.read_text() == "# knitclock\n"


def test_the_section_is_replaced_up_to_the_marker(run, tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# knitclock\n\n{results.START}\n\nstale figures\n\n{results.END}\n\nkept\n")
    assert results.main([str(run), "--commit", "abc1234", "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert "stale figures" not in text and "abc1234" in text and text.endswith(f"{results.END}\n\nkept\n")


def test_rows_of_one_corner_stay_blank_elsewhere(run):
    print("writing the jitter row at ss and the power row at tt alone")
    write_log(run, "model", "ss", "jitter_ps = 3.2\ncpu_s = 300\n")
    write_log(run, "model", "tt", "lock_low_us = 2.2\ncpu_s = 300\n")
    write_log(run, "lock", "tt", "power_mw = 7.61\nlogic_power_mw = 1.25\ncpu_s = 1500\n")
    rows = results.table(run)
    jitter = next(row for row in rows if row.startswith("| Integrated random jitter"))
    assert "|  | 3.20 ps |  |" in jitter
    power = next(row for row in rows if row.startswith("| Power at 8.0 GHz"))
    assert "| 7.61 mW |  |  |" in power
    flow = next(row for row in rows if row.startswith("| Setup slack, slow"))
    assert "| not given |  |  |" in flow
