"""Drift command tests"""

import csv

import pytest

from knitclock import drift


def test_lock_fine_interpolates_inside_the_range_only():
    assert drift.lock_fine(7.6, 8.4) == 64
    assert drift.lock_fine(8.0, 8.8) == 0
    assert drift.lock_fine(8.1, 8.8) is None
    assert drift.lock_fine(None, 8.8) is None


def test_margin_is_the_nearer_end():
    assert drift.margin_pct(7.6, 8.2) == pytest.approx(2.5)
    assert drift.margin_pct(8.2, 8.8) == pytest.approx(-2.5)


def test_swing_is_interpolated_to_each_edge():
    temps = (-40.0, 0.0, 25.0, 85.0, 125.0)
    margins = (-2.0, 2.0, 5.0, -1.0, -3.0)
    (low, low_open), (high, high_open) = drift.held_swing(temps, margins)
    assert low == pytest.approx(-20.0) and not low_open
    assert high == pytest.approx(25.0 + 60.0 * 5.0 / 6.0) and not high_open


def test_a_range_that_holds_to_the_end_is_marked():
    (low, low_open), (high, high_open) = drift.held_swing((-40.0, 25.0, 125.0), (1.0, 3.0, 0.5))
    assert (low, low_open, high, high_open) == (-40.0, True, 125.0, True)
    assert drift.swing_text(((low, low_open), (high, high_open))) == "<=-40 to >=125 C, >=165 K"


def test_a_missing_or_lost_lock_fails():
    with pytest.raises(drift.DriftError):
        drift.held_swing((-40.0, 25.0), (1.0, -1.0))
    with pytest.raises(drift.DriftError):
        drift.held_swing((-40.0, 25.0), (None, 1.0))
    with pytest.raises(drift.DriftError):
        drift.held_swing((-40.0, 0.0), (1.0, 1.0))


def test_scan_band_picks_the_nearest_running_band():
    assert drift.scan_band({(9, 64): 7.1, (10, 64): 7.9, (11, 64): 8.6, (12, 64): None}) == 10
    with pytest.raises(drift.DriftError):
        drift.scan_band({(0, 64): None})


def test_table_is_written(tmp_path):
    rows = [{"corner": "tt", "temp_c": 25.0, "band": 10, "fine": 64, "lock_ghz": 8.0, "change_pct": 0.0,
             "fine0_ghz": 7.6, "fine127_ghz": 8.4, "margin_pct": 5.0},
            {"corner": "tt", "temp_c": 125.0, "band": 10, "fine": 64, "lock_ghz": None, "change_pct": None,
             "fine0_ghz": None, "fine127_ghz": None, "margin_pct": None}]
    drift.write(rows, {"tt": ((-40.0, True), (100.0, False))}, tmp_path)
    with open(tmp_path / "drift.csv") as handle:
        read = list(csv.DictReader(handle))
    assert read[0]["lock_ghz"] == "8.0" and read[1]["lock_ghz"] == ""
    with open(tmp_path / "drift_swing.csv") as handle:
        assert list(csv.DictReader(handle))[0]["swing_k"] == "140.0"
