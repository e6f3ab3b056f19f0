"""Doubler measurements of the oscillator bench"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def bench():
    spec = importlib.util.spec_from_file_location("oscillator_bench", ROOT / "benches" / "oscillator.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_ripple_reads_the_twice_ring_rate_component():
    oscillator = bench()
    ring_ghz = 4.0
    t = np.linspace(0.0, 2e-9, 4001)
    cs = 0.27 + 0.010 * np.sin(2 * np.pi * 2 * ring_ghz * 1e9 * t) + 0.004 * np.sin(2 * np.pi * ring_ghz * 1e9 * t)
    print("ripple of a 10 mV tone at twice the ring rate beside a 4 mV fundamental")
    assert oscillator.ripple_mv(t, cs, ring_ghz) == pytest.approx(20.0, rel=0.02)


def test_ripple_needs_two_ring_periods():
    oscillator = bench()
    t = np.linspace(0.0, 0.3e-9, 300)
    with pytest.raises(ValueError):
        oscillator.ripple_mv(t, np.zeros_like(t), 4.0)


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty_of_a_known_square(duty):
    oscillator = bench()
    t = np.linspace(0.0, 10e-9, 100001)
    phase = (t * 1e9) % 1.0
    v = np.where((phase > 0.1) & (phase <= 0.1 + duty), 0.7, 0.0)
    print(f"duty of a 1 GHz square at {duty:.0%}")
    assert oscillator.duty_pct(t, v, 0.35) == pytest.approx(100 * duty, abs=0.1)


def test_duty_fails_without_edges():
    oscillator = bench()
    t = np.linspace(0.0, 1e-9, 100)
    with pytest.raises(ValueError):
        oscillator.duty_pct(t, np.zeros_like(t), 0.35)


def test_doubler_figures_take_the_worst_duty_in_both_orders():
    oscillator = bench()
    for order in ((48.0, 55.0), (55.0, 48.0)):
        doubler = {code: {"ripple_mv": 10.0, "swing_mv": 200.0, "converter_pct": d, "clk_pct": 50.0}
                   for code, d in zip(((0, 0), (0, 127)), order)}
        lines = oscillator.doubler_figures(doubler)
        assert "converter_duty_worst_pct = 5.00" in lines
        assert "converter_duty_pct = 55.00" in lines
