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


def test_power_up_ramps_supply_enable_and_bits_from_zero():
    oscillator = bench()
    body = oscillator.powered_up_body(0.7, 1.5e-12)
    lines = body.splitlines()
    print("the powered-up deck's sources and start lines")
    assert "Vsupply vdd 0 pwl(0 0 1.000e-10 {vdd})" in lines
    assert "Venable enable_in 0 pwl(0 0 1.000e-10 {vdd})" in lines
    bits = [line for line in lines if line.startswith(("Vband", "Vfine"))]
    assert len(bits) == len(oscillator.NAMES)
    assert all(" pwl(0.0000e+00 0.0000 1.0000e-10 0.7000 5.0000e-09 0.7000 5.0300e-09 0.0000" in line
               for line in bits)


def test_power_up_starts_by_uic_with_the_filter_settled_and_no_ring_kick():
    oscillator = bench()
    lines = oscillator.powered_up_body(0.7, 1.5e-12).splitlines()
    assert [line for line in lines if line.startswith(".ic ")] == [".ic v(xdco.xdac.pfilter)={0-filter_vsg}"]
    stop = (len(oscillator.START_CODES) + len(oscillator.CODES)) * oscillator.SEGMENT
    assert f".tran 1p {stop:.4e} 0 1.500e-12 uic" in lines
    assert oscillator.START == pytest.approx(7.5e-9)


def test_power_up_starts_the_ring_at_the_top_code_and_ends_at_the_first_code():
    oscillator = bench()
    assert oscillator.START_CODES[:oscillator.START_SEGMENTS] == [(15, 127)] * oscillator.START_SEGMENTS
    assert oscillator.START_CODES[-1] == oscillator.CODES[0]


def test_power_up_writes_time_from_the_first_code():
    oscillator = bench()
    lines = oscillator.powered_up_body(0.7, 1.5e-12).splitlines()
    run = lines.index("run")
    assert lines[run + 1:run + 3] == ["let shifted = time - 7.5000e-09", "setscale shifted"]
    assert lines[run + 3].startswith("wrdata oscillator.txt ")


def test_the_plain_deck_keeps_its_operating_point_and_ring_kick():
    oscillator = bench()
    lines = oscillator.deck_body(0.7).splitlines()
    print("the deck without a ramp, as the block fits and the drift runs take it")
    assert "Vsupply vdd 0 {vdd}" in lines and "Venable enable_in 0 {vdd}" in lines
    kick = ".ic v(xdco.ring1p)={vdd} v(xdco.ring1n)={0.6*vdd}"
    assert [line for line in lines if line.startswith(".ic ")] == [kick]
    assert not any(line.startswith(".tran ") and line.endswith(" uic") for line in lines)
    assert "setscale shifted" not in lines


def test_the_power_up_is_checked_in_its_last_segment_at_the_top_code():
    oscillator = bench()
    t = np.arange(-oscillator.START, -oscillator.SEGMENT, 1e-12)
    ring = np.sin(2 * np.pi * 4e9 * t)
    clk = np.where(np.sin(2 * np.pi * 8e9 * t) > 0, 0.7, 0.0)
    current = np.full_like(t, -5e-3)
    print("a square at 8 GHz and a ring at 4 GHz before the segment at the first code")
    last = oscillator.START_SEGMENTS - 1
    result, counted = oscillator.measure_code(t + oscillator.START, clk, ring, current, last, 0.7)
    assert counted and result["clk_ghz"] == pytest.approx(8.0, rel=1e-3)
    quiet, counted = oscillator.measure_code(t + oscillator.START, np.zeros_like(t), np.zeros_like(t), current, last, 0.7)
    assert not counted
