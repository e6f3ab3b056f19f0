"""Crossing and wire-load drivers"""

import numpy as np
import pytest

from knitclock import sweeps

PS = 1e-12


# Log readers

def test_figures_keep_the_last_value_of_a_name():
    text = "ring_ghz = 3.5\nnoise line\nring_ghz = 4.25\nring_mw = -1e-3\n"
    assert sweeps.figures(text) == {"ring_ghz": 4.25, "ring_mw": -1e-3}


def test_points_read_every_pair():
    rows = sweeps.points("point 5e9 clk_ghz 5.01 rail_to_rail 1\nother\npoint 8e9 clk_ghz 7.9 rail_to_rail 0\n")
    assert [r["point"] for r in rows] == ["5e9", "8e9"]
    assert rows[1]["clk_ghz"] == 7.9 and rows[1]["rail_to_rail"] == 0


def test_points_refuse_a_garbled_line():
    with pytest.raises(sweeps.SweepError):
        sweeps.points("point 5e9 clk_ghz five rail_to_rail 1\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.points("point 5e9 clk_ghz\n")


# Block judges

def chain_line(point, rail, clk=5.0, low=0.01, high=0.69):
    return (f"point {point} clk_ghz {clk} min {low} max {high} duty 0.51 delay_ps 20 doubled_pp 0.4 "
            f"doubler_uw 1 converter_uw 1 buffer_uw 1 rail_to_rail {rail}\n")


def test_chain_passes_only_when_every_point_is_rail_to_rail():
    good = "".join(chain_line(p, 1) for p in range(4))
    values, failures = sweeps.judge_doubler_ring(good)
    assert failures == [] and values["duty_pct@0"] == pytest.approx(51.0)

    # a failing point first and last
    for bad in (0, 3):
        text = "".join(chain_line(p, int(p != bad)) for p in range(4))
        _, failures = sweeps.judge_doubler_ring(text)
        assert len(failures) == 1 and f"point {bad} " in failures[0]


def test_chain_fails_on_a_short_or_empty_log():
    _, failures = sweeps.judge_doubler("".join(chain_line(p, 1) for p in range(5)))
    assert failures
    _, failures = sweeps.judge_doubler("")
    assert failures


def test_ring_judge():
    values, failures = sweeps.judge_ring("ring_ghz = 3.2\nring_peak_v = 0.3\ncs_difference_pp = 0.1\nring_mw = 2\n")
    assert failures == [] and values["ring_ghz"] == 3.2
    _, failures = sweeps.judge_ring("ring_ghz = 3.2\nring_peak_v = 0.3\nring_mw = 2\n")
    assert failures
    _, failures = sweeps.judge_ring("ring_ghz = nan\nring_peak_v = 0\ncs_difference_pp = 0\nring_mw = 2\n")
    assert len(failures) == 2


def test_bias_generator_judge_on_start_time():
    base = "disabled_na = 3\niref_ua = 200\nbias_v = 0.3\nbias_copy_ua = 50\n"
    assert sweeps.judge_bias_generator(base + "start_ns = 12\n")[1] == []
    assert sweeps.judge_bias_generator(base + "start_ns = 150\n")[1]
    assert sweeps.judge_bias_generator(base)[1]


def test_divider_judge():
    text = ("divider: M 10 periods 20 20 clk, failed 0\ndivider: M 11 periods 22 21 clk, failed 1\n"
            "divider: highest clk frequency 14 GHz, failed 0\ndivider: 1 of 12 checks failed\n")
    values, failures = sweeps.judge_divider(text)
    assert values == {"checks": 12, "failed": 1, "highest_clk_ghz": 14.0}
    assert failures == ["divider: M 11 periods 22 21 clk, failed 1"]
    assert sweeps.judge_divider("divider: 0 of 12 checks failed\n")[1] == []
    assert sweeps.judge_divider("nothing\n")[1]


def test_logic_judge():
    assert sweeps.judge_logic_cosim("PASS a\nPASS b\n") == ({"passed": 2, "failed": 0}, [])
    assert sweeps.judge_logic_cosim("PASS a\nFAIL b: 3\n")[1] == ["FAIL b: 3"]
    assert sweeps.judge_logic_cosim("")[1]


# Conditions of the crossings

def test_cases_move_the_named_corners():
    assert sweeps.CASES["ss_cold"] == ("ss", {"temp": -40.0})
    assert sweeps.CASES["ff_hot_low"] == ("ff", {"vdd": 0.665, "temp": 125.0})
    assert sweeps.CASES["ff_slow_passives"] == ("ff", {"res_scale": 1.2, "cap_scale": 1.2})
    assert sweeps.CASES["ss_fast_passives"] == ("ss", {"res_scale": 0.8, "cap_scale": 0.8})
    assert sweeps.signoff_at({"vdd": 0.665, "temp": 125.0}) == ["--at=vdd=0.665", "--at=temp=125"]


def test_block_deck_carries_the_crossing():
    text = sweeps.block_deck("ring", "ff", {"vdd": 0.665, "temp": 125.0})
    assert "7nm_FF.pm" in text and ".temp 125.0" in text and ".param vdd=0.665" in text
    assert ".param res_scale=0.8" in text
    text = sweeps.block_deck("ring", "ss", {"res_scale": 0.8, "cap_scale": 0.8})
    assert "7nm_SS.pm" in text and ".param res_scale=0.8" in text and ".temp 125" in text


# Adjacent-period difference of each code segment

def test_segment_differences_find_the_alternation_in_each_segment():
    period, length, settle = 100 * PS, 3e-9, 1e-9
    edges = []
    for step, shift in enumerate((2 * PS, 0.0)):
        rises = np.arange(step * length + 0.5e-9, (step + 1) * length, period)
        rises[1::2] += shift
        edges.extend(rises)
    t = np.arange(0, 2 * length, 1 * PS)
    clk = np.zeros_like(t)
    for rise in edges:
        clk[(t >= rise) & (t < rise + period / 2)] = 0.7
    result = sweeps.segment_differences(t, clk, 0.35, 2, length, settle)
    # alternate periods of 102 and 98 ps
    assert result[0] == pytest.approx(4.0, abs=0.2) and result[1] == pytest.approx(0.0, abs=0.2)


# Rows and margins of the wire-load table

def test_margin_sign_and_side():
    assert sweeps.margin({"min": 8.0, "max": None}, 11.75) == pytest.approx(3.75)
    assert sweeps.margin({"min": None, "max": 5.0}, 3.18) == pytest.approx(1.82)
    assert sweeps.margin({"min": None, "max": 5.0}, 5.5) == pytest.approx(-0.5)
    assert sweeps.margin({"min": -250, "max": 250}, 200) == pytest.approx(50)
    assert sweeps.margin({"min": -250, "max": 250}, -240) == pytest.approx(10)


def test_wire_runs_read_folders(tmp_path):
    for corner, scale, value in (("tt", "1.0", 31.8), ("ss", "2.0", 28.1)):
        folder = tmp_path / "spec" / "oscillator" / f"{corner}_wire_scale_{scale}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"overlap_pct = {value}\nhigh_ghz = 12\n")
    runs = sweeps.wire_runs(tmp_path)
    assert {(r["corner"], r["wire"], r["values"]["overlap_pct"]) for r in runs} == {("tt", 1.0, 31.8),
                                                                                    ("ss", 2.0, 28.1)}
    table = sweeps.wire_table(runs)
    overlap = {(e["corner"], e["wire"]): e["margin"] for e in table if e["row"] == "band_overlap"}
    assert overlap == {("tt", 1.0): pytest.approx(6.8), ("ss", 2.0): pytest.approx(3.1)}
    low = [e for e in table if e["row"] == "range_low"]
    assert low and all(e["value"] is None and e["margin"] is None for e in low)


def test_wire_runs_refuse_an_empty_or_odd_folder(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.wire_runs(tmp_path)
    folder = tmp_path / "spec" / "oscillator" / "tt_vdd_0.7"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("low_ghz = 3\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.wire_runs(tmp_path)


def test_crossing_table_keeps_earlier_blocks(tmp_path):
    path = tmp_path / "crossings.csv"
    first = [{"case": "tt", "block": "ring", "values": {"ring_ghz": 3.0}, "failures": [], "cpu": 1.0},
             {"case": "tt", "block": "doubler", "values": {}, "failures": ["run failed"], "cpu": None}]
    sweeps.write_crossings(first, path)
    again = [{"case": "tt", "block": "doubler", "values": {"clk_ghz@5e9": 5.0}, "failures": [], "cpu": 2.0}]
    sweeps.write_crossings(again, path)
    text = path.read_text()
    assert "ring_ghz" in text and "clk_ghz@5e9" in text and "run failed" not in text


def test_benches_left_out_of_passive_crossings_hold_no_passives():
    for name in sweeps.WITHOUT_PASSIVES:
        for case in sweeps.PASSIVE_CASES:
            corner, overrides = sweeps.CASES[case]
            if name == "pfd_tdc":
                continue
            text = sweeps.block_deck(name, corner, overrides)
            body = text.split(".param wire_scale", 1)[1]
            cells, upper, _ = sweeps.BENCHES[name]
            cells, _ = sweeps.kit_and_leaves(body, cells, upper)
            body += "".join((sweeps.deck.NETLISTS / f"{c}.sp").read_text() for c in cells)
            body += "".join((sweeps.ROOT / "spice" / u).read_text() for u in upper)
            assert "res_scale" not in body and "cap_scale" not in body
    bench = sweeps.block_module("pfd_tdc")
    cells = [(sweeps.deck.NETLISTS / f"{c}.sp").read_text() for c in bench.CELLS]
    for text in cells + [bench.DECK.read_text(), (sweeps.ROOT / "spice" / "tdc.sp").read_text()]:
        assert "res_scale" not in text and "cap_scale" not in text


def test_row_lines_pass_only_met_rows():
    text = ("row range_low, missed on the schematic: 7.56 GHz (at most 5) at ff\n"
            "row range_high, met on the schematic: 21.3 GHz (at least 8) at ff\n"
            "row band_overlap, not measured: 1 of 1 runs gave no value\n")
    rows = sweeps.row_lines(text)
    assert [name for name, status, _ in rows] == ["range_low", "range_high", "band_overlap"]
    assert [status.startswith("met") for _, status, _ in rows] == [False, True, False]
