"""Bias start mismatch statistic tests"""

import numpy as np
import pytest

from knitclock import bias_start, start_mismatch

TAU = 0.2e-6


def seed_runs(amplitudes, boost=100, tau=TAU, stop=4e-6):
    """Starts whose error decays from each amplitude at the end of the boost."""
    boost_off, _ = bias_start.switch_times(boost, boost + 1)
    time = np.linspace(0.0, stop, 40001)
    runs = []
    for amplitude in amplitudes:
        error = amplitude * np.exp(-np.clip(time - boost_off, 0.0, None) / tau)
        runs.append({"time": time, "error_lsb": error})
    return runs


def test_bound_is_the_mean_magnitude_and_three_sigma():
    assert start_mismatch.bound([1.0, 3.0]) == pytest.approx(2.0 + 3.0 * np.sqrt(2.0))
    assert start_mismatch.bound([-1.0, -3.0]) == pytest.approx(2.0 + 3.0 * np.sqrt(2.0))
    assert start_mismatch.bound([0.2, 0.2, 0.2]) == pytest.approx(0.2)


def test_bound_refuses_a_garbled_input():
    with pytest.raises(ValueError):
        start_mismatch.bound([1.0])
    with pytest.raises(ValueError):
        start_mismatch.bound([1.0, np.nan])


def test_window_of_an_exponential_decay():
    amplitudes = [10.0, -10.0, 10.0, -10.0]
    spread = start_mismatch.bound(amplitudes)
    needed, bounds = start_mismatch.window_needed(seed_runs(amplitudes), 100, 600)
    cycles = TAU * np.log(spread / bias_start.SETTLE_LSB) / bias_start.REFERENCE_PERIOD
    assert needed == int(np.ceil(100 + cycles))
    assert bounds[needed - 101] <= bias_start.SETTLE_LSB < bounds[needed - 102]


def test_window_grows_with_the_spread():
    small, _ = start_mismatch.window_needed(seed_runs([5.0, -5.0, 5.0]), 100, 600)
    large, _ = start_mismatch.window_needed(seed_runs([50.0, -50.0, 50.0]), 100, 600)
    assert large - small == pytest.approx(TAU * np.log(10.0) / bias_start.REFERENCE_PERIOD, abs=1.0)


def test_window_that_no_count_reaches_reads_none():
    needed, _ = start_mismatch.window_needed(seed_runs([1e6, -1e6]), 100, 300)
    assert needed is None


def test_window_needs_two_seeds_and_a_long_enough_run():
    with pytest.raises(ValueError):
        start_mismatch.window_needed(seed_runs([10.0]), 100, 600)
    with pytest.raises(ValueError):
        start_mismatch.window_needed(seed_runs([10.0, -10.0], stop=1e-6), 100, 600)
