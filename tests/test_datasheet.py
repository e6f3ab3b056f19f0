"""Datasheet results writer"""

import json
import shutil

import pytest

from knitclock import datasheet

CASES = datasheet.ROOT / "tests" / "cases"
CONFIG = CASES / "datasheet" / "knitclock.toml"
PENDING = CASES / "datasheet" / "pending"
NETLIST = [CASES / "area" / "small.sp"]
LEF = CASES / "area" / "cells.lef"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "datasheet" / "run", folder)
    return folder


def table_line(lines, name):
    """Cells of one row of a list-table, by the row's name."""
    start = next(i for i, line in enumerate(lines) if line.startswith(f"   * - {name}:"))
    cells = [lines[start][len("   * - "):]]
    for line in lines[start + 1:]:
        if not line.startswith("     -"):
            break
        cells.append(line[len("     -"):].strip())
    return cells


def binding(run):
    rows = datasheet.spec_rows(CONFIG)
    report, items, notes = datasheet.report(run)
    table, reasons = datasheet.results_table(run, rows, items, notes, datasheet.pending_rows(PENDING), stretch=False)
    return table, reasons


def test_the_rows_come_from_the_limits_then_the_configuration():
    names = [row["name"] for row in datasheet.spec_rows(CONFIG)]
    print("rows:", names)
    assert names == ["range_low", "range_high", "period_step", "period_step_stretch", "jitter", "power",
                     "restart_offset"]


def test_each_corner_gets_its_own_figure_and_the_least_margin(run):
    table, _ = binding(run)
    cells = table_line(table, "range_low")
    print(cells)
    assert cells[1:4] == ["3.10 GHz", "3.92 GHz", "3.25 GHz"]
    assert cells[4] == "at most 5 GHz"
    assert cells[5] == "+1.08 GHz (ss)"
    assert cells[6] == "met"
    assert cells[7] == "schematic transistors"
    assert cells[8] == "spec/oscillator/{tt,ss,ff}"


def test_a_min_row_measures_its_margin_above_the_limit(run):
    cells = table_line(binding(run)[0], "range_high")
    assert cells[5] == "+3.34 GHz (tt)"
    cells = table_line(binding(run)[0], "restart_offset")
    assert cells[5] == "+10.0 ps (ff)"


@pytest.mark.parametrize("row, value, expected", [
    ({"max": 5.0}, 5.5, -0.5), ({"max": 5.0}, 4.0, 1.0),
    ({"min": 8.0}, 7.0, -1.0), ({"min": 8.0}, 9.5, 1.5),
    ({"min": -250, "max": 250}, -240, 10), ({"min": -250, "max": 250}, 245, 5),
    ({}, 3.0, None),
])
def test_the_margin_is_positive_inside_the_limit(row, value, expected):
    assert datasheet.margin(row, value) == (pytest.approx(expected) if expected is not None else None)


def test_the_worst_corner_is_found_in_either_order(run):
    for corner, low in (("tt", 4.50), ("ss", 3.20), ("ff", 3.30)):
        (run / "spec" / "oscillator" / corner / "command.log").write_text(f"low_ghz = {low}\nhigh_ghz = 9\n")
    assert table_line(binding(run)[0], "range_low")[5] == "+0.50 GHz (tt)"
    for corner, low in (("tt", 3.20), ("ss", 3.30), ("ff", 4.50)):
        (run / "spec" / "oscillator" / corner / "command.log").write_text(f"low_ghz = {low}\nhigh_ghz = 9\n")
    assert table_line(binding(run)[0], "range_low")[5] == "+0.50 GHz (ff)"


def test_a_failing_figure_gets_a_negative_margin(run):
    (run / "spec" / "oscillator" / "ss" / "command.log").write_text("low_ghz = 5.25\nhigh_ghz = 7.5\n")
    table, _ = binding(run)
    assert table_line(table, "range_low")[5] == "-0.25 GHz (ss)"
    assert table_line(table, "range_high")[5] == "-0.50 GHz (ss)"


def test_rows_not_run_say_so_with_their_reason(run):
    table, reasons = binding(run)
    power = table_line(table, "power")
    jitter = table_line(table, "jitter")
    period = table_line(table, "period_step")
    print(power, jitter, reasons, sep="\n")
    assert power[1:4] == ["not run", "not run", "not run"]
    assert power[5] == "not run"
    assert power[6] == "open"
    assert jitter[1:4] == ["not run", "not printed", "not run"]
    assert period[1:4] == ["4.47 ps", "not run", "not run"]
    assert "power, tt: the routed logic power comes from the flow, which is not built yet" in reasons
    assert "power, ss, ff: set at typical" in reasons
    assert "jitter, ss: the noise budget is not built yet" in reasons
    assert "period_step, ss, ff: set at typical" in reasons


def test_a_bench_with_no_log_reads_not_run(run):
    shutil.rmtree(run / "spec" / "model" / "ss")
    assert table_line(binding(run)[0], "jitter")[2] == "not run"


def test_stretch_rows_have_their_own_table(run):
    rows = datasheet.spec_rows(CONFIG)
    _, items, notes = datasheet.report(run)
    table, _ = datasheet.results_table(run, rows, items, notes, {}, stretch=True)
    cells = table_line(table, "period_step_stretch")
    assert cells[1] == "4.47 ps"
    assert cells[5] == "-1.47 ps (tt)"
    assert not any(line.startswith("   * - range_low") for line in table)


def test_a_garbled_figure_fails(run):
    (run / "spec" / "mismatch" / "tt" / "command.log").write_text("period_step_ps = 4.4x\n")
    with pytest.raises(ValueError):
        binding(run)


def test_a_missing_folder_or_report_fails(run, tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.report(tmp_path / "none")
    (run / "report.json").write_text("{\"verdict\": \"OPEN\", \"checks\": {")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.report(run)
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"lock": {"items": []}}}))
    with pytest.raises(datasheet.DatasheetError, match="no spec check"):
        datasheet.report(run)


def test_a_failed_run_is_not_written(run):
    report = json.loads((run / "report.json").read_text())
    report["verdict"] = "FAIL"
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(ValueError):
        datasheet.report(run)


def test_a_report_of_another_configuration_fails(run):
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["items"] = [i for i in report["checks"]["spec"]["items"] if i["name"] != "range_high"]
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="range_high"):
        binding(run)


def test_the_section_is_written_between_the_markers(run, tmp_path):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(f"Title\n=====\n\n{datasheet.START}\n\nstale\n\n{datasheet.END}\n\nkept\n")
    lines = datasheet.section(run, "abc1234", CONFIG, PENDING, NETLIST, LEF)
    datasheet.write(lines, sheet)
    text = sheet.read_text()
    print(text[:600])
    assert "stale" not in text and text.endswith(f"{datasheet.END}\n\nkept\n")
    assert "``python3 -m knitclock.datasheet``" in text and "commit abc1234" in text
    assert "SIGNOFF OPEN" in text
    assert "``crossing/oscillator_range``" in text
    assert "analog supply power, locked run" in text and "not run (no figure in the run)" in text
    assert "21 µm²" in text and "estimate from device counts" in text


def test_the_command_fails_on_a_missing_folder_and_leaves_the_sheet(tmp_path):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(f"{datasheet.START}\n\nold\n\n{datasheet.END}\n")
    assert datasheet.main([str(tmp_path / "none"), "--commit", "abc1234", "--datasheet", str(sheet),
                           "--config", str(CONFIG), "--pending", str(PENDING)]) == 1
    assert "old" in sheet.read_text()


@pytest.mark.parametrize("figure, expected", [
    ("oscillator.low_ghz", "schematic transistors"),
    ("model.lock_high_us", "model"),
    ("model.jitter_ps", "model estimate"),
    ("flow.setup_slack_slow_ns", "routed logic"),
    ("lock.power_mw", "schematic transistors plus routed logic"),
])
def test_each_figure_names_its_source(figure, expected):
    assert datasheet.source({"figure": figure}) == expected
