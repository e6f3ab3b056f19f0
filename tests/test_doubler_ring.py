"""Doubler chain bench tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from knitclock import deck, sweeps

PATH = Path(__file__).resolve().parent.parent / "benches" / "blocks" / "doubler_ring.py"
SPEC = importlib.util.spec_from_file_location("doubler_ring_bench", PATH)
doubler_ring = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(doubler_ring)

VDD = 0.7
OHMS = {0: 900.0, 1: 1200.0}


def waveforms(ring_hz, clk_hz, low=0.0, high=VDD, stop=None):
    """A sine ring, a square clk_out and flat currents."""
    stop = stop or doubler_ring.STOP
    t = np.arange(0.0, stop, 1e-12)
    ring = 0.2 * np.sin(2 * np.pi * ring_hz * t + 0.3)
    phase = (t * clk_hz + 0.1) % 1.0
    clk = low + (high - low) * np.where(phase < 0.5, 1.0, 0.0)
    named = {"v(clk_out)": clk, "v(ring1p)": 0.4 + ring / 2, "v(ring1n)": 0.4 - ring / 2,
             "v(cs1)": np.full(t.size, 0.25), "v(cs2)": np.full(t.size, 0.2)}
    for name in doubler_ring.SUPPLIES:
        named[f"i(v{name})"] = np.full(t.size, -1e-3)
    return t, named


# Deck

def test_code_bits_are_static_behind_the_buffer_resistance_of_their_level():
    lines = doubler_ring.code_lines((15, 127), OHMS)
    assert "Vband3 band3_in 0 {vdd}" in lines and "Rband3 band3_in band3 1200.000" in lines
    lines = doubler_ring.code_lines((0, 0), OHMS)
    assert "Vfine0 fine0_in 0 0" in lines and "Rfine0 fine0_in fine0 900.000" in lines
    assert "Renable enable_in enable 1200.000" in lines
    assert not any("pwl" in line for line in lines)


def test_point_deck_drives_the_ring_tails_from_the_tail_dac_and_starts_the_filter():
    text = doubler_ring.point_deck((10, 64), OHMS, 1.5e-12)
    assert "Xbias enable iref bias vdd_dac 0 bias_generator" in text
    assert "iref tail vdd_dac 0 tail_dac" in text
    assert text.count(" tail vdd_ring 0 ring_stage") == 2
    assert "Xdoubler cs1 cs2 doubledp doubledn bias vdd_doubler 0 doubler_amp" in text
    assert deck.FILTER_START.format(prefix="") in text
    assert " uic" in text and "Ireference" not in text
    assert "wrdata b10f64.txt" in text
    assert text.splitlines()[0] == "doubler chain driven by the ring at band 10 fine 64"


def test_codes_span_band_0_fine_0_to_the_top_code():
    assert doubler_ring.CODES[0] == (0, 0) and doubler_ring.CODES[-1] == (15, 127)
    assert len(doubler_ring.CODES) == 4


# Measurement

def test_a_doubled_rail_to_rail_clock_passes():
    t, named = waveforms(3e9, 6e9)
    result = doubler_ring.measure_point(t, named, VDD)
    assert result["ring_ghz"] == pytest.approx(3.0, rel=1e-3)
    assert result["clk_ghz"] == pytest.approx(6.0, rel=1e-3)
    assert result["duty"] == pytest.approx(0.5, abs=0.01)
    assert result["tail_ua"] == pytest.approx(1000.0)
    assert result["ring_uw"] == pytest.approx(700.0)
    assert result["cs_pp"] == pytest.approx(0.0, abs=1e-12) and result["rail_to_rail"] == 1


def test_a_short_swing_or_an_undoubled_clock_fails():
    t, named = waveforms(3e9, 6e9, low=0.09, high=0.6)
    assert doubler_ring.measure_point(t, named, VDD)["rail_to_rail"] == 0
    t, named = waveforms(3e9, 3e9)
    assert doubler_ring.measure_point(t, named, VDD)["rail_to_rail"] == 0


def test_a_ring_too_slow_for_the_window_is_refused():
    t, named = waveforms(0.3e9, 0.6e9)
    with pytest.raises(ValueError):
        doubler_ring.measure_point(t, named, VDD)


def test_point_lines_are_read_by_the_judge():
    t, named = waveforms(3e9, 6e9)
    result = doubler_ring.measure_point(t, named, VDD)
    text = "".join(doubler_ring.point_line(code, result) + "\n" for code in doubler_ring.CODES)
    values, failures = sweeps.judge_doubler_ring(text)
    assert failures == [] and values["clk_ghz@b15f127"] == pytest.approx(6.0, rel=1e-3)


def test_a_failed_code_fails_the_bench(monkeypatch, tmp_path):
    t, named = waveforms(3e9, 6e9)
    result = doubler_ring.measure_point(t, named, VDD)
    lines = [doubler_ring.point_line(code, result) for code in doubler_ring.CODES[:3]]
    lines.append("code b15f127 failed: ngspice failed (timestep too small)")
    monkeypatch.setattr(doubler_ring, "measure_all", lambda corner, overrides, folder: lines)
    values, failures, cpu = doubler_ring.run("tt", {}, tmp_path)
    assert any("3 sweep points printed" in failure for failure in failures)
    assert any(failure.startswith("code b15f127 failed") for failure in failures)
    assert values["tail_ua@b0f0"] == pytest.approx(1000.0)
    assert (tmp_path / "doubler_ring.log").read_text().endswith(f"cpu_s = {cpu:.1f}\n")


def test_the_sweeps_run_it_as_a_python_bench():
    assert "doubler_ring" in sweeps.MODULES and "doubler_ring" not in sweeps.BENCHES
    assert not (sweeps.BLOCKS / "doubler_ring.sp").exists()
