"""Routed logic power tests"""

import math

import pytest

from knitclock import logic_power

GOOD = """# routed logic power at typical
logic_power_mw = 1.25
activity = 0.2
report = build/flow/reports/power_tt.rpt
"""


def write(tmp_path, text):
    path = tmp_path / "logic_power.txt"
    path.write_text(text)
    return path


def test_reads_power_and_rate(tmp_path):
    print("reading a routed power file with a known power")
    found = logic_power.read(write(tmp_path, GOOD))
    assert found["logic_power_mw"] == pytest.approx(1.25)
    assert found["activity"] == pytest.approx(0.2)
    assert found["report"].endswith("power_tt.rpt")


def test_total_adds_both_parts(tmp_path):
    print("adding analog and logic power")
    logic = logic_power.read(write(tmp_path, GOOD))
    assert logic_power.total(6.36, logic) == pytest.approx(7.61)
    with pytest.raises(ValueError):
        logic_power.total(math.nan, logic)
    with pytest.raises(ValueError):
        logic_power.total(-6.36, logic)


@pytest.mark.parametrize("text", [
    GOOD.replace("activity = 0.2\n", ""),
    GOOD.replace("1.25", "nan"),
    GOOD.replace("1.25", "-1.25"),
    GOOD.replace("1.25", "1.25 mW"),
    GOOD.replace("0.2", "2"),
    GOOD + "logic_power_mw = 2.0\n",
    GOOD + "power: 3 mW\n",
    "",
])
def test_garbled_file_fails(tmp_path, text):
    print("reading a garbled routed power file")
    with pytest.raises(ValueError):
        logic_power.read(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    print("reading a routed power file that is not there")
    with pytest.raises(OSError):
        logic_power.read(tmp_path / "absent.txt")
