"""Band step bench tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from knitclock import sweeps

PATH = Path(__file__).resolve().parent.parent / "benches" / "blocks" / "band_step.py"
SPEC = importlib.util.spec_from_file_location("band_step_bench", PATH)
band_step = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(band_step)


def exponential(tau, final=1.1e-3, initial=1.0e-3, stop=21e-9):
    t = np.linspace(0.0, stop, 21001)
    current = np.where(t < band_step.EDGE_AT, initial,
                       final + (initial - final) * np.exp(-(t - band_step.EDGE_AT) / tau))
    return t, current


def test_settling_of_an_exponential_is_its_log_of_one_percent():
    t, current = exponential(1e-9)
    assert band_step.settling(t, current, 1.0e-3, 1.1e-3) == pytest.approx(np.log(100) * 1e-9, rel=2e-3)


def test_a_step_still_moving_at_the_end_reads_none():
    t, current = exponential(2e-6)
    assert band_step.settling(t, current, 1.0e-3, 1.1e-3) is None


def test_a_glitch_after_the_step_counts():
    t, current = exponential(0.1e-9)
    current[(t > 6e-9) & (t < 6.5e-9)] += 0.01e-3
    assert band_step.settling(t, current, 1.0e-3, 1.1e-3) == pytest.approx(5.5e-9, abs=2e-12)


def test_code_sources_move_only_the_changed_bits():
    lines = band_step.code_sources((7, 64), (8, 0), 0.7, {0: 900.0, 1: 1200.0})
    band3 = next(line for line in lines if line.startswith("Vband3 "))
    fine6 = next(line for line in lines if line.startswith("Vfine6 "))
    fine0 = next(line for line in lines if line.startswith("Vfine0 "))
    assert band3.endswith(" 0.7000)") and "0 0.0000" in band3
    assert fine6.endswith(" 0.0000)") and "0 0.7000" in fine6
    assert fine0.count("0.0000") == 3


def test_judge_band_step():
    values, failures = sweeps.judge_band_step("band_settle_ns = 1.2\nfine_settle_ns = 0.8\n")
    assert not failures
    values, failures = sweeps.judge_band_step("band_settle_ns = 9.0\nfine_settle_ns = 4.0\n")
    assert failures and "8.00 ns" in failures[0]
    values, failures = sweeps.judge_band_step("fine_settle_ns = 0.8\nband step: not within 1% of its step after 20 ns\n")
    assert failures and "band_settle_ns" in failures[0] and "not within" in failures[1]
