"""Block figures on transistors"""

import argparse
import importlib.util
import json
import os
import sys
from pathlib import Path

import numpy as np

from knitclock import deck, loop, measure

ROOT = deck.ROOT
SPICE = ROOT / "spice"
TARGET_HZ = 8.0e9
REF_PERIOD = loop.REF_PERIOD
M_LOCK = 16
TOP_BAND, TOP_FINE = 15, 127
# M 11 is the divider bench's speed case: its Johnson counter is the shortest that closes
# through an even tap, which passes one more inverter than an odd tap. M 16 runs at 8.0 GHz in
# every lock run, so it is left out here to save CPU.
TOP_RATIOS = (11,)
TDC_STEPS = 16
KEYS = ("corner", "band_low_hz", "band_high_hz", "tdc_step_s", "tdc_slope_sign", "tdc_zero_offset_s",
        "tdc_settle_s", "tdc_range_steps", "divider_latency_s", "restart_offset_s", "top_count_ok",
        "top_ghz", "cpu_s")

DETECTOR_KIT = ["BUFx2_ASAP7_75t_L", "BUFx4_ASAP7_75t_L"]
DIVIDER_KIT = ["BUFx2_ASAP7_75t_L", "BUFx4_ASAP7_75t_L", "DFFHQNx1_ASAP7_75t_L", "HB1xp67_ASAP7_75t_L",
               "INVx2_ASAP7_75t_L"]

# Offsets of the TDC deck (divider edge less reference edge), in ps. The spacing of 16.3 ps
# is incommensurate with any step from 5 to 9 ps, so the sweep meets many phases of the
# count's staircase. Past the third point only every second point of that grid is run, to
# save CPU, which still leaves four unsaturated points a side at the fastest corner. The
# points at 2.5 and 8 ps place the sign flip and the zero window, and those at 190 ps pass
# 17 steps of the slowest corner.
GRID = (0, 1, 2, 4, 6, 8)
TDC_OFFSETS_PS = ([-190.0] + [round(-22.5 - 16.3 * k, 1) for k in reversed(GRID)]
                  + [-8.0, -2.5, 2.5, 8.0] + [round(20.0 + 16.3 * k, 1) for k in GRID] + [190.0])
# A reference period of 1 ns still reads the word 0.3 ns after the later edge at 190 ps.
TDC_PERIOD = 1e-9
TDC_FIRST = 1.5e-9
TDC_MAX_STEP = 1.5e-12

# Segments of the band table. On a tt run of the oscillator bench's own 3 ns segments, the
# frequency from 1 to 2 ns of each segment was within 0.1 % of the bench's (0.01 % near
# 8 GHz), so two thirds of its time serve here.
BAND_SEGMENT = 2.0e-9
BAND_SETTLE = 1.0e-9

# Band scan of the lock bench's fits. At tt, ss and ff it read within 0.5 % of the band table's
# law at fine 64 for bands 1 to 15 and within 0.2 % for bands 9 to 11 (band 0 up to 0.8 % high),
# and the bands estimated from it came within 0.7 % of the measured ends (band 0 within 1.2 %).
SCAN_FINE = 64
SCAN_SEGMENT = 1.25e-9
SCAN_SETTLE = 0.5e-9
# Start the scan from band 0 fine 0, the oscillator bench's first code, in a segment of its own.
# At ff the operating point at band 0 fine 64 failed, and the ring's start read band 0 1.8 % low
# at ss when it fell in band 0's window.
SCAN_START = (0, 0)
# Measure the neighbour on the target's side too when the target lies more than this share of
# the way (in log) from the chosen band's fine-64 frequency to the neighbour's. The logic's band
# search parts two bands at 0.47 to 0.53 of that way, so a third leaves about 1 % in frequency
# for the scan's error.
NEIGHBOUR_SHARE = 1 / 3
UNMEASURED = ("top_count_ok", "top_ghz")

# The PFD's divider input is the clock pin of a DFFASRHQNx1 (0.48 fF in the kit's typical
# Liberty), which loads div in place of the PFD itself.
DIV_PIN = "0.48f"


class FitError(RuntimeError):
    pass


def oscillator_bench():
    """The oscillator bench module, whose deck gives the band table."""
    path = ROOT / "benches" / "oscillator.py"
    spec = importlib.util.spec_from_file_location("oscillator_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def overrides(params):
    """Parameters that differ from the named corner's own."""
    base = deck.corner_params(params["name"])
    changed = {key: params[key] for key in ("vdd", "temp", "res_scale", "cap_scale", "wire_scale")
               if key in params and params[key] != base.get(key)}
    return changed or None


def assemble(body, cells, kit, params):
    return deck.assemble(body, cells, kit, params["name"], overrides(params))


def bus(name, width):
    return loop.bus(name, width)


def code_bits(band, fine):
    return [(band >> i) & 1 for i in range(3, -1, -1)] + [(fine >> i) & 1 for i in range(6, -1, -1)]


def m_bits(m):
    return [(m >> i) & 1 for i in range(4, -1, -1)]


def steps_pwl(levels, vdd, edge=30e-12):
    """PWL body of a logic level that changes at the given times: [(time, bit), ...]."""
    points = [(0.0, levels[0][1] * vdd)]
    for (_, before), (when, after) in zip(levels, levels[1:]):
        if before != after:
            points += [(when, before * vdd), (when + edge, after * vdd)]
    return loop.pwl(points)


def code_figures(t, clk, ring, vdd, begin, end):
    """clk_out frequency of one code's window, or an error unless every cycle swings rail to rail
    at twice the ring rate. The ring rate comes from both its crossings of zero, so that a slow
    band gives it from a short window."""
    window = (t >= begin) & (t <= end)
    if np.count_nonzero(window) < 2:
        raise FitError(f"no samples from {begin * 1e9:.2f} to {end * 1e9:.2f} ns")
    clk_hz = measure.frequency(t[window], clk[window], vdd / 2)
    swings = rail_to_rail(t, clk, vdd, begin, end)
    turns = measure.crossings(t[window], ring[window], 0.0, "both")
    if len(turns) < 3:
        raise FitError(f"the ring crosses zero {len(turns)} times from {begin * 1e9:.2f} ns")
    ring_hz = (len(turns) - 1) / (2 * (turns[-1] - turns[0]))
    return clk_hz, swings and abs(clk_hz / ring_hz - 2.0) < 0.02


def oscillator_run(params, folder, codes, segment):
    """Time, clk_out and differential ring of the oscillator bench's deck stepping through the
    codes, one segment each, and the CPU seconds of the run."""
    bench = oscillator_bench()
    body = bench.deck_body(params["vdd"], codes, segment, max_step=bench.largest_step(params["process"]))
    text = assemble(body, bench.CELLS, bench.kit_cells(), params)
    _, cpu = deck.run(text, folder, "oscillator")
    t, signals = deck.read_wrdata(Path(folder) / "oscillator.txt", len(bench.SAVED))
    named = dict(zip(bench.SAVED, signals))
    t, keep = np.unique(t, return_index=True)
    ring = named["v(xdco.ring1p)"][keep] - named["v(xdco.ring1n)"][keep]
    return t, named["v(clk_out)"][keep], ring, cpu


def code_table(t, clk, ring, vdd, codes, segment, settle, first=0):
    """clk_out of every code, {(band, fine): Hz}, each counted as the band table counts it, from
    segment first on."""
    rates = {}
    for step, (band, fine) in enumerate(codes, start=first):
        hz, counted = code_figures(t, clk, ring, vdd, step * segment + settle, (step + 1) * segment)
        if not counted:
            raise FitError(f"band {band} fine {fine} does not swing rail to rail at twice the ring rate")
        rates[(band, fine)] = hz
        print(f"fits: band {band:2d} fine {fine:3d} clk_out {hz / 1e9:.4f} GHz", flush=True)
    return rates


def scan_rate(t, clk, ring, vdd, begin, end):
    """clk_out of one short window over the whole periods between its crossings of vdd / 2 either
    way, or an error unless it crosses 10 % and 90 % of vdd as often and the ring crosses zero
    about once a clk_out period."""
    window = (t >= begin) & (t <= end)
    if np.count_nonzero(window) < 2:
        raise FitError(f"no samples from {begin * 1e9:.2f} to {end * 1e9:.2f} ns")
    t, clk, ring = t[window], clk[window], ring[window]
    turns = measure.crossings(t, clk, vdd / 2, "both")
    if len(turns) < 3:
        raise FitError(f"clk_out crosses {vdd / 2:.3f} V {len(turns)} times from {begin * 1e9:.2f} ns")
    whole = (len(turns) - 1) // 2
    hz = whole / (turns[2 * whole] - turns[0])
    for level in (0.1 * vdd, 0.9 * vdd):
        seen = measure.crossings(t, clk, level, "both").size
        if abs(seen - len(turns)) > 2:
            raise FitError(f"clk_out crosses {level:.3f} V {seen} times and {vdd / 2:.3f} V {len(turns)} times "
                           f"from {begin * 1e9:.2f} ns")
    periods = hz * (end - begin)
    ring_turns = measure.crossings(t, ring, 0.0, "both").size
    if abs(ring_turns - periods) > 1.5:
        raise FitError(f"the ring crosses zero {ring_turns} times from {begin * 1e9:.2f} ns, where clk_out "
                       f"at twice its rate gives {periods:.1f}")
    return hz


def band_table(params, folder):
    """clk_out at fine 0 and 127 of every band from the oscillator bench's deck, and the CPU
    seconds of the run."""
    codes = oscillator_bench().CODES
    t, clk, ring, cpu = oscillator_run(params, folder, codes, BAND_SEGMENT)
    rates = code_table(t, clk, ring, params["vdd"], codes, BAND_SEGMENT, BAND_SETTLE)
    if set(rates) != {(band, fine) for band in range(16) for fine in (0, 127)}:
        raise FitError("the oscillator deck did not give every band at fine 0 and 127")
    return [rates[(band, 0)] for band in range(16)], [rates[(band, 127)] for band in range(16)], cpu


def nearest_code(low, high, target=TARGET_HZ):
    """Band and fine code nearest target, from the band table, the band holding it nearest mid-span."""
    best = None
    for band, (f0, f1) in enumerate(zip(low, high)):
        if not f0 < f1:
            raise FitError(f"band {band} does not rise with the fine code ({f0:.4g} to {f1:.4g} Hz)")
        if f0 <= target <= f1:
            fine = 127 * (target - f0) / (f1 - f0)
            if best is None or abs(fine - 63.5) < abs(best[1] - 63.5):
                best = (band, fine)
    if best is None:
        raise FitError(f"no band holds {target / 1e9:.2f} GHz")
    return best[0], int(round(best[1]))


def checked_scan(scan_hz):
    """The 16 fine-64 frequencies of a band scan, or an error unless each is a frequency and
    every band is faster than the one below it."""
    if len(scan_hz) != 16:
        raise FitError(f"the band scan has {len(scan_hz)} bands, 16 expected")
    for band, hz in enumerate(scan_hz):
        if hz is None or not np.isfinite(hz) or hz <= 0:
            raise FitError(f"band {band} gives no frequency in the band scan ({hz!r})")
    scan = np.asarray(scan_hz, dtype=float)
    slower = np.nonzero(np.diff(scan) <= 0)[0]
    if slower.size:
        raise FitError(f"band {slower[0] + 1} is not faster than band {slower[0]} in the band scan")
    return scan


def scan_choice(scan_hz, target=TARGET_HZ):
    """Band whose fine-64 frequency is nearest target in log, and the bands to measure: that band,
    with its neighbour on the target's side when the target lies past NEIGHBOUR_SHARE of the way
    to it."""
    scan = checked_scan(scan_hz)
    band = int(np.argmin(np.abs(np.log(scan / target))))
    side = band + 1 if target > scan[band] else band - 1
    if not 0 <= side < 16:
        return band, [band]
    share = np.log(target / scan[band]) / np.log(scan[side] / scan[band])
    return band, sorted([band, side]) if share > NEIGHBOUR_SHARE else [band]


def estimated_table(scan_hz, measured, reference):
    """Band table whose measured bands keep their ends and whose other bands take the relative
    span of the reference band about their scanned fine-64 frequency.

    measured maps each measured band to its (fine 0, fine 127) frequencies. The law is
    f = low (1 + fine / 127 (high / low - 1)), so a band scanned at f64 gets
    low = f64 / (1 + 64 / 127 (r - 1)) and high = r low, with r the reference's high / low.
    """
    scan = checked_scan(scan_hz)
    for band, (low, high) in measured.items():
        if not (0 <= band < 16 and np.isfinite(low) and np.isfinite(high) and 0 < low < high):
            raise FitError(f"band {band} has measured ends {low!r} and {high!r}, not a rising pair")
        if not low < scan[band] < high:
            raise FitError(f"band {band} scans at {scan[band] / 1e9:.4f} GHz at fine {SCAN_FINE}, outside "
                           f"its measured ends {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    if reference not in measured:
        raise FitError(f"band {reference} gives the span but was not measured")
    ratio = measured[reference][1] / measured[reference][0]
    low = scan / (1 + SCAN_FINE / 127 * (ratio - 1))
    high = ratio * low
    for band, (f0, f1) in measured.items():
        low[band], high[band] = f0, f1
    return [float(value) for value in low], [float(value) for value in high]


def tdc_deck(vdd, offsets):
    """PFD and TDC with one reference and divider edge pair a cycle at the given offsets."""
    cycles = len(offsets)
    stop = TDC_FIRST + (cycles + 0.75) * TDC_PERIOD
    lines = ["pfd and tdc at listed offsets", f".include {SPICE / 'tdc.sp'}",
             "Vdetector vdd_detector 0 {vdd}", "Vbench vdd 0 {vdd}"]

    # Build reference and divider edges
    for name, shifts in (("ref", [0.0] * cycles), ("div", list(offsets))):
        points = [(0.0, 0.0)]
        for k, shift in enumerate(shifts):
            start = TDC_FIRST + k * TDC_PERIOD + shift
            points += [(start, 0.0), (start + 30e-12, vdd), (start + TDC_PERIOD / 2, vdd),
                       (start + TDC_PERIOD / 2 + 30e-12, 0.0)]
        lines.append(f"V{name} {name}_pad 0 {loop.pwl(points)}")
        lines.append(f"X{name}1 0 vdd {name}_pad {name}_mid BUFx2_ASAP7_75t_L")
        lines.append(f"X{name}2 0 vdd {name}_mid {name} BUFx4_ASAP7_75t_L")

    # Hold the detector in restart until the first cycle
    lines.append(f"Vreset reset_pad 0 pwl(0 {vdd} 0.8n {vdd} 0.83n 0)")
    lines.append("Xreset 0 vdd reset_pad reset BUFx2_ASAP7_75t_L")
    words = " ".join(bus("word", 16))
    lines.append("Xpfd ref div reset up dn vdd_detector 0 pfd")
    lines.append(f"Xtdc up dn reset {words} sign vdd_detector 0 tdc")

    # Load every output as the top level does
    for name in bus("word", 16) + ["sign"]:
        lines.append(f"Cload{name} {name} 0 {{0.59f+1f*wire_scale}}")

    # Start from zero, because the sampler stacks have no operating point at ff. At a 1.5 ps
    # largest step every count and sign of the sweep at ff was the same as at 1 ps, for 63 %
    # of the CPU. At 2 ps four counts at ff fell by one and the step read 5 % long.
    saved = "v(ref) v(div) v(sign) " + " ".join(f"v({n})" for n in bus("word", 16))
    lines.append(deck.UIC_OPTIONS)
    lines.append(f".save {saved}")
    lines.append(f".tran 1p {stop:.4e} 0 {TDC_MAX_STEP:.3e} uic")
    lines.append(f".control\nset filetype=binary\nrun\nwrite tdc.raw {saved}\n.endc\n.end")
    return "\n".join(lines) + "\n"


def tdc_cycles(time, ref, div, words, sign, vdd, period, start=0.0):
    """Offset, count, sign and settling of every reference cycle from time start.

    words is the list of the sixteen word waveforms, word0 first. The word is read on the
    falling reference edge after each rising one, as the logic captures it.
    """
    half = vdd / 2
    ref_rise = measure.crossings(time, ref, half, "rise")
    ref_rise = ref_rise[ref_rise >= start]
    ref_fall = measure.crossings(time, ref, half, "fall")
    div_rise = measure.crossings(time, div, half, "rise")
    if len(words) != TDC_STEPS:
        raise FitError(f"{len(words)} word waveforms, {TDC_STEPS} expected")
    changes = np.sort(np.concatenate([measure.crossings(time, w, half, "both") for w in list(words) + [sign]]))
    cycles = []
    for rise in ref_rise:
        capture = ref_fall[(ref_fall > rise) & (ref_fall < rise + period)]
        if len(capture) == 0:
            continue
        capture = capture[0]
        near = div_rise[np.abs(div_rise - rise) < period / 4]
        if len(near) != 1:
            raise FitError(f"reference edge at {rise * 1e9:.3f} ns has {len(near)} divider edges near it")
        later = max(rise, near[0])
        bits = [bool(np.interp(capture, time, w) > half) for w in words]
        if bits != sorted(bits, reverse=True):
            raise FitError(f"word at {capture * 1e9:.3f} ns is no thermometer code: {bits}")
        moved = changes[(changes > later - 50e-12) & (changes < capture)]
        cycles.append({"offset": near[0] - rise, "count": sum(bits),
                       "sign": int(np.interp(capture, time, sign) > half),
                       "settle": (moved.max() - later) if len(moved) else 0.0})
    if not cycles:
        raise FitError("no complete reference cycle in the TDC record")
    return cycles


def staircase_fit(offsets, counts, steps, centres):
    """Step and zero-window centre of the staircase count = min(floor(|offset - centre| / step), 16)
    nearest the counts in least squares, averaged over every equally good pair."""
    offset = np.asarray(offsets, dtype=float)
    count = np.asarray(counts, dtype=float)
    best_cost, best = np.inf, []
    for step in steps:
        model = np.minimum(np.floor(np.abs(offset[None, :] - centres[:, None]) / step), TDC_STEPS)
        cost = ((model - count[None, :]) ** 2).sum(axis=1)
        least = cost.min()
        if least < best_cost - 1e-9:
            best_cost, best = least, []
        if least <= best_cost + 1e-9:
            best += [(step, centre) for centre in centres[cost <= least + 1e-9]]
    pairs = np.array(best)
    return float(pairs[:, 0].mean()), float(pairs[:, 1].mean()), float(best_cost)


def tdc_fit(offsets, counts, signs, settles):
    """Step, signed slope, zero-window centre, range and settling from per-cycle readings.

    offsets are divider edge less reference edge. Step and centre come from the staircase
    that best matches every count of both sides together; a line through the counts from 1
    to 15 of each side checks the step of that side. The slope sign comes from the signed
    reading sign x (count + 1/2) against offset.
    """
    offset = np.asarray(offsets, dtype=float)
    count = np.asarray(counts, dtype=int)
    sign = np.asarray(signs, dtype=int)
    settle = np.asarray(settles, dtype=float)
    if not (offset.size == count.size == sign.size == settle.size) or offset.size == 0:
        raise FitError("offsets, counts, signs and settling times differ in length or are empty")
    if not np.all(np.isfinite(offset)) or not np.all(np.isfinite(settle)):
        raise FitError("an offset or settling time is not finite")
    if np.any((count < 0) | (count > TDC_STEPS)) or np.any((sign != 0) & (sign != 1)):
        raise FitError("a count or sign is out of range")

    # Fit a line to each side inside the range
    side_step = {}
    for side, mask in (("lead", (offset > 0) & (count >= 1) & (count < TDC_STEPS)),
                       ("lag", (offset < 0) & (count >= 1) & (count < TDC_STEPS))):
        if mask.sum() < 4 or np.ptp(count[mask]) < 3:
            raise FitError(f"too few unsaturated cycles on the {side} side to fit a step")
        slope = np.polyfit(np.abs(offset[mask]), count[mask], 1)[0]
        if slope <= 0:
            raise FitError(f"the count falls with the offset on the {side} side")
        side_step[side] = 1.0 / slope

    # Range, both ends saturated
    if not (np.any(count[offset > 0] == TDC_STEPS) and np.any(count[offset < 0] == TDC_STEPS)):
        raise FitError("the sweep does not reach a full count on both sides")
    outer = np.abs(offset) > (TDC_STEPS + 1) * max(side_step.values())
    if np.any(count[outer] != TDC_STEPS):
        raise FitError("the count falls back below full scale past 17 steps")

    # Fit the staircase, in ps
    guess = (side_step["lead"] + side_step["lag"]) / 2 * 1e12
    steps = np.arange(0.8 * guess, 1.2 * guess, 0.01)
    centres = np.arange(-3 * guess, 3 * guess, 0.05)
    step, centre, cost = staircase_fit(offset * 1e12, count, steps, centres)
    step, centre = step * 1e-12, centre * 1e-12

    # Signed slope from the reading against offset
    reading = np.where(sign == 1, 1.0, -1.0) * (count + 0.5)
    inside = count < TDC_STEPS
    slope = np.polyfit(offset[inside], reading[inside], 1)[0]
    if abs(slope * step) < 0.5:
        raise FitError(f"the sign does not follow the offset (slope {slope * step:.2f} a step)")
    direction = 1 if slope > 0 else -1
    order = np.argsort(offset)
    if np.any(np.diff(direction * reading[order]) < 0):
        raise FitError("the signed reading is not monotonic in the offset")
    return {
        "tdc_step_s": step,
        "tdc_slope_sign": direction,
        "tdc_zero_offset_s": centre,
        "tdc_settle_s": float(settle.max()),
        "tdc_range_steps": int(count.max()),
        "step_lead_s": float(side_step["lead"]),
        "step_lag_s": float(side_step["lag"]),
        "fit_cost": cost,
    }


def measure_tdc(params, folder):
    vdd = params["vdd"]
    offsets = [value * 1e-12 for value in TDC_OFFSETS_PS]
    cells = ["pfd"] + loop.leaves_called([SPICE / "tdc.sp"])
    kit = kit_cells(cells, ["tdc.sp"], DETECTOR_KIT)
    text = assemble(tdc_deck(vdd, offsets), cells, kit, params)
    _, cpu = deck.run(text, folder, "tdc")
    raw = deck.read_raw(Path(folder) / "tdc.raw")
    words = [raw[f"v(word{k})"] for k in range(TDC_STEPS)]
    cycles = tdc_cycles(raw["time"], raw["v(ref)"], raw["v(div)"], words, raw["v(sign)"], vdd, TDC_PERIOD,
                        start=TDC_FIRST - TDC_PERIOD / 4)
    if len(cycles) != len(offsets):
        raise FitError(f"{len(cycles)} TDC cycles read, {len(offsets)} run")
    for c in cycles:
        print(f"fits: tdc offset {c['offset'] * 1e12:+7.1f} ps count {c['count']:2d} sign {c['sign']} "
              f"settle {c['settle'] * 1e12:4.0f} ps", flush=True)
    result = tdc_fit([c["offset"] for c in cycles], [c["count"] for c in cycles],
                     [c["sign"] for c in cycles], [c["settle"] for c in cycles])
    return result, cpu


def kit_cells(cells, upper, extra):
    """Kit cells of the leaves and upper levels, or none where the sign-off gives the netlist."""
    if "SIGNOFF_NETLIST" in os.environ:
        return list(extra)
    paths = [SPICE / name for name in upper]
    for cell in cells:
        path = deck.NETLISTS / f"{cell}.sp"
        if not path.exists():
            raise deck.SimulationError(f"{path} is missing: run make netlists")
        paths.append(path)
    return sorted(set(extra) | set(loop.kit_cells_used(paths)))


def divider_plan(top_hz, counted=TOP_RATIOS):
    """Times of the divider deck: one release at the 8 GHz code, then counts at the top code
    for each counted ratio (none for the release alone).

    Every change of restart passes two reference edges, as on the chip. The logic's flop takes
    the request on the first and the boundary flop takes the logic's restart on the second.
    Returns the reference edges, the logic's edges, the request steps and the code and ratio
    schedules. Every top-code segment lasts three of its divider periods and a margin.
    """
    # Load the boundary flop from the held request before the first change
    edges, logic_edges, requests, codes, ratios = [0.5e-9], [], [(0.0, 1)], [], []
    release = 2e-9
    requests.append((0.8e-9, 0))
    logic_edges.append(release - 0.8e-9)
    edges += [release - 0.8e-9, release, release + REF_PERIOD]
    hold = release + REF_PERIOD + 1.0e-9
    segments = []
    for m in counted:
        requests.append((hold - 0.3e-9, 1))
        logic_edges.append(hold)
        held = hold + 0.5e-9
        edges += [hold, held]
        change = held + 0.1e-9
        codes.append(change)
        ratios.append((change, m))
        start = change + 1.4e-9
        requests.append((start - 1.0e-9, 0))
        logic_edges.append(start - 0.5e-9)
        edges += [start - 0.5e-9, start]
        length = 3.3 * 2 * m / top_hz + 0.2e-9
        segments.append((m, start, start + length))
        hold = start + length
    return {"release": release, "edges": edges, "logic_edges": logic_edges, "requests": requests,
            "code_change": codes[0] if codes else None, "ratios": ratios, "segments": segments, "stop": hold}


def divider_deck(vdd, lock_code, plan, process):
    """DCO, divider and PFD load behind the supply network, restart retimed as on the chip."""
    title = "dco and divider release and top-code count" if plan["segments"] else "dco and divider release"
    lines = [title,
             f".include {SPICE / 'dco.sp'}", f".include {SPICE / 'divider.sp'}", loop.supply_lines()]

    # Reference through the top's two kit buffers
    points = [(0.0, 0.0)]
    for edge in plan["edges"]:
        points += [(edge - 15e-12, 0.0), (edge + 15e-12, vdd), (edge + 0.2e-9, vdd),
                   (edge + 0.23e-9, 0.0)]
    lines.append(f"Vref ref_source 0 {loop.pwl(points)}")
    lines.append(f"Rref ref_source ref {{{loop.REF_SOURCE_OHMS}*res_scale}}")
    lines.append("Xref1 0 vdd ref ref_mid BUFx2_ASAP7_75t_L")
    lines.append("Xref2 0 vdd ref_mid ref_buf BUFx4_ASAP7_75t_L")

    # Drive restart from the logic's flop with the loop's bridge delays
    lines.append(f"Vrequest request 0 {steps_pwl(plan['requests'], vdd, 10e-12)}")
    lines.append("Asense [ref_buf request] [d_ref d_request] sense")
    lines.append(".model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p")
    lines.append("Aflop d_request d_ref NULL NULL d_restart NULL logic_flop")
    lines.append(".model logic_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p ic=1 "
                 "rise_delay=1p fall_delay=1p")
    lines.append("Adrive [d_restart] [restart] drive")
    lines.append(".model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f "
                 "t_rise=1p t_fall=1p")

    # Retime restart on the buffered reference as the top level does
    lines.append("Xbufrestart 0 vdd restart restart_logic BUFx2_ASAP7_75t_L")
    lines.append("Xholdrestart 0 vdd restart_logic restart_d HB1xp67_ASAP7_75t_L")
    lines.append("Xrestartflop 0 vdd ref_buf restart_d restart_retimed_n DFFHQNx1_ASAP7_75t_L")
    lines.append("Xrestartdrive 0 vdd restart_retimed_n restart_a INVx2_ASAP7_75t_L")

    # Codes, ratio and enable, one kit buffer each
    names = bus("band", 4) + bus("fine", 7)
    before, after = code_bits(*lock_code), code_bits(TOP_BAND, TOP_FINE)
    for name, first, second in zip(names, before, after):
        levels = [(0.0, first)] if plan["code_change"] is None else [(0.0, first), (plan["code_change"], second)]
        lines.append(f"V{name} {name}_in 0 {steps_pwl(levels, vdd)}")
    ratio_levels = [(0.0, m_bits(M_LOCK))] + [(when, m_bits(m)) for when, m in plan["ratios"]]
    for index, name in enumerate(bus("m", 5)):
        levels = [(when, bits[index]) for when, bits in ratio_levels]
        lines.append(f"V{name} {name}_in 0 {steps_pwl(levels, vdd)}")
    lines.append(f"Venable enable_in 0 {vdd}")
    for name in names + bus("m", 5) + ["enable"]:
        lines.append(f"Xbuf{name} 0 vdd {name}_in {name} BUFx2_ASAP7_75t_L")

    # Oscillator and dividers
    lines.append(f"Xdco {' '.join(names)} 0 0 enable clk_out vdd 0 dco")
    lines.append(f"Cload clk_out 0 {{{loop.LOAD}*cap_scale}}")
    lines.append(f"Xdivider clk_out {' '.join(bus('m', 5))} restart_a div vdd 0 divider")
    lines.append(f"Cpin div 0 {{{DIV_PIN}*cap_scale}}")
    lines.append(loop.RING_KICK.format(prefix="xdco."))
    lines.append(deck.FILTER_START.format(prefix="xdco."))

    # Take the loop decks' largest step. At 2 ps against 1 ps the restart offset moved by 0.2 ps
    # at tt and the run took 50 s of CPU in place of 98 s.
    saved = "v(clk_out) v(div) v(restart_a) v(restart_d) v(ref_buf)"
    lines.append(deck.UIC_OPTIONS)
    lines.append(f".save {saved}")
    lines.append(f".tran 1p {plan['stop']:.4e} 0 {loop.largest_step(process):.3e} uic")
    lines.append(f".control\nset filetype=binary\nrun\nwrite divider.raw {saved}\n.endc\n.end")
    return "\n".join(lines) + "\n"


def hold_clearance(ref_edges, data_edges, logic_edges):
    """Least time from a logic edge at ref_buf to the change it makes at the boundary flop's D.

    The boundary flop sees that edge too and must still take the old level.
    """
    refs = np.asarray(ref_edges)
    data = np.asarray(data_edges)
    least = None
    for planned in logic_edges:
        near = refs[np.abs(refs - planned) < 0.1e-9]
        if len(near) == 0:
            raise FitError(f"no reference edge near the logic edge at {planned * 1e9:.3f} ns")
        after = data[(data > near[0] - 0.1e-9) & (data < near[0] + 0.5e-9)]
        if len(after) == 0:
            raise FitError(f"restart did not change after the logic edge at {planned * 1e9:.3f} ns")
        clearance = float(after[0] - near[0])
        least = clearance if least is None else min(least, clearance)
    return least


def release_figures(release, ref_edges, div_edges, clk_edges, n):
    """Latency and restart offset of the first divider edge after one release.

    The latency is the first divider edge less the release, less n output periods at the
    mean period between them. The restart offset is the first divider edge less the next
    reference edge, corrected to n periods of exactly 8.0 GHz.
    """
    after = np.asarray(div_edges)[np.asarray(div_edges) > release]
    if len(after) == 0:
        raise FitError("no divider edge after the release")
    first = after[0]
    clocks = np.asarray(clk_edges)
    clocks = clocks[(clocks > release) & (clocks < first)]
    if len(clocks) < n // 2:
        raise FitError(f"only {len(clocks)} output edges between release and the first divider edge")
    period = float(np.mean(np.diff(clocks)))
    latency = first - release - n * period
    refs = np.asarray(ref_edges)
    before = refs[refs <= release]
    if len(before) == 0:
        raise FitError("no reference edge before the release")
    next_edge = before[-1] + REF_PERIOD
    later = refs[refs > release]
    if len(later) == 0 or abs(later[0] - next_edge) > 0.05 * REF_PERIOD:
        raise FitError("the reference edge after the release is missing")
    raw = first - later[0]

    # Split the latency into the wait for the next output edge and the count's own delay
    wait = clocks[0] - release
    return {"divider_latency_s": float(latency), "restart_offset_s": float(raw - n * (period - 1 / TARGET_HZ)),
            "restart_offset_raw_s": float(raw), "release_delay_s": float(release - before[-1]),
            "lock_period_s": period, "edge_wait_s": float(wait), "edge_delay_s": float(latency - wait + period)}


def divider_counts(div_edges, clk_edges, start, stop):
    """Output periods in each divider period between start and stop."""
    div = np.asarray(div_edges)
    div = div[(div > start) & (div < stop)]
    clocks = np.asarray(clk_edges)
    return [int(np.sum((clocks >= a) & (clocks < b))) for a, b in zip(div[:-1], div[1:])]


def rail_to_rail(t, v, vdd, start, stop):
    """True when every cycle of v between start and stop passes 10 % and 90 % of vdd."""
    window = (t >= start) & (t <= stop)
    t, v = t[window], v[window]
    if t.size < 2:
        raise FitError("no samples in the top-code window")
    cycles = measure.crossings(t, v, vdd / 2, "rise").size
    if cycles < 2:
        return False
    low = measure.crossings(t, v, 0.1 * vdd, "fall").size
    high = measure.crossings(t, v, 0.9 * vdd, "rise").size
    return abs(low - cycles) <= 1 and abs(high - cycles) <= 1


def measure_divider(params, folder, lock_code, top_hz=None):
    """Release figures at the 8 GHz code, and the top-code count unless top_hz is None."""
    vdd = params["vdd"]
    plan = divider_plan(top_hz) if top_hz is not None else divider_plan(None, counted=())
    cells = loop.leaves_called([SPICE / "dco.sp", SPICE / "divider.sp"])
    kit = kit_cells(cells, ["dco.sp", "divider.sp"], DIVIDER_KIT)
    text = assemble(divider_deck(vdd, lock_code, plan, params["process"]), cells, kit, params)
    _, cpu = deck.run(text, folder, "divider")
    raw = deck.read_raw(Path(folder) / "divider.raw")
    t = raw["time"]
    clk = measure.crossings(t, raw["v(clk_out)"], vdd / 2, "rise")
    div = measure.crossings(t, raw["v(div)"], vdd / 2, "rise")
    ref = measure.crossings(t, raw["v(ref_buf)"], vdd / 2, "rise")
    falls = measure.crossings(t, raw["v(restart_a)"], vdd / 2, "fall")
    early = falls[(falls > plan["logic_edges"][0]) & (falls < plan["release"])]
    if len(early) != 0:
        raise FitError(f"restart_a fell at {early[0] * 1e9:.4f} ns, on the logic's own edge: the boundary "
                       f"flop took the new level")
    falls = falls[falls > plan["release"]]
    if len(falls) == 0:
        raise FitError("restart was never released")
    changes = np.sort(np.concatenate([measure.crossings(t, raw["v(restart_d)"], vdd / 2, "fall"),
                                      measure.crossings(t, raw["v(restart_d)"], vdd / 2, "rise")]))
    clearance = hold_clearance(ref, changes, plan["logic_edges"])
    print(f"fits: the boundary flop's D changed at least {clearance * 1e12:.1f} ps after the reference "
          f"edge that made the change", flush=True)

    # Release at the 8 GHz code
    result = release_figures(falls[0], ref, div, clk, 2 * M_LOCK)
    result["hold_clearance_s"] = clearance
    print(f"fits: release at {falls[0] * 1e9:.4f} ns, {result['release_delay_s'] * 1e12:.1f} ps after the "
          f"reference edge; output period {result['lock_period_s'] * 1e12:.3f} ps; latency "
          f"{result['divider_latency_s'] * 1e12:.1f} ps; first divider edge less next reference edge "
          f"{result['restart_offset_raw_s'] * 1e12:.1f} ps as run, "
          f"{result['restart_offset_s'] * 1e12:.1f} ps at 8.0 GHz", flush=True)
    print(f"fits: the release fell {result['edge_wait_s'] * 1e12:.1f} ps before an output edge; the divider "
          f"edge came {result['edge_delay_s'] * 1e12:.1f} ps after output edge {2 * M_LOCK} from there, so the "
          f"latency moves within one output period with the release phase", flush=True)

    # Count at the top code
    if not plan["segments"]:
        return result, cpu
    ok = True
    top = []
    for m, start, stop in plan["segments"]:
        counts = divider_counts(div, clk, start, stop)
        swing = rail_to_rail(t, raw["v(clk_out)"], vdd, start + 0.2e-9, stop)
        window = clk[(clk > start) & (clk < stop)]
        rate = (len(window) - 1) / (window[-1] - window[0]) if len(window) > 2 else 0.0
        top.append(rate)
        good = len(counts) >= 2 and all(c == 2 * m for c in counts) and swing
        print(f"fits: band {TOP_BAND} fine {TOP_FINE}, M {m}: clk_out {rate / 1e9:.3f} GHz, "
              f"{'rail to rail' if swing else 'not rail to rail'}, periods a divider period {counts}, "
              f"{'ok' if good else 'FAIL'}", flush=True)
        ok = ok and good
    result["top_count_ok"] = int(ok)
    result["top_ghz"] = float(np.mean(top) / 1e9)
    return result, cpu


def detector_figures(params, folder):
    """TDC fit of the detector sweep, and its CPU seconds."""
    tdc, cpu = measure_tdc(params, folder)
    print(f"fits: tdc step {tdc['tdc_step_s'] * 1e12:.2f} ps (lines {tdc['step_lead_s'] * 1e12:.2f} leading, "
          f"{tdc['step_lag_s'] * 1e12:.2f} lagging, staircase misfit {tdc['fit_cost']:.0f} LSB squared), slope sign {tdc['tdc_slope_sign']:+d}, zero window centre "
          f"{tdc['tdc_zero_offset_s'] * 1e12:+.2f} ps, settle {tdc['tdc_settle_s'] * 1e12:.0f} ps", flush=True)
    return tdc, cpu


def deck_cpu(name, seconds):
    """Print one deck's CPU seconds and return them."""
    print(f"fits: {name} deck {seconds:.1f} s of CPU", flush=True)
    return seconds


def fits_dict(name, low, high, tdc, divider, cpu):
    """The fits in the order of KEYS."""
    if abs(divider["restart_offset_s"]) > 0.25e-9:
        print(f"fits: restart offset {divider['restart_offset_s'] * 1e12:.0f} ps is outside 250 ps", flush=True)
    fits = {"corner": name, "band_low_hz": low, "band_high_hz": high}
    fits.update({key: tdc[key] for key in ("tdc_step_s", "tdc_slope_sign", "tdc_zero_offset_s",
                                           "tdc_settle_s", "tdc_range_steps")})
    fits.update({key: divider[key] for key in ("divider_latency_s", "restart_offset_s", "top_count_ok",
                                               "top_ghz")})
    fits["cpu_s"] = cpu
    if tuple(fits) != KEYS:
        raise FitError(f"fits keys {tuple(fits)} differ from {KEYS}")
    print(f"fits: cpu {cpu:.1f} s", flush=True)
    return fits


def measure_blocks(corner_params, folder=None):
    """Block figures of one corner from the shortest transistor decks."""
    params = dict(corner_params)
    name = params["name"]
    base = Path(folder) if folder else deck.workdir("fits")
    print(f"fits: block figures at {name}, vdd {params['vdd']} V, {params['temp']} C", flush=True)
    cpu = 0.0

    # Run the oscillator band table
    low, high, used = band_table(params, base / "oscillator")
    cpu += deck_cpu("band table", used)
    lock_code = nearest_code(low, high)
    print(f"fits: 8.0 GHz code band {lock_code[0]} fine {lock_code[1]}", flush=True)

    # Run the detector sweep
    tdc, used = detector_figures(params, base / "tdc")
    cpu += deck_cpu("TDC sweep", used)

    # Run the divider release and the top-code count
    divider, used = measure_divider(params, base / "divider", lock_code, high[TOP_BAND])
    cpu += deck_cpu("divider release and top-code count", used)
    return fits_dict(name, low, high, tdc, divider, cpu)


def band_scan(params, folder):
    """clk_out of every band at fine 64 from one transient of short segments, and its CPU seconds."""
    codes = [(band, SCAN_FINE) for band in range(16)]
    t, clk, ring, cpu = oscillator_run(params, folder, [SCAN_START] + codes, SCAN_SEGMENT)
    scan = []
    for step, (band, fine) in enumerate(codes, start=1):
        try:
            hz = scan_rate(t, clk, ring, params["vdd"], step * SCAN_SEGMENT + SCAN_SETTLE, (step + 1) * SCAN_SEGMENT)
        except FitError as error:
            raise FitError(f"band {band} gives no frequency in the band scan: {error}") from error
        scan.append(hz)
        print(f"fits: scan band {band:2d} fine {fine} clk_out {hz / 1e9:.4f} GHz", flush=True)
    return scan, cpu


def measure_near_blocks(corner_params, folder=None, target=TARGET_HZ):
    """Block figures of one corner for a loop at target, with the band table measured only next
    to target and the divider deck's release alone.

    The bands that were not measured are estimated from the band scan, and the top-code count
    is left out, so the fits list the measured bands and mark top_count_ok and top_ghz as not
    measured.
    """
    params = dict(corner_params)
    name = params["name"]
    base = Path(folder) if folder else deck.workdir("fits")
    print(f"fits: block figures near {target / 1e9:.2f} GHz at {name}, vdd {params['vdd']} V, "
          f"{params['temp']} C", flush=True)
    cpu = 0.0

    # Scan every band at fine 64
    scan, used = band_scan(params, base / "scan")
    cpu += deck_cpu("band scan", used)
    band, bands = scan_choice(scan, target)
    print(f"fits: band {band} is nearest {target / 1e9:.2f} GHz at fine {SCAN_FINE}; measuring the ends "
          f"of band{'s' if len(bands) > 1 else ''} {', '.join(str(b) for b in bands)}", flush=True)

    # Measure the ends of the chosen bands as the band table does. Enter them from the code that
    # precedes them there, because a first code that starts the ring read 0.05 % low at tt.
    codes = [(measured, fine) for measured in bands for fine in (0, 127)]
    lead = [(bands[0] - 1, 127)] if bands[0] > 0 else []
    t, clk, ring, used = oscillator_run(params, base / "ends", lead + codes, BAND_SEGMENT)
    cpu += deck_cpu("band ends", used)
    rates = code_table(t, clk, ring, params["vdd"], codes, BAND_SEGMENT, BAND_SETTLE, first=len(lead))
    low, high = estimated_table(scan, {b: (rates[(b, 0)], rates[(b, 127)]) for b in bands}, band)
    preset = nearest_code(low, high, target)
    if preset[0] not in bands:
        raise FitError(f"the table puts {target / 1e9:.2f} GHz in band {preset[0]}, which was not measured")
    lock_code = nearest_code(low, high)
    print(f"fits: {target / 1e9:.2f} GHz code band {preset[0]} fine {preset[1]}; 8.0 GHz code band "
          f"{lock_code[0]} fine {lock_code[1]}", flush=True)

    # Run the detector sweep
    tdc, used = detector_figures(params, base / "tdc")
    cpu += deck_cpu("TDC sweep", used)

    # Run the divider release alone. At tt it gave the latency and restart offset of the deck
    # with the top-code count to 0.1 ps, for 21 s of CPU in place of 48 s.
    divider, used = measure_divider(params, base / "divider", lock_code)
    cpu += deck_cpu("divider release", used)
    divider.update(dict.fromkeys(UNMEASURED))
    fits = fits_dict(name, low, high, tdc, divider, cpu)
    fits.update({"measured_bands": bands, "band_scan_hz": scan, "unmeasured": list(UNMEASURED)})
    return fits


def main(argv=None):
    parser = argparse.ArgumentParser(description="block figures of one corner on transistors")
    parser.add_argument("--corner", default=None, help="tt, ss or ff (default SIGNOFF_CORNER or tt)")
    parser.add_argument("--out", default=None, help="run folder")
    parser.add_argument("--near", action="store_true",
                        help="the lock bench's fits: band table measured next to 8.0 GHz, no top-code count")
    args = parser.parse_args(argv)
    corner = args.corner or deck.corner_name()
    try:
        run_fits = measure_near_blocks if args.near else measure_blocks
        fits = run_fits(deck.corner_params(corner), args.out)
    except (FitError, deck.SimulationError, ValueError) as error:
        print(f"fits: failed at {corner}: {error}", flush=True)
        return 1
    print(json.dumps(fits, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
