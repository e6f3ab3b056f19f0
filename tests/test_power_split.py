"""Power by block"""

import numpy as np
import pytest

from knitclock import power_split


def test_a_source_that_delivers_one_milliamp_at_0_7_v_gives_0_7_mw():
    assert power_split.supply_power_mw(-1e-3, 0.7) == pytest.approx(0.7)
    assert power_split.supply_power_mw(2e-4, 0.7) == pytest.approx(-0.14)


def test_the_average_weighs_unequal_time_steps():
    print("1 mA for 1 ns on fine steps, then 3 mA for 3 ns on one coarse step")
    time = np.concatenate([np.linspace(0.0, 1e-9, 101), [1e-9 + 1e-15, 4e-9]])
    current = np.concatenate([np.full(101, -1e-3), [-3e-3, -3e-3]])
    assert power_split.average(time, current, 0.0, 4e-9) == pytest.approx(-2.5e-3, rel=1e-5)
    assert power_split.average(time, current, 2e-9, 4e-9) == pytest.approx(-3e-3)


def test_the_average_of_a_window_outside_the_record_fails():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError):
        power_split.average(time, np.ones(11), 0.5e-9, 2e-9)
    with pytest.raises(ValueError):
        power_split.average(time, np.ones(11), 0.5e-9, 0.5e-9)


def test_blocks_sum_by_group_and_in_all():
    blocks = {source: 0.1 for source, _, _ in power_split.SUPPLIES}
    blocks["vring"] = 5.0
    blocks["vconverter"] = 0.3
    blocks["voutput"] = 0.2
    groups, total = power_split.grouped(blocks)
    assert groups["ring and tail DAC"] == pytest.approx(5.0)
    assert groups["cml_to_cmos and output_buffer"] == pytest.approx(0.5)
    assert groups["dividers"] == pytest.approx(0.2)
    assert total == pytest.approx(5.0 + 0.3 + 0.2 + 0.1 * (len(power_split.SUPPLIES) - 3))


def test_a_block_without_a_figure_fails():
    blocks = {source: 0.1 for source, _, _ in power_split.SUPPLIES}
    del blocks["vtdc"]
    with pytest.raises(ValueError, match="vtdc"):
        power_split.grouped(blocks)


def test_every_block_has_its_own_supply_in_the_deck():
    text = power_split.deck_body(11, 75, 0.7)
    for source, _, _ in power_split.SUPPLIES:
        assert f"{source.capitalize()} vdd_{source[1:]} 0 {{vdd}}" in text
    assert "Xcount clk_half m4_a m3_a m2_a m1_a m0_a restart_a div vdd_divider 0 divider_m" in text
    assert "Vm4 m4_in 0 0.7000" in text and "Vm3 m3_in 0 0.0000" in text
    assert text.startswith("power by block")


def test_the_table_sums_the_blocks_and_compares_with_the_locked_run(tmp_path):
    blocks = {source: 0.1 for source, _, _ in power_split.SUPPLIES}
    blocks["vring"] = 5.0
    lines = power_split.table(blocks, 5.5, (11, 75), 8.003e9, [3e-12, 4e-12], 200.0, "commit abc1234")
    text = "\n".join(lines)
    print(text)
    total = 5.0 + 0.1 * (len(power_split.SUPPLIES) - 1)
    assert f"     - {total:.2f} mW" in text
    assert "     - 5,000 µW" in text and "     - 100 µW" in text
    assert "band 11 fine 75, which gave 8.003 GHz" in text
    assert "sum to +0.50 mW (+9.1 %)" in text
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(f"{power_split.START}\n\nold\n\n{power_split.END}\n\nkept\n")
    power_split.write(lines, sheet)
    assert sheet.read_text().endswith(f"{power_split.END}\n\nkept\n") and "old" not in sheet.read_text()
