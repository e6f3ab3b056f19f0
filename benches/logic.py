#!/usr/bin/env python3
"""Logic bench"""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TB = ROOT / "tb"

# testbenches: top module and its own sources after the RTL
BENCHES = {
    "loop_filter_tb": [TB / "loop_filter_tb.sv"],
    "logic_tb": [TB / "loop_plant.sv", TB / "logic_tb.sv"],
    "logic_sweep_tb": [TB / "loop_plant.sv", TB / "logic_sweep_tb.sv"],
    "reset_tb": [TB / "reset_tb.sv"],
}

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
UNKNOWN = re.compile(r"^unknown outputs: (\d+)$", re.MULTILINE)


class BenchError(RuntimeError):
    """A bench that could not run or whose log cannot be read."""


def cpu_used():
    """CPU seconds of this process and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def verdict(text):
    """(PASS lines, FAIL lines) of a testbench log; raise when its summary is missing or disagrees."""
    lines = text.splitlines()
    passes = [line for line in lines if line.startswith("PASS ")]
    failures = [line for line in lines if line.startswith("FAIL")]
    summaries = SUMMARY.findall(text)
    if len(summaries) != 1:
        raise BenchError(f"expected one summary line, found {len(summaries)}")
    passed, failed = (int(value) for value in summaries[0])
    if passed != len(passes) or failed != len(failures):
        raise BenchError(f"summary says {passed} passed and {failed} failed, "
                         f"log shows {len(passes)} PASS and {len(failures)} FAIL lines")
    if passed + failed == 0:
        raise BenchError("no case ran")
    return passes, failures


def unknown_outputs(text):
    """Unknown outputs counted by the reset test; raise when the count is missing or given twice."""
    counts = UNKNOWN.findall(text)
    if len(counts) != 1:
        raise BenchError(f"expected one unknown-output count, found {len(counts)}")
    return int(counts[0])


def tool(name):
    """Path of a tool on PATH, or a failure that names it."""
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run_bench(top, sources, folder):
    """Compile and run one testbench; return its log."""
    image = folder / f"{top}.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(s) for s in RTL + sources]
    print(f"compiling {top}", flush=True)
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{top} does not compile:\n{compiled.stdout}{compiled.stderr}")

    # Each testbench stops itself after a fixed simulated time, so no wall-clock limit is set.
    print(f"running {top}", flush=True)
    ran = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{top} exited with {ran.returncode}:\n{ran.stderr}")
    return ran.stdout


def main():
    started = cpu_used()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run" / "logic_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    if not RTL:
        raise BenchError("rtl/ holds no sources")

    passes, failures, unknown = 0, 0, None
    for top, sources in BENCHES.items():
        text = run_bench(top, sources, folder)
        passed, failed = verdict(text)
        for line in passed + failed:
            print(f"{top}: {line}", flush=True)
        passes += len(passed)
        failures += len(failed)
        if top == "reset_tb":
            unknown = unknown_outputs(text)
    if unknown is None:
        raise BenchError("the reset test did not run")

    print(f"failures = {failures}")
    print(f"cases = {passes + failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {cpu_used() - started:.2f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", flush=True)
        sys.exit(1)
