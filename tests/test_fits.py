"""Block fit tests"""

import numpy as np
import pytest

from knitclock import fits

PS = 1e-12
NS = 1e-9
VDD = 0.7


def ideal_tdc(offset, step=7 * PS, centre=1.5 * PS, slope_sign=1):
    """Count and sign of an ideal TDC whose zero window is centred at centre."""
    distance = offset - centre
    count = min(int(abs(distance) // step), 16)
    sign = int(distance > 0) if slope_sign > 0 else int(distance < 0)
    return count, sign


def sweep(step=7 * PS, centre=1.5 * PS, slope_sign=1):
    offsets = np.array(fits.TDC_OFFSETS_PS) * PS
    readings = [ideal_tdc(x, step, centre, slope_sign) for x in offsets]
    counts = [c for c, _ in readings]
    signs = [s for _, s in readings]
    return offsets, counts, signs, [40 * PS] * len(offsets)


def test_fit_finds_step_centre_and_sign():
    result = fits.tdc_fit(*sweep(step=7 * PS, centre=1.5 * PS))
    assert result["tdc_step_s"] == pytest.approx(7 * PS, rel=0.03)
    assert result["tdc_zero_offset_s"] == pytest.approx(1.5 * PS, abs=0.8 * PS)
    assert result["tdc_slope_sign"] == 1
    assert result["tdc_range_steps"] == 16
    assert result["tdc_settle_s"] == pytest.approx(40 * PS)


def test_fit_tells_a_step_from_its_double():
    result = fits.tdc_fit(*sweep(step=5 * PS, centre=-2 * PS))
    assert result["tdc_step_s"] == pytest.approx(5 * PS, rel=0.03)
    assert result["tdc_zero_offset_s"] == pytest.approx(-2 * PS, abs=0.8 * PS)
    result = fits.tdc_fit(*sweep(step=9 * PS, centre=2.5 * PS))
    assert result["tdc_step_s"] == pytest.approx(9 * PS, rel=0.03)
    assert result["tdc_zero_offset_s"] == pytest.approx(2.5 * PS, abs=0.8 * PS)


def test_fit_reads_a_swapped_sign():
    result = fits.tdc_fit(*sweep(slope_sign=-1))
    assert result["tdc_slope_sign"] == -1
    assert result["tdc_step_s"] == pytest.approx(7 * PS, rel=0.03)


def test_fit_refuses_a_stuck_sign():
    offsets, counts, _, settles = sweep()
    with pytest.raises(fits.FitError):
        fits.tdc_fit(offsets, counts, [1] * len(counts), settles)


def test_fit_refuses_a_sweep_short_of_saturation():
    offsets, counts, signs, settles = sweep(step=9 * PS)
    keep = np.abs(offsets) < 120 * PS
    with pytest.raises(fits.FitError):
        fits.tdc_fit(offsets[keep], np.array(counts)[keep], np.array(signs)[keep], np.array(settles)[keep])


def test_fit_refuses_missing_and_garbled_input():
    offsets, counts, signs, settles = sweep()
    with pytest.raises(fits.FitError):
        fits.tdc_fit(offsets[:-1], counts, signs, settles)
    with pytest.raises(fits.FitError):
        fits.tdc_fit([], [], [], [])
    garbled = list(counts)
    garbled[3] = 17
    with pytest.raises(fits.FitError):
        fits.tdc_fit(offsets, garbled, signs, settles)


def square(times, rises, width, edge=10 * PS):
    """A clock whose rising midpoint crossings are at rises, each high for width."""
    corners = [(times[0], 0.0)]
    for rise in rises:
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD),
                    (rise + width - edge / 2, VDD), (rise + width + edge / 2, 0.0)]
    corners.append((times[-1], 0.0))
    t, v = zip(*corners)
    return np.interp(times, t, v)


def synthetic_detector(offsets, step=7 * PS, settle=60 * PS, slope_sign=1):
    """Waveforms of the TDC deck for an ideal detector."""
    period = 2 * NS
    first = 2 * NS
    times = np.arange(0, first + (len(offsets) + 0.75) * period, 1 * PS)
    refs = first + period * np.arange(len(offsets))
    divs = refs + np.asarray(offsets)
    ref = square(times, refs, period / 2)
    div = square(times, divs, period / 2)
    words = [np.zeros_like(times) for _ in range(16)]
    sign = np.zeros_like(times)
    for r, d, x in zip(refs, divs, offsets):
        count, bit = ideal_tdc(x, step, 0.0, slope_sign)
        begin, end = max(r, d) + settle, r + period - 0.3 * NS
        inside = (times >= begin) & (times < end)
        for k in range(count):
            words[k][inside] = VDD
        if bit:
            sign[inside] = VDD
    return times, ref, div, words, sign, period


def test_cycles_read_counts_signs_and_settling():
    offsets = [-100 * PS, -20 * PS, 3 * PS, 30 * PS, 150 * PS]
    times, ref, div, words, sign, period = synthetic_detector(offsets)
    cycles = fits.tdc_cycles(times, ref, div, words, sign, VDD, period)
    assert [c["count"] for c in cycles] == [14, 2, 0, 4, 16]
    assert [c["sign"] for c in cycles] == [0, 0, 1, 1, 1]
    assert [c["offset"] / PS for c in cycles] == pytest.approx([o / PS for o in offsets], abs=0.1)
    assert max(c["settle"] for c in cycles) == pytest.approx(60 * PS, abs=2 * PS)


def test_cycles_refuse_a_bubble_and_a_missing_word():
    offsets = [30 * PS, 60 * PS]
    times, ref, div, words, sign, period = synthetic_detector(offsets)
    with pytest.raises(fits.FitError):
        fits.tdc_cycles(times, ref, div, words[:15], sign, VDD, period)
    words[1] = np.zeros_like(times)
    with pytest.raises(fits.FitError):
        fits.tdc_cycles(times, ref, div, words, sign, VDD, period)


def test_cycles_refuse_a_missing_divider_edge():
    offsets = [30 * PS, 60 * PS, 90 * PS]
    times, ref, _, words, sign, period = synthetic_detector(offsets)
    div = square(times, [2 * NS + 30 * PS, 6 * NS + 90 * PS], period / 2)
    with pytest.raises(fits.FitError):
        fits.tdc_cycles(times, ref, div, words, sign, VDD, period)


def test_release_figures():
    period = 1 / 8.02e9
    release = 3.04 * NS
    latency = 110 * PS
    clocks = 2.9 * NS + period * np.arange(60)
    first = release + 32 * period + latency
    refs = np.array([3.0, 7.0, 8.0]) * NS
    result = fits.release_figures(release, refs, [1 * NS, first, first + 32 * period], clocks, 32)
    assert result["divider_latency_s"] == pytest.approx(latency, abs=0.5 * PS)
    assert result["restart_offset_raw_s"] == pytest.approx(first - 7 * NS, abs=0.1 * PS)
    # at exactly 8.0 GHz the offset is the release delay and the latency
    assert result["restart_offset_s"] == pytest.approx(40 * PS + latency, abs=0.5 * PS)
    # the divider edge follows the 32nd output edge after the release
    following = clocks[clocks > release][31]
    assert result["edge_delay_s"] == pytest.approx(first - following, abs=0.1 * PS)
    assert result["edge_wait_s"] == pytest.approx(clocks[clocks > release][0] - release, abs=0.1 * PS)


def test_release_figures_refuse_a_missing_edge():
    clocks = 2.9 * NS + 125 * PS * np.arange(60)
    with pytest.raises(fits.FitError):
        fits.release_figures(3.04 * NS, [3 * NS, 7 * NS], [1 * NS], clocks, 32)
    with pytest.raises(fits.FitError):
        fits.release_figures(3.04 * NS, [3 * NS], [7.1 * NS], clocks, 32)


def test_counts_find_a_dropped_edge():
    clocks = 100 * PS * np.arange(200)
    div = clocks[[5, 37, 69, 101]]
    assert fits.divider_counts(div, clocks, 0, 1e-6) == [32, 32, 32]
    dropped = np.delete(clocks, 50)
    assert fits.divider_counts(div, dropped, 0, 1e-6) == [32, 31, 32]
    assert fits.divider_counts(div, clocks, 0, 5 * NS) == [32]


def test_rail_to_rail():
    times = np.arange(0, 5 * NS, 1 * PS)
    full = square(times, 0.5 * NS + 250 * PS * np.arange(18), 125 * PS)
    assert fits.rail_to_rail(times, full, VDD, 0.4 * NS, 5 * NS)
    assert not fits.rail_to_rail(times, 0.35 + 0.8 * (full - 0.35), VDD, 0.4 * NS, 5 * NS)


def test_nearest_code():
    low = [5e9 * 1.08 ** b for b in range(16)]
    high = [f * 1.12 for f in low]
    band, fine = fits.nearest_code(low, high)
    assert low[band] <= 8e9 <= high[band]
    assert fine == round(127 * (8e9 - low[band]) / (high[band] - low[band]))
    with pytest.raises(fits.FitError):
        fits.nearest_code([1e9] * 16, [2e9] * 16)


def test_code_figures_need_a_full_swing_at_twice_the_ring_rate():
    times = np.arange(0, 3 * NS, 0.5 * PS)
    rate = 8e9
    clk = square(times, 0.1 * NS + np.arange(0, 3 * NS, 1 / rate), 0.5 / rate)
    ring = np.sin(2 * np.pi * rate / 2 * times)
    hz, counted = fits.code_figures(times, clk, ring, VDD, 1 * NS, 3 * NS)
    assert hz == pytest.approx(rate, rel=1e-3)
    assert counted
    _, counted = fits.code_figures(times, clk, np.sin(2 * np.pi * rate * times), VDD, 1 * NS, 3 * NS)
    assert not counted
    _, counted = fits.code_figures(times, 0.2 + 0.4 * clk, ring, VDD, 1 * NS, 3 * NS)
    assert not counted
    with pytest.raises(fits.FitError):
        fits.code_figures(times, clk, np.ones_like(times), VDD, 1 * NS, 3 * NS)


# largest time steps of the block decks

def largest_step(text):
    """Fourth value of the deck's .tran line, in seconds."""
    words = [line for line in text.splitlines() if line.startswith(".tran")][0].split()
    assert words[-1] == "uic" and len(words) == 6
    return float(words[4])


def test_tdc_deck_steps_at_most_one_and_a_half_picoseconds():
    text = fits.tdc_deck(VDD, [value * PS for value in fits.TDC_OFFSETS_PS])
    assert largest_step(text) == pytest.approx(1.5 * PS, rel=1e-6)


def test_divider_deck_steps_as_the_loop_decks():
    plan = fits.divider_plan(11.7e9)
    text = fits.divider_deck(VDD, (11, 32), plan, "tt")
    assert largest_step(text) == pytest.approx(3 * PS, rel=1e-6)
    assert largest_step(text) == pytest.approx(fits.loop.MAX_STEP, rel=1e-6)
    text = fits.divider_deck(VDD, (11, 32), plan, "ff")
    assert largest_step(text) == pytest.approx(fits.loop.FF_MAX_STEP, rel=1e-6)


def test_divider_plan_passes_every_restart_change_through_two_edges():
    plan = fits.divider_plan(11.7e9)
    edges = sorted(plan["edges"])
    assert edges == plan["edges"]
    assert set(plan["logic_edges"]) <= set(edges)
    steps = [when for when, _ in plan["requests"][1:]]
    assert len(steps) == len(plan["logic_edges"]) == 3
    for when, logic in zip(steps, plan["logic_edges"]):
        # the logic's flop takes the request on the first edge after it, the boundary flop on the next
        assert [e for e in edges if e > when][0] == logic
        boundary = [e for e in edges if e > logic][0]
        assert not any(logic < other < boundary for other in steps)
        assert boundary - logic > 0.49 * NS
    assert [e for e in edges if e > plan["logic_edges"][0]][0] == plan["release"]
    assert plan["release"] + fits.REF_PERIOD in edges


def test_divider_deck_retimes_restart_as_the_top_level():
    top = (fits.SPICE / "knitclock.sp").read_text().splitlines()
    chain = [line.replace(" vss vdd ", " 0 vdd ") for line in top
             if line.split()[:1] and line.split()[0] in ("Xbufrestart", "Xholdrestart", "Xrestartflop",
                                                        "Xrestartdrive")]
    assert len(chain) == 4
    assert any("DFFHQNx1_ASAP7_75t_L" in line and " ref_buf " in line for line in chain)
    text = fits.divider_deck(VDD, (11, 32), fits.divider_plan(None, counted=()), "tt")
    for line in chain:
        assert line in text.splitlines()
    cells = {line.split()[-1] for line in chain}
    assert cells <= set(fits.DIVIDER_KIT)


def test_hold_clearance_is_the_least_delay_to_the_flop_input():
    refs = [0.5 * NS, 1.2 * NS, 2.0 * NS, 7.0 * NS]
    data = [1.23 * NS, 7.02 * NS]
    assert fits.hold_clearance(refs, data, [1.2 * NS, 7.0 * NS]) == pytest.approx(20 * PS)
    with pytest.raises(fits.FitError):
        fits.hold_clearance(refs, data, [2.0 * NS])
    with pytest.raises(fits.FitError):
        fits.hold_clearance(refs, data, [3.0 * NS])


# band scan and the table estimated from it

def geometric_scan(first=3.3e9, ratio=1.085):
    return [first * ratio ** band for band in range(16)]


def between(scan, band, share):
    """A frequency share of the way (in log) from band's fine-64 frequency to the next band's."""
    return scan[band] * (scan[band + 1] / scan[band]) ** share


@pytest.mark.parametrize("share, chosen, measured", [
    (0.1, 11, [11]), (0.45, 11, [11, 12]), (0.55, 12, [11, 12]), (0.9, 12, [12]),
])
def test_scan_choice_takes_the_nearest_band(share, chosen, measured):
    scan = geometric_scan()
    target = between(scan, 11, share)
    print(f"target {share:.2f} of the way from band 11 to 12: band {chosen}, measure {measured}")
    assert fits.scan_choice(scan, target) == (chosen, measured)


def test_scan_choice_with_unequal_spacings():
    scan = geometric_scan()
    scan[12] = scan[11] * 1.02
    scan[13:] = [scan[12] * 1.3 ** k for k in range(1, 4)]
    # nearer band 13 in log, though nearer band 12 in hertz
    assert fits.scan_choice(scan, scan[12] * 1.145) == (13, [12, 13])
    assert fits.scan_choice(scan, scan[12] * 1.04) == (12, [12])
    # nearer band 12 than 11 by a small margin, so both are measured
    assert fits.scan_choice(scan, scan[11] * 1.011) == (12, [11, 12])
    # below a fine-64 frequency the neighbour is the band below
    assert fits.scan_choice(scan, scan[11] * 0.99) == (11, [11])
    assert fits.scan_choice(scan, scan[11] / 1.035) == (11, [10, 11])


def test_scan_choice_at_the_ends_of_the_range():
    scan = geometric_scan()
    assert fits.scan_choice(scan, scan[0] * 0.8) == (0, [0])
    assert fits.scan_choice(scan, scan[15] * 1.2) == (15, [15])


@pytest.mark.parametrize("fault", ["none", "nan", "zero", "short", "swapped"])
def test_scan_choice_refuses_a_missing_or_garbled_scan(fault):
    scan = geometric_scan()
    if fault == "none":
        scan[6] = None
    elif fault == "nan":
        scan[6] = float("nan")
    elif fault == "zero":
        scan[6] = 0.0
    elif fault == "short":
        scan = scan[:15]
    else:
        scan[6], scan[7] = scan[7], scan[6]
    print(f"band scan with a {fault} band")
    with pytest.raises(fits.FitError):
        fits.scan_choice(scan)
    with pytest.raises(fits.FitError):
        fits.estimated_table(scan, {11: (7.5e9, 8.4e9)}, 11)


def test_estimated_table_keeps_measured_ends_and_estimates_the_rest():
    scan = geometric_scan()
    low_11, high_11 = 7.45e9, 8.43e9
    scan[11] = 7.92e9
    low, high = fits.estimated_table(scan, {11: (low_11, high_11)}, 11)
    assert (low[11], high[11]) == (low_11, high_11)

    # band 3 at fine 64 by hand: r = 8.43 / 7.45, low = f64 / (1 + 64 / 127 (r - 1))
    ratio = 8.43 / 7.45
    expected_low = scan[3] / (1 + 64 / 127 * (ratio - 1))
    assert low[3] == pytest.approx(expected_low, rel=1e-12)
    assert high[3] == pytest.approx(expected_low * ratio, rel=1e-12)
    assert scan[3] / low[3] == pytest.approx(1.0 + 0.50394 * 0.131544, rel=1e-5)

    # every estimated band gives its scan at fine 64 and the measured span
    for band in range(16):
        if band != 11:
            assert low[band] + 64 / 127 * (high[band] - low[band]) == pytest.approx(scan[band], rel=1e-12)
            assert high[band] / low[band] == pytest.approx(ratio, rel=1e-12)


def test_estimated_table_with_two_measured_bands_takes_the_span_of_the_reference():
    scan = geometric_scan()
    scan[10], scan[11] = 7.3e9, 7.92e9
    measured = {10: (6.89e9, 7.75e9), 11: (7.45e9, 8.38e9)}
    low, high = fits.estimated_table(scan, measured, 10)
    assert (low[10], high[10], low[11], high[11]) == (6.89e9, 7.75e9, 7.45e9, 8.38e9)
    assert high[4] / low[4] == pytest.approx(7.75 / 6.89, rel=1e-12)
    assert fits.nearest_code(low, high, 8.0e9) == (11, round(127 * (8.0 - 7.45) / (8.38 - 7.45)))


def test_estimated_table_refuses_ends_that_miss_the_scan():
    scan = geometric_scan()
    scan[11] = 7.92e9
    with pytest.raises(fits.FitError):
        fits.estimated_table(scan, {11: (8.43e9, 7.45e9)}, 11)
    with pytest.raises(fits.FitError):
        fits.estimated_table(scan, {11: (8.0e9, 8.9e9)}, 11)
    with pytest.raises(fits.FitError):
        fits.estimated_table(scan, {11: (7.45e9, 8.43e9)}, 12)


def test_scan_rate_counts_whole_periods_of_a_short_window():
    times = np.arange(0, 1.25 * NS, 0.25 * PS)
    for rate in (3.3e9, 8.0e9):
        clk = square(times, 0.05 * NS + np.arange(0, 1.25 * NS, 1 / rate), 0.45 / rate)
        ring = np.sin(2 * np.pi * rate / 2 * times)
        hz = fits.scan_rate(times, clk, ring, VDD, 0.5 * NS, 1.25 * NS)
        print(f"scan of {rate / 1e9:.1f} GHz with a 45 % duty: {hz / 1e9:.4f} GHz")
        assert hz == pytest.approx(rate, rel=2e-3)


def test_scan_rate_refuses_a_window_without_a_full_clock():
    times = np.arange(0, 1.25 * NS, 0.25 * PS)
    rate = 8.0e9
    clk = square(times, 0.05 * NS + np.arange(0, 1.25 * NS, 1 / rate), 0.5 / rate)
    ring = np.sin(2 * np.pi * rate / 2 * times)
    with pytest.raises(fits.FitError):
        fits.scan_rate(times, np.zeros_like(times), ring, VDD, 0.5 * NS, 1.25 * NS)
    with pytest.raises(fits.FitError):
        fits.scan_rate(times, 0.2 + 0.4 * clk, ring, VDD, 0.5 * NS, 1.25 * NS)
    with pytest.raises(fits.FitError):
        fits.scan_rate(times, clk, np.sin(2 * np.pi * rate * times), VDD, 0.5 * NS, 1.25 * NS)
    with pytest.raises(fits.FitError):
        fits.scan_rate(times, clk, ring, VDD, 1.3 * NS, 1.5 * NS)


def test_release_alone_holds_the_lock_code():
    plan = fits.divider_plan(None, counted=())
    assert plan["segments"] == [] and plan["code_change"] is None
    assert plan["stop"] == pytest.approx(7 * NS)
    text = fits.divider_deck(VDD, (11, 75), plan, "tt")
    sources = [line for line in text.splitlines() if line.startswith(("Vband", "Vfine", "Vm"))]
    assert len(sources) == 16
    assert all(line.count(" ") == 4 for line in sources)
    assert largest_step(text) == pytest.approx(fits.loop.MAX_STEP, rel=1e-6)


def test_band_table_runs_the_oscillator_deck_itself(tmp_path, monkeypatch):
    runs = []

    def fake_run(params, folder, codes, segment):
        runs.append((folder, list(codes), segment))
        return "t", "clk", "ring", 40.0

    def fake_table(t, clk, ring, vdd, codes, segment, settle, first=0):
        return {(band, fine): 1e9 * (1 + band) + 1e6 * fine for band, fine in codes}

    monkeypatch.setattr(fits, "oscillator_run", fake_run)
    monkeypatch.setattr(fits, "code_table", fake_table)
    low, high, cpu = fits.band_table(PARAMS, tmp_path / "osc")
    assert runs == [(tmp_path / "osc", fits.oscillator_bench().CODES, fits.BAND_SEGMENT)]
    assert low[3] == 4e9 and high[3] == 4e9 + 127e6 and cpu == 40.0


def test_block_fits_are_measured_at_every_call(tmp_path, monkeypatch):
    calls = []

    def table(params, folder):
        calls.append("table")
        return [1.0e9 + 0.6e9 * b for b in range(16)], [1.5e9 + 0.6e9 * b for b in range(16)], 10.0

    def detector(params, folder):
        calls.append("tdc")
        return {"tdc_step_s": 7e-12, "tdc_slope_sign": 1, "tdc_zero_offset_s": 0.0, "tdc_settle_s": 1e-10,
                "tdc_range_steps": 16}, 5.0

    def divider(params, folder, lock_code, top_hz=None):
        calls.append("divider")
        return {"divider_latency_s": 1e-10, "restart_offset_s": 2e-10, "top_count_ok": 1, "top_ghz": 11.0}, 3.0

    monkeypatch.setattr(fits, "band_table", table)
    monkeypatch.setattr(fits, "detector_figures", detector)
    monkeypatch.setattr(fits, "measure_divider", divider)
    first = fits.measure_blocks(PARAMS, tmp_path / "first")
    second = fits.measure_blocks(PARAMS, tmp_path / "second")
    assert calls == ["table", "tdc", "divider"] * 2
    assert first == second and first["cpu_s"] == 18.0
    assert sorted(path.name for path in tmp_path.iterdir()) == []


PARAMS = {"name": "tt", "process": "tt", "vdd": 0.7, "temp": 25.0}
