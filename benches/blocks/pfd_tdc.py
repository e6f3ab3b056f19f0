"""Phase detector and TDC figures at one corner"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from knitclock import deck  # noqa: E402

DECK = ROOT / "benches" / "blocks" / "pfd_tdc.sp"
CELLS = ["pfd", "tdc_stage", "tdc_start_stop", "tdc_sign_delay"]
KIT = ["DFFASRHQNx1_ASAP7_75t_L", "AND2x2_ASAP7_75t_L", "NOR2xp33_ASAP7_75t_L",
       "HB1xp67_ASAP7_75t_L", "NOR2x1_ASAP7_75t_L", "BUFx2_ASAP7_75t_L", "BUFx4_ASAP7_75t_L",
       "INVx1_ASAP7_75t_L"]
WORD = [f"v(word{k})" for k in range(16)]

# Timing of the deck
PERIOD = 4e-9
FIRST_EDGE = 1e-9
# The sweep reaches 202.5 ps each way, past 17 steps of the slowest corner's TDC.
FIRST_OFFSET = -202.5e-12
OFFSET_STEP = 5e-12
SWEEP_CYCLES = 82
RESET_ON = FIRST_EDGE + 83 * PERIOD + 80e-12
RESET_OFF = FIRST_EDGE + 85 * PERIOD + 1e-9
AFTER_RESET = (86, 87)

# Limits the loop relies on
STEP_MIN, STEP_MAX = 5e-12, 8e-12
SETTLE_MAX = 0.3e-9
POWER_MAX = 0.5e-3


def crossings(time, value, level, rising=True):
    """Interpolated times where value crosses level in one direction."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def nearest(edges, target, window):
    """The edge closest to target, or None when none lies within window."""
    if len(edges) == 0:
        return None
    edge = edges[np.argmin(np.abs(edges - target))]
    return edge if abs(edge - target) < window else None


def measure(vectors, vdd):
    """Offset, count, sign, settling and pulse widths of every cycle."""
    time = vectors["time"]
    half = vdd / 2
    rise = {name: crossings(time, vectors[name], half, True) for name in vectors if name != "time"}
    fall = {name: crossings(time, vectors[name], half, False) for name in vectors if name != "time"}
    changes = [np.sort(np.concatenate([rise[n], fall[n]])) for n in WORD + ["v(sign)"]]

    def level(name, at):
        return np.interp(at, time, vectors[name]) > half

    cycles = []
    for n in list(range(SWEEP_CYCLES)) + list(AFTER_RESET):
        nominal = FIRST_EDGE + n * PERIOD
        ref = nearest(rise["v(ref)"], nominal, 0.5e-9)
        div = nearest(rise["v(div)"], nominal + FIRST_OFFSET + n * OFFSET_STEP, 0.5e-9)
        capture = nearest(fall["v(ref)"], nominal + PERIOD / 2, 0.5e-9)
        if ref is None or div is None or capture is None:
            raise RuntimeError(f"cycle {n}: reference or divider edge missing")
        later = max(ref, div)
        bits = [level(name, capture) for name in WORD]
        count = sum(bits)
        late = [c[(c > later - 50e-12) & (c < ref + PERIOD - 0.2e-9)] for c in changes]
        last_change = max((c.max() for c in late if len(c)), default=later)
        up_on = nearest(rise["v(up)"], ref, 0.3e-9)
        dn_on = nearest(rise["v(dn)"], div, 0.3e-9)
        up_off = nearest(fall["v(up)"], later + 0.1e-9, 0.3e-9)
        dn_off = nearest(fall["v(dn)"], later + 0.1e-9, 0.3e-9)
        cycles.append({
            "cycle": n, "offset": div - ref, "count": count, "sign": level("v(sign)", capture),
            "thermometer": bits == sorted(bits, reverse=True),
            "settle": last_change - later,
            "up_width": None if up_on is None or up_off is None else up_off - up_on,
            "dn_width": None if dn_on is None or dn_off is None else dn_off - dn_on,
        })
    return cycles


def figures(vectors, cycles, vdd):
    """Block figures from the per-cycle results."""
    sweep = [c for c in cycles if c["cycle"] < SWEEP_CYCLES]
    offset = np.array([c["offset"] for c in sweep])
    count = np.array([c["count"] for c in sweep])
    sign = np.array([c["sign"] for c in sweep])
    signed = np.where(sign, count, -count)
    result = {}

    # fit the step on each side inside the range
    for side, mask in (("lead", (sign == 1) & (count >= 1) & (count <= 15)),
                       ("lag", (sign == 0) & (count >= 1) & (count <= 15))):
        if mask.sum() < 4:
            raise RuntimeError(f"too few unsaturated cycles with the reference {side}ing")
        slope, intercept = np.polyfit(np.abs(offset[mask]), count[mask], 1)
        residual = count[mask] - (slope * np.abs(offset[mask]) + intercept)
        result[f"step_{side}_ps"] = 1 / slope * 1e12
        result[f"zero_{side}_ps"] = -intercept / slope * 1e12
        result[f"fit_error_{side}_lsb"] = np.abs(residual).max()
    result["step_ps"] = (result["step_lead_ps"] + result["step_lag_ps"]) / 2

    # saturation, sign, thermometer
    full = np.abs(offset[count == 16])
    result["saturates_from_ps"] = full.min() * 1e12 if len(full) else float("nan")
    beyond = np.abs(offset) >= 17 * result["step_ps"] * 1e-12
    lead_beyond, lag_beyond = beyond & (offset > 0), beyond & (offset < 0)
    result["saturated_beyond_ok"] = bool(lead_beyond.any() and lag_beyond.any() and np.all(count[beyond] == 16))
    result["monotonic_ok"] = bool(np.all(np.diff(signed) >= 0))
    result["sign_ok"] = bool(np.all(sign[offset > 0] == 1) and np.all(sign[offset < 0] == 0))
    small = np.argsort(np.abs(offset))[:2]
    zero = np.abs(offset[count == 0])
    result["zero_within_ps"] = zero.max() * 1e12 if len(zero) else float("nan")
    result["zero_at_zero"] = bool(np.any(count[small] == 0))
    result["sign_small"] = ", ".join(f"{offset[i] * 1e12:+.1f} ps -> {int(sign[i])}" for i in small)
    result["thermometer_ok"] = all(c["thermometer"] for c in cycles)

    # settling and hold
    result["settle_ps"] = max(c["settle"] for c in cycles) * 1e12

    # pulses of the detector
    up = np.array([c["up_width"] for c in sweep], dtype=float)
    dn = np.array([c["dn_width"] for c in sweep], dtype=float)
    later_pulse = np.fmin(up, dn)
    result["reset_pulse_ps"] = np.nanmin(later_pulse) * 1e12
    result["reset_pulse_max_ps"] = np.nanmax(later_pulse) * 1e12
    difference = up - dn
    gain, bias = np.polyfit(offset, difference, 1)
    result["width_gain"] = gain
    result["width_bias_ps"] = bias * 1e12

    # A dead zone shows as a flat run of the width difference around zero offset.
    local_gain = np.diff(difference) / np.diff(offset)
    middle = (offset[1:] + offset[:-1]) / 2
    flat = np.abs(middle[local_gain < 0.5])
    result["dead_zone_ps"] = (flat.min() if len(flat) else 0.0) * 1e12

    # restart with up pending
    time = vectors["time"]
    window = (time > RESET_ON + 0.3e-9) & (time < RESET_OFF)
    quiet = [vectors[n][window].max() < 0.1 * vdd for n in ["v(up)", "v(dn)", "v(sign)"] + WORD]
    result["reset_clears_ok"] = all(quiet)
    cleared = crossings(time, vectors["v(up)"], vdd / 2, False)
    cleared = cleared[(cleared > RESET_ON - 0.2e-9) & (cleared < RESET_ON + 0.3e-9)]
    result["stale_up_cleared_ok"] = len(cleared) == 1
    after = [c for c in cycles if c["cycle"] in AFTER_RESET]
    result["after_reset_ok"] = all(c["count"] == 16 and c["sign"] for c in after)

    # supply of the detector over the sweep
    start, stop = FIRST_EDGE, FIRST_EDGE + SWEEP_CYCLES * PERIOD
    inside = (time >= start) & (time <= stop)
    current = -np.trapezoid(vectors["i(vdetector)"][inside], time[inside]) / (stop - start)
    result["power_mw"] = current * vdd * 1e3
    return result


def report(result, corner):
    """Print figures with their limits; return the failures."""
    failures = []

    def row(name, value, ok=None, unit=""):
        mark = "" if ok is None else ("ok" if ok else "FAIL")
        print(f"  {name:24s} {value:>12} {unit:4s} {mark}", flush=True)
        if ok is not None and not ok:
            failures.append(name)

    step = result["step_ps"]
    print(f"pfd_tdc figures at {corner}", flush=True)
    row("step", f"{step:.2f}", STEP_MIN * 1e12 <= step <= STEP_MAX * 1e12, "ps")
    for side in ("lead", "lag"):
        row(f"step, reference {side}s", f"{result[f'step_{side}_ps']:.2f}", None, "ps")
        row(f"zero, reference {side}s", f"{result[f'zero_{side}_ps']:.1f}", None, "ps")
        row(f"fit error, {side}", f"{result[f'fit_error_{side}_lsb']:.2f}", None, "LSB")
    row("range, 16 steps", f"{16 * step:.1f}", 16 * step >= 80, "ps")
    row("saturates from", f"{result['saturates_from_ps']:.1f}", None, "ps")
    row("saturated beyond 17 steps", str(result["saturated_beyond_ok"]), result["saturated_beyond_ok"])
    row("monotonic", str(result["monotonic_ok"]), result["monotonic_ok"])
    row("thermometer", str(result["thermometer_ok"]), result["thermometer_ok"])
    row("sign", str(result["sign_ok"]), result["sign_ok"])
    row("count zero near zero", str(result["zero_at_zero"]), result["zero_at_zero"])
    row("count zero out to", f"{result['zero_within_ps']:.1f}", result["zero_within_ps"] < step, "ps")
    row("sign near zero", result["sign_small"])
    row("settle after later edge", f"{result['settle_ps']:.0f}", result["settle_ps"] <= SETTLE_MAX * 1e12, "ps")
    row("reset pulse, least", f"{result['reset_pulse_ps']:.1f}", None, "ps")
    row("reset pulse, most", f"{result['reset_pulse_max_ps']:.1f}", None, "ps")
    row("width difference gain", f"{result['width_gain']:.3f}", abs(result["width_gain"] - 1) < 0.05)
    row("width difference bias", f"{result['width_bias_ps']:.2f}", None, "ps")
    row("dead zone", f"{result['dead_zone_ps']:.1f}", result["dead_zone_ps"] < 5, "ps")
    row("reset clears", str(result["reset_clears_ok"]), result["reset_clears_ok"])
    row("stale up cleared", str(result["stale_up_cleared_ok"]), result["stale_up_cleared_ok"])
    row("works after reset", str(result["after_reset_ok"]), result["after_reset_ok"])
    row("power", f"{result['power_mw']:.3f}", result["power_mw"] <= POWER_MAX * 1e3, "mW")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None, help="run folder")
    args = parser.parse_args(argv)
    params = deck.corner_params(args.corner)
    if args.out:
        folder = Path(args.out)
    elif "SIGNOFF_DIR" in os.environ:
        folder = deck.workdir("pfd_tdc")
    else:
        folder = ROOT / "build" / "run" / args.corner / "pfd_tdc"

    # run the sweep
    print(f"pfd_tdc: running {SWEEP_CYCLES} offsets and a restart at {args.corner}", flush=True)
    # Name the TDC level by its full path, so that the deck runs from any folder
    body = DECK.read_text().replace("../../../../spice/tdc.sp", str(ROOT / "spice" / "tdc.sp"))
    text = deck.assemble(body, CELLS, KIT, args.corner)
    try:
        _, cpu = deck.run(text, folder, "pfd_tdc")
    except deck.SimulationError as error:
        sys.exit(f"pfd_tdc: {error}")

    # measure
    print("pfd_tdc: measuring", flush=True)
    vectors = deck.read_raw(folder / "pfd_tdc.raw")
    cycles = measure(vectors, params["vdd"])
    for c in cycles:
        print(f"  cycle {c['cycle']:2d} offset {c['offset'] * 1e12:+7.1f} ps count {c['count']:2d} "
              f"sign {int(c['sign'])} settle {c['settle'] * 1e12:5.0f} ps", flush=True)
    failures = report(figures(vectors, cycles, params["vdd"]), args.corner)
    print(f"  {'cpu':24s} {cpu:>12.0f} s", flush=True)
    if failures:
        sys.exit("pfd_tdc: failed " + ", ".join(failures))
    print("pfd_tdc: all checks passed", flush=True)


if __name__ == "__main__":
    main()
