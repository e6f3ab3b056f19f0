"""Headroom measurement tests"""

import numpy as np
import pytest

from knitclock import deck, headroom, mismatch

CELL = """* mirror
.subckt mirror in out bias vdd vss
N1 in in vss vss nmos_lvt l=40n nfin=8
N2 mid in vss vss nmos_lvt l=40n nfin=16
M3 out bias mid vss nmos_lvt l=40n nfin=16
R1 vdd in {10k*res_scale}
.ends
"""


def cells():
    return mismatch.subcircuits(CELL)


# thermal floor and margin

def test_thermal_floor_is_four_kt_over_q():
    assert headroom.thermal_floor(25.0) == pytest.approx(0.10276, rel=1e-3)
    assert headroom.thermal_floor(-40.0) == pytest.approx(0.08036, rel=1e-3)


def test_margin_takes_vdssat_in_strong_inversion():
    assert headroom.margin(0.20, 0.12, 25.0) == pytest.approx(0.08)


def test_margin_takes_four_kt_over_q_in_weak_inversion():
    assert headroom.margin(0.20, 0.05, -40.0) == pytest.approx(0.20 - 0.08036, rel=1e-3)


def test_margin_is_the_same_for_a_pmos_sign():
    assert headroom.margin(-0.15, -0.12, 25.0) == pytest.approx(headroom.margin(0.15, 0.12, 25.0))


def test_margin_is_negative_below_saturation():
    assert headroom.margin(0.05, 0.11, 25.0) == pytest.approx(-0.06)


def test_margin_refuses_garbled_input():
    with pytest.raises(ValueError):
        headroom.margin([0.1, 0.2], [0.1], 25.0)
    with pytest.raises(ValueError):
        headroom.margin(np.nan, 0.1, 25.0)


# devices of an instance

def test_cell_devices_map_ports_and_inner_nodes():
    found = headroom.cell_devices(cells(), "mirror", "xm", ["ref", "tail", "vb", "vdd", "0"])
    assert [device.label for device in found] == ["xm.N1", "xm.N2", "xm.N3"]
    assert found[1] == headroom.Device("xm.N2", "n.xm.n2", "xm.mid", "0")
    assert found[2].path == "n.xm.n3"
    assert (found[2].drain, found[2].source) == ("tail", "xm.mid")


def test_cell_devices_keep_the_order_asked_and_refuse_unknown_names():
    found = headroom.cell_devices(cells(), "mirror", "xm", ["a", "b", "c", "vdd", "0"], ["N3", "n1"])
    assert [device.label for device in found] == ["xm.N3", "xm.N1"]
    with pytest.raises(ValueError):
        headroom.cell_devices(cells(), "mirror", "xm", ["a", "b", "c", "vdd", "0"], ["N9"])


def test_cell_devices_refuse_a_wrong_node_count_or_cell():
    with pytest.raises(ValueError):
        headroom.cell_devices(cells(), "mirror", "xm", ["a", "b", "c", "vdd"])
    with pytest.raises(ValueError):
        headroom.cell_devices(cells(), "ring_stage", "xm", ["a"])


def test_vectors_leave_out_ground_and_repeats():
    found = headroom.cell_devices(cells(), "mirror", "xm", ["ref", "tail", "vb", "vdd", "0"], ["N2", "N3"])
    assert headroom.vectors(found) == ["v(xm.mid)", "@n.xm.n2[vdssat]", "@n.xm.n2[ids]", "v(tail)",
                                       "@n.xm.n3[vdssat]", "@n.xm.n3[ids]"]


# readings from saved vectors

def test_readings_give_vds_and_margin_from_node_voltages():
    device = headroom.Device("tail", "n.x.n3", "tail", "x.mid")
    columns = {"v(tail)": np.array([0.30, 0.25, 0.40]), "v(x.mid)": np.array([0.10, 0.10, 0.10]),
               "@n.x.n3[vdssat]": np.array([0.12, 0.12, 0.12]), "@n.x.n3[ids]": np.array([1e-4, 2e-4, 3e-4])}
    reading = headroom.device_readings(columns, [device], 25.0)["tail"]
    assert reading["vds"] == pytest.approx([0.20, 0.15, 0.30])
    assert reading["margin"] == pytest.approx([0.08, 0.03, 0.18])
    worst = headroom.worst(reading, np.array([0.0, 1.0, 2.0]))
    assert worst["vds"] == pytest.approx(0.15)
    assert worst["ids"] == pytest.approx(2e-4)
    assert worst["mean_ids"] == pytest.approx(2e-4)


def test_worst_gives_the_margin_on_the_mean_beside_the_least():
    device = headroom.Device("tail", "n.x.n3", "tail", "0")
    t = np.linspace(0.0, 1.0, 401)
    columns = {"v(tail)": 0.20 + 0.10 * np.sin(2.0 * np.pi * 4.0 * t),
               "@n.x.n3[vdssat]": np.full(t.shape, 0.09), "@n.x.n3[ids]": np.full(t.shape, 1e-3)}
    reading = headroom.device_readings(columns, [device], -40.0)["tail"]
    worst = headroom.worst(reading, t, -40.0)
    assert worst["margin"] == pytest.approx(0.10 - 0.09, abs=1e-4)
    assert worst["mean_margin"] == pytest.approx(0.20 - 0.09, abs=1e-3)
    assert "mean_margin" not in headroom.worst(reading, t)
    line = headroom.margin_lines({(15, 127): {"ring tail 1": worst}})[0]
    assert line.startswith("margin b15f127 ring_tail_1 10.0 MISSED ")
    assert "110.0 mV on the mean" in line


def test_readings_refuse_a_missing_vector():
    device = headroom.Device("tail", "n.x.n3", "tail", "0")
    with pytest.raises(ValueError):
        headroom.device_readings({"v(tail)": np.array([0.3])}, [device], 25.0)


def test_read_print_finds_each_value_or_fails():
    log = "Doing analysis\nv(tail) = 2.500000e-01\n@n.x.n3[vdssat] = 1.100000e-01\n"
    assert headroom.read_print(log, ["v(tail)", "@n.x.n3[vdssat]"]) == {"v(tail)": 0.25, "@n.x.n3[vdssat]": 0.11}
    with pytest.raises(deck.SimulationError):
        headroom.read_print(log, ["v(tail)", "@n.x.n3[ids]"])


# margin lines

def test_margin_lines_round_trip_and_leave_out_devices_that_are_off():
    reading = {"vds": 0.2, "vdssat": 0.1, "ids": 1e-4, "mean_ids": 1e-4, "margin": 0.0745}
    off = dict(reading, ids=1e-12, mean_ids=1e-12, margin=-0.3)
    short = dict(reading, margin=0.03)
    lines = headroom.margin_lines({(0, 0): {"ring tail 1": reading, "xdac.Nextra0": off, "doubler tail": short}})
    assert len(lines) == 2
    assert lines[0].startswith("margin b0f0 ring_tail_1 74.5 met ")
    assert " MISSED " in lines[1]
    found = headroom.read_margin_lines("\n".join(lines))
    assert found[("b0f0", "ring_tail_1")] == pytest.approx(0.0745)
    assert found[("b0f0", "doubler_tail")] == pytest.approx(0.030)


def test_read_margin_lines_refuses_no_line_or_a_bad_verdict():
    with pytest.raises(ValueError):
        headroom.read_margin_lines("nothing here\n")
    with pytest.raises(ValueError):
        headroom.read_margin_lines("margin b0f0 ring_tail_1 74.5 maybe (Vds 1 mV)\n")


# core deck

def test_dac_connections_tie_the_start_path_low_where_it_exists():
    old = {"tail_dac": {"ports": mismatch.CODE_NAMES + ["iref", "tail", "vdd", "vss"]}}
    new = {"tail_dac": {"ports": mismatch.CODE_NAMES + ["filter_boost", "filter_bypass", "iref", "tail", "vdd", "vss"]}}
    assert headroom.dac_connections(old)[-4:] == ["iref", "tail", "vdd", "0"]
    assert headroom.dac_connections(new)[-6:] == ["0", "0", "iref", "tail", "vdd", "0"]
    with pytest.raises(deck.SimulationError):
        headroom.dac_connections({"tail_dac": {"ports": ["strange", "vdd"]}})
