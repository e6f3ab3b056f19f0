"""Crossings bench tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402


def code(ghz, counted=True):
    return {"clk_ghz": ghz}, counted


def test_worst_takes_the_highest_low_and_the_lowest_high():
    points = {"a": {crossings.LOW_CODE: code(3.1), crossings.HIGH_CODE: code(11.0)},
              "b": {crossings.LOW_CODE: code(4.2), crossings.HIGH_CODE: code(9.5)}}
    assert crossings.worst(points) == (4.2, 9.5)


def test_a_code_that_does_not_count_leaves_its_side_unknown():
    points = {"a": {crossings.LOW_CODE: code(3.1), crossings.HIGH_CODE: code(11.0)},
              "b": {crossings.LOW_CODE: code(None, False), crossings.HIGH_CODE: code(18.0, False)}}
    assert crossings.worst(points) == (None, None)
    points["b"][crossings.LOW_CODE] = code(2.0)
    assert crossings.worst(points) == (3.1, None)


def test_points_are_the_four_crossings():
    assert set(crossings.POINTS) == {"ss_cold", "ff_hot_low", "ff_slow_passives", "ss_fast_passives"}
    corner, settings = crossings.POINTS["ss_cold"]
    assert corner == "ss" and settings == {"vdd": 0.665, "temp": -40.0, "res_scale": 1.2, "cap_scale": 1.2}


def test_power_up_ramps_supply_enable_and_bits_and_writes_the_state():
    body = crossings.power_up_deck(0.7, 1.5e-12, (5, 99))
    assert "Vsupply vdd 0 pwl(0 0 1.000e-10 {vdd})" in body
    assert "Venable enable_in 0 pwl(0 0 1.000e-10 {vdd})" in body
    assert "Vband2 band2_in 0 pwl(0 0 1.000e-10 0.7000)" in body
    assert "Vband3 band3_in 0 pwl(0 0 1.000e-10 0.0000)" in body
    assert "wrdata" not in body and ".ic v(xdco.ring1p)" not in body
    # the only start condition is the reference filter's charge, held at its settled gate
    assert [line for line in body.splitlines() if line.startswith(".ic ")] == \
        [".ic v(xdco.xdac.pfilter)={0-filter_vsg}"]
    assert f".tran 1p {crossings.POWER_UP:.4e} {crossings.POWER_UP - crossings.STATE_WINDOW:.4e} 1.500e-12 uic" in body
    assert "write state.raw" in body


def test_started_deck_sets_every_node_but_the_ring_and_keeps_its_kick():
    body = crossings.oscillator.deck_body(0.7, codes=crossings.CODES, max_step=1.5e-12)
    state = {f"node{i}": 0.1 * i for i in range(20)}
    state.update({"xdco.ring1p": 0.0, "xdco.ring1n": 0.0})
    text = crossings.started_deck(body, state)
    ics = [line for line in text.splitlines() if line.startswith(".ic ")]
    assert len(ics) == 4
    assert ics[-1] == ".ic v(xdco.ring1p)={vdd} v(xdco.ring1n)={0.6*vdd}"
    assert "v(node3)=0.3" in " ".join(ics)
    assert "xdco.ring1p)=0" not in " ".join(ics)
    assert any(line.startswith(".tran ") and line.endswith(" uic") for line in text.splitlines())


def test_a_changed_oscillator_deck_is_refused():
    with pytest.raises(crossings.deck.SimulationError):
        crossings.started_deck("title\n.tran 1p 5n\n.end\n", {"a": 0.0})


def test_read_state_skips_device_nodes_and_currents(tmp_path):
    path = tmp_path / "state.raw"
    names = ["time", "v(a)", "v(n.x.nm0#di)", "i(vsupply)"]
    head = ["Title: t", "Date: d", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", "No. Points: 2", "Variables:"]
    head += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    import numpy as np
    data = np.array([[0.0, 0.1, 0.5, 1e-3], [1e-9, 0.3, 0.6, 2e-3]], dtype="<f8")
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data.tobytes())
    state, (node, move) = crossings.read_state(path)
    assert state == {"a": pytest.approx(0.3)}
    assert node == "a" and move == pytest.approx(0.2)
