"""Bias start measurement tests"""

from pathlib import Path

import numpy as np
import pytest

from knitclock import bias_start, deck

CASES = Path(__file__).resolve().parent / "cases"


def decay(amplitude, tau=0.1e-6, final=0.0, stop=2e-6, points=20001):
    t = np.linspace(0.0, stop, points)
    return t, final + amplitude * np.exp(-t / tau)


@pytest.mark.parametrize("amplitude", [10.0, -10.0])
def test_settling_of_an_exponential_is_its_log_of_twenty(amplitude):
    t, error = decay(amplitude)
    assert bias_start.settle_time(t, error) == pytest.approx(0.1e-6 * np.log(20.0), rel=1e-3)


def test_a_kick_after_settling_counts():
    t, error = decay(10.0)
    error[(t > 1.0e-6) & (t < 1.1e-6)] -= 0.8
    assert bias_start.settle_time(t, error) == pytest.approx(1.1e-6, abs=2e-10)


def test_an_error_outside_at_the_end_reads_none():
    t, error = decay(10.0, tau=2e-6)
    assert bias_start.settle_time(t, error) is None


def test_settling_refuses_a_garbled_trace():
    t, error = decay(10.0)
    error[5] = np.nan
    with pytest.raises(ValueError):
        bias_start.settle_time(t, error)
    with pytest.raises(ValueError):
        bias_start.settle_time(t[:-1], error)


@pytest.mark.parametrize("amplitude", [3e-6, -3e-6])
def test_final_value_of_a_slow_decay_is_its_asymptote(amplitude):
    t, values = decay(amplitude, tau=2.5e-6, final=2e-3, stop=10e-6)
    final, correction = bias_start.final_value(t, values, span=4.5e-6)
    assert final == pytest.approx(2e-3, abs=1e-10)
    assert correction == pytest.approx(-amplitude * np.exp(-4.0), rel=1e-3)


def test_final_value_of_a_flat_end_is_its_mean():
    t = np.linspace(0.0, 10e-6, 1001)
    final, correction = bias_start.final_value(t, np.full(t.size, 1.5e-3))
    assert final == pytest.approx(1.5e-3)
    assert correction == pytest.approx(0.0, abs=1e-15)


def test_final_value_needs_its_span():
    t, values = decay(1e-6, stop=2e-6)
    with pytest.raises(ValueError):
        bias_start.final_value(t, values, span=4.5e-6)


def test_window_cycles_read_the_defaults():
    assert bias_start.window_cycles(CASES / "bias_window_sequencer.sv") == (60, 180)


def test_window_cycles_fail_without_the_parameters(tmp_path):
    path = tmp_path / "startup_sequencer.sv"
    path.write_text("module startup_sequencer #(parameter int START_CYCLES = 25) ();\nendmodule\n")
    with pytest.raises(deck.SimulationError, match="BIAS_BOOST_CYCLES"):
        bias_start.window_cycles(path)
    with pytest.raises(deck.SimulationError):
        bias_start.window_cycles(tmp_path / "none.sv")


def test_window_cycles_refuse_a_boost_past_the_window(tmp_path):
    path = tmp_path / "startup_sequencer.sv"
    path.write_text("parameter int BIAS_BOOST_CYCLES = 200, parameter int BIAS_WINDOW_CYCLES = 150\n")
    with pytest.raises(deck.SimulationError):
        bias_start.window_cycles(path)


def test_switch_times_count_from_the_synchroniser():
    boost, bypass = bias_start.switch_times(50, 150)
    assert boost == pytest.approx(208e-9)
    assert bypass == pytest.approx(608e-9)


def test_header_values_must_be_there():
    head = "* tt\n.temp 125\n.param vdd=0.665\n.param res_scale=1.2\n"
    assert bias_start.supply(head) == pytest.approx(0.665)
    assert bias_start.temperature(head) == pytest.approx(125.0)
    with pytest.raises(deck.SimulationError):
        bias_start.temperature("* tt\n.param vdd=0.7\n")
    with pytest.raises(deck.SimulationError):
        bias_start.supply("* tt\n.temp 25\n")


POINTS = """section final
i(vload) = -2.0e-03
v(xdco.xdac.pgain) = 4.1e-01
v(xdco.xdac.pfilter) = 4.1001e-01
section bypassed
i(vload) = -2.001e-03
section boosted
i(vload) = -2.002e-03
section code 8 0
i(vload) = -1.9e-03
section code 8 127
i(vload) = -2.1e-03
section code 15 127
i(vload) = -4.0e-03
"""


def test_sections_read_every_point():
    sections = bias_start.read_sections(POINTS)
    assert bias_start.load_current(sections["final"]) == pytest.approx(2.0e-3)
    assert sections["code 15 127"]["i(vload)"] == pytest.approx(-4.0e-3)


def test_sections_fail_on_a_missing_or_garbled_point():
    with pytest.raises(deck.SimulationError, match="code 15 127"):
        bias_start.read_sections(POINTS.split("section code 15 127")[0])
    with pytest.raises(deck.SimulationError):
        bias_start.read_sections(POINTS.replace("-1.9e-03", "nonsense"))


def test_a_missing_transient_fails(tmp_path):
    with pytest.raises(deck.SimulationError):
        bias_start.read_transient(tmp_path / "start.txt")


def device(name, model, nfin, drain, source, gate="g", length="40n"):
    return {"name": name, "model": model, "nfin": nfin, "cell": "tail_dac", "probe": f"@n.x.{name.lower()}",
            "drain_node": drain, "source_node": source, "gate": gate, "drain": "d", "length": length}


def test_margins_of_an_nmos_and_a_pmos():
    found = [device("Nsink", "nmos_lvt", 100, "d1", None), device("Nload", "pmos_lvt", 100, "d2", "s2"),
             device("Noff", "nmos_lvt", 100, "d3", None), device("Nswitch", "nmos_lvt", 8, "d1", None, length="20n")]
    section = {"@n.x.nsink[ids]": 25e-6, "@n.x.nsink[vdssat]": 0.05, "v(d1)": 0.3,
               "@n.x.nload[ids]": -25e-6, "@n.x.nload[vdssat]": 0.12, "v(d2)": 0.4, "v(s2)": 0.6,
               "@n.x.noff[ids]": 1e-9, "@n.x.noff[vdssat]": 0.05, "v(d3)": 0.0}
    rows, thermal = bias_start.margins(section, found, 25.0)
    assert thermal == pytest.approx(0.10277, rel=1e-3)
    by_name = {row["name"]: row for row in rows}
    assert set(by_name) == {"Nsink", "Nload"}
    assert by_name["Nsink"]["margin"] == pytest.approx(0.3 - thermal)
    assert by_name["Nload"]["margin"] == pytest.approx(0.2 - 0.12)


def test_margins_fail_without_a_node_voltage():
    found = [device("Nsink", "nmos_lvt", 100, "d1", None)]
    with pytest.raises(deck.SimulationError):
        bias_start.margins({"@n.x.nsink[ids]": 25e-6, "@n.x.nsink[vdssat]": 0.05}, found, 25.0)


def test_schedule_without_a_reset_drops_each_pin_once():
    changes, enable_at = bias_start.schedule(0.408e-6, 0.608e-6)
    assert enable_at == pytest.approx(bias_start.ENABLE_AT)
    assert changes["enable"] == (0, [(bias_start.ENABLE_AT, 1)])
    assert changes["boost"][1] == [(pytest.approx(bias_start.ENABLE_AT + 0.408e-6), 0)]
    assert changes["bypass"][1] == [(pytest.approx(bias_start.ENABLE_AT + 0.608e-6), 0)]


def test_a_reset_raises_both_pins_and_starts_a_whole_window():
    changes, enable_at = bias_start.schedule(0.408e-6, 0.608e-6, reset=(0.5e-6, 1e-6))
    first = bias_start.ENABLE_AT
    assert enable_at == pytest.approx(first + 1.5e-6)
    assert [level for _, level in changes["enable"][1]] == [1, 0, 1]
    assert [at for at, _ in changes["boost"][1]] == pytest.approx([first + 0.408e-6, first + 0.5e-6,
                                                                   enable_at + 0.408e-6])
    assert [level for _, level in changes["boost"][1]] == [0, 1, 0]
    assert changes["bypass"][1] == [(pytest.approx(enable_at + 0.608e-6), 0)]


def test_levels_draw_every_change_and_refuse_an_overlap():
    text = bias_start.levels(0, [(1.958e-6, 1)], 0.7)
    assert text == "pwl(0.000000e+00 0.0000 1.958000e-06 0.0000 1.958030e-06 0.7000)"
    with pytest.raises(deck.SimulationError, match="overlap"):
        bias_start.levels(1, [(1e-6, 0), (1e-6 + bias_start.EDGE / 2, 1)], 0.7)
    with pytest.raises(deck.SimulationError):
        bias_start.schedule(0.408e-6, 0.608e-6, reset=(0.3e-6, 1e-12))


def test_supply_ramp_is_linear_in_short_segments():
    words = bias_start.ramp_source(0.7)[len("pwl("):-1].split()
    times = [float(word) for word in words[0::2]]
    values = [float(word) for word in words[1::2]]
    assert len(times) == bias_start.RAMP_SEGMENTS + 1
    assert times[0] == 0.0 and values[0] == 0.0
    assert times[-1] == pytest.approx(bias_start.RAMP) and values[-1] == pytest.approx(0.7)
    assert max(np.diff(times)) <= 0.5e-9 * 1.001
    assert values[20] == pytest.approx(0.35, abs=1e-4)
