"""Jitter budget at 8.0 GHz"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy import integrate, optimize

from knitclock import deck, fits as block_fits, measure

ROOT = deck.ROOT
SPICE = ROOT / "spice"
CARRIER_HZ = 8.0e9
M = 16
N = 2 * M
REF_PERIOD = 4e-9
REF_HZ = 1 / REF_PERIOD
BAND_LOW, BAND_HIGH = 10e3, 100e6

# kicks: width, ring cycles from one kick to the next and cycles left to settle
# Three cycles after a kick of 20 fC on ring1p the phase was within 0.02 % of its final shift.
KICK_WIDTH = 2e-12
KICK_EDGE = 0.5e-12
KICK_SPACING = 5
KICK_SETTLE = 3
KICK_LEAD = 1.5e-9
KICK_START = 1.0e-9
# kicked nodes, their charge and their phases as fractions of a ring cycle
# The charges move ring1p by 0.2 % of its 227 mV swing and cs1 by 0.3 % of its 116 mV at ss.
KICKS = {"ring1p": (0.05e-15, [j / 20 for j in range(20)]),
         "cs1": (0.02e-15, [(j + 0.5) / 12 for j in range(12)])}
# nodes whose impulse sensitivity is the kicked node's, moved in time
SHIFTED = {"ring1n": "ring1p", "ring2p": "ring1p", "ring2n": "ring1p", "cs2": "cs1"}
QUIET = ("vdd", "0", "tail")
KICK_MAX_STEP = 1e-12
RING_NODES = ("ring1p", "ring1n", "ring2p", "ring2n", "cs1", "cs2", "tail")

# device noise: points of the cycle and the .noise sweep
BIAS_POINTS = 16
NOISE_START, NOISE_STOP, NOISE_DECADE = 10e3, 1e9, 10

# assumed reference phase noise, flat at 250 MHz
REFERENCE_DBC = -150.0

# integration grid, points a decade
GRID_DECADE = 100

SOURCES = ("dco_ring", "dac_bias", "tdc", "sigma_delta", "reference")
LABELS = {"dco_ring": "DCO ring devices", "dac_bias": "tail DAC and bias generator",
          "tdc": "TDC quantisation", "sigma_delta": "fine sigma-delta", "reference": "reference (assumed)"}


class NoiseError(deck.SimulationError):
    pass


# integration

def jitter_seconds(offset_hz, dbc, carrier_hz=CARRIER_HZ, low=BAND_LOW, high=BAND_HIGH):
    """RMS jitter of a single-sideband phase noise L(f) in dBc/Hz, integrated from low to high.

    The samples are interpolated in log-log onto a dense grid. sigma = sqrt(2 int L df) / (2 pi f0).
    """
    offset = np.asarray(offset_hz, dtype=float)
    level = np.asarray(dbc, dtype=float)
    if offset.ndim != 1 or offset.shape != level.shape or offset.size < 2:
        raise ValueError("offsets and levels must be matching lists of at least two points")
    if not (np.all(np.isfinite(offset)) and np.all(np.isfinite(level))):
        raise ValueError("an offset or level is not a number")
    if np.any(np.diff(offset) <= 0) or offset[0] <= 0:
        raise ValueError("offsets must be positive and rising")
    if offset[0] > low * (1 + 1e-6) or offset[-1] < high * (1 - 1e-6):
        raise ValueError(f"offsets {offset[0]:.3g} to {offset[-1]:.3g} Hz do not cover {low:.3g} to {high:.3g} Hz")
    decades = math.log10(high / low)
    grid = np.logspace(math.log10(low), math.log10(high), int(round(decades * GRID_DECADE)) + 1)
    power = 10 ** (np.interp(np.log10(grid), np.log10(offset), level) / 10)
    return math.sqrt(2 * integrate.trapezoid(power, grid)) / (2 * math.pi * carrier_hz)


def dbc(phase_psd):
    """L(f) in dBc/Hz of a one-sided phase PSD in rad^2/Hz."""
    return 10 * np.log10(np.asarray(phase_psd, dtype=float) / 2)


# loop

def closed_loop(freq_hz, k, kp, ki, period=REF_PERIOD):
    """H(f) of divider phase against reference phase in the z domain.

    The detector reads the error e in TDC steps. The filter registers
    fine[n+1] = I[n] + (Kp + Ki) e[n] with I[n+1] = I[n] + Ki e[n], so C(z) = z^-1 (Kp + Ki z / (z - 1)).
    The code holds for a reference cycle, which moves the divider edge by K steps an LSB:
    theta[n+1] = theta[n] - K fine[n]. Then H = K C / (z - 1 + K C).
    """
    z = np.exp(2j * np.pi * np.asarray(freq_hz, dtype=float) * period)
    control = (kp + ki * z / (z - 1)) / z
    return k * control / (z - 1 + k * control)


def loop_bandwidth(k, kp, ki, period=REF_PERIOD):
    """-3 dB frequency and peaking in dB of closed_loop, by root finding above the peak."""
    if not (k > 0 and kp > 0 and ki >= 0):
        raise ValueError(f"loop gains K {k}, Kp {kp}, Ki {ki} do not close a stable loop")
    nyquist = 0.5 / period
    freq = np.logspace(3, math.log10(nyquist * 0.999), 4000)
    level = 20 * np.log10(np.abs(closed_loop(freq, k, kp, ki, period)))
    peak = int(np.argmax(level))
    below = np.nonzero(level[peak:] < -3.0)[0]
    if below.size == 0:
        raise ValueError("the closed loop does not fall 3 dB below the reference Nyquist rate")
    i = peak + below[0]

    def excess(f):
        return 20 * math.log10(abs(closed_loop(f, k, kp, ki, period))) + 3.0
    corner = optimize.brentq(excess, freq[i - 1], freq[i], xtol=1.0)
    return corner, float(max(level[peak], 0.0))


# kicks

def dco_instances():
    """Instance lines of the dco subcircuit, at top level with vss on ground and the filter's
    start path off."""
    text = (SPICE / "dco.sp").read_text()
    found = re.search(r"^\.subckt\s+dco\s+(.*?)\n(.*?)^\.ends", text, re.S | re.M | re.I)
    if not found:
        raise NoiseError("spice/dco.sp holds no dco subcircuit")
    lines = []
    for line in found.group(2).splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            nodes = ["0" if n in ("vss", "filter_boost", "filter_bypass") else n for n in words[1:-1]]
            lines.append(" ".join([words[0]] + nodes + [words[-1]]))
    return lines


def kick_plan(ring_period, kicks=KICKS):
    """Kick times, nodes and intended phases; each kick comes 5 to 6 cycles after the last."""
    plan = []
    time, phase = KICK_LEAD, 0.0
    for node, (_, phases) in kicks.items():
        for target in phases:
            time += ((target - phase) % 1.0) * ring_period
            if plan:
                time += KICK_SPACING * ring_period
            plan.append((node, time))
            phase = target
    return plan


def kick_source(name, node, times, charge):
    """A current source that puts charge into node at every time in a trapezoid of KICK_WIDTH."""
    level = charge / (KICK_WIDTH - KICK_EDGE)
    points = [(0.0, 0.0)]
    for start in times:
        points += [(start, 0.0), (start + KICK_EDGE, level), (start + KICK_WIDTH - KICK_EDGE, level),
                   (start + KICK_WIDTH, 0.0)]
    body = " ".join(f"{t:.6e} {v:.6e}" for t, v in points)
    return f"I{name} 0 {node} pwl({body})"


def kick_deck(vdd, band, fine, plan, stop):
    """The DCO as the oscillator bench builds it, at one code, with charge kicks on ring nodes."""
    bench = block_fits.oscillator_bench()
    lines = ["dco impulse sensitivity", f".include {SPICE / 'dco.sp'}"]

    # Supply, codes and enable, each through a kit buffer
    lines.append("Vsupply vdd 0 {vdd}")
    lines.append("Venable enable_in 0 {vdd}")
    for name, bit in zip(bench.NAMES, block_fits.code_bits(band, fine)):
        lines.append(f"V{name} {name}_in 0 {bit * vdd:.4f}")
    for name in bench.NAMES + ["enable"]:
        lines.append(f"Xbuffer_{name} 0 vdd {name}_in {name} {bench.CODE_BUFFER}")

    # Place the DCO's blocks at top level, so that its ring nodes can be kicked
    lines += dco_instances()
    lines.append("Cload clk_out 0 {20f*cap_scale}")
    lines.append("Ndivider_n divider_in clk_out 0 0 nmos_lvt l=20n nfin=3")
    lines.append("Ndivider_p divider_in clk_out vdd vdd pmos_lvt l=20n nfin=3")
    lines.append(".ic v(ring1p)={vdd} v(ring1n)={0.6*vdd}")

    # Kick each node at its planned times
    for node in dict.fromkeys(node for node, _ in plan):
        lines.append(kick_source(f"kick_{node}", node, [t for n, t in plan if n == node], KICKS[node][0]))

    saved = " ".join(f"v({n})" for n in RING_NODES)
    lines += [deck.OPTIONS, f".save {saved}", f".tran 1p {stop:.4e} 0 {KICK_MAX_STEP:.3e}",
              ".control", "set filetype=binary", "run", f"write kick.raw {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_edges(time, differential):
    """Zero crossings of the differential ring in time order, and whether each rises."""
    rises = measure.crossings(time, differential, 0.0, "rise")
    falls = measure.crossings(time, differential, 0.0, "fall")
    edges = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(edges)
    return edges[order], rising[order]


def edge_shifts(edges, rising, kick_times, settle, least=3):
    """Ring period, and the time shift that each kick leaves on the ring's edges.

    The edges between kicks (settle after the last kick up to the next) are fitted together
    as t = c_segment + n T / 2 + d [falling], with a common half period and falling-edge offset.
    A kick's shift is the next segment's offset less its own. A later edge is a positive shift.
    """
    edges = np.asarray(edges, dtype=float)
    rising = np.asarray(rising, dtype=bool)
    kick_times = np.asarray(kick_times, dtype=float)
    if edges.ndim != 1 or edges.size != rising.size:
        raise NoiseError("edges and their directions must be matching lists")
    if kick_times.size == 0 or np.any(np.diff(kick_times) <= 0):
        raise NoiseError("kick times must be a rising list")
    if edges.size < 2 * least or np.any(np.diff(edges) <= 0) or np.any(rising[1:] == rising[:-1]):
        raise NoiseError(f"the ring's {edges.size} zero crossings do not alternate in direction")
    index = np.arange(edges.size)
    bounds = np.concatenate([[-np.inf], kick_times, [np.inf]])
    rows, segment = [], []
    for k in range(kick_times.size + 1):
        begin = bounds[k] + settle if k else bounds[0]
        inside = np.nonzero((edges >= begin) & (edges < bounds[k + 1] - KICK_WIDTH))[0]
        if inside.size < least:
            raise NoiseError(f"{inside.size} ring edges between kick {k} and kick {k + 1}, at least {least} needed")
        rows.append(inside)
        segment.append(np.full(inside.size, k))
    chosen = np.concatenate(rows)
    segment = np.concatenate(segment)
    columns = kick_times.size + 3
    design = np.zeros((chosen.size, columns))
    design[np.arange(chosen.size), segment] = 1.0
    design[:, -2] = index[chosen]
    design[:, -1] = ~rising[chosen]
    solution, *_ = np.linalg.lstsq(design, edges[chosen], rcond=None)
    residual = edges[chosen] - design @ solution
    period = 2 * solution[-2]
    return period, np.diff(solution[:-2]), float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(edges, rising, kick_times, period):
    """Phase in radians of each kick's centre after the last rising edge before it."""
    rises = np.asarray(edges)[np.asarray(rising, dtype=bool)]
    phases = []
    for start in kick_times:
        centre = start + KICK_WIDTH / 2
        before = rises[rises < start]
        if before.size == 0:
            raise NoiseError(f"no rising ring edge before the kick at {start * 1e9:.3f} ns")
        phases.append(2 * math.pi * ((centre - before[-1]) / period % 1.0))
    return np.array(phases)


def impulse_sensitivity(shifts, period, charge):
    """Phase per charge (rad/C) of each kick; an earlier edge is a phase advance."""
    return -2 * math.pi * np.asarray(shifts, dtype=float) / period / charge


def periodic(phases, values, at):
    """Periodic linear interpolation of samples over 0 to 2 pi."""
    phases = np.asarray(phases, dtype=float) % (2 * math.pi)
    order = np.argsort(phases)
    return np.interp(np.asarray(at, dtype=float) % (2 * math.pi), phases[order], np.asarray(values)[order],
                     period=2 * math.pi)


def cycle_samples(time, value, start, period, points):
    """value at points equal steps over one cycle from start."""
    return np.interp(start + period * np.arange(points) / points, time, value)


def delay_of(time, reference, other, start, period, points=512):
    """Delay tau, between 0 and a period, for which other(t) is nearest reference(t - tau), and the
    rms difference left at that delay."""
    a = cycle_samples(time, reference, start, period, points)
    b = cycle_samples(time, other, start, period, points)
    errors = [np.sqrt(np.mean((np.roll(a, shift) - b) ** 2)) for shift in range(points)]
    best = int(np.argmin(errors))
    return best * period / points, float(errors[best])


# device noise

def subckt_devices(text, name):
    """Devices of one subcircuit: (name, drain, gate, source, bulk, model and sizes), and its ports."""
    found = re.search(rf"^\.subckt\s+{name}\s+(.*?)\n(.*?)^\.ends", text, re.S | re.M | re.I)
    if not found:
        raise NoiseError(f"the netlist holds no {name} subcircuit")
    devices = []
    for line in found.group(2).splitlines():
        words = line.split()
        if words and words[0][0] in "Nn":
            devices.append((words[0], *words[1:5], " ".join(words[5:])))
    return found.group(1).split(), devices


def ring_devices():
    """Every ring device with the top-level nodes of its terminals."""
    ports, devices = subckt_devices(deck.netlist_text(["ring_stage"]), "ring_stage")
    found = []
    for line in dco_instances():
        words = line.split()
        if words[-1] != "ring_stage":
            continue
        nodes = dict(zip(ports, words[1:-1]))
        for name, *terminals, model in devices:
            try:
                mapped = [nodes[t] if t in nodes else {"vss": "0", "0": "0"}[t] for t in terminals]
            except KeyError as error:
                raise NoiseError(f"ring device {name} has the inner node {error}, which no bias point gives")
            found.append((f"{words[0]}.{name}", *mapped, model))
    if not found:
        raise NoiseError("the dco holds no ring_stage")
    return found


def noise_deck(devices, biases):
    """One .noise a device and bias point: the device on DC sources, its drain current read as a voltage.

    biases[i][p] is (vd, vg, vs, vb) of device i at point p. Each analysis writes noise_i_p.txt.
    """
    lines = ["ring device noise"]
    for i, (_, *_, model) in enumerate(devices):
        lines += [f"Vg{i} g{i} 0 dc 0 ac 1", f"Vd{i} d{i} 0 0", f"Vb{i} b{i} 0 0",
                  f"Vsense{i} d{i} x{i} 0", f"N{i} x{i} g{i} 0 b{i} {model}", f"H{i} o{i} 0 Vsense{i} 1"]
    lines += [".options sparse", ".control"]
    count = 0
    for i, points in enumerate(biases):
        for p, (vd, vg, vs, vb) in enumerate(points):
            count += 1
            lines += [f"alter Vg{i} dc = {vg - vs:.6f}", f"alter Vd{i} dc = {vd - vs:.6f}",
                      f"alter Vb{i} dc = {vb - vs:.6f}",
                      f"noise v(o{i}) Vg{i} dec {NOISE_DECADE} {NOISE_START:.0f} {NOISE_STOP:.0f}",
                      f"wrdata noise_{i}_{p}.txt noise{2 * count - 1}.onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_spectrum(path):
    """Frequency and noise density of a wrdata file of one .noise spectrum."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path} is missing: the .noise analysis wrote no spectrum")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NoiseError(f"{path} is garbled ({error})") from error
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise NoiseError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, not a noise spectrum")
    freq, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(np.diff(freq) > 0) and np.all(density > 0)):
        raise NoiseError(f"{path}: frequencies do not rise or a density is not positive")
    if freq[0] > NOISE_START * 1.01 or freq[-1] < NOISE_STOP * 0.99:
        raise NoiseError(f"{path} covers {freq[0]:.3g} to {freq[-1]:.3g} Hz, not {NOISE_START:.0e} to "
                         f"{NOISE_STOP:.0e}")
    return freq, density


def white_and_flicker(density):
    """White part (the density at the sweep's top) and flicker part of a current PSD, both in A^2/Hz."""
    power = np.asarray(density, dtype=float) ** 2
    white = power[-1]
    return white, np.clip(power - white, 0.0, None)


def ring_phase_psd(freq, gamma, white, flicker):
    """One-sided ring phase PSD (rad^2/Hz) of one device from its effective ISF at the bias points.

    gamma[p] (rad/C), white[p] (A^2/Hz) and flicker[p, f] (A^2/Hz) at the points of one cycle.
    """
    gamma = np.asarray(gamma, dtype=float)
    omega2 = (2 * math.pi * np.asarray(freq, dtype=float)) ** 2
    # white: mean over the cycle of Gamma^2 S_w; flicker: (mean over the cycle of Gamma sqrt(S_f))^2
    white_part = np.mean(gamma ** 2 * np.asarray(white)) / omega2
    flicker_part = np.mean(gamma[:, None] * np.sqrt(np.asarray(flicker)), axis=0) ** 2 / omega2
    return white_part + flicker_part, white_part


# DAC and bias noise

def dac_deck(vdd, band, fine, tail_model, cs_volts):
    """bias_generator and tail_dac at one code, loaded by both ring tails at the cycle's mean cs."""
    bench = block_fits.oscillator_bench()
    lines = ["tail dac noise", "Vsupply vdd 0 dc {vdd} ac 1", "Venable enable_in 0 {vdd}"]
    for name, bit in zip(bench.NAMES, block_fits.code_bits(band, fine)):
        lines.append(f"V{name} {name}_in 0 {bit * vdd:.4f}")
    for name in bench.NAMES + ["enable"]:
        lines.append(f"Xbuffer_{name} 0 vdd {name}_in {name} {bench.CODE_BUFFER}")
    lines += [line for line in dco_instances() if line.split()[-1] in ("bias_generator", "tail_dac")]
    lines += [f"Vcs cs_bias 0 {cs_volts:.6f}", "Vsense cs_bias cs 0",
              f"Ntail1 cs tail 0 0 {tail_model}", f"Ntail2 cs tail 0 0 {tail_model}"]
    other = vdd * (1 - (fine & 1))
    lines += [".options sparse", ".control",
              f"noise v(tail) Vsupply dec {NOISE_DECADE} {NOISE_START:.0f} {NOISE_STOP:.0f}",
              "wrdata dac_noise.txt noise1.onoise_spectrum",
              "op", "wrdata dac_code.txt v(tail) i(vsense)",
              f"alter Vfine0 dc = {other:.4f}",
              "op", "wrdata dac_step.txt v(tail) i(vsense)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_point(path):
    """v(tail) and i(vsense) of a wrdata file of one operating point."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path} is missing: the operating point was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NoiseError(f"{path} is garbled ({error})") from error
    if data.shape != (1, 4) or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path} is not one operating point of v(tail) and i(vsense)")
    return data[0, 1], data[0, 3]


# budget

def ring_noise(params, band, fine, folder):
    """Ring phase PSD at the output from the kicks and the device noise, with its figures."""
    vdd = params["vdd"]
    bench = block_fits.oscillator_bench()
    cpu = 0.0
    ring_period = 2 / CARRIER_HZ
    plan = kick_plan(ring_period)
    stop = plan[-1][1] + (KICK_SPACING + 1) * ring_period
    text = deck.assemble(kick_deck(vdd, band, fine, plan, stop), bench.CELLS, bench.kit_cells(),
                         params["name"], block_fits.overrides(params))
    _, used = deck.run(text, folder / "kicks", "kick")
    cpu += used
    raw = deck.read_raw(folder / "kicks" / "kick.raw")
    time = raw["time"]
    waves = {}
    for node in RING_NODES:
        if f"v({node})" not in raw:
            raise NoiseError(f"v({node}) was not saved")
        waves[node] = raw[f"v({node})"]
    edges, rising = ring_edges(time, waves["ring1p"] - waves["ring1n"])
    edges_after = edges >= KICK_START
    edges, rising = edges[edges_after], rising[edges_after]
    times = np.array([t for _, t in plan])
    period, shifts, residual = edge_shifts(edges, rising, times, KICK_SETTLE * ring_period)
    phases = kick_phases(edges, rising, times, period)
    charges = np.array([KICKS[node][0] for node, _ in plan])
    gamma = impulse_sensitivity(shifts, period, charges)
    print(f"noise: kick transient at band {band} fine {fine}, {len(plan)} kicks of "
          + " and ".join(f"{len(p)} of {q * 1e15:.3f} fC on {n}" for n, (q, p) in KICKS.items())
          + f" in {KICK_WIDTH * 1e12:.0f} ps, ring period {period * 1e12:.3f} ps, edge fit residual "
          f"{residual * 1e15:.2f} fs", flush=True)

    # Size the kicks against the swing from the jump they leave against the cycle before
    rises = edges[rising]
    rises = rises[rises < times[0] - period]
    if rises.size == 0:
        raise NoiseError("no whole ring cycle before the first kick")
    start = rises[-1]
    swing = {}
    for node in ("ring1p", "cs1"):
        cycle = cycle_samples(time, waves[node], start, period, 256)
        swing[node] = np.ptp(cycle)
        jumps = [np.interp(t + KICK_WIDTH, time, waves[node]) - np.interp(t + KICK_WIDTH - period, time, waves[node])
                 for n, t in plan if n == node]
        jump = float(np.median(np.abs(jumps)))
        print(f"noise: kicks on {node} move it by {jump * 1e3:.3f} mV against a swing of {swing[node] * 1e3:.1f} mV "
              f"({100 * jump / swing[node]:.2f} %), about {KICKS[node][0] / jump * 1e15:.0f} fF", flush=True)

    # Read the impulse sensitivity of each kicked node
    sensitivity = {}
    for node in KICKS:
        chosen = [k for k, (n, _) in enumerate(plan) if n == node]
        sensitivity[node] = (phases[chosen], gamma[chosen])
        print(f"noise: impulse sensitivity of {node} (rad/fC) at phase (deg): " + ", ".join(
            f"{math.degrees(x):.0f} {g * 1e-15:+.4f}" for x, g in sorted(zip(phases[chosen], gamma[chosen]))),
            flush=True)

    # Take the other nodes' sensitivity from the kicked node's, moved by their delay
    delays = {node: 0.0 for node in KICKS}
    for node, base in SHIFTED.items():
        tau, error = delay_of(time, waves[base], waves[node], start, period)
        if error > 0.05 * swing[base]:
            raise NoiseError(f"{node} is not {base} moved in time (rms difference {error * 1e3:.1f} mV), so "
                             f"{base}'s kicks cannot stand for it")
        delays[node] = tau
        sensitivity[node] = (sensitivity[base][0] + 2 * math.pi * tau / period, sensitivity[base][1])
        print(f"noise: {node} is {base} delayed by {tau / period * 360:.1f} deg (rms difference "
              f"{error * 1e3:.2f} mV), so it takes {base}'s impulse sensitivity moved by that", flush=True)
    print("noise: kicks on ring1p stand for the four ring outputs and kicks on cs1 for both common-source "
          "nodes, by the ring's symmetry; tail and vdd are held by the DAC and the supply", flush=True)

    def node_gamma(node, at):
        if node in QUIET:
            return np.zeros_like(at)
        if node not in sensitivity:
            raise NoiseError(f"no impulse sensitivity for node {node}")
        return periodic(*sensitivity[node], at)

    # Bias every ring device at points of one cycle
    points = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    volts = {node: cycle_samples(time, waves[node], start, period, BIAS_POINTS) for node in RING_NODES}
    volts["vdd"] = np.full(BIAS_POINTS, vdd)
    volts["0"] = np.zeros(BIAS_POINTS)
    devices = ring_devices()
    biases = [list(zip(*(volts[n] for n in device[1:5]))) for device in devices]
    text = deck.assemble(noise_deck(devices, biases), (), (), params["name"], block_fits.overrides(params))
    _, used = deck.run(text, folder / "devices", "devices")
    cpu += used

    # Combine each device's noise with its drain less source sensitivity
    freq = None
    ring_psd = 0.0
    parts = []
    for i, (name, drain, gate, source, bulk, _) in enumerate(devices):
        spectra = [read_spectrum(folder / "devices" / f"noise_{i}_{p}.txt") for p in range(BIAS_POINTS)]
        if freq is None:
            freq = spectra[0][0]
        if any(s[0].shape != freq.shape or not np.allclose(s[0], freq) for s in spectra):
            raise NoiseError(f"the spectra of {name} are not on one frequency grid")
        split = [white_and_flicker(s[1]) for s in spectra]
        white = np.array([w for w, _ in split])
        flicker = np.array([f for _, f in split])
        effective = node_gamma(drain, points) - node_gamma(source, points)
        psd, _ = ring_phase_psd(freq, effective, white, flicker)
        ring_psd = ring_psd + psd
        parts.append((name, psd))
    for name, psd in sorted(parts, key=lambda p: -p[1][0]):
        at = np.searchsorted(freq, 1e6)
        print(f"noise: {name:12s} ring phase noise {dbc(psd[0]):7.1f} dBc/Hz at {freq[0] / 1e3:.0f} kHz, "
              f"{dbc(psd[at]):7.1f} at {freq[at] / 1e6:.0f} MHz", flush=True)

    # Double the ring phase at the output
    print("noise: the ring runs at half the output rate and the doubler doubles its phase, so the output "
          "carries the ring's phase noise +6 dB", flush=True)
    cs_dc = float(np.mean(sensitivity["cs1"][1]))
    return freq, 4 * ring_psd, {"cs_gamma_dc": cs_dc, "cs_volts": float(np.mean(volts["cs1"])),
                                               "cpu": cpu}


def dac_noise(params, band, fine, fits, cs_volts, folder):
    """Output phase PSD per 1/f^2 of the DAC and bias noise, its Hz per A and the LSB current."""
    tail = [d for d in ring_devices() if d[2] == "tail"]
    if not tail:
        raise NoiseError("no ring device has its gate on tail")
    text = dac_deck(params["vdd"], band, fine, tail[0][5], cs_volts)
    cells = ["bias_generator", "tail_dac"]
    bench = block_fits.oscillator_bench()
    text = deck.assemble(text, cells, bench.kit_cells(), params["name"], block_fits.overrides(params))
    _, cpu = deck.run(text, folder / "dac", "dac")
    freq, density = read_spectrum(folder / "dac" / "dac_noise.txt")
    v_code, i_code = read_point(folder / "dac" / "dac_code.txt")
    v_step, i_step = read_point(folder / "dac" / "dac_step.txt")
    up = 1 if fine & 1 == 0 else -1
    lsb_amps = up * (i_step - i_code)
    lsb_volts = up * (v_step - v_code)
    lsb_hz = (fits["band_high_hz"][band] - fits["band_low_hz"][band]) / 127
    if not (lsb_amps > 0 and lsb_volts > 0):
        raise NoiseError(f"a fine LSB moves the tail current by {lsb_amps * 1e6:.3f} uA and tail by "
                         f"{lsb_volts * 1e3:.4f} mV, not both up")
    # The tail voltage noise, not the tail devices' current, is read, so the tail devices' own noise
    # stays with the ring; the mirror turns it into current by the LSB's current over voltage.
    current = density * lsb_amps / lsb_volts
    hz_per_amp = lsb_hz / lsb_amps
    print(f"noise: tail DAC at band {band} fine {fine}: tail {v_code:.4f} V, ring tail current "
          f"{i_code * 1e3:.3f} mA, fine LSB {lsb_amps * 1e6:.3f} uA and {lsb_volts * 1e6:.1f} uV, "
          f"{lsb_hz / 1e6:.3f} MHz at the output, so {hz_per_amp / 1e12:.3f} GHz per mA; tail current noise "
          + ", ".join(f"{np.interp(f, freq, current) * 1e12:.0f} pA/rtHz at {f / 1e6:g} MHz" for f in (1e4, 1e6, 1e8))
          + f", CPU {cpu:.1f} s", flush=True)
    psd = (hz_per_amp * current) ** 2 / freq ** 2
    return freq, psd, {"hz_per_amp": hz_per_amp, "lsb_hz": lsb_hz, "cpu": cpu}


def budget(fits, params, kp, ki, measured_hz, folder):
    """Phase noise by source at 8.0 GHz and the integrated jitter; writes phase_noise.csv in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    band, fine = block_fits.nearest_code(fits["band_low_hz"], fits["band_high_hz"], CARRIER_HZ)
    print(f"noise: model estimate of random jitter at {CARRIER_HZ / 1e9:.1f} GHz, {params['name']}, from impulse "
          f"sensitivity and .noise; no noise is simulated in a transient", flush=True)

    # DCO ring and DAC sources
    freq, ring_psd, ring = ring_noise(params, band, fine, folder)
    dac_freq, dac_psd, dac = dac_noise(params, band, fine, fits, ring["cs_volts"], folder)
    if dac_freq.shape != freq.shape or not np.allclose(dac_freq, freq):
        raise NoiseError("the DAC and device spectra are not on one frequency grid")

    # Keep the offsets up to the band's top, below the reference's Nyquist rate
    kept = freq <= BAND_HIGH * 1.001
    freq, ring_psd, dac_psd = freq[kept], ring_psd[kept], dac_psd[kept]
    cs_hz_per_amp = -ring["cs_gamma_dc"] / math.pi
    print(f"noise: output frequency against ring tail current, {cs_hz_per_amp / 1e12:.3f} GHz per mA from the "
          f"dc part of cs1's impulse sensitivity and {dac['hz_per_amp'] / 1e12:.3f} GHz per mA from the fine LSB",
          flush=True)

    # Loop at the calibrated gains
    k = (fits["band_high_hz"][band] - fits["band_low_hz"][band]) / 127 / CARRIER_HZ * REF_PERIOD / fits["tdc_step_s"]
    corner, peaking = loop_bandwidth(k, kp, ki)
    measured = "not measured" if measured_hz is None or not math.isfinite(measured_hz) else \
        f"{measured_hz / 1e6:.3f} MHz"
    print(f"noise: loop K {k:.4f} steps an LSB, KP {kp:.5f}, KI {ki:.6f}, alpha {k * kp:.4f}; z-domain "
          f"closed loop -3 dB at {corner / 1e6:.3f} MHz with {peaking:.2f} dB peaking; model bench tones at "
          f"M = {M}: {measured}", flush=True)
    transfer = closed_loop(freq, k, kp, ki)
    inside, outside = np.abs(transfer) ** 2, np.abs(1 - transfer) ** 2

    # Loop sources as one-sided phase PSDs at the output
    omega0 = 2 * math.pi * CARRIER_HZ
    tdc_time = fits["tdc_step_s"] ** 2 / 12 / (REF_HZ / 2)
    lsb_time = dac["lsb_hz"] / CARRIER_HZ * REF_PERIOD
    sigma_delta_time = lsb_time ** 2 / 12 / (REF_HZ / 2)
    reference = 2 * 10 ** (REFERENCE_DBC / 10) * N ** 2
    sources = {
        "dco_ring": ring_psd * outside,
        "dac_bias": dac_psd * outside,
        "tdc": np.full(freq.shape, omega0 ** 2 * tdc_time) * inside,
        "sigma_delta": np.full(freq.shape, omega0 ** 2 * sigma_delta_time) * outside,
        "reference": np.full(freq.shape, reference) * inside,
    }
    print(f"noise: TDC step {fits['tdc_step_s'] * 1e12:.2f} ps, uniform and white at the reference rate through "
          f"|H|^2; fine LSB {dac['lsb_hz'] / 1e6:.3f} MHz, {lsb_time * 1e12:.2f} ps of detector phase a reference "
          f"cycle, first-order sigma-delta through |1 - H|^2; reference assumed {REFERENCE_DBC:.0f} dBc/Hz at "
          f"{REF_HZ / 1e6:.0f} MHz, +{20 * math.log10(N):.1f} dB at the output, through |H|^2", flush=True)

    # Integrate each source and the sum
    total = sum(sources.values())
    jitter = {}
    for name, psd in sources.items():
        jitter[name] = jitter_seconds(freq, dbc(psd))
        print(f"noise: {LABELS[name]:28s} {jitter[name] * 1e12:6.3f} ps rms", flush=True)
    jitter["total"] = jitter_seconds(freq, dbc(total))
    free = jitter_seconds(freq, dbc(ring_psd + dac_psd))
    print(f"noise: free-running DCO (ring and DAC, no loop) {free * 1e12:.2f} ps rms; total in the loop "
          f"{jitter['total'] * 1e12:.3f} ps rms from {BAND_LOW / 1e3:.0f} kHz to {BAND_HIGH / 1e6:.0f} MHz", flush=True)
    largest = max(SOURCES, key=lambda name: jitter[name])
    print(f"noise: largest source {LABELS[largest]}", flush=True)

    # Write phase noise by source
    table = folder / "phase_noise.csv"
    columns = ["dco_free"] + list(SOURCES) + ["total"]
    values = [ring_psd + dac_psd] + [sources[name] for name in SOURCES] + [total]
    with open(table, "w") as handle:
        handle.write(f"# phase noise at {CARRIER_HZ / 1e9:.1f} GHz, {params['name']}, model estimate, dBc/Hz; "
                     f"dco_free without the loop\n")
        handle.write("offset_hz," + ",".join(columns) + "\n")
        for j, f in enumerate(freq):
            handle.write(f"{f:.6e}," + ",".join(f"{dbc(v[j]):.3f}" for v in values) + "\n")
    print(f"noise: phase noise by source in {table}", flush=True)
    jitter["cpu"] = ring["cpu"] + dac["cpu"]
    jitter["largest"] = largest
    return jitter


def main(argv=None):
    parser = argparse.ArgumentParser(description="jitter budget at 8.0 GHz from saved block fits")
    parser.add_argument("fits", help="JSON of python3 -m knitclock.fits")
    parser.add_argument("--kp", type=float, required=True, help="proportional gain, fine LSB per TDC step")
    parser.add_argument("--ki", type=float, required=True, help="integral gain, fine LSB per TDC step")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--out", required=True, help="run folder")
    args = parser.parse_args(argv)
    try:
        fits = json.loads(Path(args.fits).read_text())
        jitter = budget(fits, deck.corner_params(args.corner), args.kp, args.ki, None, Path(args.out))
    except (deck.SimulationError, OSError, ValueError, KeyError) as error:
        print(f"noise: failed: {error}", flush=True)
        return 1
    print(f"jitter_ps = {jitter['total'] * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
