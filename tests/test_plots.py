"""Tuning-curve plot"""

import pytest

from knitclock import plots


def oscillator_log(skip=None, frequency=None):
    lines = []
    for band in range(16):
        for fine in (0, 127):
            if (band, fine) == skip:
                continue
            ghz = frequency if frequency and (band, fine) == (3, 127) else f"{3.0 + 0.5 * band + fine / 254:.3f}"
            state = "not counted" if (band, fine) == (15, 127) else "counted"
            lines.append(f"band {band:2d} fine {fine:3d}: clk_out {ghz} GHz, ring 1.5 GHz, drift +0.00 %, "
                         f"swing 0.000 to 0.700 V, 2.00 mW, {state}")
            lines.append(f"band {band:2d} fine {fine:3d}: cs1 ripple 150.0 mV, doubler swing 400.0 mV, "
                         f"converter duty 51.00 %, clk_out duty 52.00 %")
    return "\n".join(lines) + "\n"


def test_tuning_codes_read_every_code():
    codes = plots.tuning_codes(oscillator_log())
    assert len(codes) == 32
    assert codes[(0, 0)] == (3.0, True)
    assert codes[(15, 127)] == (pytest.approx(11.0), False)
    assert codes[(2, 127)][0] > codes[(2, 0)][0]


def test_tuning_codes_keep_a_code_with_no_frequency():
    codes = plots.tuning_codes(oscillator_log(frequency="none"))
    assert codes[(3, 127)] == (None, True)


def test_tuning_codes_refuse_a_missing_or_garbled_code():
    with pytest.raises(ValueError):
        plots.tuning_codes(oscillator_log(skip=(7, 0)))
    with pytest.raises(ValueError):
        plots.tuning_codes(oscillator_log(frequency="-1.0"))
    with pytest.raises(ValueError):
        plots.tuning_codes("")


def test_tuning_curves_draw_a_png(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(oscillator_log())
    output = tmp_path / "tuning.png"
    plots.tuning_curves([("tt", log), ("ss", log)], output, "test")
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size < 100_000


def test_tuning_curves_fail_on_a_missing_log(tmp_path):
    with pytest.raises(OSError):
        plots.tuning_curves([("tt", tmp_path / "none.log")], tmp_path / "tuning.png", "test")
