"""Deck helper tests"""

import os

import numpy as np
import pytest

from knitclock import deck

NAMES = ["time", "V(clk_out)", "i(vsupply)"]
COLUMNS = np.array([
    [0.0, 1e-9, 2e-9, 3e-9],
    [0.1, 0.2, 0.3, 0.4],
    [-1e-3, -2e-3, -3e-3, -4e-3],
])


@pytest.fixture(autouse=True)
def no_signoff(monkeypatch):
    """Run every test as a bench run by hand, outside signoff."""
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)


def raw_bytes(names, columns, flags="real", marker="Binary:\n", variables=None, points=None):
    """A raw file in ngspice's binary format, values point by point."""
    columns = np.asarray(columns, dtype=float)
    lines = ["Title: test deck", "Date: Thu Jan  1 00:00:00  1970", "Plotname: Transient Analysis",
             f"Flags: {flags}", f"No. Variables: {variables or len(names)}",
             f"No. Points: {points or columns.shape[1]}", "Variables:"]
    kinds = {"t": "time", "v": "voltage", "i": "current"}
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\t{kinds[name[0].lower()]}")
    head = "\n".join(lines) + "\n" + marker
    return head.encode() + columns.T.astype("<f8").tobytes()


# binary raw files

def test_read_raw_names_and_values(tmp_path):
    path = tmp_path / "loop.raw"
    path.write_bytes(raw_bytes(NAMES, COLUMNS))
    raw = deck.read_raw(path)
    assert sorted(raw) == ["i(vsupply)", "time", "v(clk_out)"]
    np.testing.assert_array_equal(raw["time"], COLUMNS[0])
    np.testing.assert_array_equal(raw["v(clk_out)"], COLUMNS[1])
    np.testing.assert_array_equal(raw["i(vsupply)"], COLUMNS[2])


def test_read_raw_ignores_values_after_the_last_point(tmp_path):
    path = tmp_path / "long.raw"
    path.write_bytes(raw_bytes(NAMES, COLUMNS) + np.zeros(3, "<f8").tobytes())
    np.testing.assert_array_equal(deck.read_raw(path)["v(clk_out)"], COLUMNS[1])


def test_read_raw_cut_short_at_a_value_raises(tmp_path):
    path = tmp_path / "short.raw"
    path.write_bytes(raw_bytes(NAMES, COLUMNS)[:-8])
    with pytest.raises(deck.SimulationError, match="cut short"):
        deck.read_raw(path)


def test_read_raw_cut_short_inside_a_value_raises_simulation_error(tmp_path):
    path = tmp_path / "torn.raw"
    path.write_bytes(raw_bytes(NAMES, COLUMNS)[:-3])
    with pytest.raises(deck.SimulationError, match="cut short"):
        deck.read_raw(path)


def test_read_raw_missing_file_raises(tmp_path):
    with pytest.raises(deck.SimulationError):
        deck.read_raw(tmp_path / "absent.raw")


def test_read_raw_complex_file_raises(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_bytes(raw_bytes(NAMES, COLUMNS, flags="complex"))
    with pytest.raises(deck.SimulationError, match="complex"):
        deck.read_raw(path)


def test_read_raw_ascii_file_raises(tmp_path):
    path = tmp_path / "ascii.raw"
    path.write_bytes(raw_bytes(NAMES, COLUMNS, marker="Values:\n"))
    with pytest.raises(deck.SimulationError):
        deck.read_raw(path)


def test_read_raw_name_count_mismatch_raises(tmp_path):
    path = tmp_path / "names.raw"
    path.write_bytes(raw_bytes(NAMES, COLUMNS, variables=4))
    with pytest.raises(deck.SimulationError):
        deck.read_raw(path)


# wrdata files

def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "levels.data"
    time = np.array([0.0, 1e-9, 2e-9])
    np.savetxt(path, np.column_stack([time, [1.0, 2.0, 3.0], time, [-4.0, -5.0, -6.0]]))
    t, values = deck.read_wrdata(path, 2)
    np.testing.assert_array_equal(t, time)
    np.testing.assert_array_equal(values[0], [1.0, 2.0, 3.0])
    np.testing.assert_array_equal(values[1], [-4.0, -5.0, -6.0])


@pytest.mark.parametrize("count", [1, 3])
def test_read_wrdata_wrong_column_count_raises(tmp_path, count):
    path = tmp_path / "levels.data"
    np.savetxt(path, np.ones((3, 4)))
    with pytest.raises(deck.SimulationError, match="columns"):
        deck.read_wrdata(path, count)


def test_read_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(deck.SimulationError):
        deck.read_wrdata(tmp_path / "absent.data", 1)


# kit cells

FAKE_KIT = """\
* fake standard cell netlist
.subckt PM_INVx1_ASAP7_75t_L%A vss 2 3 4
r1 2 3 10
c2 4 vss 1e-18
.ends

.subckt PM_INVx1_ASAP7_75t_L%Y vss 2 3
r1 2 3 12
.ends

.subckt INVx1_ASAP7_75t_L VSS VDD A Y
*
M0 N_M0_d N_M0_g VSS VSS nmos_lvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_lvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
x_PM_INVx1_ASAP7_75t_L%A vss A N_M0_g N_M1_g PM_INVx1_ASAP7_75t_L%A
x_PM_INVx1_ASAP7_75t_L%Y vss Y N_M0_d
+ PM_INVx1_ASAP7_75t_L%Y
.ends

.subckt PM_BUFx2_ASAP7_75t_L%A vss 2 3
r1 2 3 8
.ends

.subckt BUFx2_ASAP7_75t_L VSS VDD A Y
M0 N_M0_d A VSS VSS nmos_lvt L=2e-08 W=8.1e-08 nfin=3
M1 Y N_M0_d VDD VDD pmos_lvt L=2e-08 w=1.62e-07 nfin=6
x_PM_BUFx2_ASAP7_75t_L%A vss A N_M0_d PM_BUFx2_ASAP7_75t_L%A
.ends
"""


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    path = tmp_path / "cells.sp"
    path.write_text(FAKE_KIT)
    monkeypatch.setattr(deck, "KIT_CELLS", path)
    return path


def subcircuit_names(text):
    return [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]


def test_kit_cell_takes_the_cell_and_its_parasitic_subcircuits(fake_kit):
    text = deck.kit_cell_text(["INVx1_ASAP7_75t_L"])
    names = subcircuit_names(text)
    assert sorted(names) == ["INVx1_ASAP7_75t_L", "PM_INVx1_ASAP7_75t_L%A", "PM_INVx1_ASAP7_75t_L%Y"]
    assert text.count(".ends") == 3
    assert "+ PM_INVx1_ASAP7_75t_L%Y" in text


def test_kit_cell_transistors_become_osdi_instances_without_width(fake_kit):
    text = deck.kit_cell_text(["INVx1_ASAP7_75t_L", "BUFx2_ASAP7_75t_L"])
    devices = [line for line in text.splitlines() if line[:1] in "MmNn"]
    assert len(devices) == 4
    for line in devices:
        assert line.startswith("NM")
        assert not any(word.lower().startswith("w=") for word in line.split())
        assert "L=2e-08" in line and "nfin=" in line
    assert "NM0 N_M0_d N_M0_g VSS VSS nmos_lvt L=2e-08 nfin=3 $X=0.071 $Y=0.027" in text


def test_kit_cells_named_twice_are_taken_once(fake_kit):
    text = deck.kit_cell_text(["BUFx2_ASAP7_75t_L", "INVx1_ASAP7_75t_L", "BUFx2_ASAP7_75t_L"])
    names = subcircuit_names(text)
    assert sorted(names) == sorted(set(names))
    assert len(names) == 5


def test_unknown_kit_cell_raises(fake_kit):
    with pytest.raises(deck.SimulationError):
        deck.kit_cell_text(["NAND2x1_ASAP7_75t_L"])


# corners

@pytest.mark.parametrize("name, expected", [
    ("tt", {"process": "tt", "vdd": 0.70, "temp": 25, "res_scale": 1.0, "cap_scale": 1.0, "wire_scale": 1.0}),
    ("ss", {"process": "ss", "vdd": 0.665, "temp": 125, "res_scale": 1.2, "cap_scale": 1.2, "wire_scale": 1.0}),
    ("ff", {"process": "ff", "vdd": 0.735, "temp": -40, "res_scale": 0.8, "cap_scale": 0.8, "wire_scale": 1.0}),
])
def test_corner_params_from_the_locked_table(name, expected):
    assert deck.corner_params(name) == dict(expected, name=name)


def test_corner_params_default_to_tt():
    assert deck.corner_params()["name"] == "tt"
    assert deck.corner_name() == "tt"


def test_unknown_corner_raises():
    with pytest.raises(KeyError):
        deck.corner_params("sf")


def signoff_corner(monkeypatch):
    for key, value in {"CORNER": "ss_hot", "PROCESS": "ss", "VDD": "0.66", "TEMP": "110",
                       "RES_SCALE": "1.3", "WIRE_SCALE": "1.5"}.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", value)


def test_corner_params_from_signoff(monkeypatch):
    signoff_corner(monkeypatch)
    expected = {"name": "ss_hot", "process": "ss", "vdd": 0.66, "temp": 110.0,
                "res_scale": 1.3, "cap_scale": 1.0, "wire_scale": 1.5}
    assert deck.corner_params() == expected
    assert deck.corner_params("ss_hot") == expected
    assert deck.corner_params("ff")["vdd"] == 0.735


# deck header

def test_header_of_the_slow_corner():
    lines = deck.header("ss").splitlines()
    assert lines == [
        "* ss",
        f".include {deck.KIT / 'models' / 'ngspice' / '7nm_SS.pm'}",
        ".temp 125",
        ".param vdd=0.665",
        ".param res_scale=1.2",
        ".param cap_scale=1.2",
        ".param wire_scale=1.0",
    ]


def test_header_of_the_fast_corner_with_an_override():
    text = deck.header("ff", {"wire_scale": 2.0})
    assert "7nm_FF.pm" in text
    assert ".temp -40\n" in text
    assert ".param vdd=0.735\n" in text
    assert ".param res_scale=0.8\n" in text
    assert ".param wire_scale=2.0\n" in text


def test_header_from_signoff(monkeypatch, tmp_path):
    path = tmp_path / "header.sp"
    path.write_text("* given by signoff\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    for key, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_PROCESS", "tt"), ("SIGNOFF_VDD", "0.7"),
                       ("SIGNOFF_TEMP", "25")):
        monkeypatch.setenv(key, value)
    assert deck.header() == "* given by signoff\n"
    assert "7nm_TT.pm" in deck.header("tt", {"wire_scale": 2.0})


def test_header_without_the_corner_variables_is_built_from_the_limits(monkeypatch, tmp_path):
    path = tmp_path / "header.sp"
    path.write_text("* given by signoff\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    for key in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(key, raising=False)
    assert "7nm_TT.pm" in deck.header()


# netlist text

@pytest.fixture
def leaf_netlists(tmp_path, monkeypatch):
    folder = tmp_path / "netlists"
    folder.mkdir()
    (folder / "first.sp").write_text(".subckt first a y vdd vss\nR1 a y 1k\n.ends\n")
    (folder / "second.sp").write_text(".subckt second a y vdd vss\nC1 a y 1f\n.ends\n")
    monkeypatch.setattr(deck, "NETLISTS", folder)
    return folder


def test_netlist_text_expands_includes_in_order(leaf_netlists):
    text = deck.netlist_text(["first", "second"])
    assert ".include" not in text
    assert text.index("R1 a y 1k") < text.index("C1 a y 1f")
    assert subcircuit_names(text) == ["first", "second"]


def test_netlist_text_appends_kit_cells(leaf_netlists, fake_kit):
    text = deck.netlist_text(["first"], ["BUFx2_ASAP7_75t_L"])
    assert subcircuit_names(text) == ["first", "PM_BUFx2_ASAP7_75t_L%A", "BUFx2_ASAP7_75t_L"]


def test_netlist_text_of_a_missing_leaf_raises(leaf_netlists):
    with pytest.raises(deck.SimulationError, match="make netlists"):
        deck.netlist_text(["first", "third"])


def test_netlist_text_from_signoff(leaf_netlists, tmp_path, monkeypatch):
    given = tmp_path / "signoff.sp"
    given.write_text(f'.include "{leaf_netlists / "second.sp"}"\nR9 x y 1\n')
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    text = deck.netlist_text(["first"])
    assert subcircuit_names(text) == ["second"]
    assert "R9 x y 1" in text


def test_signoff_netlist_without_a_final_line_break_keeps_the_next_line_apart(tmp_path, monkeypatch):
    given = tmp_path / "signoff.sp"
    given.write_text('.include "/nowhere/last.sp"')
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    text = deck.assemble("title\n.include dco.sp\n")
    print("the line after signoff's netlist starts a line of its own")
    assert '.include "/nowhere/last.sp"\n.include dco.sp\n' in text


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that writes the file named in its first argument's FAKE line, if any."""
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\nname=$(sed -n 's/^\\* FAKE //p' \"$2\")\n"
                      "[ -n \"$name\" ] && echo fresh > \"$name\"\nexit 0\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    return tmp_path / "run"


def test_run_removes_an_earlier_run_s_output_and_fails_without_a_new_one(fake_ngspice):
    fake_ngspice.mkdir()
    (fake_ngspice / "loop.raw").write_text("stale")
    with pytest.raises(deck.SimulationError, match="wrote no loop.raw"):
        deck.run("title\n.control\nrun\nwrite loop.raw v(a)\n.endc\n.end\n", fake_ngspice, "loop")
    assert not (fake_ngspice / "loop.raw").exists()


def test_run_reads_the_output_it_wrote(fake_ngspice):
    fake_ngspice.mkdir()
    (fake_ngspice / "scan.txt").write_text("stale")
    deck.run("title\n* FAKE scan.txt\n.control\nrun\n  wrdata scan.txt v(a)\n.endc\n.end\n", fake_ngspice, "scan")
    assert (fake_ngspice / "scan.txt").read_text() == "fresh\n"


def _filter_log(early, late, supply=0.7):
    return f"gate_early = {early}\ngate_late = {late}\nsupply_late = {supply}\n"


def _filter_runs(monkeypatch, tmp_path, logs):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(deck, "_filter_points", {})
    monkeypatch.setattr(deck, "netlist", lambda cells, kit_cells=(): "")
    decks = []
    def run(text, folder, name):
        decks.append(text)
        return logs[len(decks) - 1], 0.1
    monkeypatch.setattr(deck, "run", run)
    return decks


def test_assemble_sets_filter_vsg_only_where_the_body_names_it(monkeypatch, tmp_path):
    logs = [_filter_log(0.4300, 0.4200), _filter_log(0.41488, 0.41488), _filter_log(0.41487, 0.41487)]
    decks = _filter_runs(monkeypatch, tmp_path, logs)
    monkeypatch.setattr(deck, "header", lambda name=None, overrides=None: "* h\n")
    started = deck.assemble("title\n" + deck.FILTER_START.format(prefix="xdco.") + "\n.end\n")
    assert ".param filter_vsg=0.285130\n" in started
    assert ".ic v(xdco.xdac.pfilter)={0-filter_vsg}" in started
    # the first run starts the capacitor empty, each later one at the last reading
    assert ".ic v(xdac.pfilter)" not in decks[0]
    assert ".ic v(xdac.pfilter)=-0.280000" in decks[1]
    assert ".ic v(xdac.pfilter)=-0.285120" in decks[2]
    assert "filter_vsg" not in deck.assemble("title\n.op\n.end\n")
    assert len(decks) == 3


def test_filter_vsg_refuses_an_unsettled_or_missing_gate(monkeypatch, tmp_path):
    logs = [_filter_log(0.40 + k * 0.001, 0.41 + k * 0.002) for k in range(deck.FILTER_RUNS)]
    _filter_runs(monkeypatch, tmp_path, logs)
    with pytest.raises(deck.SimulationError):
        deck.filter_vsg("* h\n")
    _filter_runs(monkeypatch, tmp_path, ["no values\n"])
    with pytest.raises(deck.SimulationError):
        deck.filter_vsg("* h\n")
