"""Closed-loop deck and lock measurement tests"""

import re

import numpy as np
import pytest

from knitclock import deck, loop, measure

PS = 1e-12
NS = 1e-9
VDD = 0.7
PERIOD = loop.REF_PERIOD
FINE_NODES = [f"xip.fine{i}" for i in range(6, -1, -1)]


def pwl_points(body):
    """Time and value arrays of a pwl(...) source body."""
    numbers = [float(word) for word in re.fullmatch(r"pwl\((.*)\)", body).group(1).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def register_waves(writes, first_cycle=loop.FIRST_WRITE_CYCLE):
    """Each register source of register_sources as (times, values), by net name."""
    waves = {}
    for line in loop.register_sources(writes, VDD, first_cycle).splitlines():
        name, plus, minus, body = line.split(" ", 3)
        assert name == f"V{plus}" and minus == "0"
        waves[plus] = pwl_points(body)
    return waves


def level(wave, time):
    return float(np.interp(time, *wave))


def bus_value(waves, prefix, width, time):
    return sum(int(level(waves[f"{prefix}{i}"], time) > VDD / 2) << i for i in range(width))


# pwl

def test_pwl_body():
    assert loop.pwl([(0.0, 0.0), (1.5e-9, 0.7)]) == "pwl(0.000000e+00 0 1.500000e-09 0.7)"


# reference source

def reference_edges(points):
    t = np.arange(0.0, points[-1][0] + 1 * NS, 1 * PS)
    v = np.interp(t, *zip(*points))
    return measure.crossings(t, v, VDD / 2, "rise"), measure.crossings(t, v, VDD / 2, "fall")


def test_reference_period_edges_and_duty():
    points = loop.reference_points(6, VDD, fast_edges=0)
    rises, falls = reference_edges(points)
    expected = PERIOD * np.arange(1, 7) + 15 * PS
    np.testing.assert_allclose(rises, expected, atol=1e-3 * PS)
    np.testing.assert_allclose(falls, expected + PERIOD / 2, atol=1e-3 * PS)
    assert max(v for _, v in points) == VDD and min(v for _, v in points) == 0.0


def test_preset_edges_run_at_the_preset_period_up_to_the_last_write():
    points = loop.reference_points(loop.FAST_EDGES + 3, VDD)
    rises, falls = reference_edges(points)
    fast = loop.PRESET_PERIOD * np.arange(1, loop.FAST_EDGES + 1)
    slow = fast[-1] + PERIOD * np.arange(1, 4)
    expected = np.concatenate([fast, slow]) + 15 * PS
    np.testing.assert_allclose(rises, expected, atol=1e-3 * PS)
    halves = np.concatenate([np.full(loop.FAST_EDGES - 1, loop.PRESET_PERIOD / 2), np.full(4, PERIOD / 2)])
    np.testing.assert_allclose(falls, expected + halves, atol=1e-3 * PS)
    # the preset runs faster than the loop, never slower
    assert loop.PRESET_PERIOD < PERIOD


def test_the_cycle_before_the_release_is_a_whole_reference_period():
    writes = loop.preset_writes(9, 40.25, 16, KP_WORD, KI_WORD)
    release = loop.write_time(len(writes) - 1)
    taken = loop.edge_time(loop.FIRST_WRITE_CYCLE + len(writes))
    assert release - taken == pytest.approx(PERIOD, abs=1e-6 * PS)
    assert loop.edge_time(loop.FAST_EDGES + 5) - release == pytest.approx(4 * PERIOD, abs=1e-6 * PS)


def test_the_boundary_flop_releases_one_edge_after_the_logic():
    writes = loop.preset_writes(9, 40.25, 16, KP_WORD, KI_WORD)
    logic = loop.write_time(len(writes) - 1)
    release = loop.boundary_release_time(writes)
    assert release - logic == pytest.approx(PERIOD, abs=1e-6 * PS)
    assert release == pytest.approx(loop.edge_time(loop.FAST_EDGES + 2), abs=1e-6 * PS)


@pytest.mark.parametrize("shift", [60 * PS, -45 * PS])
def test_reference_edges_after_shift_after_move_and_none_before(shift):
    points = loop.reference_points(6, VDD, shift=shift, shift_after=10 * NS, fast_edges=0)
    times = [t for t, _ in points]
    assert all(b > a for a, b in zip(times, times[1:]))
    rises, falls = reference_edges(points)
    expected = PERIOD * np.arange(1, 7) + 15 * PS
    expected[2:] += shift
    np.testing.assert_allclose(rises, expected, atol=1e-3 * PS)
    np.testing.assert_allclose(falls, expected + PERIOD / 2, atol=1e-3 * PS)


# register sources

@pytest.mark.parametrize("writes", [
    [(0xB, 0x8001), (0x4, 0x0A9E), (0x2, 0x000F)],
    [(0x2, 0x000F), (0x4, 0x0A9E), (0xB, 0x8001)],
])
@pytest.mark.parametrize("first_cycle", [1, 3])
def test_each_write_is_set_up_at_a_falling_edge_and_held_past_its_rising_edge(writes, first_cycle):
    waves = register_waves(writes, first_cycle)
    assert sorted(waves) == sorted([f"addr{i}" for i in range(4)] + [f"wdata{i}" for i in range(16)] + ["write"])
    for index, (address, value) in enumerate(writes):
        taken = loop.edge_time(first_cycle + index + 1)
        before = loop.cycle_period(first_cycle + index) / 2
        after = loop.cycle_period(first_cycle + index + 1) / 2
        for moment in (taken - before + 31 * PS, taken, taken + 100 * PS, taken + after - 1 * PS):
            assert bus_value(waves, "addr", 4, moment) == address
            assert bus_value(waves, "wdata", 16, moment) == value
            assert level(waves["write"], moment) == VDD


@pytest.mark.parametrize("writes", [[(0xB, 0x8001), (0x4, 0x0A9E)], [(0x4, 0x0A9E), (0xB, 0x8001)]])
def test_register_lines_change_only_at_falling_reference_edges(writes):
    falls = np.array([loop.falling_edge(k) for k in range(40)])
    for times, _ in register_waves(writes).values():
        for t in times[1:]:
            assert np.min(np.abs(falls - t)) < 1e-3 * PS or np.min(np.abs(falls + loop.REF_EDGE - t)) < 1e-3 * PS


@pytest.mark.parametrize("count", [1, 3])
@pytest.mark.parametrize("first_cycle", [1, 2])
def test_write_is_high_at_exactly_the_write_cycles(count, first_cycle):
    waves = register_waves([(0x3, 40 + k) for k in range(count)], first_cycle)
    high = [k for k in range(0, first_cycle + count + 4)
            if level(waves["write"], loop.edge_time(k) + 15 * PS) > VDD / 2]
    assert high == list(range(first_cycle + 1, first_cycle + count + 1))
    assert waves["write"][1][0] == 0.0 and waves["write"][1][-1] == 0.0


# register writes

KP_WORD = (10 << 8) | 158
KI_WORD = (17 << 8) | 224


def test_preset_writes_stop_the_sequencer_first_and_write_the_channel():
    assert loop.preset_writes(9, 40.25, 13, KP_WORD, KI_WORD) == [
        (0x0, 0), (0x2, 9), (0x3, 41), (0x4, KP_WORD), (0x5, KI_WORD), (0x3, 40), (0xB, 16384),
        (0x1, 13), (0x0, 1)]


@pytest.mark.parametrize("m", [10, 13, 16])
def test_every_run_writes_its_own_channel_before_tracking(m):
    for writes in (loop.preset_writes(9, 40.5, m, KP_WORD, KI_WORD), loop.open_writes(9, 40, m, 0, 0)):
        assert writes[0] == (0x0, 0)
        assert writes[-1] == (0x0, 1)
        assert [value for address, value in writes if address == 0x1] == [m]
        assert all(address != 0x0 for address, _ in writes[1:-1])


@pytest.mark.parametrize("m", [9, 17, 0])
def test_a_channel_outside_ten_to_sixteen_raises(m):
    with pytest.raises(ValueError):
        loop.preset_writes(9, 40.5, m, KP_WORD, KI_WORD)


@pytest.mark.parametrize("kp, ki", [(-1, KI_WORD), (KP_WORD, 0x2000), (0.5, KI_WORD), (KP_WORD, True)])
def test_a_gain_that_is_not_a_thirteen_bit_word_raises(kp, ki):
    with pytest.raises(ValueError):
        loop.preset_writes(9, 40.5, 16, kp, ki)


@pytest.mark.parametrize("band, fine", [(16, 40.0), (-1, 40.0), (9, 127.0), (9, -0.5)])
def test_a_preset_outside_the_codes_raises(band, fine):
    with pytest.raises(ValueError):
        loop.preset_writes(band, fine, 16, KP_WORD, KI_WORD)


@pytest.mark.parametrize("fine, whole, fraction", [
    (40, 40, 0),
    (40.0, 40, 0),
    (40.5, 40, 32768),
    (63.9999, 63, 65529),
    (63.999995, 63, 65535),
    (126.99, 126, 64881),
])
def test_preset_fraction_in_sixty_five_thousandths(fine, whole, fraction):
    writes = loop.preset_writes(8, fine, 16, KP_WORD, KI_WORD)
    assert [value for address, value in writes if address == 0x3] == [whole + 1, whole]
    assert dict(writes)[0xB] == fraction


def test_open_writes_step_the_code_then_release_with_a_zero_fraction():
    writes = loop.open_writes(9, 40, 16, KP_WORD, KI_WORD)
    assert writes[1] == (0x2, 9)
    assert writes[loop.HIGH_CODE_WRITE] == (0x3, 41)
    assert writes[loop.LOW_CODE_WRITE] == (0x3, 40)
    assert [value for address, value in writes if address == 0x3] == [41, 40]
    assert dict(writes)[0xB] == 0
    assert writes[-1] == (0x0, 1)
    # the low code has two writes' time before the release
    assert len(writes) - 1 - loop.LOW_CODE_WRITE >= 2


def test_open_writes_refuse_a_fractional_code():
    with pytest.raises(ValueError):
        loop.open_writes(9, 40.5, 16, KP_WORD, KI_WORD)


@pytest.mark.parametrize("fine", [40.0, 40.25, 40.99998, 0.5, 126.99])
def test_open_and_closed_runs_give_the_oscillator_the_same_history(fine):
    """Same count of writes, and the same band, fine-code, channel and control writes in the same cycles."""
    opened = loop.open_writes(9, int(fine), 13, KP_WORD, KI_WORD)
    closed = loop.preset_writes(9, fine, 13, KP_WORD, KI_WORD)
    assert len(opened) == len(closed)
    codes = {0x0, 0x1, 0x2, 0x3}
    assert [(k, w) for k, w in enumerate(opened) if w[0] in codes] == \
        [(k, w) for k, w in enumerate(closed) if w[0] in codes]
    assert [k for k, w in enumerate(opened) if w[0] == 0xB] == [k for k, w in enumerate(closed) if w[0] == 0xB]


def test_open_writes_and_preset_writes_differ_in_the_codes_when_the_whole_part_differs():
    assert [w for w in loop.open_writes(9, 40, 16, 0, 0) if w[0] == 0x3] != \
        [w for w in loop.preset_writes(9, 41.2, 16, 0, 0) if w[0] == 0x3]


def test_write_time_is_one_edge_after_the_write_is_taken():
    assert loop.write_time(0, first_cycle=1, fast_edges=0) == pytest.approx(12 * NS, abs=1e-6 * PS)
    assert loop.write_time(6, first_cycle=1, fast_edges=0) == pytest.approx(36 * NS, abs=1e-6 * PS)
    assert loop.write_time(0, first_cycle=3, fast_edges=0) == pytest.approx(20 * NS, abs=1e-6 * PS)
    assert loop.write_time(0, first_cycle=1) == pytest.approx(3 * loop.PRESET_PERIOD, abs=1e-6 * PS)
    writes = loop.preset_writes(9, 40.25, 16, KP_WORD, KI_WORD)
    waves = register_waves(writes)
    edges = [loop.edge_time(k) for k in range(20)]
    last_taken = max(k for k in range(20) if level(waves["write"], edges[k] + 15 * PS) > VDD / 2)
    assert last_taken == loop.FAST_EDGES
    assert loop.write_time(len(writes) - 1) == pytest.approx(edges[last_taken + 1], abs=1e-6 * PS)


# device count

HIERARCHY = """\
.subckt leaf a y vdd vss
* two transistors
N1 y a vss vss nmos_lvt l=20n nfin=1
N2 y a vdd vdd pmos_lvt l=20n nfin=2
Cwire0 a 0 {0.15f*wire_scale}
.ends leaf
.SUBCKT middle a y vdd vss
X1 a mid vdd vss leaf
X2 mid y vdd vss LEAF ratio=2
NM0 y a vss vss nmos_lvt L=2e-08 nfin=3
R1 a y 1k
.ENDS
.subckt top a y vdd vss
Xm1 a b vdd vss middle
Xm2 b c vdd vss middle
Xl c y vdd vss leaf
.ends
"""


@pytest.mark.parametrize("top, count", [("leaf", 2), ("middle", 5), ("top", 12), ("TOP", 12)])
def test_count_devices_through_the_hierarchy(top, count):
    assert loop.count_devices(HIERARCHY, top) == count


def test_count_devices_of_an_unknown_top_raises():
    with pytest.raises(ValueError):
        loop.count_devices(HIERARCHY, "knitclock")


# codes

def test_code_reads_most_significant_bit_first():
    raw = {"time": np.array([0.0, 1.0, 2.0, 3.0]) * NS}
    for name, bit in zip(FINE_NODES, [1, 0, 1, 1, 0, 0, 1]):
        raw[f"v({name})"] = np.array([0.0, 0.0, bit * VDD, bit * VDD])
    assert loop.code(raw, FINE_NODES, VDD, 1.5 * NS) == 0b1011001
    assert loop.code(raw, FINE_NODES, VDD, 0.5 * NS) == 0
    assert loop.code(raw, FINE_NODES, VDD, 9.0 * NS) == 0b1011001


# lock measurement on a synthetic run

STEP = 2 * PS
EDGE = 8 * PS
RELEASE = 5 * NS
END = 191 * NS
FIRST_COMPARISON = 8 * NS
CURRENT = 1.5e-3
SETTLING = [60, 41, 22, 8, -3, -9, -10, -8, -5, -2, 1, 2.5, 2, 1.5, 1, 0.5,
            0.2, -0.3, -0.4, 0.3, 0.2, -0.2, 0.1, 0.3, -0.1, 0.2, -0.3, 0.1, 0.2, 5.0]
TAIL = [0.3, -0.2, 0.4, -0.1, 0.2, -0.3, 0.1, 0.2, -0.4, 0.3, -0.2, 0.1, 0.2, -0.3, 0.4, -0.2]


def square(times, rises, falls):
    """A rail-to-rail square wave whose half-supply crossings fall exactly at rises and falls."""
    corners = [(times[0], 0.0)]
    for moment, up in sorted([(r, True) for r in rises] + [(f, False) for f in falls]):
        start, end = (0.0, VDD) if up else (VDD, 0.0)
        corners += [(moment - EDGE / 2, start), (moment + EDGE / 2, end)]
    corners.append((times[-1], corners[-1][1]))
    return np.interp(times, *zip(*corners))


def errors_ps(worst):
    """Detector errors of the run with the given {index: error} entries in the last 16."""
    tail = list(TAIL)
    for index, value in worst.items():
        tail[index - len(SETTLING)] = value
    return np.array(SETTLING + tail)


def output_pulses(divider_edges, per_period):
    """clk_out rises and falls, per_period(k) rises in divider period k and 125 ps periods outside."""
    rises = []
    first, last = divider_edges[0], divider_edges[-1]
    rises += list(first - 125 * PS * (np.arange(int(first / (125 * PS)) - 1, -1, -1) + 0.5))
    for k, (a, b) in enumerate(zip(divider_edges[:-1], divider_edges[1:])):
        count = per_period(k)
        rises += list(a + (b - a) * (np.arange(count) + 0.5) / count)
    rises += list(last + 125 * PS * (np.arange(int((END - last) / (125 * PS)) - 1) + 0.5))
    rises = np.array(rises)
    widths = np.diff(np.append(rises, rises[-1] + 125 * PS)) / 2
    return rises, rises + widths


def fine_code(times, divider_edges, preset, corrections):
    """Fine code: 64 out of reset, preset from 2 ns, then corrections[k] half a period after comparison k."""
    codes = np.where(times < 2 * NS, 64, preset)
    for k, value in enumerate(corrections):
        codes = np.where(times >= divider_edges[k] + PERIOD / 2, value, codes)
    return codes


def synthetic_run(errors, corrections, preset=40, per_period=lambda k: loop.N, divider="xip.div"):
    """Saved vectors of a lock run whose divider lags the reference by errors (ps)."""
    times = np.arange(0.0, END + STEP / 2, STEP)
    references = PERIOD * np.arange(1, int(END / PERIOD) + 1)
    divider_edges = FIRST_COMPARISON + PERIOD * np.arange(len(errors)) + np.asarray(errors) * PS
    early = np.array([PERIOD + 300 * PS])
    rises, falls = output_pulses(divider_edges, per_period)
    codes = fine_code(times, divider_edges, preset, corrections)
    raw = {
        "time": times,
        "v(xip.ref_buf)": square(times, references, references + PERIOD / 2),
        f"v({divider})": square(times, np.append(early, divider_edges), np.append(early, divider_edges) + PERIOD / 2),
        "v(clk_out)": square(times, rises, falls),
        "i(vsupply)": np.where(times < 20 * NS, -5e-3, -CURRENT),
    }
    for bit, name in enumerate(reversed(FINE_NODES)):
        raw[f"v({name})"] = VDD * ((codes >> bit) & 1).astype(float)
    return raw, divider_edges


RISING = [min(42 + 2 * k, 60) for k in range(46)]
FALLING = [max(38 - 2 * k, 20) for k in range(46)]


@pytest.fixture(scope="module")
def settled_run():
    errors = errors_ps({30: -1.7, 40: 1.2})
    raw, divider_edges = synthetic_run(errors, RISING)
    series, figures = loop.measure_lock(raw, VDD, RELEASE, "xip.div", FINE_NODES)
    return errors, divider_edges, series, figures


def test_lock_step_is_the_first_comparison(settled_run):
    errors, _, series, figures = settled_run
    assert figures["step_ps"] == pytest.approx(60.0, abs=1e-6)
    np.testing.assert_allclose(series["error_ps"], errors, atol=1e-6)


def test_lock_series_times_and_codes(settled_run):
    _, divider_edges, series, _ = settled_run
    np.testing.assert_allclose(series["time_ns"], divider_edges / NS, atol=1e-9)
    assert list(series["fine"]) == RISING


def test_lock_counts_and_direction_of_a_good_run(settled_run):
    _, _, _, figures = settled_run
    assert figures["count_ok"] == 1
    assert figures["sign_ok"] == 1
    assert figures["fine_move_lsb"] == pytest.approx(4.0)


def test_lock_power_over_the_settled_part(settled_run):
    _, _, _, figures = settled_run
    assert figures["analog_power_mw"] == pytest.approx(CURRENT * VDD * 1e3, rel=1e-9)


def test_lock_spur_of_a_settled_clock_is_low(settled_run):
    _, _, _, figures = settled_run
    assert np.isfinite(figures["spur_dbc"]) and figures["spur_dbc"] < -30


@pytest.mark.parametrize("worst", [{30: -1.7, 40: 1.2}, {33: 1.2, 45: -1.7}, {31: 1.7, 44: -1.2}])
def test_lock_error_is_the_worst_magnitude_of_the_last_sixteen(worst):
    raw, _ = synthetic_run(errors_ps(worst), RISING)
    _, figures = loop.measure_lock(raw, VDD, RELEASE, "xip.div", FINE_NODES)
    assert figures["error_ps"] == pytest.approx(1.7, abs=1e-6)


@pytest.mark.parametrize("count", [loop.N - 1, loop.N + 1])
def test_lock_count_fails_with_one_wrong_divider_period(count):
    raw, _ = synthetic_run(errors_ps({}), RISING, per_period=lambda k: count if k == 3 else loop.N)
    _, figures = loop.measure_lock(raw, VDD, RELEASE, "xip.div", FINE_NODES)
    assert figures["count_ok"] == 0
    assert figures["sign_ok"] == 1


@pytest.mark.parametrize("sign, corrections, sign_ok, moved", [
    (1, RISING, 1, 4.0),
    (1, FALLING, 0, -4.0),
    (-1, FALLING, 1, -4.0),
    (-1, RISING, 0, 4.0),
])
def test_lock_sign_follows_the_first_error(sign, corrections, sign_ok, moved):
    raw, _ = synthetic_run(sign * errors_ps({}), corrections)
    _, figures = loop.measure_lock(raw, VDD, RELEASE, "xip.div", FINE_NODES)
    assert figures["sign_ok"] == sign_ok
    assert figures["fine_move_lsb"] == pytest.approx(moved)
    assert figures["step_ps"] == pytest.approx(60.0, abs=1e-6)


def test_lock_sign_fails_when_the_fifth_error_is_not_smaller():
    errors = errors_ps({})
    errors[4] = -61.0
    raw, _ = synthetic_run(errors, RISING)
    _, figures = loop.measure_lock(raw, VDD, RELEASE, "xip.div", FINE_NODES)
    assert figures["sign_ok"] == 0


def test_lock_on_another_divider_node():
    raw, _ = synthetic_run(errors_ps({}), RISING, divider="xip.div_model")
    _, figures = loop.measure_lock(raw, VDD, RELEASE, "xip.div_model", FINE_NODES)
    assert figures["step_ps"] == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("missing", ["v(clk_out)", "v(xip.ref_buf)", "v(xip.div)"])
def test_lock_without_a_saved_vector_raises(missing):
    raw, _ = synthetic_run(errors_ps({}), RISING)
    del raw[missing]
    with pytest.raises(deck.SimulationError):
        loop.measure_lock(raw, VDD, RELEASE, "xip.div", FINE_NODES)


def test_lock_with_too_few_comparisons_raises():
    raw, _ = synthetic_run(errors_ps({}), RISING)
    kept = raw["time"] < 90 * NS
    short = {name: values[kept] for name, values in raw.items()}
    with pytest.raises(deck.SimulationError, match="comparisons"):
        loop.measure_lock(short, VDD, RELEASE, "xip.div", FINE_NODES)


def test_first_error_and_the_output_periods_before_it():
    raw, divider_edges = synthetic_run(errors_ps({}), RISING)
    error, periods = loop.first_error(raw, VDD, RELEASE, "xip.div")
    assert error == pytest.approx(60 * PS, abs=1e-3 * PS)
    rises, _ = output_pulses(divider_edges, lambda k: loop.N)
    expected = int(np.sum((rises > RELEASE) & (rises < divider_edges[0])))
    assert expected > 0
    assert periods == expected


def test_first_error_fails_without_a_divider_edge_after_release():
    raw, _ = synthetic_run(errors_ps({}), RISING)
    with pytest.raises(deck.SimulationError):
        loop.first_error(raw, VDD, END, "xip.div")


# first write after the reset synchroniser

def test_no_write_is_taken_before_the_third_rising_reference_edge():
    waves = register_waves(loop.preset_writes(9, 40.25, 16, KP_WORD, KI_WORD))
    edges = [loop.edge_time(k) for k in range(20)]
    taken = [k for k in range(1, 20) if level(waves["write"], edges[k] + 15 * PS) > VDD / 2]
    assert taken[0] == 3
    assert taken == list(range(3, 3 + loop.WRITE_COUNT))
    assert bus_value(waves, "addr", 4, edges[3]) == 0x0
    assert bus_value(waves, "wdata", 16, edges[3]) == 0
    # the first edge comes after the rst_n pulse has ended at 1.03 ns
    assert edges[1] > 1.03 * NS + 0.5 * NS


# channel targets

@pytest.mark.parametrize("m, hz", [(10, 5.0e9), (13, 6.5e9), (16, 8.0e9)])
def test_target_is_two_m_reference_periods(m, hz):
    assert loop.target_hz(m) == pytest.approx(hz, rel=1e-12)


@pytest.mark.parametrize("m", [9, 17])
def test_target_outside_the_channels_raises(m):
    with pytest.raises(ValueError):
        loop.target_hz(m)


# preset from the band table

LOW_HZ = 3.0e9 + 0.4e9 * np.arange(16)
HIGH_HZ = LOW_HZ + 1.0e9


def test_preset_takes_the_band_whose_code_is_nearest_mid_range():
    band, fine = loop.preset_from_table(LOW_HZ, HIGH_HZ, 8.0e9)
    assert band == 11
    assert fine == pytest.approx(127 * 0.6, abs=1e-9)


@pytest.mark.parametrize("target, band", [(7.85e9, 11), (7.6e9, 10)])
def test_preset_band_choice_follows_the_target_either_way(target, band):
    chosen, fine = loop.preset_from_table(LOW_HZ, HIGH_HZ, target)
    assert chosen == band
    assert fine == pytest.approx(127 * (target - LOW_HZ[band]) / 1e9, abs=1e-9)


@pytest.mark.parametrize("low, high, target", [
    (LOW_HZ[:15], HIGH_HZ[:15], 8.0e9),
    (LOW_HZ, LOW_HZ, 8.0e9),
    (LOW_HZ, np.where(np.arange(16) == 4, np.nan, HIGH_HZ), 8.0e9),
    (LOW_HZ, HIGH_HZ, 20.0e9),
    (LOW_HZ, HIGH_HZ, 2.0e9),
])
def test_preset_from_a_garbled_table_or_out_of_range_raises(low, high, target):
    with pytest.raises(ValueError):
        loop.preset_from_table(low, high, target)


# netlist ports and leaves

UPPER_TEXT = """\
.subckt part a y vdd vss
Xinv vss vdd a mid INVx1_ASAP7_75t_L
Xleaf mid y vdd vss leaf_one ratio=2
.ends part
.subckt top ref rst_n clk_out lock addr3 addr2 addr1 addr0
+ write vdd vdd_logic vss
Xpart ref clk_out vdd vss part
Xother clk_out lock vdd vss
+ leaf_two
.ends top
"""


def test_leaves_are_the_cells_called_but_neither_defined_nor_kit(tmp_path):
    path = tmp_path / "upper.sp"
    path.write_text(UPPER_TEXT)
    assert loop.leaves_called([path]) == ["leaf_one", "leaf_two"]


def test_top_ports_across_a_continuation_line():
    assert loop.top_ports("top", UPPER_TEXT) == ["ref", "rst_n", "clk_out", "lock", "addr3", "addr2",
                                                 "addr1", "addr0", "write", "vdd", "vdd_logic", "vss"]
    with pytest.raises(ValueError):
        loop.top_ports("knitclock", UPPER_TEXT)


def test_instance_ports_put_the_ground_on_vss_and_keep_the_order():
    ports = loop.top_ports("top", UPPER_TEXT)
    assert loop.instance_ports(ports) == ports[:-1] + ["0"]
    assert loop.instance_ports(["ref", "lock", "vss"]) == ["ref", "lock", "0"]
    assert loop.instance_ports(["lock", "ref", "vss"]) == ["lock", "ref", "0"]


def test_an_unknown_top_port_raises():
    with pytest.raises(ValueError, match="bias"):
        loop.instance_ports(["ref", "bias", "vss"])


def test_the_loop_deck_follows_the_top_it_includes(tmp_path):
    top = ".subckt knitclock_test ref rst_n clk_out lock " + " ".join(loop.bus("addr", 4) + loop.bus("wdata", 16)) \
        + " write " + " ".join(loop.bus("rdata", 16)) + " vdd vdd_logic vss\n.ends knitclock_test\n"
    text = loop.loop_deck("knitclock_test", [(0x0, 0)], VDD, 20 * NS, extra=top, includes=[])
    line = next(line for line in text.splitlines() if line.startswith("Xip "))
    assert line.split()[1:5] == ["ref", "rst_n", "clk_out", "lock"]
    assert line.split()[-4:] == ["vdd", "vdd_logic", "0", "knitclock_test"]


def test_the_loop_decks_run_the_logic_image_without_the_bias_window():
    text = loop.loop_deck("knitclock", [(0x0, 0)], VDD, 20 * NS)
    images = re.findall(r'sim_args=\["([^"]+)"\]', text)
    print(f"images named: {images}", flush=True)
    assert images == ["knitclock_logic_preset.vvp"]
    assert not any(line.startswith(".include") and "logic_cosim" in line for line in text.splitlines())
    assert ".subckt logic_cosim" in text


def test_a_cosimulation_file_without_the_image_name_fails(tmp_path, monkeypatch):
    (tmp_path / "logic_cosim.sp").write_text('.model knitclock_logic d_cosim sim_args=["other.vvp"]\n')
    monkeypatch.setattr(loop, "SPICE", tmp_path)
    with pytest.raises(ValueError, match="knitclock_logic.vvp"):
        loop.logic_cosim_text(loop.PRESET_IMAGE)


# agreement of transistors and model

TRANSISTOR = [60.0, 40.0, 22.0, 10.0, 4.0]


@pytest.mark.parametrize("model, pct", [
    ([60.0, 43.0, 22.0, 10.0, 4.0], 5.0),
    ([60.0, 40.0, 22.0, 13.0, 4.0], 5.0),
    ([60.0, 41.2, 22.0, 7.0, 4.0], 5.0),
    ([60.0, 37.0, 22.0, 11.2, 4.0], 5.0),
])
def test_agreement_is_the_largest_difference_wherever_it_falls(model, pct):
    assert loop.agreement_pct(TRANSISTOR, model, 60.0, 5) == pytest.approx(pct, abs=1e-9)


def test_agreement_is_a_share_of_the_step_magnitude():
    model = [60.0, 43.0, 22.0, 10.0, 4.0]
    assert loop.agreement_pct(TRANSISTOR, model, 30.0, 5) == pytest.approx(10.0, abs=1e-9)
    assert loop.agreement_pct(TRANSISTOR, model, -60.0, 5) == pytest.approx(5.0, abs=1e-9)


def test_agreement_of_a_swapped_sign_is_large():
    negative = [-value for value in TRANSISTOR]
    assert loop.agreement_pct(TRANSISTOR, negative, 60.0, 5) == pytest.approx(200.0, abs=1e-9)


def test_agreement_counts_only_the_first_cycles():
    model = TRANSISTOR[:3] + [50.0, 50.0]
    assert loop.agreement_pct(TRANSISTOR, model, 60.0, 3) == 0.0
    assert loop.agreement_pct(TRANSISTOR, model, 60.0, 4) == pytest.approx(400 / 6, abs=1e-9)


@pytest.mark.parametrize("transistor, model, step, cycles", [
    (TRANSISTOR, TRANSISTOR[:4], 60.0, 5),
    (TRANSISTOR[:4], TRANSISTOR, 60.0, 5),
    (TRANSISTOR, TRANSISTOR[:2] + [np.nan] + TRANSISTOR[3:], 60.0, 5),
    (TRANSISTOR, TRANSISTOR, 0.0, 5),
    (TRANSISTOR, TRANSISTOR, np.nan, 5),
    (TRANSISTOR, TRANSISTOR, 60.0, 0),
    (TRANSISTOR, [TRANSISTOR], 60.0, 5),
])
def test_agreement_of_a_short_or_garbled_record_raises(transistor, model, step, cycles):
    with pytest.raises(ValueError):
        loop.agreement_pct(transistor, model, step, cycles)


# figures of the whole loop and of the two-run form

MEASURED = {"step_ps": 61.0, "error_ps": 9.0, "count_ok": 1, "sign_ok": 0, "spur_dbc": -55.0,
            "analog_power_mw": 2.7, "fine_move_lsb": 2.0}
SETTLING_PS = [-58.0, -40.0] + [0.5] * 20 + [3.0, -1.0, 0.4, -0.2, 0.1, 0.3]


def test_whole_loop_figures_all_come_from_the_transistor_run():
    figures, sources = loop.lock_figures(MEASURED, "lock_all", 12, 7.5)
    assert figures["step_ps"] == 61.0 and figures["error_ps"] == 9.0
    assert figures["count_ok"] == 1 and figures["sign_ok"] == 0
    assert figures["agreement_pct"] == 7.5 and figures["spur_dbc"] == -55.0
    assert set(figures) == set(sources)
    assert all("lock_all" in source for source in sources.values())
    assert not any("settling" in source for source in sources.values())


def test_two_run_figures_take_step_and_error_from_the_settling_run():
    figures, sources = loop.lock_figures(MEASURED, "lock_in_lock", 0, 7.5, SETTLING_PS)
    assert figures["step_ps"] == pytest.approx(58.0)
    assert figures["error_ps"] == pytest.approx(3.0)
    assert "settling" in sources["step_ps"] and "settling" in sources["error_ps"]
    assert "PFD inputs" in sources["step_ps"] and "PFD inputs" in sources["error_ps"]
    assert figures["count_ok"] == 1 and figures["sign_ok"] == 0
    for name in ("count_ok", "sign_ok", "spur_dbc", "analog_power_mw", "agreement_pct"):
        assert "lock_in_lock" in sources[name] and "settling" not in sources[name]


@pytest.mark.parametrize("tail, worst", [([3.0, -1.0], 3.0), ([-1.0, 3.0], 3.0), ([1.0, -3.5], 3.5),
                                         ([-3.5, 1.0], 3.5)])
def test_two_run_error_is_the_worst_of_the_last_sixteen_either_order(tail, worst):
    record = [-58.0, 45.0] + [0.5] * 20 + tail + [0.1] * 4
    figures, _ = loop.lock_figures(MEASURED, "lock_in_lock", 0, 7.5, record)
    assert figures["error_ps"] == pytest.approx(worst)


@pytest.mark.parametrize("record", [SETTLING_PS[:20], SETTLING_PS[:-1] + [np.nan], [SETTLING_PS]])
def test_a_short_or_garbled_settling_record_raises(record):
    with pytest.raises(ValueError):
        loop.lock_figures(MEASURED, "lock_in_lock", 0, 7.5, record)


def test_a_transistor_run_without_a_figure_raises():
    partial = dict(MEASURED)
    del partial["sign_ok"]
    with pytest.raises(KeyError):
        loop.lock_figures(partial, "lock_in_lock", 0, 7.5, SETTLING_PS)


# lock measurement at another channel and in the ten-cycle run

def test_lock_counts_against_the_channel_it_is_given():
    raw, _ = synthetic_run(errors_ps({}), RISING, per_period=lambda k: 20)
    _, figures = loop.measure_lock(raw, VDD, RELEASE, "xip.div", FINE_NODES, m=10)
    assert figures["count_ok"] == 1
    raw, _ = synthetic_run(errors_ps({}), RISING, per_period=lambda k: 21 if k == 5 else 20)
    _, figures = loop.measure_lock(raw, VDD, RELEASE, "xip.div", FINE_NODES, m=10)
    assert figures["count_ok"] == 0
    with pytest.raises(ValueError, match="carrier"):
        loop.measure_lock(raw, VDD, RELEASE, "xip.div", FINE_NODES, m=16)


def test_ten_cycle_run_is_measured_from_its_first_comparison():
    raw, _ = synthetic_run(errors_ps({}), RISING)
    kept = raw["time"] < 50 * NS
    short = {name: values[kept] for name, values in raw.items()}
    series, figures = loop.measure_lock(short, VDD, RELEASE, "xip.div", FINE_NODES, least=10, settle_cycles=0)
    assert len(series["error_ps"]) == 10
    assert figures["step_ps"] == pytest.approx(60.0, abs=1e-6)
    assert figures["count_ok"] == 1 and figures["sign_ok"] == 1
    with pytest.raises(deck.SimulationError, match="11 needed"):
        loop.measure_lock(short, VDD, RELEASE, "xip.div", FINE_NODES, least=11, settle_cycles=0)


# plot of the per-cycle record

def test_plot_draws_a_record_with_the_model_column(tmp_path):
    table = tmp_path / "cycles.csv"
    table.write_text("# cycle, time, error, fine, model\n0, 52.0, 60.0, 40, 60.0\n1, 56.0, 41.0, 41, 43.0\n"
                     "2, 60.0, 22.0, 41, nan\n")
    from knitclock import plots
    plots.lock_transient(table, tmp_path / "lock.png", "test")
    assert (tmp_path / "lock.png").stat().st_size > 1000


@pytest.mark.parametrize("text", ["0, 52.0, 60.0\n1, 56.0, 41.0\n", "0, 52.0, 60.0, 40\n",
                                  "0, 52.0, nan, 40\n1, 56.0, 41.0, 41\n"])
def test_plot_of_a_garbled_record_raises(tmp_path, text):
    table = tmp_path / "cycles.csv"
    table.write_text(text)
    from knitclock import plots
    with pytest.raises(ValueError):
        plots.lock_transient(table, tmp_path / "lock.png", "test")


# gains handed over from the model's cold start

def lock_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("lock_bench", deck.ROOT / "benches" / "lock.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_model_gains_are_the_words_read_back():
    bench = lock_bench()
    assert bench.model_gains({"kp": 0x0ABE, "ki": 0x1087, "calibration_failed": False}) == (0x0ABE, 0x1087)
    assert bench.model_gains({"kp": 0x1087, "ki": 0x0ABE}) == (0x1087, 0x0ABE)


@pytest.mark.parametrize("result", [{"kp": None, "ki": 0x1087}, {"kp": 0x0ABE}, None,
                                    {"kp": 0x2ABE, "ki": 0x1087}])
def test_model_gains_missing_or_garbled_raise(result):
    bench = lock_bench()
    with pytest.raises((deck.SimulationError, ValueError)):
        bench.model_gains(result)


def test_a_band_that_the_fits_estimated_fails_the_lock_bench():
    bench = lock_bench()
    fits = {"measured_bands": [10, 11]}
    bench.measured_band(fits, 11, "the model cold start's last code")
    bench.measured_band(fits, 10, "the preset")
    for band in (9, 12, None):
        with pytest.raises(deck.SimulationError, match="estimated"):
            bench.measured_band(fits, band, "the preset")


def test_lock_bench_measures_its_own_fits_near_the_target(monkeypatch):
    bench = lock_bench()
    from knitclock import fits
    asked = []

    def near(params, folder=None, target=None):
        asked.append((params["name"], target))
        raise deck.SimulationError("fits measured here")

    monkeypatch.setattr(fits, "measure_near_blocks", near)
    monkeypatch.setattr(deck, "_selected", "ss")
    with pytest.raises(deck.SimulationError, match="fits measured here"):
        bench.lock_bench("ss", 16, 60e-12, True)
    assert asked == [("ss", pytest.approx(8.0e9))]


def test_model_bench_measures_its_own_block_fits(monkeypatch):
    from knitclock import fits, model
    asked = []

    def blocks(params, folder=None):
        asked.append(params["name"])
        raise deck.SimulationError("fits measured here")

    monkeypatch.setattr(fits, "measure_blocks", blocks)
    monkeypatch.setattr(deck, "_selected", "ff")
    assert model.bench_main() == 1
    assert asked == ["ff"]


# transistor detector of the settling run

def model_module():
    from knitclock import model
    return model


def instances(lines):
    """Subcircuit instances of deck lines, by name, as (nodes, subcircuit)."""
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = (words[1:-1], words[-1])
    return found


def test_divider_edge_reaches_the_pfd_through_the_divider_output_stage():
    model = model_module()
    parts = instances(model.transistor_detector_lines())
    assert parts["Xdiv1"] == (["div_a", "div_mid", "vdd", "0"], "divider_inverter")
    assert parts["Xdiv2"] == (["div_mid", "div_buf", "vdd", "0"], "divider_inverter")
    assert parts["Xpfd"][0][:2] == ["ref_buf", "div_buf"]
    driven_by_kit = [nodes[3] for nodes, cell in parts.values() if cell.endswith("_ASAP7_75t_L")]
    assert "div_buf" not in driven_by_kit and "div_mid" not in driven_by_kit


def test_reference_reaches_the_pfd_through_the_top_kit_buffers_behind_its_source_resistor():
    model = model_module()
    lines = model.transistor_detector_lines()
    parts = instances(lines)
    assert parts["Xref1"] == (["0", "vdd", "ref_a", "ref_mid"], "BUFx2_ASAP7_75t_L")
    assert parts["Xref2"] == (["0", "vdd", "ref_mid", "ref_buf"], "BUFx4_ASAP7_75t_L")
    assert "Rref ref_source ref_a {200*res_scale}" in lines
    assert any("t_rise=3e-11" in line for line in lines if line.startswith(".model reference_level"))


def test_path_deck_has_the_same_paths_as_the_settling_deck():
    model = model_module()
    text = model.path_offset_text()
    for line in model.path_lines():
        assert line in text.splitlines()
    assert "write paths.raw v(ref_buf) v(div_buf)" in text


def test_detector_cells_hold_the_divider_output_stage():
    model = model_module()
    leaves, kit = model.detector_cells()
    assert "divider_inverter" in leaves and "pfd" in leaves
    assert {"BUFx2_ASAP7_75t_L", "BUFx4_ASAP7_75t_L"} <= set(kit)


def edge_raw(ref_edges, div_edges, step=1 * PS, stop=40 * NS):
    """A raw dict with rising edges of 10 ps on ref_buf and div_buf at the given times."""
    time = np.arange(0.0, stop, step)

    def wave(edges):
        value = np.zeros_like(time)
        for edge in edges:
            value += VDD * np.clip((time - edge) / (10 * PS), 0, 1) * (time < edge + 2 * NS)
        return value
    return {"time": time, "v(ref_buf)": wave(ref_edges), "v(div_buf)": wave(div_edges)}


@pytest.mark.parametrize("error", [-25 * PS, 7 * PS])
def test_input_errors_are_divider_less_reference_at_the_pfd(error):
    model = model_module()
    model_ref = 4 * NS + np.arange(6) * PERIOD
    delay = 40 * PS
    ref_buf = model_ref + delay
    div_buf = ref_buf + error + np.arange(6) * PS
    found = model.input_errors(edge_raw(ref_buf, div_buf), model_ref, VDD)
    assert found == pytest.approx(error + np.arange(6) * PS, abs=0.05 * PS)


def test_input_errors_leave_a_reference_edge_without_a_buffered_edge_unmeasured():
    model = model_module()
    model_ref = 4 * NS + np.arange(4) * PERIOD
    ref_buf = (model_ref + 40 * PS)[:3]
    found = model.input_errors(edge_raw(ref_buf, ref_buf + 5 * PS), model_ref, VDD)
    assert np.all(np.isfinite(found[:3])) and np.isnan(found[3])


def test_input_errors_without_the_pfd_inputs_saved_raise():
    model = model_module()
    raw = edge_raw([4 * NS], [4 * NS])
    del raw["v(div_buf)"]
    with pytest.raises(deck.SimulationError):
        model.input_errors(raw, np.array([4 * NS]), VDD)


def test_stuck_captures_are_those_with_up_or_dn_high_inside_the_window():
    model = model_module()
    captures = [{"cycle": c, "up": int(c == 13), "dn": int(c in (15, 30))} for c in range(12, 32)]
    assert model.stuck_captures({"captures": captures}, 12, 28) == [13, 15]
    assert model.stuck_captures({"captures": captures}, 16, 31) == [30]


# frequency windows of the preset

def test_each_preset_code_holds_long_enough_to_measure_before_the_next():
    writes = loop.preset_writes(9, 40.25, 16, KP_WORD, KI_WORD)
    high = loop.write_time(loop.HIGH_CODE_WRITE)
    low = loop.write_time(loop.LOW_CODE_WRITE)
    release = loop.write_time(len(writes) - 1)
    assert writes[loop.HIGH_CODE_WRITE] == (0x3, 41) and writes[loop.LOW_CODE_WRITE] == (0x3, 40)
    # one nanosecond to settle and at least three to count at the high code, five at the low code
    assert low - high >= 4 * NS
    assert release - low >= 6 * NS
    # the band reaches the oscillator before either fine code
    assert loop.write_time(1) < high and writes[1][0] == 0x2
