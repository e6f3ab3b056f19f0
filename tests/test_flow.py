"""Flow bench report reading"""

import importlib.util
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
CELLS = 11682


def load_bench():
    spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def case(name):
    return (CASES / name).read_text()


def test_corner_slacks_known_answer():
    print("reading the slow and fast timing excerpts", flush=True)
    assert bench.corner_slacks(case("timing_slow.rpt"), "slow", "slow") == pytest.approx((0.039747, 0.040683), abs=1e-9)
    assert bench.corner_slacks(case("timing_fast.rpt"), "fast", "fast") == pytest.approx((0.950948, 0.022601), abs=1e-9)


def test_corner_slacks_take_the_worst_in_both_orders():
    text = case("timing_slow.rpt")
    # make the second setup path the worst, then the first
    later = text.replace("1748.966   slack (MET)", "-12.5   slack (VIOLATED)")
    earlier = text.replace("39.747   slack (MET)", "-12.5   slack (VIOLATED)").replace(
        "1748.966   slack (MET)", "39.747   slack (MET)")
    for variant in (later, earlier):
        setup, hold = bench.corner_slacks(variant, "slow", "excerpt")
        assert setup == pytest.approx(-0.0125)
        assert hold == pytest.approx(0.040683)
    # a worst-slack line below every listed path wins too
    lower = text.replace("hold_slack_ps 40.683", "hold_slack_ps -3.0")
    assert bench.corner_slacks(lower, "slow", "excerpt")[1] == pytest.approx(-0.003)


def test_corner_slacks_fail_on_a_garbled_or_incomplete_report():
    text = case("timing_slow.rpt")
    bad = [
        text.replace("setup_slack_ps 39.747", "setup_slack_ps n/a"),
        text.replace("hold_slack_ps 40.683\n", ""),
        text.replace("== hold paths", "== hold"),
        text.replace("corner slow", "corner fast"),
        text.replace("== check_setup\n", "== check_setup\nWarning: There are 2 unclocked register/latch pins.\n"),
        text.split("== hold paths")[0] + "== hold paths\nNo paths found.\n== end\n",
        "",
    ]
    for variant in bad:
        with pytest.raises(bench.BenchError):
            bench.corner_slacks(variant, "slow", "excerpt")


def test_period_and_derate_from_the_written_sdc():
    text = case("final.sdc")
    assert bench.period_ns(text, "sdc") == pytest.approx(4.0)
    assert bench.derate_pct(text, "sdc") == pytest.approx(5.0)


def test_derate_counts_the_least_margin():
    text = case("final.sdc")
    cells_only = text.replace("-early 0.9500", "-cell_delay -early 0.9500").replace(
        "-late 1.0500", "-cell_delay -late 1.0500")
    assert bench.derate_pct(cells_only, "sdc") == pytest.approx(0.0)
    swapped = text.replace("-early 0.9500", "-early 1.0500").replace("-late 1.0500", "-late 0.9500")
    assert bench.derate_pct(swapped, "sdc") == pytest.approx(-5.0)
    uneven = text.replace("-late 1.0500", "-late 1.1000")
    assert bench.derate_pct(uneven, "sdc") == pytest.approx(5.0)
    assert bench.derate_pct(text.replace("-early 0.9500", "-early 0.9700"), "sdc") == pytest.approx(3.0)


def test_period_fails_without_one_clock():
    text = case("final.sdc")
    with pytest.raises(bench.BenchError):
        bench.period_ns(text.replace("create_clock", "# create_clock"), "sdc")
    with pytest.raises(bench.BenchError):
        bench.period_ns(text.replace("-period 4000.0000", "-period four"), "sdc")


def test_route_violations_agree_with_the_drc_report():
    log = case("5_2_route.log")
    assert bench.route_violations(log, "", "log") == 0
    two = log.replace("Number of violations = 0.", "Number of violations = 2.")
    assert bench.route_violations(two, case("5_route_drc_two.rpt"), "log") == 2
    with pytest.raises(bench.BenchError):
        bench.route_violations(log, case("5_route_drc_two.rpt"), "log")
    with pytest.raises(bench.BenchError):
        bench.route_violations("[INFO DRT-0198] Complete detail routing.\n", "", "log")


def test_design_check_known_answer():
    unrouted, area, power = bench.design_check(case("design_check.rpt"), "check")
    assert unrouted == 0
    assert area == pytest.approx(1453.495)
    assert power == pytest.approx(1.052352)


def test_cell_count_from_the_check_report():
    text = case("design_check.rpt")
    assert bench.cell_count(text, "check") == CELLS
    for variant in (text.replace(f"logic_cells {CELLS}", "logic_cells many"), text.replace("== area\n", "")):
        with pytest.raises(bench.BenchError):
            bench.cell_count(variant, "check")


def test_design_check_fails_on_a_garbled_or_incomplete_report():
    text = case("design_check.rpt")
    bad = [
        text.replace("unrouted_nets 0", "unrouted_nets"),
        text.replace("logic_area_um2 1453.495", "logic_area_um2 lots"),
        text.replace("Total                6.0", "Totals               6.0"),
        text.replace("== area\n", ""),
    ]
    for variant in bad:
        with pytest.raises(bench.BenchError):
            bench.design_check(variant, "check")


def test_figures_file():
    text = "logic_power_mw = 1.052\nactivity = 0.2\nreport = build/flow/design_check.rpt\n"
    found = bench.figures(text, "power", ["logic_power_mw", "activity", "report"])
    assert found["logic_power_mw"] == "1.052"
    with pytest.raises(bench.BenchError):
        bench.figures(text.replace("activity = 0.2\n", ""), "power", ["logic_power_mw", "activity"])
    with pytest.raises(bench.BenchError):
        bench.figures(text + "power is 1 mW\n", "power", ["logic_power_mw"])


def test_read_fails_on_a_missing_or_empty_file(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read(tmp_path / "timing_slow.rpt")
    (tmp_path / "empty.rpt").write_text("\n")
    with pytest.raises(bench.BenchError):
        bench.read(tmp_path / "empty.rpt")


def test_routed_picture_names_its_run(tmp_path):
    from knitclock import routed_picture
    (tmp_path / "flow_cpu.txt").write_text("cpu_s = 12.5\nrun = make flow on abc1234, 2026-01-01 00:00 UTC\n")
    (tmp_path / "design_check.rpt").write_text(case("design_check.rpt"))
    assert routed_picture.run_name(tmp_path) == "make flow on abc1234, 2026-01-01 00:00 UTC"
    assert routed_picture.logic_area(tmp_path) == pytest.approx(1453.495)
    (tmp_path / "flow_cpu.txt").write_text("cpu_s = 12.5\n")
    with pytest.raises(ValueError):
        routed_picture.run_name(tmp_path)


def make_flow_plan(tmp_path, touched):
    """The command make flow would run after the files in touched change, in a copy of the rules."""
    for folder in ("rtl", "flow"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    built = tmp_path / "build" / "flow" / "logic_power.txt"
    built.parent.mkdir(parents=True)
    built.write_text("logic_power_mw = 1.0\n")
    later = time.time() + 10
    for name in touched:
        os.utime(tmp_path / name, (later, later))
    plan = subprocess.run(["make", "-n", "--no-print-directory", "flow"], cwd=tmp_path, capture_output=True,
                          text=True)
    assert plan.returncode == 0, plan.stderr
    return plan.stdout.split()


def test_make_flow_reruns_from_detailed_routing_only_for_the_router_settings(tmp_path):
    print("planning make flow after each kind of change", flush=True)
    assert make_flow_plan(tmp_path / "router", ["flow/detail_route.tcl"]) == ["flow/run_flow.sh", "route"]
    assert make_flow_plan(tmp_path / "rtl", ["rtl/loop_filter.sv"]) == ["flow/run_flow.sh"]
    assert make_flow_plan(tmp_path / "both", ["flow/detail_route.tcl", "flow/knitclock_logic.sdc"]) == \
        ["flow/run_flow.sh"]
    assert "flow/run_flow.sh" not in make_flow_plan(tmp_path / "none", [])


def test_router_fault_patch_changes_only_the_last_pass(tmp_path):
    patch = ROOT / "tests" / "faults" / "flow_router_one_pass.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    shutil.copytree(ROOT / "flow", tmp_path / "flow")
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    text = (tmp_path / "flow" / "detail_route.tcl").read_text()
    assert "set ::env(DETAILED_ROUTE_END_ITERATION) 0\n" in text
    assert "set ::env(DETAILED_ROUTE_END_ITERATION) 64" in (ROOT / "flow" / "detail_route.tcl").read_text()


def test_sdc_carries_the_uncertainty_duty_range_and_boundary_budgets():
    text = (ROOT / "flow" / "knitclock_logic.sdc").read_text()
    assert "set uncertainty 20\n" in text
    assert "set duty_range [expr {0.05 * $period}]" in text
    for edges in ("-rise_from [get_clocks clk] -fall_to [get_clocks clk] -setup",
                  "-fall_from [get_clocks clk] -rise_to [get_clocks clk] -setup"):
        assert f"set_clock_uncertainty {edges} [expr {{$uncertainty + $duty_range}}]" in text
    assert "set asynchronous [get_ports {tdc_up tdc_dn}]" in text
    assert "set_false_path -hold -from $asynchronous" in text
    assert "set_output_delay -clock clk -max $boundary_setup [get_ports restart]" in text
    assert "set_input_delay -clock clk -max 300 $detector" in text


def test_sdc_constrains_every_logic_output():
    rtl = (ROOT / "rtl" / "knitclock_logic.sv").read_text()
    outputs = re.findall(r"^\s*output\s+logic\s+(?:\[[^\]]+\]\s+)?(\w+)", rtl, re.MULTILINE)
    assert "filter_boost" in outputs and "filter_bypass" in outputs
    sdc = (ROOT / "flow" / "knitclock_logic.sdc").read_text()
    named = set()
    for braced, single in re.findall(r"get_ports (?:\{([^}]*)\}|(\w+))", sdc):
        named.update(port.split("[")[0] for port in (braced or single).split())
    print(f"outputs {outputs}", flush=True)
    assert [port for port in outputs if port not in named] == []
