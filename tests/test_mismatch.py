"""Mismatch measurement tests"""

import numpy as np
import pytest

from knitclock import deck, mismatch

PS = 1e-12
TRANSITIONS = [(15, 16), (63, 64)]

RING = """* ring stage
.subckt ring_stage inp inn outp outn cs tail vdd vss
N1 outn inp cs vss nmos_lvt l=40n nfin=128
N2 outp inn cs vss nmos_lvt l=40n nfin=128
N3 outn outn vdd vdd pmos_lvt l=40n nfin=64
N5 outn outp vdd vdd pmos_lvt l=40n
+ nfin=96
N7 cs tail vss vss nmos_lvt l=40n nfin=256
C1 outp outn {80f*cap_scale}
Xkit outp outn BUFx2_ASAP7_75t_L
.ends
"""

TOP = {"ports": ["a", "b", "vdd", "vss"],
       "body": ["Xstage1 a b c d cs1 t vdd vss ring_stage",
                "Xstage2 c d b a cs2 t vdd vss ring_stage"]}


def alternating_edges(period, difference, count, start=1e-9):
    """Rising edges whose periods alternate period + difference / 2 and period - difference / 2."""
    periods = [period + (difference / 2 if i % 2 == 0 else -difference / 2) for i in range(count)]
    return start + np.concatenate(([0.0], np.cumsum(periods)))


# adjacent periods

def test_alternating_periods_give_their_difference():
    figures = mismatch.adjacent_periods(alternating_edges(125 * PS, 2 * PS, 24))
    assert figures["figure"] == pytest.approx(2 * PS, rel=1e-6)
    assert figures["alternating"] == pytest.approx(2 * PS, rel=1e-6)
    assert figures["largest"] == pytest.approx(2 * PS, rel=1e-6)
    assert figures["mean_period"] == pytest.approx(125 * PS, rel=1e-9)
    assert figures["periods"] == 24


def test_difference_is_not_halved_or_doubled():
    figure = mismatch.adjacent_periods(alternating_edges(125 * PS, 3 * PS, 30))["figure"]
    assert 2.9 * PS < figure < 3.1 * PS


def test_even_periods_give_zero():
    figures = mismatch.adjacent_periods(alternating_edges(125 * PS, 0.0, 24))
    assert figures["figure"] == pytest.approx(0.0, abs=1e-18)


def test_single_outlier_moves_largest_more_than_mean():
    edges = alternating_edges(125 * PS, 0.0, 24)
    edges[10:] += 4 * PS
    figures = mismatch.adjacent_periods(edges)
    assert figures["largest"] == pytest.approx(4 * PS, rel=1e-6)
    assert figures["figure"] < 1 * PS


def test_too_few_periods_fail():
    with pytest.raises(ValueError, match="periods"):
        mismatch.adjacent_periods(alternating_edges(125 * PS, 2 * PS, 10))


def test_garbled_edges_fail():
    edges = alternating_edges(125 * PS, 2 * PS, 24)
    with pytest.raises(ValueError):
        mismatch.adjacent_periods(edges[::-1])
    edges[5] = np.nan
    with pytest.raises(ValueError):
        mismatch.adjacent_periods(edges)
    with pytest.raises(ValueError):
        mismatch.adjacent_periods([])


@pytest.mark.parametrize("count", [21, 22, 23])
def test_large_alternation_is_settled_at_any_period_count(count):
    assert mismatch.settled(alternating_edges(150 * PS, 8 * PS, count), 2e-3, 0.1 * PS)[0]


def test_settled_window_passes_and_drifting_one_fails():
    edges = alternating_edges(125 * PS, 2 * PS, 24)
    assert mismatch.settled(edges, 2e-3, 0.1 * PS)[0]
    drifting = 1e-9 + np.concatenate(([0.0], np.cumsum(np.linspace(120 * PS, 130 * PS, 24))))
    assert not mismatch.settled(drifting, 2e-3, 0.1 * PS)[0]
    growing = alternating_edges(125 * PS, 1 * PS, 12)
    growing = np.concatenate((growing, growing[-1] + alternating_edges(125 * PS, 3 * PS, 12, 0.0)[1:]))
    assert not mismatch.settled(growing, 2e-3, 0.1 * PS)[0]


# statistic over seeds

def test_mean_plus_three_sigma():
    values = [1.0, 2.0, 3.0]
    assert mismatch.mean_plus_three_sigma(values) == pytest.approx(2.0 + 3.0 * 1.0)


def test_mean_plus_three_sigma_needs_two_finite_values():
    with pytest.raises(ValueError):
        mismatch.mean_plus_three_sigma([1.0])
    with pytest.raises(ValueError):
        mismatch.mean_plus_three_sigma([1.0, np.nan])


# fine DAC steps

def line_currents(lsb, steps=None):
    """Currents of a fine DAC that is linear except at the given (low, high): step pairs."""
    currents = {code: 1e-3 + code * lsb for code in range(128)}
    for (low, _), step in (steps or {}).items():
        for code in range(low + 1, 128):
            currents[code] += (step - 1.0) * lsb
    return currents


def test_linear_dac_steps_are_one_lsb():
    steps = mismatch.dac_steps(line_currents(3e-6), TRANSITIONS)
    assert steps[(15, 16)] == pytest.approx(1.0)
    assert steps[(63, 64)] == pytest.approx(1.0)


def test_short_step_is_measured_against_the_full_scale_line():
    currents = line_currents(3e-6, {(63, 64): 0.5})
    steps = mismatch.dac_steps(currents, TRANSITIONS)
    lsb = (currents[127] - currents[0]) / 127
    assert steps[(63, 64)] == pytest.approx(0.5 * 3e-6 / lsb)
    assert steps[(63, 64)] < 0.6


def test_missing_or_falling_dac_line_fails():
    currents = line_currents(3e-6)
    del currents[16]
    with pytest.raises(ValueError, match="16"):
        mismatch.dac_steps(currents, TRANSITIONS)
    with pytest.raises(ValueError, match="rise"):
        mismatch.dac_steps(line_currents(-3e-6), TRANSITIONS)
    currents = line_currents(3e-6)
    currents[0] = np.nan
    with pytest.raises(ValueError):
        mismatch.dac_steps(currents, TRANSITIONS)


@pytest.mark.parametrize("order", [0, 1])
def test_bounds_pick_the_worst_transition_in_either_order(order):
    transitions = TRANSITIONS if order == 0 else TRANSITIONS[::-1]
    seeds = [{(15, 16): 1.0 + d, (63, 64): 0.6 + 2 * d} for d in (-0.01, 0.0, 0.01)]
    rows, lowest, highest = mismatch.step_bounds(seeds, transitions)
    assert lowest[0] == (63, 64)
    assert lowest[1] == pytest.approx(0.6 - 3 * 0.02)
    assert highest[0] == (15, 16)
    assert highest[1] == pytest.approx(1.0 + 3 * 0.01)
    seeds = [{(15, 16): 1.4 + 2 * d, (63, 64): 0.9 + d} for d in (-0.01, 0.0, 0.01)]
    rows, lowest, highest = mismatch.step_bounds(seeds, transitions)
    assert lowest[0] == (63, 64) and highest[0] == (15, 16)
    assert highest[1] == pytest.approx(1.4 + 3 * 0.02)


def test_bounds_need_two_seeds():
    with pytest.raises(ValueError):
        mismatch.step_bounds([{(15, 16): 1.0, (63, 64): 1.0}], TRANSITIONS)


# draws and copies

def test_sigma_follows_fin_count():
    assert mismatch.sigma_v(2) == pytest.approx(0.012)
    assert mismatch.sigma_v(128) == pytest.approx(0.0015)
    with pytest.raises(ValueError):
        mismatch.sigma_v(0)


def test_draws_are_fixed_by_seed_and_path():
    assert mismatch.draw(3, "Xstage1.N1", 128) == mismatch.draw(3, "Xstage1.N1", 128)
    assert mismatch.draw(3, "Xstage1.N1", 128) != mismatch.draw(3, "Xstage2.N1", 128)
    assert mismatch.draw(3, "Xstage1.N1", 128) != mismatch.draw(4, "Xstage1.N1", 128)
    values = [mismatch.draw(seed, "Xstage1.N1", 8) for seed in range(2000)]
    assert np.std(values) == pytest.approx(mismatch.sigma_v(8), rel=0.05)
    assert abs(np.mean(values)) < 0.1 * mismatch.sigma_v(8)


def test_copies_give_each_stage_its_own_offsets():
    leaves = mismatch.subcircuits(RING)
    copies = mismatch.Copies(leaves, "top", 7)
    text, name = copies.text(TOP)
    assert name == "top_s7"
    assert ".subckt ring_stage_s7_Xstage1 " in text and ".subckt ring_stage_s7_Xstage2 " in text
    assert "Xstage1 a b c d cs1 t vdd vss ring_stage_s7_Xstage1" in text
    offsets = {entry["path"]: entry for entry in copies.offsets}
    assert offsets["Xstage1.N1"]["delvtrand"] != offsets["Xstage2.N1"]["delvtrand"]
    assert offsets["Xstage1.N1"]["delvtrand"] == mismatch.draw(7, "Xstage1.N1", 128)
    assert text.count("delvtrand=") == 10
    assert "Xkit outp outn BUFx2_ASAP7_75t_L" in text


def test_copies_group_ring_devices_by_connection():
    copies = mismatch.Copies(mismatch.subcircuits(RING), "top", 1)
    copies.text(TOP)
    groups = {entry["path"]: entry["group"] for entry in copies.offsets}
    assert groups["Xstage1.N1"] == "pair" and groups["Xstage1.N2"] == "pair"
    assert groups["Xstage1.N3"] == "loads"
    assert groups["Xstage1.N5"] == "cross_coupled"
    assert groups["Xstage1.N7"] == "tail"


def test_group_run_varies_only_that_group_and_keeps_its_draws():
    leaves = mismatch.subcircuits(RING)
    every = mismatch.Copies(leaves, "top", 5)
    every.text(TOP)
    pair = mismatch.Copies(leaves, "top", 5, groups=["pair"])
    pair.text(TOP)
    drawn = {entry["path"]: entry["delvtrand"] for entry in every.offsets}
    for entry in pair.offsets:
        if entry["group"] == "pair":
            assert entry["delvtrand"] == drawn[entry["path"]] != 0.0
        else:
            assert entry["delvtrand"] == 0.0


def test_nominal_copy_has_no_offset():
    copies = mismatch.Copies(mismatch.subcircuits(RING), "top", None)
    text, name = copies.text(TOP)
    assert name == "top_nominal"
    assert all(entry["delvtrand"] == 0.0 for entry in copies.offsets)


def test_garbled_netlists_fail():
    with pytest.raises(ValueError, match="no .ends"):
        mismatch.subcircuits(".subckt a x y\nN1 x y 0 0 nmos_lvt nfin=2\n")
    leaves = mismatch.subcircuits(".subckt a x y\nN1 x y 0 0 nmos_lvt l=20n\n.ends\n")
    with pytest.raises(ValueError, match="nfin"):
        mismatch.Copies(leaves, "a", 1).text(leaves["a"])
    leaves = mismatch.subcircuits(".subckt a x y\nN1 x y 0 0 nmos_lvt nfin=2 delvtrand=0.01\n.ends\n")
    with pytest.raises(ValueError, match="delvtrand"):
        mismatch.Copies(leaves, "a", 1).text(leaves["a"])


# logs with a warning at the operating point

GMIN_LOG = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node n.xs27.ndivider_p#di

Note: Dynamic gmin stepping completed
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 4408
"""


def test_completed_gmin_stepping_warning_is_accepted():
    assert mismatch.gmin_warnings_only(GMIN_LOG)


SOURCE_STEPPING_LOG = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check nodes n.xs22.xdco.xconverter.n12#t and vsupply#branch

Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 4408
"""


def test_source_stepping_after_failed_gmin_stepping_is_accepted():
    assert mismatch.gmin_warnings_only(SOURCE_STEPPING_LOG)


def test_failed_source_stepping_is_refused():
    assert not mismatch.gmin_warnings_only(SOURCE_STEPPING_LOG.replace("Source stepping completed",
                                                                       "Source stepping failed"))


def test_failed_gmin_stepping_or_other_error_is_refused():
    assert not mismatch.gmin_warnings_only(GMIN_LOG.replace("Dynamic gmin stepping completed",
                                                            "Dynamic gmin stepping failed"))
    assert not mismatch.gmin_warnings_only(GMIN_LOG + "Error: timestep too small\n")
    assert not mismatch.gmin_warnings_only(GMIN_LOG.replace("No. of Data Rows : 4408", ""))
    assert not mismatch.gmin_warnings_only("")


# tail current and range at three sigma

def test_band_power_and_frequency_at_a_current():
    power = mismatch.band_power((3.0e9, 1.0e-3), (3.6e9, 1.2e-3))
    assert power == pytest.approx(1.0)
    assert mismatch.frequency_at(1.1e-3, (3.0e9, 1.0e-3), power) == pytest.approx(3.3e9)
    with pytest.raises(ValueError):
        mismatch.band_power((3.0e9, 1.0e-3), (2.9e9, 1.2e-3))
    with pytest.raises(ValueError):
        mismatch.band_power((3.0e9, 1.0e-3), (3.6e9, 1.0e-3))


def test_sigma_and_three_sigma():
    assert mismatch.sigma_pct([1.0, 2.0, 3.0]) == pytest.approx(50.0)
    assert mismatch.three_sigma([1.0, 2.0, 3.0], 1) == pytest.approx(5.0)
    assert mismatch.three_sigma([1.0, 2.0, 3.0], -1) == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        mismatch.three_sigma([1.0, 2.0], 0)
    with pytest.raises(ValueError):
        mismatch.sigma_pct([1.0])


def band_currents(bands, base=1e-3, spacing=1.082, span=0.12):
    """Band ends of a DAC with geometric bands and a fine span of a share of the band current."""
    found = {}
    for band in bands:
        low = base * spacing ** band
        for fine in (0, 64, 127):
            found[(band, fine)] = low * (1.0 + span * fine / 127)
    return found


def test_code_for_current_takes_the_band_that_holds_it_nearest_the_middle():
    currents = band_currents(range(16))
    target = currents[(10, 64)]
    assert mismatch.code_for_current(currents, target) == (10, 64)
    assert mismatch.code_for_current(currents, 1e-6) is None
    assert mismatch.interpolate_fine(currents, 10, currents[(10, 0)]) == 0
    assert mismatch.interpolate_fine(currents, 10, 1.0) is None


def test_bands_to_try_follow_the_seed_ratio():
    nominal = band_currents(range(16))
    target = nominal[(10, 64)]
    assert 10 in mismatch.bands_to_try(nominal, 1.0, target)
    shifted = mismatch.bands_to_try(nominal, 1.3, target)
    assert max(shifted) < 10 and len(shifted) >= 3


def test_levels_are_interpolated_by_band():
    levels = mismatch.level_by_band({0: 0.34, 7: 0.29, 15: 0.23}, range(16))
    assert levels[0] == pytest.approx(0.34) and levels[15] == pytest.approx(0.23)
    assert 0.29 < levels[3] < 0.34
    with pytest.raises(ValueError):
        mismatch.level_by_band({}, range(4))


def test_tail_load_keeps_only_the_tail_device():
    ring = mismatch.subcircuits(RING)["ring_stage"]
    reduced = mismatch.tail_load(ring)
    assert reduced["body"] == ["N7 cs tail vss vss nmos_lvt l=40n nfin=256"]
    assert reduced["ports"] == ["cs", "tail", "vss"]


# doubler tail

DOUBLER = """* doubler
.subckt doubler_amp inp inn outp outn bias vdd vss
N1 mirror bias vss vss nmos_lvt l=80n nfin=64
N2 mirror mirror vdd vdd pmos_lvt l=80n nfin=32
N3 common mirror vdd vdd pmos_lvt l=80n nfin=128
N4 outn inp common vdd pmos_lvt l=20n nfin=64
N5 outp inn common vdd pmos_lvt l=20n nfin=64
R1 outn vss {750*res_scale}
.ends
"""


def test_doubler_tail_load_keeps_the_mirror_and_brings_out_the_tail_drain():
    reduced = mismatch.doubler_tail_load(mismatch.subcircuits(DOUBLER)["doubler_amp"])
    assert reduced["ports"] == ["load", "bias", "vdd", "vss"]
    assert [line.split()[0] for line in reduced["body"]] == ["N1", "N2", "N3"]
    assert reduced["body"][2].split()[1:3] == ["load", "mirror"]


def test_doubler_tail_load_refuses_a_cell_without_its_pair():
    text = DOUBLER.replace("N5 outp inn common", "N5 outp inn other")
    with pytest.raises(deck.SimulationError):
        mismatch.doubler_tail_load(mismatch.subcircuits(text)["doubler_amp"])


# doubler tail deck of the bench

def bench_module():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "mismatch.py"
    spec = importlib.util.spec_from_file_location("mismatch_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_doubler_tail_current_is_read_from_its_print(monkeypatch):
    bench = bench_module()
    log = "Doing analysis\ni(vdoubler_s3) = 4.312000e-04\n"
    monkeypatch.setattr(bench, "run_deck", lambda text, folder, name: (log, 0.1))
    assert bench.run_doubler_deck(("doubler_s3", "x", "", "s3")) == ("doubler_s3", 0.1, pytest.approx(4.312e-4))


def test_a_missing_or_reversed_doubler_tail_current_fails(monkeypatch):
    bench = bench_module()
    for log in ("Doing analysis\n", "i(vdoubler_s3) = -4.3e-04\n", "i(vdoubler_s4) = 4.3e-04\n"):
        monkeypatch.setattr(bench, "run_deck", lambda text, folder, name, log=log: (log, 0.1))
        with pytest.raises(deck.SimulationError):
            bench.run_doubler_deck(("doubler_s3", "x", "", "s3"))
