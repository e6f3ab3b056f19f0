"""Analog area estimate"""

import pytest

from knitclock import area

CASES = area.ROOT / "tests" / "cases" / "area"
NETLIST = CASES / "small.sp"
LEF = CASES / "cells.lef"


def test_a_transistor_takes_its_fins_by_its_series_gates():
    print("one 20 nm gate over 4 fins, then a 40 nm gate over 2 fins")
    assert area.transistor_um2(4, 20e-9) == pytest.approx(4 * 0.027 * 0.054)
    assert area.transistor_um2(2, 40e-9) == pytest.approx(2 * 0.027 * 2 * 0.054)


def test_the_small_netlist_gives_its_known_area():
    print("two leaves, one kit buffer, the logic left out")
    table, total = area.estimate([NETLIST], LEF)
    leaf = table["leaf"]
    assert leaf["instances"] == 2
    assert leaf["transistors"] == 6
    assert leaf["fins"] == 16
    assert leaf["transistor_um2"] == pytest.approx(2 * (4 * 0.027 * 0.054 + 2 * 2 * 0.027 * 2 * 0.054))
    assert leaf["resistor_um2"] == pytest.approx(2 * (10e3 * 0.1 / 500 * 0.2 + 0.1))
    assert leaf["capacitor_um2"] == pytest.approx(2 * 10.0)
    assert leaf["capacitors"] == 2
    assert table["knitclock"]["kit_um2"] == pytest.approx(0.324 * 0.27)
    assert "logic_cosim" not in table
    assert total["estimate_um2"] == pytest.approx(0.034992 * 3 + 1.0 + 20.0 + 0.08748)


def test_the_lef_gives_each_cell_its_own_size():
    sizes = area.cell_areas(LEF)
    assert sizes["BUFx2_ASAP7_75t_L"] == pytest.approx(0.08748)
    assert sizes["INVx1_ASAP7_75t_L"] == pytest.approx(0.04374)


def test_values_with_their_spread_parameters():
    assert area.value("{1.693k*res_scale}") == pytest.approx(1693)
    assert area.value("{80f*cap_scale}") == pytest.approx(80e-15)
    assert area.value("2meg") == pytest.approx(2e6)
    with pytest.raises(area.AreaError):
        area.value("{vdd/2}")


def test_a_missing_netlist_or_lef_fails(tmp_path):
    with pytest.raises(area.AreaError):
        area.estimate([tmp_path / "none.sp"], LEF)
    with pytest.raises(area.AreaError):
        area.estimate([NETLIST], tmp_path / "none.lef")


def test_an_undefined_subcircuit_fails(tmp_path):
    netlist = tmp_path / "broken.sp"
    netlist.write_text(NETLIST.read_text().replace("X2 b a vdd vss\n+ leaf", "X2 b a vdd vss leaf2"))
    with pytest.raises(area.AreaError, match="leaf2"):
        area.estimate([netlist], LEF)


def test_a_transistor_without_fins_fails(tmp_path):
    netlist = tmp_path / "broken.sp"
    netlist.write_text(NETLIST.read_text().replace(" nfin=4", ""))
    with pytest.raises(area.AreaError, match="nfin"):
        area.estimate([netlist], LEF)


def test_the_command_labels_its_figure_an_estimate(capsys):
    assert area.main([str(NETLIST), "--lef", str(LEF)]) == 0
    out = capsys.readouterr().out
    assert out.startswith("estimate:")
    assert "analog_area_um2 = 21.2  (estimate" in out
    assert area.main([str(NETLIST), "--lef", str(LEF), "--top", "nokit"]) == 1


def test_the_datasheet_table_replaces_its_section(tmp_path):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(f"Area\n----\n\n{area.START}\n\nold\n\n{area.END}\n\nkept\n")
    table, total = area.estimate([NETLIST], LEF)
    area.write(area.datasheet_lines(table, total, "from the test netlist"), sheet)
    text = sheet.read_text()
    print(text)
    assert "old" not in text and text.endswith(f"{area.END}\n\nkept\n")
    assert "an estimate from device counts" in text
    assert "   * - leaf\n     - 2\n     - 10\n     - 16\n" in text
    assert "     - 21 µm²" in text


def test_a_datasheet_without_the_section_fails(tmp_path):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text("Area\n----\n")
    with pytest.raises(area.AreaError):
        area.write(["x"], sheet)
