#!/usr/bin/env python3
"""Flow bench"""

import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = Path("build/flow")
ORFS_REPORTS = Path("reports/asap7/knitclock_logic/base")
ORFS_LOGS = Path("logs/asap7/knitclock_logic/base")

SLACK = re.compile(r"^(setup|hold)_slack_ps (\S+)$", re.MULTILINE)
CORNER = re.compile(r"^corner (\w+)$", re.MULTILINE)
PERIOD = re.compile(r"^create_clock\b.*-period\s+(\S+)", re.MULTILINE)
DERATE = re.compile(r"^set_timing_derate\b(.*)$", re.MULTILINE)
ROUTE_VIOLATIONS = re.compile(r"Number of violations = (\d+)\.?\s*$", re.MULTILINE)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
UNROUTED = re.compile(r"^unrouted_nets (\d+)$", re.MULTILINE)
AREA = re.compile(r"^logic_area_um2 (\S+)$", re.MULTILINE)
CELLS = re.compile(r"^logic_cells (\d+)$", re.MULTILINE)
FIGURE_LINE = re.compile(r"^(\w+) = (.+)$")


class BenchError(RuntimeError):
    """A report that is missing, incomplete or cannot be read."""


def cpu_used():
    """CPU seconds of this process and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def read(path):
    """Text of a report; a missing or empty file fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing report {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise BenchError(f"empty report {path}")
    return text


def number(text, where):
    """A float from a report field; a garbled field fails."""
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"cannot read {text!r} in {where}") from None


def section(text, name, where):
    """Lines between '== name' and the next '==' line; a missing section fails."""
    match = re.search(rf"^== {re.escape(name)}\n(.*?)^== ", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise BenchError(f"no section '{name}' in {where}")
    return match.group(1)


def corner_slacks(text, corner, where):
    """(setup, hold) worst slack in ns from one corner's timing report.

    The report must name the corner, hold the check_setup section empty of warnings and
    give each slack once; every path listed must have a slack no better than the worst.
    """
    named = CORNER.findall(text)
    if named != [corner]:
        raise BenchError(f"{where} is for corner {named}, not {corner}")
    problems = [line for line in section(text, "check_setup", where).splitlines() if line.strip()]
    if problems:
        raise BenchError(f"check_setup in {where} reports: {problems[0]}")
    found = {}
    for kind, value in SLACK.findall(section(text, "worst slack", where)):
        if kind in found:
            raise BenchError(f"{kind} slack given twice in {where}")
        found[kind] = number(value, where) / 1000.0
    for kind in ("setup", "hold"):
        if kind not in found:
            raise BenchError(f"no {kind} slack in {where}")
        listed = path_slacks(section(text, f"{kind} paths", where), where)
        if not listed:
            raise BenchError(f"no {kind} path in {where}")
        found[kind] = min([found[kind]] + listed)
    return found["setup"], found["hold"]


def path_slacks(text, where):
    """Slacks in ns of every path in a report_checks listing."""
    slacks = []
    for line in text.splitlines():
        fields = line.split()
        if fields[-2:] in (["slack", "(MET)"], ["slack", "(VIOLATED)"]):
            slacks.append(number(fields[0], where) / 1000.0)
    return slacks


def period_ns(text, where):
    """Period of the one clock in a written SDC, in ns."""
    periods = PERIOD.findall(text)
    if len(periods) != 1:
        raise BenchError(f"expected one create_clock in {where}, found {len(periods)}")
    return number(periods[0], where) / 1000.0


def derate_pct(text, where):
    """Least derate in percent over early and late, cell and net delays, from a written SDC.

    A derate the SDC does not set counts as zero, and a late factor below 1 or an early
    one above 1 as a negative margin.
    """
    factors = {}
    for arguments in DERATE.findall(text):
        words = arguments.split()
        if not words:
            raise BenchError(f"cannot read set_timing_derate{arguments} in {where}")
        value = number(words[-1], where)
        options = set(words[:-1])
        sides = [side for side in ("early", "late") if f"-{side}" in options] or ["early", "late"]
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in options] or ["cell", "net"]
        for side in sides:
            for kind in kinds:
                factors[(side, kind)] = value
    margins = []
    for side in ("early", "late"):
        for kind in ("cell", "net"):
            factor = factors.get((side, kind), 1.0)
            margins.append((factor - 1.0 if side == "late" else 1.0 - factor) * 100.0)
    return min(margins)


def route_violations(log, drc, where):
    """Violations left by the detailed router: its last count, checked against its DRC report."""
    counts = ROUTE_VIOLATIONS.findall(log)
    if not counts:
        raise BenchError(f"no violation count in {where}")
    last = int(counts[-1])
    listed = len(DRC_ENTRY.findall(drc))
    if listed != last:
        raise BenchError(f"the router's log ends with {last} violations, its DRC report lists {listed}")
    return last


def design_check(text, where):
    """(unrouted nets, standard-cell area in um2, total power in mW) from the check report."""
    unrouted = UNROUTED.findall(section(text, "unrouted", where))
    if len(unrouted) != 1:
        raise BenchError(f"no unrouted-net count in {where}")
    area = AREA.findall(section(text, "area", where))
    if len(area) != 1:
        raise BenchError(f"no logic area in {where}")
    return int(unrouted[0]), number(area[0], where), total_power_mw(section(text, "power", where), where)


def cell_count(text, where):
    """Standard cells of the routed logic from the check report's area section."""
    cells = CELLS.findall(section(text, "area", where))
    if len(cells) != 1:
        raise BenchError(f"no cell count in {where}")
    return int(cells[0])


def total_power_mw(text, where):
    """Total power in mW from a report_power table (watts)."""
    rows = [line.split() for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(rows) != 1 or len(rows[0]) < 5:
        raise BenchError(f"no total power row in {where}")
    return number(rows[0][4], where) * 1000.0


def figures(text, where, names):
    """name = value lines of a small plain file; every name must be there once."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line)
        if match is None:
            raise BenchError(f"cannot read line {line!r} in {where}")
        found[match.group(1)] = match.group(2).strip()
    for name in names:
        if name not in found:
            raise BenchError(f"no {name} in {where}")
    return found


def main():
    started = cpu_used()

    # build the flow if its sources changed
    print("running make flow", flush=True)
    before = cpu_used()
    made = subprocess.run(["make", "--no-print-directory", "flow"], cwd=ROOT, capture_output=True, text=True)
    print(made.stdout[-4000:], end="", flush=True)
    if made.returncode != 0:
        raise BenchError(f"make flow exited with {made.returncode}:\n{made.stderr[-4000:]}")
    make_cpu = cpu_used() - before
    folder = ROOT / FLOW

    # read the CPU of the run that made the reports
    flow_cpu = figures(read(folder / "flow_cpu.txt"), "build/flow/flow_cpu.txt", ["cpu_s", "run"])
    flow_run = flow_cpu["run"]
    flow_cpu_s = number(flow_cpu["cpu_s"], "build/flow/flow_cpu.txt")

    results = {}
    sdc_name = "build/flow/final.sdc"
    sdc = read(folder / "final.sdc")
    results["period_ns"] = (period_ns(sdc, sdc_name), sdc_name)
    results["derate_pct"] = (derate_pct(sdc, sdc_name), sdc_name)

    for corner in ("slow", "fast"):
        name = f"build/flow/timing_{corner}.rpt"
        setup, hold = corner_slacks(read(folder / f"timing_{corner}.rpt"), corner, name)
        results[f"setup_slack_{corner}_ns"] = (setup, name)
        results[f"hold_slack_{corner}_ns"] = (hold, name)

    log_name = f"build/flow/{ORFS_LOGS}/5_2_route.log"
    drc_name = f"build/flow/{ORFS_REPORTS}/5_route_drc.rpt"
    drc_path = folder / ORFS_REPORTS / "5_route_drc.rpt"
    if not drc_path.is_file():
        raise BenchError(f"missing report {drc_name}")
    drc = route_violations(read(folder / ORFS_LOGS / "5_2_route.log"), drc_path.read_text(errors="replace"),
                           log_name)
    check_name = "build/flow/design_check.rpt"
    check = read(folder / "design_check.rpt")
    unrouted, area, power = design_check(check, check_name)
    print(f"standard cells in the routed logic: {cell_count(check, check_name)}", flush=True)
    results["violations"] = (drc + unrouted, f"{log_name} ({drc} after detailed routing) and {check_name} "
                             f"({unrouted} unrouted nets)")
    results["logic_area_um2"] = (area, check_name)

    # read the power file the lock bench takes
    power_file = figures(read(folder / "logic_power.txt"), "build/flow/logic_power.txt",
                         ["logic_power_mw", "activity", "report"])
    written = number(power_file["logic_power_mw"], "build/flow/logic_power.txt")
    if abs(written - power) > 1e-5 * max(1.0, abs(power)):
        raise BenchError(f"logic_power.txt gives {written} mW, {check_name} {power} mW")
    results["logic_power_mw"] = (power, f"{check_name} at activity {power_file['activity']}")

    for name, (value, source) in results.items():
        print(f"{name} from {source}", flush=True)
    for name, (value, source) in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")

    # Count the flow's CPU once. When make rebuilt it here, this process's children already
    # hold that run; otherwise add the recorded CPU of the run that made the reports.
    own = cpu_used() - started
    rebuilt = "== ORFS flow" in made.stdout
    if rebuilt:
        print(f"CPU of the flow run made here ({flow_run}): {make_cpu:.1f} s, in this bench's own CPU")
        total = own
    else:
        print(f"CPU of the make flow run that made the reports ({flow_run}): {flow_cpu_s:.1f} s, "
              f"added to this bench's own {own:.2f} s")
        total = flow_cpu_s + own
    print(f"cpu_s = {total:.2f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"flow bench failed: {error}", flush=True)
        sys.exit(1)
