"""Crossings and doubled wire loads"""

import argparse
import csv
import importlib.util
import math
import re
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from knitclock import deck, fits, loop, measure

ROOT = deck.ROOT
CONFIG = ROOT / "signoff" / "knitclock.toml"
BLOCKS = ROOT / "benches" / "blocks"
OUT = ROOT / "build" / "sweeps"

# Crossings of process against supply, temperature and the passives
CASES = {
    "tt": ("tt", {}),
    "ss_cold": ("ss", {"temp": -40.0}),
    "ff_hot_low": ("ff", {"vdd": 0.665, "temp": 125.0}),
    "ff_slow_passives": ("ff", {"res_scale": 1.2, "cap_scale": 1.2}),
    "ss_fast_passives": ("ss", {"res_scale": 0.8, "cap_scale": 0.8}),
}

PASSIVE_CASES = {"ff_slow_passives": True, "ss_fast_passives": True}
WITHOUT_PASSIVES = ("divider", "pfd_tdc", "logic_cosim")

# Session CPU seconds of each bench at tt, to start the longest first
COST = {"pfd_tdc": 1000, "divider": 650, "oscillator": 290, "doubler": 60, "doubler_ring": 46}

ASAP7_CELL = re.compile(r"\b([A-Za-z0-9]+_ASAP7_75t_L)\b")
RELATIVE_SPICE = re.compile(r"(\.\./)+spice/")
FIGURE_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$", re.MULTILINE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Start of the bias and the ring, from the start-up budget
BIAS_START_NS = 100.0

# A band step may settle in twice the fine step's time, or in this many ns where that is longer
BAND_STEP_RATIO = 2.0
BAND_STEP_FLOOR_NS = 5.0


class SweepError(RuntimeError):
    pass


def figures(text):
    """Every "name = number" line of a log, the last value of each name."""
    values = {}
    for name, value in FIGURE_LINE.findall(text):
        values[name] = float(value)
    return values


def points(text):
    """The "point ..." lines of a sweep deck, each as a dict of its name and value pairs."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("point "):
            continue
        words = line.split()
        if len(words) % 2 != 0:
            raise SweepError(f"cannot read the line {line!r}")
        row = {"point": words[1]}
        for name, value in zip(words[2::2], words[3::2]):
            try:
                row[name] = float(value)
            except ValueError:
                raise SweepError(f"{name} is not a number in {line!r}") from None
        rows.append(row)
    return rows


# Judges of each block bench, from its log: figures to print and failures

def judge_ring(text):
    values = figures(text)
    missing = [n for n in ("ring_ghz", "ring_peak_v", "cs_difference_pp", "ring_mw") if n not in values]
    if missing:
        return values, [f"no {', '.join(missing)} printed"]
    failures = []
    if not (math.isfinite(values["ring_ghz"]) and values["ring_ghz"] > 0):
        failures.append("the ring does not oscillate")
    if not values["cs_difference_pp"] > 0:
        failures.append("no difference between cs1 and cs2")
    return values, failures


def judge_chain(text, expected):
    """Every point of a doubler sweep swings rail to rail at the right frequency."""
    rows = points(text)
    if len(rows) != expected:
        return {}, [f"{len(rows)} sweep points printed, {expected} expected"]
    failures = []
    values = {}
    for row in rows:
        if "rail_to_rail" not in row or "clk_ghz" not in row or "duty" not in row:
            failures.append(f"point {row['point']} lacks rail_to_rail, clk_ghz or duty")
            continue
        values[f"clk_ghz@{row['point']}"] = row["clk_ghz"]
        values[f"duty_pct@{row['point']}"] = 100.0 * row["duty"]
        if row["rail_to_rail"] != 1:
            failures.append(f"point {row['point']} is not rail to rail "
                            f"({row['min']:.3f} to {row['max']:.3f} V, {row['clk_ghz']:.2f} GHz)")
    return values, failures


def judge_doubler(text):
    return judge_chain(text, 6)


def judge_doubler_ring(text):
    return judge_chain(text, 4)


def judge_divider(text):
    found = re.findall(r"^divider: (\d+) of (\d+) checks failed", text, re.MULTILINE)
    if not found:
        return {}, ["no divider check total printed"]
    failed, checks = map(int, found[-1])
    values = {"checks": checks, "failed": failed}
    highest = re.findall(rf"highest clk frequency ({NUMBER}) GHz", text)
    if highest:
        values["highest_clk_ghz"] = float(highest[-1])
    failures = [line for line in text.splitlines() if line.startswith("divider:") and line.endswith("failed 1")]
    if failed and not failures:
        failures = [f"{failed} of {checks} checks failed"]
    return values, failures


def judge_bias_generator(text):
    values = figures(text)
    missing = [n for n in ("disabled_na", "iref_ua", "bias_v", "bias_copy_ua", "start_ns") if n not in values]
    if missing:
        return values, [f"no {', '.join(missing)} printed"]
    failures = []
    if not values["iref_ua"] > 0:
        failures.append("no reference current")
    if not values["start_ns"] <= BIAS_START_NS:
        failures.append(f"starts in {values['start_ns']:.1f} ns, over {BIAS_START_NS:.0f} ns")
    return values, failures


def judge_band_step(text):
    """A band step with the fine code re-centred settles about as fast as a fine step."""
    values = figures(text)
    missing = [n for n in ("band_settle_ns", "fine_settle_ns") if n not in values]
    if missing:
        return values, [f"no {', '.join(missing)} printed"] + [line for line in text.splitlines()
                                                               if "failed" in line or "not within" in line]
    allowed = max(BAND_STEP_RATIO * values["fine_settle_ns"], BAND_STEP_FLOOR_NS)
    failures = []
    if not values["band_settle_ns"] <= allowed:
        failures.append(f"the band step settles in {values['band_settle_ns']:.2f} ns, over {allowed:.2f} ns "
                        f"(twice the fine step's {values['fine_settle_ns']:.2f} ns or {BAND_STEP_FLOOR_NS:.0f} ns)")
    return values, failures


def judge_logic_cosim(text):
    passed = len(re.findall(r"^PASS ", text, re.MULTILINE))
    failed = [line for line in text.splitlines() if line.startswith("FAIL ")]
    if passed == 0 and not failed:
        return {}, ["no PASS or FAIL line printed"]
    return {"passed": passed, "failed": len(failed)}, failed


# Block benches written in Python, each with its own run(corner, overrides, folder)
MODULES = ("boundary_flop", "band_step", "doubler_ring")

# Benches of the sign-off configuration that the crossings run through signoff sim
SIGNOFF_BLOCKS = ("oscillator", "bias_start")

BENCHES = {
    "ring": (["ring_stage"], [], judge_ring),
    "doubler": (["doubler_amp", "cml_to_cmos", "output_buffer"], [], judge_doubler),
    "bias_generator": (["bias_generator"], [], judge_bias_generator),
    "divider": (None, ["divider.sp"], judge_divider),
    "logic_cosim": ([], ["logic_cosim.sp"], judge_logic_cosim),
}


def kit_and_leaves(body, cells, upper):
    """Leaf cells and kit cells that a block deck needs, with its upper levels."""
    upper_paths = [ROOT / "spice" / name for name in upper]
    if cells is None:
        cells = loop.leaves_called(upper_paths)
    paths = [deck.NETLISTS / f"{cell}.sp" for cell in cells]
    for path in paths:
        if not path.exists():
            raise SweepError(f"{path} is missing: run make netlists")
    kit = set(ASAP7_CELL.findall(body))
    kit.update(loop.kit_cells_used(paths + upper_paths))
    return cells, sorted(kit)


def block_deck(name, corner, overrides):
    """A block bench assembled at a corner with its supply, temperature or scales moved."""
    cells, upper, _ = BENCHES[name]
    body = (BLOCKS / f"{name}.sp").read_text()
    body = RELATIVE_SPICE.sub(str(ROOT / "spice") + "/", body)
    cells, kit = kit_and_leaves(body, cells, upper)
    return deck.assemble(body, cells, kit, corner, overrides or None)


def block_module(name):
    """A block bench written in Python, loaded from benches/blocks."""
    path = BLOCKS / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"{name}_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def logged_run(name, what, measure, judge, folder):
    """Log lines of a Python block bench, written to NAME.log and judged, with the CPU of its runs."""
    folder = Path(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        lines = measure()
    except (deck.SimulationError, ValueError) as error:
        lines = [f"{what} bench failed: {error}"]
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = "\n".join(lines) + "\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.log").write_text(text + f"cpu_s = {cpu:.1f}\n")
    values, failures = judge(text)
    return text, values, failures, cpu


def run_pfd_tdc(corner, overrides, folder):
    """The detector sweep, measured and judged by its own bench's code."""
    bench = block_module("pfd_tdc")
    params = deck.corner_params(corner)
    params.update(overrides)
    body = bench.DECK.read_text().replace("../../../../spice/tdc.sp", str(ROOT / "spice" / "tdc.sp"))
    text = deck.assemble(body, bench.CELLS, bench.KIT, corner, overrides or None)
    _, cpu = deck.run(text, folder, "pfd_tdc")
    vectors = deck.read_raw(folder / "pfd_tdc.raw")
    cycles = bench.measure(vectors, params["vdd"])
    result = bench.figures(vectors, cycles, params["vdd"])
    failures = bench.report(result, f"{corner} {describe(overrides)}")
    values = {k: v for k, v in result.items() if isinstance(v, (int, float)) and not isinstance(v, bool)}
    return values, failures, cpu


def run_block(name, case, folder):
    corner, overrides = CASES[case]
    if name == "pfd_tdc":
        return run_pfd_tdc(corner, overrides, folder)
    if name in MODULES:
        return block_module(name).run(corner, overrides, folder)
    text = block_deck(name, corner, overrides)
    log, cpu = deck.run(text, folder, name)
    values, failures = BENCHES[name][2](log)
    return values, failures, cpu


def signoff_at(overrides):
    """The --at arguments of signoff sim for a case."""
    return [f"--at={key}={value:g}" for key, value in overrides.items()]


def run_signoff(benches, corners, at, folder, cores):
    """One signoff sim command; its printed lines go to folder/signoff.log."""
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), *benches, "--corner", ",".join(corners),
               "-j", str(cores), "--out", str(folder), *at]
    folder = Path(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    log = folder.parent / f"{folder.name}.log"
    print("running " + " ".join(command), flush=True)
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    return result.returncode, log.read_text(errors="replace")


def row_lines(text):
    """Row verdicts of a signoff sim log: name, status and the rest of the line."""
    return re.findall(r"^row (\w+), ([^:]+): (.*)$", text, re.MULTILINE)


def run_oscillator(case, folder):
    """The oscillator bench through signoff sim, judged on its rows and its doubler lines."""
    corner, overrides = CASES[case]
    code, text = run_signoff(["oscillator"], [corner], signoff_at(overrides), folder, 1)
    logs = sorted(Path(folder).glob("spec/oscillator/*/command.log"))
    if not logs:
        return {}, [f"signoff sim wrote no oscillator log (exit {code})"], None
    bench_text = logs[0].read_text(errors="replace")
    values = figures(bench_text)
    failures = []
    rows = row_lines(text)
    if not rows:
        failures.append(f"signoff sim judged no row (exit {code})")
    for name, status, rest in rows:
        if not status.startswith("met"):
            failures.append(f"row {name} {status}: {rest}")
    if code != 0 and not failures:
        failures.append(f"signoff sim exit {code}")
    try:
        values.update(adjacent_differences(logs[0].parent / "oscillator" / "oscillator.txt"))
    except (SweepError, deck.SimulationError, ValueError) as error:
        failures.append(f"no adjacent-period difference: {error}")
    return values, failures, values.get("cpu_s")


def run_bias_start(case, folder):
    """The bias start bench through signoff sim, judged on its rows."""
    corner, overrides = CASES[case]
    code, text = run_signoff(["bias_start"], [corner], signoff_at(overrides), folder, 1)
    logs = sorted(Path(folder).glob("spec/bias_start/*/command.log"))
    if not logs:
        return {}, [f"signoff sim wrote no bias start log (exit {code})"], None
    values = figures(logs[0].read_text(errors="replace"))
    rows = row_lines(text)
    failures = [f"row {name} {status}: {rest}" for name, status, rest in rows if not status.startswith("met")]
    if not rows:
        failures.append(f"signoff sim judged no row (exit {code})")
    if code != 0 and not failures:
        failures.append(f"signoff sim exit {code}")
    return values, failures, values.get("cpu_s")


def describe(overrides):
    if not overrides:
        return "as named"
    return ", ".join(f"{key} {value:g}" for key, value in overrides.items())


def segment_differences(t, clk, level, segments, length, settle):
    """Adjacent-period difference of clk_out in each code segment, in ps; None where it cannot run."""
    edges = measure.crossings(t, clk, level, "rise")
    result = []
    for step in range(segments):
        inside = edges[(edges >= step * length + settle) & (edges <= (step + 1) * length)]
        try:
            result.append(measure.adjacent_period_difference(inside) * 1e12)
        except ValueError:
            result.append(None)
    return result


def adjacent_differences(path):
    """Largest adjacent-period difference of clk_out over the codes of an oscillator run."""
    bench = fits.oscillator_bench()
    t, vectors = deck.read_wrdata(path, len(bench.SAVED))
    t, keep = np.unique(t, return_index=True)
    clk = vectors[bench.SAVED.index("v(clk_out)")][keep]
    high = float(np.max(clk))
    differences = segment_differences(t, clk, high / 2, len(bench.CODES), bench.SEGMENT, bench.SETTLE)
    known = [(d, code) for d, code in zip(differences, bench.CODES) if d is not None]
    if not known:
        raise SweepError("no code has four clk_out edges")
    worst, (band, fine) = max(known)
    return {"period_difference_max_ps": worst, "period_difference_band": band,
            "period_difference_fine": fine}


def run_job(job):
    case, block = job
    folder = OUT / "crossings" / case / block
    print(f"{case} {block}: start ({CASES[case][0]}, {describe(CASES[case][1])})", flush=True)
    try:
        if block == "oscillator":
            values, failures, cpu = run_oscillator(case, folder)
        elif block == "bias_start":
            values, failures, cpu = run_bias_start(case, folder)
        else:
            values, failures, cpu = run_block(block, case, folder)
    except (deck.SimulationError, SweepError, OSError, ValueError, KeyError) as error:
        values, failures, cpu = {}, [f"run failed: {error}"], None
    verdict = "pass" if not failures else "FAIL"
    print(f"{case} {block}: {verdict}, CPU {cpu if cpu is None else round(cpu, 1)} s", flush=True)
    for failure in failures:
        print(f"{case} {block}:   {failure}", flush=True)
    return {"case": case, "block": block, "values": values, "failures": failures, "cpu": cpu}


def crossings(cases, blocks, cores):
    """Every block bench at every case, at most `cores` runs at once."""
    # Leave out the oscillator and the bias start at tt, which the sign-off runs, and the passive
    # crossings of benches with no ideal resistor or capacitor, whose decks equal the named corner's
    jobs = []
    for case in cases:
        for block in blocks:
            if case == "tt" and block in SIGNOFF_BLOCKS:
                continue
            if PASSIVE_CASES.get(case) and block in WITHOUT_PASSIVES:
                print(f"{case} {block}: left out, the deck holds no res_scale or cap_scale", flush=True)
                continue
            jobs.append((case, block))

    # Start the longest runs first
    jobs.sort(key=lambda job: -COST.get(job[1], 0))

    # Run each job in a worker process, so that its CPU time counts its own ngspice alone
    with ProcessPoolExecutor(max_workers=cores) as pool:
        results = list(pool.map(run_job, jobs))
    return results


def write_crossings(results, path):
    """One line a figure, for the document and for a later comparison."""
    path.parent.mkdir(parents=True, exist_ok=True)

    # Keep the rows of earlier runs of other cases and blocks
    fresh = {(r["case"], r["block"]) for r in results}
    kept = []
    if path.exists():
        with open(path, newline="") as handle:
            kept = [row for row in csv.DictReader(handle) if (row["case"], row["block"]) not in fresh]
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["case", "block", "name", "value"])
        for row in kept:
            table.writerow([row["case"], row["block"], row["name"], row["value"]])
        for result in results:
            for name, value in result["values"].items():
                table.writerow([result["case"], result["block"], name, value])
            for failure in result["failures"]:
                table.writerow([result["case"], result["block"], "failure", failure])
            table.writerow([result["case"], result["block"], "cpu_s", result["cpu"]])
    print(f"wrote {path}", flush=True)


def corner_benches():
    """The configuration's benches that run at the transistor corners."""
    with open(CONFIG, "rb") as handle:
        table = tomllib.load(handle)
    return [b["name"] for b in table["bench"] if "no_corners" not in b]


def wire_runs(folder):
    """Each bench run of a signoff sim folder: bench, corner, wire scale and printed figures."""
    runs = []
    for log in sorted(Path(folder).glob("spec/*/*/command.log")):
        bench, point = log.parent.parent.name, log.parent.name
        match = re.fullmatch(r"(\w+?)_wire_scale_([0-9.]+)", point)
        if not match:
            raise SweepError(f"cannot read the run folder name {point}")
        values = figures(log.read_text(errors="replace"))
        runs.append({"bench": bench, "corner": match.group(1), "wire": float(match.group(2)),
                     "values": values, "log": log})
    if not runs:
        raise SweepError(f"no bench log under {folder}")
    return runs


def limits():
    """Every row with a limit, by figure: name, bound and the corners it holds at."""
    rows = []
    for path in (ROOT / "signoff" / "knitclock.limits.toml", CONFIG):
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        for row in table.get("spec", []):
            if "min" not in row and "max" not in row:
                continue
            bench, _, figure = row["figure"].partition(".")
            rows.append({"name": row["name"], "bench": bench, "figure": figure, "min": row.get("min"),
                         "max": row.get("max"), "corners": row.get("corners"), "stretch": row.get("stretch", False),
                         "unit": row.get("unit", "")})
    return rows


def margin(row, value):
    """Distance inside the limit, positive when the row holds; the tighter side where both are set."""
    sides = []
    if row["min"] is not None:
        sides.append(value - row["min"])
    if row["max"] is not None:
        sides.append(row["max"] - value)
    return min(sides)


def wire_table(runs):
    """Figure and margin of every row at each corner and wire scale."""
    table = []
    for row in limits():
        for run in runs:
            if run["bench"] != row["bench"]:
                continue
            if row["corners"] and run["corner"] not in row["corners"]:
                continue
            value = run["values"].get(row["figure"])
            table.append({"row": row["name"], "corner": run["corner"], "wire": run["wire"], "value": value,
                          "margin": None if value is None else margin(row, value), "unit": row["unit"],
                          "stretch": row["stretch"]})
    return table


def write_wire_table(table, runs, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["row", "corner", "wire_scale", "value", "margin", "unit"])
        for entry in table:
            out.writerow([entry["row"], entry["corner"], entry["wire"], entry["value"], entry["margin"],
                          entry["unit"]])
        for run in runs:
            for name, value in run["values"].items():
                out.writerow([f"{run['bench']}.{name}", run["corner"], run["wire"], value, "", ""])
    print(f"wrote {path}", flush=True)


def wire(scales, corners, benches, cores, read_only=False):
    folder = OUT / "wire2"
    at = [f"--at=wire_scale={','.join(scales)}"]
    code = 0
    if not read_only:
        code, _ = run_signoff(benches, corners, at, folder, cores)
    runs = wire_runs(folder)
    for run in runs:
        if run["bench"] == "oscillator":
            text = run["log"].parent / "oscillator" / "oscillator.txt"
            try:
                run["values"].update(adjacent_differences(text))
            except (SweepError, deck.SimulationError, ValueError) as error:
                print(f"{run['corner']} wire {run['wire']:g}: no adjacent-period difference ({error})")
    table = wire_table(runs)
    for entry in table:
        value = "none" if entry["value"] is None else f"{entry['value']:.4g}"
        held = "none" if entry["margin"] is None else f"{entry['margin']:+.4g}"
        print(f"{entry['row']:24s} {entry['corner']} wire {entry['wire']:g}: {value} {entry['unit']}, "
              f"margin {held}", flush=True)
    write_wire_table(table, runs, OUT / "wire2.csv")
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    cross = commands.add_parser("crossings", help="block benches at the crossings")
    cross.add_argument("--cases", default=",".join(CASES))
    cross.add_argument("--blocks", default="ring,doubler,doubler_ring,bias_generator,divider,pfd_tdc,"
                                           "logic_cosim,boundary_flop,band_step,oscillator,bias_start")
    cross.add_argument("-j", dest="cores", type=int, default=3)
    loads = commands.add_parser("wire2", help="every corner bench at doubled wire loads")
    loads.add_argument("--wire", default="1,2", help="wire scales, with commas")
    loads.add_argument("--corners", default="tt,ss,ff")
    loads.add_argument("--benches", default=None, help="default: every bench with corners")
    loads.add_argument("-j", dest="cores", type=int, default=3)
    loads.add_argument("--read-only", action="store_true", help="tabulate the folder of an earlier run")
    args = parser.parse_args(argv)

    if args.command == "crossings":
        cases = args.cases.split(",")
        blocks = args.blocks.split(",")
        unknown = [c for c in cases if c not in CASES] + [b for b in blocks
                                                           if b not in BENCHES and b not in MODULES + ("pfd_tdc",) + SIGNOFF_BLOCKS]
        if unknown:
            sys.exit(f"unknown case or block: {', '.join(unknown)}")
        results = crossings(cases, blocks, args.cores)
        write_crossings(results, OUT / "crossings.csv")
        failed = [f"{r['case']} {r['block']}" for r in results if r["failures"]]
        print(f"crossings: {len(results) - len(failed)} of {len(results)} runs pass", flush=True)
        for name in failed:
            print(f"crossings: failed {name}", flush=True)
        return 1 if failed else 0

    benches = args.benches.split(",") if args.benches else corner_benches()
    return wire(args.wire.split(","), args.corners.split(","), benches, args.cores, args.read_only)


if __name__ == "__main__":
    sys.exit(main())
