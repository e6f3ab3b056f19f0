"""Loop model tests"""

import json
import math
import shutil

import numpy as np
import pytest

from knitclock import deck, model

PS = 1e-12
NS = 1e-9
T = model.REF_PERIOD

needs_tools = pytest.mark.skipif(
    shutil.which("ngspice") is None or not model.OSDI.exists() or not (deck.MODEL / model.IMAGE).exists(),
    reason="ngspice or the model build (make model) is missing")


@pytest.fixture
def fits():
    # typed in from the tt figures of the first oscillator and TDC runs, with plan values elsewhere
    return model.check_fits(json.loads((deck.ROOT / "tests/cases/model_fits_tt.json").read_text()))


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


# tone gain, bandwidth and peaking

def test_tone_gain_of_a_known_sinusoid():
    period = 40
    k = np.arange(3 * period)
    reference = 30 * PS * np.sin(2 * np.pi * k / period)
    divider = 0.5 * 30 * PS * np.sin(2 * np.pi * k / period - np.pi / 3) + 7 * PS
    gain = model.tone_gain(reference, divider, period)
    assert abs(gain) == pytest.approx(0.5, rel=1e-9)
    assert np.angle(gain) == pytest.approx(-np.pi / 3, abs=1e-9)


def test_tone_gain_needs_whole_periods_and_every_cycle():
    k = np.arange(50)
    wave = np.sin(2 * np.pi * k / 20)
    with pytest.raises(ValueError):
        model.tone_gain(wave, wave, 20)
    gap = np.sin(2 * np.pi * np.arange(40) / 20)
    missing = gap.copy()
    missing[7] = np.nan
    with pytest.raises(ValueError):
        model.tone_gain(gap, missing, 20)


def second_order(freqs, natural, damping):
    s = 2j * np.pi * np.asarray(freqs)
    wn = 2 * np.pi * natural
    return (2 * damping * wn * s + wn ** 2) / (s ** 2 + 2 * damping * wn * s + wn ** 2)


def test_bandwidth_of_a_known_type_two_response():
    freqs = np.geomspace(0.5e6, 30e6, 400)
    gains = second_order(freqs, 2e6, 1.5)
    fine_grid = np.geomspace(0.5e6, 30e6, 200000)
    exact = fine_grid[np.argmax(20 * np.log10(np.abs(second_order(fine_grid, 2e6, 1.5))) < -3)]
    corner, peak = model.bandwidth_and_peaking(freqs, gains)
    assert corner == pytest.approx(exact, rel=2e-3)
    assert peak == pytest.approx(np.max(20 * np.log10(np.abs(gains))), abs=1e-9)
    assert 0.1 < peak < 1.0


def test_bandwidth_of_a_first_order_response_in_both_orders_of_peak():
    freqs = np.geomspace(1e6, 20e6, 300)
    gains = 1 / (1 + 1j * freqs / 5e6)
    corner, peak = model.bandwidth_and_peaking(freqs, gains)
    assert corner == pytest.approx(5e6 * math.sqrt(10 ** 0.3 - 1), rel=1e-3)
    assert peak == pytest.approx(20 * np.log10(abs(gains[0])))


def test_bandwidth_needs_tones_on_both_sides():
    freqs = np.array([1e6, 2e6, 3e6])
    with pytest.raises(ValueError):
        model.bandwidth_and_peaking(freqs, np.array([1.0, 0.9, 0.8]))
    with pytest.raises(ValueError):
        model.bandwidth_and_peaking(freqs, np.array([0.5, 0.4, 0.3]))
    with pytest.raises(ValueError):
        model.bandwidth_and_peaking(freqs[::-1], np.array([1.0, 0.9, 0.5]))


# lock time

def test_lock_time_of_a_known_settling():
    ref = T + np.arange(400) * T
    errors = 100 * PS * np.exp(-np.arange(400) / 10.0)
    start = 1.0 * NS
    # 100 exp(-k/10) falls to 20 ps at k = 10 ln 5 = 16.1, so cycle 17 is the first inside
    assert model.lock_time(ref, errors, start) == pytest.approx(ref[17] - start)
    errors[250] = -25 * PS
    assert model.lock_time(ref, errors, start) == pytest.approx(ref[251] - start)
    errors[120] = np.nan
    assert model.lock_time(ref, errors, start) == pytest.approx(ref[251] - start)
    errors[350] = 30 * PS
    assert model.lock_time(ref, errors, start) is None


def test_lock_time_rejects_mismatched_input():
    with pytest.raises(ValueError):
        model.lock_time(np.arange(10.0), np.zeros(9), 0.0)


def test_cycle_errors_pair_nearest_edges_and_mark_missing_ones():
    ref = T + np.arange(6) * T
    offsets = np.array([30, -45, 12, 0, -5, 80]) * PS
    divider = np.delete(ref + offsets, 3)
    errors = model.cycle_errors(ref, divider)
    assert errors[[0, 1, 2, 4, 5]] == pytest.approx(offsets[[0, 1, 2, 4, 5]], abs=1e-18)
    assert np.isnan(errors[3])
    assert np.all(np.isnan(model.cycle_errors(ref, [])))
    with pytest.raises(ValueError):
        model.cycle_errors(ref[::-1], divider)


def test_worst_picks_the_largest_in_both_orders():
    early = {"lock_time_s": 1.5e-6}
    late = {"lock_time_s": 2.5e-6}
    assert model.worst([early, late], "lock_time_s") is late
    assert model.worst([late, early], "lock_time_s") is late
    assert model.worst([early, late], "lock_time_s", larger=False) is early
    assert model.worst([late, early], "lock_time_s", larger=False) is early
    failed = {"lock_time_s": math.nan}
    assert model.worst([late, failed], "lock_time_s") is failed
    assert model.worst([failed, late], "lock_time_s") is failed
    with pytest.raises(ValueError):
        model.worst([], "lock_time_s")


def test_nan_worst_fails_on_a_failed_measurement():
    assert model.nan_worst([4.1e6, 5.2e6], min) == 4.1e6
    assert model.nan_worst([5.2e6, 4.1e6], max) == 5.2e6
    assert math.isnan(model.nan_worst([5.2e6, math.nan], min))


# fits, inputs and the log

def test_true_k_from_the_plan_figures(fits):
    # a fine LSB of 0.1 % of frequency over 4 ns against a 6.8 ps step is 0.59
    fits["band_low_hz"] = [8.0e9] * 16
    fits["band_high_hz"] = [8.0e9 * (1 + 0.127)] * 16
    assert model.true_k(fits, 3, 16) == pytest.approx(0.001 * 4e-9 / 6.8e-12, rel=1e-9)
    assert model.true_k(fits, 3, 10) == pytest.approx(1.6 * 0.001 * 4e-9 / 6.8e-12, rel=1e-9)


def test_frequency_follows_the_band_table(fits):
    assert model.frequency(fits, 5, 0) == fits["band_low_hz"][5]
    assert model.frequency(fits, 5, 127) == pytest.approx(fits["band_high_hz"][5])
    band, fine = model.band_for(fits, 8e9)
    assert model.frequency(fits, band, fine) == pytest.approx(8e9)
    with pytest.raises(model.ModelError):
        model.band_for(fits, 30e9)


@pytest.mark.parametrize("change", [
    {"tdc_slope_sign": 0}, {"tdc_step_s": 6.8}, {"band_low_hz": [3e9] * 15},
    {"tdc_zero_offset_s": float("nan")}, {"tdc_range_steps": 17},
])
def test_check_fits_refuses_garbled_fits(fits, change):
    fits.update(change)
    with pytest.raises(ValueError):
        model.check_fits(fits)


def test_check_fits_refuses_a_missing_field(fits):
    del fits["restart_offset_s"]
    with pytest.raises(ValueError):
        model.check_fits(fits)


def test_setup_text_in_reading_order(fits):
    fits.update(tdc_slope_sign=-1, tdc_zero_offset_s=-1.25e-12, divider_latency_s=20e-12,
                restart_offset_s=70e-12)
    lines = model.setup_text(fits, transistor_detector=True).splitlines()
    assert [line.split()[0] for line in lines] == ["step_fs", "offset_fs", "settle_fs", "slope", "range",
                                                   "divider_delay_fs", "release_delay_fs",
                                                   "reset_release_fs", "transistor_detector"] + \
        ["f_low_hz", "f_high_hz"] * 16
    assert lines[-2:] == [f"f_low_hz {round(fits['band_low_hz'][15])}", f"f_high_hz {round(fits['band_high_hz'][15])}"]
    values = dict(line.split() for line in lines[:9])
    assert values["step_fs"] == "6800"
    assert values["offset_fs"] == "-1250"
    assert values["slope"] == "-1"
    assert values["divider_delay_fs"] == str(20000 + 62500)
    assert values["release_delay_fs"] == "50000"
    assert values["transistor_detector"] == "1"


def test_release_delay_must_be_a_delay(fits):
    fits.update(divider_latency_s=80e-12, restart_offset_s=20e-12)
    with pytest.raises(model.ModelError):
        model.release_delay(fits)


def test_reference_edges_step_and_tone():
    edges = model.reference_edges(10, phase=1 * NS, shift=-60 * PS, shift_from=4)
    assert edges[0] == pytest.approx(model.FIRST_EDGE + 1 * NS)
    assert np.diff(edges)[2] == pytest.approx(T)
    assert np.diff(edges)[3] == pytest.approx(T - 60 * PS)
    toned = model.reference_edges(20, tones=[(4, 8, 8, 30 * PS)])
    shift = toned - model.reference_edges(20)
    assert shift[6] == pytest.approx(30 * PS)
    assert shift[10] == pytest.approx(-30 * PS)
    assert shift[3] == 0 and shift[12] == 0


def test_preset_edges_run_fast_up_to_the_last_write():
    edges = model.reference_edges(16, fast_edges=10)
    spacing = np.diff(edges)
    assert edges[0] == pytest.approx(model.FIRST_EDGE)
    assert spacing[:10] == pytest.approx([model.PRESET_PERIOD] * 10)
    assert spacing[10:] == pytest.approx([T] * 5)
    assert model.edge_time(16, 10) == pytest.approx(edges[-1] + T)
    assert model.high_times(edges) == pytest.approx([model.PRESET_PERIOD / 2] * 10 + [T / 2] * 6)


def test_reference_source_holds_half_of_each_preset_cycle():
    edges = model.reference_edges(14, shift=-50 * PS, shift_from=12, fast_edges=10)
    lines = model.reference_source_text(edges).splitlines()
    times = [float(line.split()[0]) for line in lines[1:]]
    assert times[1] - times[0] == pytest.approx(model.PRESET_PERIOD / 2)
    assert times[21] - times[20] == pytest.approx(T / 2)
    assert times[24] - times[22] == pytest.approx(T - 50 * PS)
    with pytest.raises(ValueError):
        model.reference_source_text([model.FIRST_EDGE, model.FIRST_EDGE + 0.5 * model.PRESET_PERIOD])


def test_phase_difference_samples_each_capture_at_its_falling_edge():
    ref = model.reference_edges(20, fast_edges=10)
    captures = [{"cycle": int(k), "phase": 8e9 * (ref[k] + model.high_times(ref)[k])} for k in range(20)]
    time = np.linspace(0, ref[-1] + T, 2000)
    raw = {"time": time, "v(phase)": 8e9 * time, "v(control)": np.full(time.size, 8.0)}
    assert model.phase_difference({"ref": ref, "captures": captures}, raw) < 1e-6


def test_manual_operations_start_with_control_zero_and_end_with_track():
    operations = model.manual_operations(11, 52.75, 0x0A9E, 0x11E0, 13)
    writes = [(address, value) for _, address, value, _ in operations]
    assert writes[0] == (model.CONTROL, 0)
    assert writes[-1] == (model.CONTROL, model.TRACK)
    assert (model.FINE, 52) in writes and (model.FRACTION, 49152) in writes
    assert (model.CHANNEL, 13) in writes
    cycles = [cycle for cycle, _, _, _ in operations]
    assert cycles == list(range(model.FIRST_WRITE_CYCLE, model.FIRST_WRITE_CYCLE + 8))


def test_bus_text_refuses_operations_out_of_order():
    with pytest.raises(ValueError):
        model.bus_text([(5, 1, 10, 1), (5, 2, 3, 1)])


def write_log(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_parse_log_reads_edges_and_captures(tmp_path):
    path = write_log(tmp_path / "log.txt", [
        "S step 6800 offset 0 settle 150000 slope 1 range 16",
        "R 0 4000000", "D 4012000", "C 0 0007 1 0 0 11 53 0 1 8 2f35 1 48000.25",
        "R 1 8000000", "C 1 ffff 0 1 0 11 54 0 1 12 0094 1 80000.5"])
    log = model.parse_log(path)
    assert log["ref"] == pytest.approx([4 * NS, 8 * NS])
    assert log["div"] == pytest.approx([4.012 * NS])
    assert log["captures"][0]["count"] == 3
    assert log["captures"][1]["count"] == 16
    assert log["captures"][1]["up"] == 1
    assert log["captures"][0]["rdata"] == 0x2F35
    assert log["captures"][1]["phase"] == 80000.5


@pytest.mark.parametrize("bad", [
    "C 0 00x7 1 0 0 11 53 0 1 8 2f35 1 100.0",
    "C 0 0007 1 0 0 11 53 0 1 8 2f35 1 1.0e",
    "C 0 0007 1 0 0 11 53 0 1 8",
    "Q 12",
    "E reference edge 3 at 10 fs is too early",
])
def test_parse_log_fails_on_garbled_lines(tmp_path, bad):
    path = write_log(tmp_path / "log.txt", ["R 0 4000000", bad])
    with pytest.raises(model.ModelError):
        model.parse_log(path)


def test_parse_log_fails_on_a_missing_file(tmp_path):
    with pytest.raises(model.ModelError):
        model.parse_log(tmp_path / "absent.txt")


def test_register_values_keep_the_last_read():
    captures = [{"addr": 4, "rdata": 1}, {"addr": 12, "rdata": 150}, {"addr": 4, "rdata": 2}]
    assert model.register_values(captures) == {4: 2, 12: 150}
    assert model.gain_value(0x0A9E) == pytest.approx(158 / 1024)


# tail current settling

US = 1e-6


def synthetic_settling():
    """A start path's settling from enable: a fast rise to the window's end at 0.6 us, then a
    step of +0.4 LSB that decays with 2.5 us. Its tail current is 4 mA with a 5 uA LSB at fine 64."""
    time = np.linspace(0, 5 * US, 5001)
    error = np.where(time < 0.6 * US, -20 * np.exp(-time / (0.1 * US)),
                     0.4 * np.exp(-(time - 0.6 * US) / (2.5 * US)))
    return time, error, 4e-3, 5e-6, 64


def test_settling_table_keeps_the_error_as_a_share_of_the_tail_current():
    time, error, final, lsb, fine = synthetic_settling()
    table = model.settling_table(time, error, final, lsb, fine)
    assert table["base_lsb"] == pytest.approx(800 - 64)
    assert table["relative"] == pytest.approx(table["error_lsb"] * lsb / final, rel=1e-12)
    print(f"{table['time_s'].size} knots for {time.size} points")
    assert 5 <= table["time_s"].size <= 60

    # interpolate within the tolerance everywhere and hold the ends
    between = np.array([model.settling_error(table, t) for t in time])
    assert np.all(np.abs(between - error) <= 0.05 + 0.02 * np.abs(error) + 1e-12)
    assert model.settling_error(table, 0.3 * US) == pytest.approx(-20 * math.exp(-3), abs=0.06)
    assert model.settling_error(table, 0.602 * US) == pytest.approx(0.4, abs=0.06)
    assert model.settling_error(table, 2 * US) == pytest.approx(0.4 * math.exp(-1.4 / 2.5), abs=0.06)
    assert model.settling_error(table, 20 * US) == pytest.approx(error[-1], abs=1e-12)
    assert model.settling_error(table, -1 * US) == pytest.approx(-20.0, abs=1e-12)


def test_settling_table_starts_at_enable():
    time, error, final, lsb, fine = synthetic_settling()
    early = np.concatenate(([-10e-9, -5e-9], time))
    table = model.settling_table(early, np.concatenate(([7.0, 7.0], error)), final, lsb, fine)
    assert table["time_s"][0] == 0.0
    assert model.settling_error(table, 0.0) == pytest.approx(-20.0)
    assert model.settling_error(table, 0.3 * US) == pytest.approx(-20 * math.exp(-3), abs=0.06)


def test_settling_law_moves_the_code_by_the_share_of_the_tail_current(fits):
    # 0.5 LSB at fine 64 of a 736 LSB base is 0.5 (736 + 100) / 800 LSB at fine 100
    relative = 0.5 * 5e-6 / 4e-3
    moved = model.frequency(fits, 11, 100, relative, 736)
    assert moved == pytest.approx(model.frequency(fits, 11, 100 + 0.5 * 836 / 800), rel=1e-12)
    assert model.frequency(fits, 11, 100, -relative, 736) < model.frequency(fits, 11, 100)


def test_settling_table_holds_the_error_within_half_the_current():
    time, error, final, lsb, fine = synthetic_settling()
    error = np.where(time < 0.1 * US, -800.0, error)
    table = model.settling_table(time, error, final, lsb, fine)
    assert np.min(table["relative"]) == pytest.approx(-model.SETTLING_LIMIT)
    assert model.settling_error(table, 0.05 * US) == pytest.approx(-400.0)


@pytest.mark.parametrize("garble", [
    lambda s: (s[0][:-1], s[1], s[2], s[3], s[4]),
    lambda s: (s[0], np.where(s[0] > 1e-6, np.nan, s[1]), s[2], s[3], s[4]),
    lambda s: (s[0][::-1], s[1], s[2], s[3], s[4]),
    lambda s: (s[0] - 6e-6, s[1], s[2], s[3], s[4]),
    lambda s: (s[0][:1], s[1][:1], s[2], s[3], s[4]),
    lambda s: (s[0], s[1], -s[2], s[3], s[4]),
    lambda s: (s[0], s[1], s[2], 0.0, s[4]),
    lambda s: (s[0], s[1], s[2], s[3], 128),
    lambda s: (s[0], s[1], s[2], "5e-6", s[4]),
    lambda s: (s[0], s[1], s[2], s[2], s[4]),
])
def test_settling_table_refuses_garbled_input(garble):
    with pytest.raises(ValueError):
        model.settling_table(*garble(synthetic_settling()))


def test_settling_reaches_both_oscillator_models_on_the_same_knots(fits):
    table = model.settling_table(*synthetic_settling())
    text = model.settling_text(table).splitlines()
    assert text[0] == f"base_lsb {736:.9e}"
    assert text[1] == f"knots {table['time_s'].size}"
    first = text[2].split()
    assert int(first[0]) == round(model.RESET_RELEASE / 1e-15)
    assert float(first[1]) == pytest.approx(-20 * 5e-6 / 4e-3)
    source = model.settling_source(table)
    assert source[0] == "Vsettling settling 0 pwl(" and source[-1].endswith(")")
    assert [line.split()[2].rstrip(")") for line in source[1:]] == [line.split()[1] for line in text[2:]]
    assert [line.split()[1] for line in source[1:]] == [line.split()[0] + "e-15" for line in text[2:]]
    deck_text = model.deck_text(fits, 1e-6, settling=table)
    assert "Nlaw vband3 vband2 vband1 vband0 vfine6" in deck_text
    assert "vfine0 settling control phase oscillator" in deck_text
    assert f"base_lsb={736:.9e}" in deck_text
    assert "Vsettling settling 0 pwl(\n+ 1030000e-15 0.000000000000000e+00)\n" in model.deck_text(fits, 1e-6)


def test_measure_settling_fails_on_a_missing_or_garbled_transient(monkeypatch, run_folder):
    import sys
    import types
    import knitclock
    monkeypatch.delattr(knitclock, "bias_start", raising=False)
    monkeypatch.setitem(sys.modules, "knitclock.bias_start", None)
    with pytest.raises(model.ModelError):
        model.measure_settling(deck.corner_params("tt"))
    fake = types.ModuleType("knitclock.bias_start")
    fake.CODE = (8, 64)
    fake.tail_settling = lambda head, folder: (np.array([0.0, 1e-6]), np.array([0.0]), 4e-3, 5e-6)
    monkeypatch.setitem(sys.modules, "knitclock.bias_start", fake)
    monkeypatch.setattr(knitclock, "bias_start", fake, raising=False)
    with pytest.raises(ValueError):
        model.measure_settling(deck.corner_params("tt"))


# model runs

@needs_tools
def test_divider_edges_match_a_constant_frequency(fits, run_folder):
    band, fine, m = 11, 40, 13
    fits["divider_latency_s"] = 0.0
    operations = model.manual_operations(band, fine, 0, 0, m)
    stop = model.FIRST_EDGE + 60 * T
    log, _ = model.run_model(fits, "constant", model.reference_edges(64), operations, stop)
    release = model.release_edge(log)
    divider = log["div"][log["div"] > log["ref"][release] + 2 * T]
    period = 2 * m / model.frequency(fits, band, fine)
    k = np.arange(divider.size)
    drift = divider - divider[0] - k * period
    print(f"{divider.size} divider edges, largest departure {np.max(np.abs(drift)) / PS:.4f} ps")
    assert divider.size > 40
    assert np.max(np.abs(drift)) < 0.5 * PS


@needs_tools
def test_divider_edges_follow_the_settling_and_both_oscillator_models_agree(fits, run_folder):
    band, fine, m = 11, 40, 13
    fits["divider_latency_s"] = 0.0
    # 0.2 % low from enable, then a ramp to 0.1 % high at 0.2 us, held after
    table = model.settling_table(np.array([0.0, 0.1, 0.2, 0.3]) * US, np.array([-2.0, -2.0, 1.0, 1.0]),
                                 1e-3, 1e-6, 40)
    operations = model.manual_operations(band, fine, 0, 0, m)
    stop = model.FIRST_EDGE + 100 * T
    log, _ = model.run_model(fits, "settling", model.reference_edges(104), operations, stop, settling=table)
    print(f"edges and law part by at most {log['phase_difference']:.2e} cycles")
    divider = log["div"][log["div"] > 0.25 * US]
    period = 2 * m / model.frequency(fits, band, fine, 1e-3, 960)
    drift = divider - divider[0] - np.arange(divider.size) * period
    settled_period = 2 * m / model.frequency(fits, band, fine)
    print(f"{divider.size} divider edges, largest departure {np.max(np.abs(drift)) / PS:.4f} ps, "
          f"period {period / PS:.3f} ps against {settled_period / PS:.3f} ps settled")
    assert divider.size > 30
    assert np.max(np.abs(drift)) < 0.5 * PS
    assert (settled_period - period) * divider.size > 10 * PS


@needs_tools
def test_the_boundary_flop_releases_the_dividers_one_edge_after_the_logic(fits, run_folder):
    band, fine, m = 11, 40, 16
    operations = model.manual_operations(band, fine, 0, 0, m)
    last = operations[-1][0]
    stop = model.FIRST_EDGE + (last + 8) * T
    log, _ = model.run_model(fits, "boundary", model.reference_edges(last + 10), operations, stop)
    released = model.release_edge(log)
    assert released == last + 2
    # the dividers run from the boundary flop's edge, so the first divider edge comes a
    # reference period and the latency after it
    first = log["div"][log["div"] > log["ref"][last + 1]][0]
    delay = fits["restart_offset_s"] - fits["divider_latency_s"]
    assert first - log["ref"][released] > T
    assert first - log["ref"][released + 1] < delay + fits["divider_latency_s"] + 0.2 * T


@needs_tools
def test_phase_step_settles_and_a_swapped_sign_does_not(fits, run_folder):
    band, fine = model.band_for(fits, 8e9)
    errors = np.asarray(model.phase_step(fits, band, fine, 0x0A9E, 0x11E0, 60 * PS, 30))
    assert errors[0] == pytest.approx(60 * PS, abs=0.05 * PS)
    assert abs(errors[-1]) < 10 * PS
    fits["tdc_slope_sign"] = -1
    swapped = np.asarray(model.phase_step(fits, band, fine, 0x0A9E, 0x11E0, 60 * PS, 30))
    assert swapped[-1] > 100 * PS


def test_phase_difference_compares_the_advance_each_cycle():
    cycles = np.arange(20)
    ref = model.FIRST_EDGE + cycles * T
    captures = [{"cycle": int(k), "phase": 8e9 * (ref[k] + T / 2)} for k in cycles]
    time = np.linspace(0, ref[-1] + T, 500)
    raw = {"time": time, "v(phase)": 8e9 * time + 0.3, "v(control)": np.full(time.size, 8.0)}
    log = {"ref": ref, "captures": captures}
    assert model.phase_difference(log, raw) < 1e-6
    raw["v(phase)"] = (8e9 + 8e6) * time
    raw["v(control)"] = np.full(time.size, 8.008)
    assert model.phase_difference(log, raw) == pytest.approx(8e6 * T, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.phase_difference(log, {"time": time, "v(phase)": 8e9 * time})


def test_law_phase_is_exact_for_a_frequency_ramp_between_coarse_points():
    # 1 GHz in 7 ns at 1 ns points, where a straight line between phases is 0.018 cycles off
    time = np.arange(0, 20e-9, 1e-9)
    freq = 8e9 + 1e9 / 7e-9 * time
    raw = {"time": time, "v(phase)": 8e9 * time + 0.5e9 / 7e-9 * time ** 2, "v(control)": freq * 1e-9}
    between = np.array([2.5e-9, 7.25e-9, 13.9e-9])
    exact = 8e9 * between + 0.5e9 / 7e-9 * between ** 2
    assert model.law_phase(raw, between) == pytest.approx(exact, abs=1e-9)
    assert np.max(np.abs(np.interp(between, time, raw["v(phase)"]) - exact)) > 0.015


def test_deck_takes_the_detector_from_transistors_only_when_asked(fits):
    behavioural = model.deck_text(fits, 1e-6)
    assert "Xtdc" not in behavioural and "d_pulldown" in behavioural
    assert "Aloop [ref_clock word15 word14" in behavioural
    transistor = model.deck_text(fits, 1e-6, transistor_detector=True, process="tt")
    assert "Xpfd ref_buf div_buf restart_a up dn vdd 0 pfd" in transistor
    assert "Xtdc up dn restart_a word15 word14" in transistor
    assert "Aloop [ref_clock d_word15 d_word14" in transistor
    assert "d_word0 d_sign d_up d_dn]" in transistor
    assert "d_pulldown" not in transistor
    assert ".tran 10p 1.000000e-06 0 3.000e-12 uic" in transistor
    fast = model.deck_text(fits, 1e-6, transistor_detector=True, process="ff")
    assert ".tran 10p 1.000000e-06 0 2.500e-12 uic" in fast


def oscillator_edges(tmp_path, settling_lines):
    """Edges of model_oscillator under the testbench's code schedule and a settling file."""
    import subprocess
    image = tmp_path / "oscillator.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(deck.ROOT / "tests/cases/model_oscillator_tb.v"),
                    str(deck.ROOT / "model/model_oscillator.v")], check=True)
    if settling_lines is not None:
        (tmp_path / model.SETTLING_FILE).write_text("\n".join(settling_lines) + "\n")
    subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, check=True, capture_output=True)
    edges_file = tmp_path / "oscillator_edges.txt"
    edges = np.loadtxt(edges_file, ndmin=1) * 1e-15 if edges_file.stat().st_size else np.array([])
    return edges[edges > 0]


def law_of_testbench(band, fine, relative=0.0, base_lsb=0.0):
    low, high = 4.0e9 + band * 3.0e8, 4.4e9 + band * 3.0e8
    return low * (1 + (fine + relative * (base_lsb + fine)) / 127 * (high / low - 1))


# code changes of the testbench, unknown codes taken as band 0 fine 0, and its end
TESTBENCH_CODES = [(0.0, 2, 93), (10000333e-15, 2, 92), (17500333e-15, 5, 0), (25000333e-15, 0, 0),
                   (30000333e-15, 2, 127)]
TESTBENCH_END = 40000333e-15


def expected_edges(knots=((0.0, 0.0),), base_lsb=0.0):
    """Whole cycles of the law, integrated exactly where the frequency is linear in time."""
    def relative(time):
        return np.interp(time, [k[0] for k in knots], [k[1] for k in knots])

    def codes(time):
        return [c for c in TESTBENCH_CODES if c[0] <= time][-1][1:]
    bounds = sorted({c[0] for c in TESTBENCH_CODES} | {k[0] for k in knots} | {TESTBENCH_END})
    expected, phase = [], 0.0
    for start, end in zip(bounds, bounds[1:]):
        band, fine = codes(start)
        f0 = law_of_testbench(band, fine, relative(start), base_lsb)
        slope = (law_of_testbench(band, fine, relative(end), base_lsb) - f0) / (end - start)
        advance = f0 * (end - start) + 0.5 * slope * (end - start) ** 2
        for whole in np.arange(math.floor(phase) + 1, phase + advance):
            need = whole - phase
            expected.append(start + 2 * need / (f0 + math.sqrt(f0 ** 2 + 2 * slope * need)))
        phase += advance
    return np.array(expected)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is missing")
def test_oscillator_edges_follow_the_law_through_code_changes(tmp_path):
    edges = oscillator_edges(tmp_path, ["base_lsb 0", "knots 1", "0 0"])
    expected = expected_edges()
    print(f"{edges.size} edges, largest error {np.max(np.abs(edges - expected[:edges.size])) / 1e-15:.2f} fs")
    assert edges.size == expected.size
    assert np.max(np.abs(edges - expected)) <= 1e-15


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is missing")
def test_oscillator_edges_follow_the_settling_of_the_tail_current(tmp_path):
    # a tail current 30 % low at the start, recovering through two knots, overshooting and held
    knots = ((2e-9, -0.3), (5e-9, -0.1), (12e-9, 0.02), (22e-9, 0.0), (35e-9, 0.004))
    lines = ["base_lsb 743", f"knots {len(knots)}"] + [f"{round(k[0] / 1e-15)} {k[1]}" for k in knots]
    edges = oscillator_edges(tmp_path, lines)
    expected = expected_edges(knots, 743)
    settled_edges = expected_edges()
    print(f"{edges.size} edges against {expected.size}, largest error "
          f"{np.max(np.abs(edges - expected[:edges.size])) / 1e-15:.2f} fs, "
          f"{settled_edges.size - expected.size} cycles fewer than settled")
    assert edges.size == expected.size
    assert np.max(np.abs(edges - expected)) <= 2e-15
    # 30 % less current at band 2 fine 93 is 0.3 (743 + 93) = 251 LSB, most of 1.5 bands
    assert law_of_testbench(2, 93, -0.3, 743) == pytest.approx(law_of_testbench(2, 93 - 250.8), rel=1e-12)
    assert settled_edges.size - expected.size >= 2


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is missing")
@pytest.mark.parametrize("lines", [None, ["base_lsb 743"], ["base_lsb 743", "knots 2", "0 0", "5 0.1 junk"],
                                   ["base_lsb 743", "knots 2", "9 0", "5 0.1"], ["knots 1", "0 0"]])
def test_oscillator_refuses_a_missing_or_garbled_settling_file(tmp_path, lines):
    edges = oscillator_edges(tmp_path, lines)
    assert edges.size == 0
    assert (tmp_path / "model_log.txt").read_text().startswith("E ")


def test_check_fits_takes_an_unmeasured_top_count_only_when_marked(fits):
    fits["top_count_ok"] = None
    with pytest.raises(ValueError):
        model.check_fits(fits)
    fits["unmeasured"] = ["top_ghz"]
    with pytest.raises(ValueError):
        model.check_fits(fits)
    fits["unmeasured"] = ["top_count_ok", "top_ghz"]
    assert model.check_fits(fits)["top_count_ok"] is None
    fits["top_count_ok"] = 2
    with pytest.raises(ValueError):
        model.check_fits(fits)
