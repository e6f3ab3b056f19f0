"""Loop filter and gain calibration against their wide references"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases" / "equivalence"
RESULT = re.compile(r"^(cycles|runs) (\d+) mismatches (\d+)$", re.MULTILINE)

FILTER_SOURCES = [CASES / "loop_filter_equivalence_tb.sv", CASES / "loop_filter_reference.sv"]
CALIBRATION_SOURCES = [CASES / "gain_calibration_equivalence_tb.sv", CASES / "gain_calibration_reference.sv",
                       CASES / "serial_divider_reference.sv", RTL / "serial_divider.sv"]


def run(top, sources, work, plusargs):
    """Compile and run one equivalence bench; return (compared, mismatches)."""
    image = work / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)]
                              + [str(path) for path in sources], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    assert "warning" not in (compiled.stdout + compiled.stderr).lower(), compiled.stdout + compiled.stderr
    print(f"running {top} {' '.join(plusargs)}", flush=True)
    result = subprocess.run(["vvp", "-n", str(image)] + plusargs, capture_output=True, text=True)
    print(result.stdout[-2000:], flush=True)
    assert result.returncode == 0, result.stderr
    found = RESULT.findall(result.stdout)
    assert len(found) == 1, "no result line in the bench output"
    return int(found[0][1]), int(found[0][2])


def wrong_copy(source, old, new, work):
    """A copy of an RTL file with one deliberate change, for the negative check."""
    text = source.read_text()
    assert old in text, f"{old!r} not in {source.name}"
    path = work / source.name
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("seed", [1, 2])
def test_loop_filter_matches_its_reference(tmp_path, seed):
    compared, mismatches = run("loop_filter_equivalence_tb", FILTER_SOURCES + [RTL / "loop_filter.sv"], tmp_path,
                               ["+cycles=100000", f"+seed={seed}"])
    assert compared == 100000
    assert mismatches == 0


@pytest.mark.parametrize("old, new", [
    ("5'(FRACTION - 1) - p_shift", "5'(FRACTION) - p_shift"),
    ("assign i_big     = |(i_product & i_limit);", "assign i_big     = 1'b0;"),
    ("residue_term      = WIDTH'(residue) ^ mask", "residue_term      = WIDTH'(residue)"),
])
def test_loop_filter_check_catches_a_wrong_copy(tmp_path, old, new):
    wrong = wrong_copy(RTL / "loop_filter.sv", old, new, tmp_path)
    compared, mismatches = run("loop_filter_equivalence_tb", FILTER_SOURCES + [wrong], tmp_path,
                               ["+cycles=50000", "+seed=1"])
    assert compared == 50000
    assert mismatches > 0


def test_gain_calibration_matches_its_reference(tmp_path):
    compared, mismatches = run("gain_calibration_equivalence_tb",
                               CALIBRATION_SOURCES + [RTL / "gain_calibration.sv"], tmp_path,
                               ["+runs=300", "+seed=1"])
    assert compared == 300
    assert mismatches == 0


@pytest.mark.parametrize("old, new", [
    ("3'(sizing - 4'd7)", "3'(sizing - 4'd6)"),
    ("(10'(product[TOP_BIT:TOP_BIT-8]) + 10'd1) >> 1", "(10'(product[TOP_BIT:TOP_BIT-8]) + 10'd0) >> 1"),
    ("localparam logic [10:0] KI_CONSTANT = 11'd1165", "localparam logic [10:0] KI_CONSTANT = 11'd1164"),
])
def test_gain_calibration_check_catches_a_wrong_copy(tmp_path, old, new):
    wrong = wrong_copy(RTL / "gain_calibration.sv", old, new, tmp_path)
    compared, mismatches = run("gain_calibration_equivalence_tb", CALIBRATION_SOURCES + [wrong], tmp_path,
                               ["+runs=300", "+seed=1"])
    assert compared == 300
    assert mismatches > 0


SEARCH_SOURCES = [CASES / "band_search_equivalence_tb.sv", CASES / "band_search_reference.sv"]


def test_band_search_matches_its_reference(tmp_path):
    compared, mismatches = run("band_search_equivalence_tb", SEARCH_SOURCES + [RTL / "band_search.sv"], tmp_path,
                               ["+cycles=200000", "+seed=1"])
    assert compared == 200000
    assert mismatches == 0


def test_band_search_check_catches_a_wrong_copy(tmp_path):
    wrong = wrong_copy(RTL / "band_search.sv", "fine_step  <= fine_step >> 1;", "fine_step  <= fine_step >> 2;",
                       tmp_path)
    compared, mismatches = run("band_search_equivalence_tb", SEARCH_SOURCES + [wrong], tmp_path,
                               ["+cycles=200000", "+seed=1"])
    assert compared == 200000
    assert mismatches > 0
