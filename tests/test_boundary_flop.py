"""Boundary flop hold clearance"""

import numpy as np
import pytest

from knitclock import sweeps


def synthetic(limit):
    """Clock edges, moves of D at the bench's offsets and an output that ignores moves later than limit."""
    bench = sweeps.block_module("boundary_flop")
    vdd, step = 0.7, 0.5e-12
    edges = [(k + 1) * bench.PERIOD for k in range(len(bench.OFFSETS))]
    time = np.arange(0.0, (len(edges) + 1.6) * bench.PERIOD, step)
    clock = np.zeros_like(time)
    data = np.zeros_like(time)
    output = np.zeros_like(time)
    level = 0
    for edge, offset in zip(edges, bench.OFFSETS):
        clock[(time >= edge) & (time < edge + bench.PERIOD / 2)] = vdd
        data[time >= edge + offset] = (1 - level) * vdd
        taken = (1 - level) if offset < limit else level
        output[time >= edge + 20e-12] = taken * vdd
        level = 1 - level
    return bench, time, clock, data, output, vdd


def test_clearance_is_the_logic_delay_beyond_the_hold_limit():
    bench, time, clock, data, output, vdd = synthetic(limit=-20e-12)
    kept, earliest, margin = bench.clearance(time, clock, data, output, vdd)
    assert len(kept) == len(bench.OFFSETS)
    assert earliest == pytest.approx(-20e-12, abs=1.1e-12)
    assert margin == pytest.approx(bench.LOGIC_DELAY + 20e-12, abs=1.1e-12)


def test_a_sweep_that_never_reaches_the_hold_limit_fails():
    bench, time, clock, data, output, vdd = synthetic(limit=-1.0)
    with pytest.raises(ValueError, match="does not reach"):
        bench.clearance(time, clock, data, output, vdd)
