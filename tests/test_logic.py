"""Logic testbenches under Icarus and the logic bench's log reading"""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
TB = ROOT / "tb"
BUILD = ROOT / "build" / "logic"
FAULTS = sorted((ROOT / "tests" / "faults").glob("logic_*.patch"))
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.MULTILINE)


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def compile_bench(top, sources, output):
    BUILD.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(output)] + [str(s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout + result.stderr


def run_image(image):
    print("running", image, flush=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    print(result.stdout, flush=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.mark.parametrize("top, extra", [
    ("loop_filter_tb", ["loop_filter_tb.sv"]),
    ("logic_tb", ["loop_plant.sv", "logic_tb.sv"]),
    ("logic_sweep_tb", ["loop_plant.sv", "logic_sweep_tb.sv"]),
    ("reset_tb", ["reset_tb.sv"]),
])
def test_testbench_passes(top, extra):
    image = BUILD / f"{top}.vvp"
    print("compiling", image, flush=True)
    compile_bench(top, SOURCES + [TB / name for name in extra], image)
    passes, failures = bench.verdict(run_image(image))
    assert not failures, "\n".join(failures)
    print(f"{len(passes)} cases passed", flush=True)


@pytest.mark.parametrize("name, overrides", [
    ("knitclock_logic_check", []),
    ("knitclock_logic_preset_check", ["-P", "knitclock_logic.BIAS_SETTLED=1"]),
])
def test_cosimulation_image_builds(name, overrides):
    image = BUILD / f"{name}.vvp"
    messages = compile_bench("knitclock_logic", overrides + SOURCES, image)
    assert "warning" not in messages.lower(), messages
    assert image.stat().st_size > 0


def test_bias_window_parameters_are_on_lines_of_their_own():
    text = (ROOT / "rtl" / "startup_sequencer.sv").read_text()
    found = {}
    for name in ("BIAS_BOOST_CYCLES", "BIAS_WINDOW_CYCLES"):
        lines = re.findall(rf"^    parameter int {name} = (\d+),$", text, re.MULTILINE)
        assert len(lines) == 1, f"{name} is not on one line of its own"
        found[name] = int(lines[0])
    print(f"bias window {found}", flush=True)
    assert 0 < found["BIAS_BOOST_CYCLES"] < found["BIAS_WINDOW_CYCLES"]


def test_make_builds_the_preset_image_without_the_window():
    plan = subprocess.run(["make", "-n", "-B", "--no-print-directory", "build/logic/knitclock_logic_preset.vvp"],
                          cwd=ROOT, capture_output=True, text=True)
    assert plan.returncode == 0, plan.stderr
    assert "-P knitclock_logic.BIAS_SETTLED=1" in plan.stdout
    plan = subprocess.run(["make", "-n", "-B", "--no-print-directory", "build/logic/knitclock_logic.vvp"],
                          cwd=ROOT, capture_output=True, text=True)
    assert plan.returncode == 0, plan.stderr
    assert "-P" not in plan.stdout.split()


@pytest.mark.parametrize("text", [
    "PASS reset \n",
    "PASS reset \nFAIL ramp: 3 mismatches\n1 passed, 0 failed\n",
    "PASS reset \nPASS ramp \n1 passed, 0 failed\n",
    "PASS reset \n1 passed, 0 failed\n1 passed, 0 failed\n",
    "0 passed, 0 failed\n",
    "PASS reset \n1 passed 0 failed\n",
    "",
])
def test_verdict_rejects_bad_logs(text):
    with pytest.raises(bench.BenchError):
        bench.verdict(text)


def test_verdict_counts_passes_and_failures():
    passes, failures = bench.verdict("PASS reset \nFAIL ramp: 2 mismatches\nPASS step (exact)\n2 passed, 1 failed\n")
    assert len(passes) == 2 and len(failures) == 1
    assert failures[0].startswith("FAIL ramp")
    passes, failures = bench.verdict("FAIL a: x\nFAIL b: y\nPASS c \n1 passed, 2 failed\n")
    assert len(passes) == 1 and len(failures) == 2


@pytest.mark.parametrize("text", ["", "unknown outputs: \n", "unknown outputs: 1\nunknown outputs: 0\n",
                                  "unknown_outputs = 0\n"])
def test_unknown_count_rejects_bad_logs(text):
    with pytest.raises(bench.BenchError):
        bench.unknown_outputs(text)


def test_unknown_count_reads_its_line():
    assert bench.unknown_outputs("case x\nunknown outputs: 7\nFAIL reset\n") == 7
    assert bench.unknown_outputs("unknown outputs: 0\n") == 0


def run_logic_bench(root, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(root / "build" / "run" / "logic_test"))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, str(root / "benches" / "logic.py")], capture_output=True,
                          text=True, env=environment)


def copy_tree(destination):
    for folder in ("rtl", "tb", "benches", "tests"):
        shutil.copytree(ROOT / folder, destination / folder, ignore=shutil.ignore_patterns("__pycache__"))


def test_logic_bench_fails_without_its_tools(tmp_path):
    copy_tree(tmp_path)
    result = run_logic_bench(tmp_path, path=str(tmp_path))
    print(result.stdout, flush=True)
    assert result.returncode != 0
    assert "iverilog is not on PATH" in result.stdout
    assert "failures =" not in result.stdout


def test_logic_bench_fails_when_a_bench_does_not_compile(tmp_path):
    copy_tree(tmp_path)
    (tmp_path / "rtl" / "lock_detector.sv").write_text("module lock_detector (\n")
    result = run_logic_bench(tmp_path)
    print(result.stdout, flush=True)
    assert result.returncode != 0
    assert "does not compile" in result.stdout


@pytest.mark.parametrize("fault", FAULTS, ids=[fault.stem for fault in FAULTS])
def test_planted_fault_moves_the_logic_rows(tmp_path, fault):
    assert fault.read_text().startswith("Deliberate test bug")
    copy_tree(tmp_path)
    patched = subprocess.run(["patch", "-p1", "-i", str(fault)], cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    result = run_logic_bench(tmp_path)
    print(result.stdout, flush=True)
    assert result.returncode == 0, result.stdout
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    assert figures["failures"] > 0 or figures["unknown_outputs"] > 0


def test_planted_fault_exists():
    assert FAULTS, "no logic fault under tests/faults"
