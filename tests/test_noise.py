"""Jitter budget tests"""

import math

import numpy as np
import pytest

from knitclock import deck, noise

PS = 1e-12
CASES = deck.ROOT / "tests" / "cases"


# integration

def test_flat_phase_noise_over_a_decade():
    # -100 dBc/Hz from 1 to 10 MHz at 8 GHz: sqrt(2 x 1e-10 x 9e6) / (2 pi 8e9) = 0.8440 ps
    offset = np.array([1e6, 10e6])
    jitter = noise.jitter_seconds(offset, [-100.0, -100.0], 8e9, low=1e6, high=10e6)
    assert jitter == pytest.approx(0.84404 * PS, rel=1e-3)
    print(f"flat decade: {jitter / PS:.4f} ps")


def test_flat_phase_noise_over_the_band():
    offset = np.logspace(3, 9, 61)
    jitter = noise.jitter_seconds(offset, np.full(offset.size, -120.0))
    expected = math.sqrt(2 * 1e-12 * (100e6 - 10e3)) / (2 * math.pi * 8e9)
    assert jitter == pytest.approx(expected, rel=1e-3)


def test_one_over_f_squared_phase_noise():
    # L = -80 dBc/Hz at 1 MHz falling 20 dB a decade: 2 int 1e-8 (1e6 / f)^2 df = 2e4 (1/1e4 - 1/1e8)
    offset = np.logspace(4, 8, 41)
    level = -80 - 20 * np.log10(offset / 1e6)
    jitter = noise.jitter_seconds(offset, level)
    expected = math.sqrt(2e4 * (1e-4 - 1e-8)) / (2 * math.pi * 8e9)
    assert jitter == pytest.approx(expected, rel=1e-3)


def test_dbc_is_half_the_one_sided_phase_psd():
    assert noise.dbc(2e-10) == pytest.approx(-100.0)


def test_integration_refuses_a_short_or_garbled_spectrum():
    with pytest.raises(ValueError, match="do not cover"):
        noise.jitter_seconds([1e5, 1e8], [-100, -100])
    with pytest.raises(ValueError, match="not a number"):
        noise.jitter_seconds([1e4, 1e6, 1e8], [-100, math.nan, -100])
    with pytest.raises(ValueError, match="rising"):
        noise.jitter_seconds([1e4, 1e8, 1e6], [-100, -100, -100])


# impulse sensitivity

def synthetic_edges(period, kicks, shifts, falling_offset=3 * PS, count=400):
    """Alternating rising and falling zero crossings, moved by shifts[k] after kicks[k]."""
    edges = 1e-9 + np.arange(count) * period / 2
    rising = np.arange(count) % 2 == 0
    edges = edges + np.where(rising, 0.0, falling_offset)
    moved = edges.copy()
    for time, shift in zip(kicks, shifts):
        moved = moved + np.where(edges > time, shift, 0.0)
    return moved, rising


def test_edge_shifts_of_known_sign():
    period = 250 * PS
    kicks = np.array([3e-9, 5e-9, 7e-9])
    shifts = np.array([0.02 * PS, -0.05 * PS, 0.0])
    edges, rising = synthetic_edges(period, kicks, shifts)
    fitted, found, residual = noise.edge_shifts(edges, rising, kicks, 3 * period)
    assert fitted == pytest.approx(period, rel=1e-9)
    assert found == pytest.approx(shifts, abs=1e-18)
    assert residual < 1e-18
    gamma = noise.impulse_sensitivity(found, fitted, 0.05e-15)
    # a later edge is a phase lag, so negative sensitivity
    assert gamma[0] < 0 < gamma[1]
    assert gamma[1] == pytest.approx(2 * math.pi * 0.05 / 250 / 0.05e-15, rel=1e-6)
    print(f"edge shifts {found / PS} ps, sensitivity {gamma * 1e-15} rad/fC")


def test_kick_phase_against_the_rising_edge():
    period = 250 * PS
    edges, rising = synthetic_edges(period, [], [])
    rise = edges[rising][10]
    start = rise + period / 4 - noise.KICK_WIDTH / 2
    phases = noise.kick_phases(edges, rising, [start, rise + 0.9 * period], period)
    assert phases[0] == pytest.approx(math.pi / 2, abs=1e-9)
    assert math.degrees(phases[1]) == pytest.approx(0.9 * 360 + math.degrees(noise.KICK_WIDTH / 2 / period * 2 * math.pi),
                                                    abs=1e-6)


def test_too_few_edges_between_kicks_fail():
    period = 250 * PS
    edges, rising = synthetic_edges(period, [], [], count=40)
    with pytest.raises(noise.NoiseError, match="ring edges between kick"):
        noise.edge_shifts(edges, rising, [4e-9, 4.5e-9], 3 * period)
    with pytest.raises(noise.NoiseError, match="do not alternate"):
        noise.edge_shifts(edges[::2], rising[::2], [3e-9], 3 * period)
    with pytest.raises(noise.NoiseError, match="do not alternate"):
        noise.edge_shifts(edges[:4], rising[:4], [3e-9], 3 * period)


def test_periodic_interpolation_wraps():
    phases = np.array([0.5, 2.0, 4.0, 6.0])
    values = np.array([1.0, 2.0, 3.0, 4.0])
    # between 6.0 and 0.5 + 2 pi the value runs from 4 back to 1
    middle = (6.0 + 0.5 + 2 * math.pi) / 2
    assert noise.periodic(phases, values, middle) == pytest.approx(2.5)
    assert noise.periodic(phases, values, 2.0 + 2 * math.pi) == pytest.approx(2.0)


def test_delay_of_a_quarter_cycle():
    period = 250 * PS
    time = np.linspace(0, 4 * period, 4001)
    reference = np.sin(2 * math.pi * time / period)
    later = np.sin(2 * math.pi * (time - period / 4) / period)
    tau, error = noise.delay_of(time, reference, later, period, period)
    assert tau == pytest.approx(period / 4, abs=period / 256)
    assert error < 0.02


# device noise

def test_cyclostationary_white_and_flicker():
    freq = np.array([1e4, 1e6])
    white = np.full(4, 1e-20)
    flicker = np.outer(np.ones(4), 1e-16 / freq)
    steady = np.full(4, 2e15)
    psd, white_part = noise.ring_phase_psd(freq, steady, white, flicker)
    omega2 = (2 * math.pi * freq) ** 2
    assert white_part == pytest.approx(4e30 * 1e-20 / omega2)
    assert psd == pytest.approx(4e30 * (1e-20 + 1e-16 / freq) / omega2)

    # a sensitivity of zero mean turns no flicker into phase, but all of the white noise
    alternating = np.array([2e15, -2e15, 2e15, -2e15])
    psd, white_part = noise.ring_phase_psd(freq, alternating, white, flicker)
    assert psd == pytest.approx(white_part)
    assert white_part == pytest.approx(4e30 * 1e-20 / omega2)


def test_white_and_flicker_split():
    freq = np.logspace(4, 9, 51)
    density = np.sqrt(1e-21 + 1e-15 / freq)
    white, flicker = noise.white_and_flicker(density)
    assert white == pytest.approx(1e-21, rel=1e-5)
    assert flicker[0] == pytest.approx(1e-19, rel=1e-3)


def test_spectrum_of_an_ngspice_noise_run():
    # written by the device noise deck of a noise budget run at ss (Xstage1.N1 at the fifth point of the cycle)
    freq, density = noise.read_spectrum(CASES / "noise_spectrum.txt")
    assert freq[0] == pytest.approx(1e4) and freq[-1] == pytest.approx(1e9)
    assert 1e-12 < density[-1] < density[0] < 1e-8


def test_garbled_or_missing_spectrum_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="missing"):
        noise.read_spectrum(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text(" 1.0e+04 2.0e-10\n")
    with pytest.raises(noise.NoiseError, match="not a noise spectrum"):
        noise.read_spectrum(empty)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1.0e+04 2.0e-10\n 1.0e+05 nope\n")
    with pytest.raises(noise.NoiseError, match="garbled"):
        noise.read_spectrum(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" 1.0e+04 2.0e-10\n 1.0e+06 1.0e-10\n")
    with pytest.raises(noise.NoiseError, match="covers"):
        noise.read_spectrum(short)
    integrated = tmp_path / "integrated.txt"
    integrated.write_text(" 0 3.1e-05 0 2.0e-04\n")
    with pytest.raises(noise.NoiseError, match="not a noise spectrum"):
        noise.read_spectrum(integrated)


def test_garbled_operating_point_fails(tmp_path):
    point = tmp_path / "point.txt"
    point.write_text(" 2.8e-01 2.8e-01 2.8e-01\n")
    with pytest.raises(noise.NoiseError, match="not one operating point"):
        noise.read_point(point)
    with pytest.raises(noise.NoiseError, match="missing"):
        noise.read_point(tmp_path / "absent.txt")
    point.write_text(" 2.8e-01 2.8e-01 2.8e-01 x\n")
    with pytest.raises(noise.NoiseError, match="garbled"):
        noise.read_point(point)


# closed loop

def proportional_corner(alpha, period):
    """-3 dB of H = alpha / (z^2 - z + alpha), the proportional loop with one cycle of latency.

    |z^2 - z + alpha|^2 = r alpha^2 with r = 10^0.3 gives
    4 alpha c^2 - (2 + 2 alpha) c + 2 - 2 alpha + (1 - r) alpha^2 = 0 in c = cos(2 pi f T).
    """
    r = 10 ** 0.3
    a, b, c = 4 * alpha, -(2 + 2 * alpha), 2 - 2 * alpha + (1 - r) * alpha ** 2
    cosine = (-b - math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return math.acos(cosine) / (2 * math.pi * period)


def test_proportional_loop_bandwidth_by_hand():
    period = 4e-9
    corner, peaking = noise.loop_bandwidth(1.0, 0.1, 0.0, period)
    assert corner == pytest.approx(proportional_corner(0.1, period), rel=1e-4)
    assert corner == pytest.approx(4.742e6, rel=1e-3)
    # without the cycle of latency the corner would be 4.195 MHz
    assert abs(corner - 4.195e6) > 0.1e6
    # K and Kp enter as their product
    assert noise.loop_bandwidth(0.5, 0.2, 0.0, period)[0] == pytest.approx(corner, rel=1e-4)
    print(f"proportional loop: {corner / 1e6:.4f} MHz, peaking {peaking:.3f} dB")


def test_closed_loop_values():
    period = 4e-9
    assert abs(noise.closed_loop(1.0, 1.0, 0.1, 0.001, period)) == pytest.approx(1.0, abs=1e-5)
    # at a quarter of the reference rate z = j and H = 0.5 / (-1 - j + 0.5)
    assert abs(noise.closed_loop(62.5e6, 1.0, 0.5, 0.0, period)) == pytest.approx(0.5 / math.sqrt(1.25))


def test_plan_loop_of_alpha_one_tenth():
    # alpha 0.1 with zeta 1.5: Ki = alpha Kp / (4 zeta^2), 5.3 MHz and 0.7 dB
    kp = 0.25
    corner, peaking = noise.loop_bandwidth(0.4, kp, 0.1 * kp / 9, 4e-9)
    assert corner == pytest.approx(5.28e6, rel=0.01)
    assert peaking == pytest.approx(0.70, abs=0.02)


def test_loop_without_gain_fails():
    with pytest.raises(ValueError):
        noise.loop_bandwidth(0.4, 0.0, 0.001)
    with pytest.raises(ValueError):
        noise.loop_bandwidth(-0.4, 0.2, 0.001)


# plot

def phase_noise_table(path, rows=3, columns=None):
    names = columns or ["offset_hz", "dco_free", "dco_ring", "dac_bias", "tdc", "sigma_delta", "reference", "total"]
    lines = ["# phase noise", ",".join(names)]
    for k in range(rows):
        lines.append(",".join([f"{10 ** (4 + 2 * k):.3e}"] + [f"{-90 - 10 * k - j:.1f}" for j in range(len(names) - 1)]))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_phase_noise_plot(tmp_path):
    pytest.importorskip("matplotlib")
    from knitclock import plots
    output = tmp_path / "phase_noise.png"
    plots.phase_noise(phase_noise_table(tmp_path / "table.csv"), output, "test")
    assert output.stat().st_size > 1000


def test_phase_noise_plot_refuses_a_garbled_table(tmp_path):
    pytest.importorskip("matplotlib")
    from knitclock import plots
    with pytest.raises(ValueError, match="columns"):
        plots.phase_noise(phase_noise_table(tmp_path / "a.csv", columns=["offset_hz", "total"]), tmp_path / "a.png", "")
    with pytest.raises(ValueError, match="at least two"):
        plots.phase_noise(phase_noise_table(tmp_path / "b.csv", rows=1), tmp_path / "b.png", "")
    garbled = phase_noise_table(tmp_path / "c.csv")
    garbled.write_text(garbled.read_text().replace("-90.0", "nan"))
    with pytest.raises(ValueError, match="not a number"):
        plots.phase_noise(garbled, tmp_path / "c.png", "")
