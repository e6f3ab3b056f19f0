#!/usr/bin/env python3
"""Oscillator bench"""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from knitclock import deck, loop, measure  # noqa: E402

CELLS = ["ring_stage", "tail_dac", "bias_generator", "doubler_amp", "cml_to_cmos", "output_buffer"]
CODE_BUFFER = "BUFx2_ASAP7_75t_L"
BANDS = range(16)
FINE_CODES = (0, 127)
# Each code holds 2.5 ns and is measured after 1 ns. The band table of the block fits reads
# within 0.01 % of 3 ns segments near 8 GHz from 1 ns on, and 1.5 ns still holds two periods
# of the slowest ring (1.59 GHz at tt) for the ripple.
SEGMENT = 2.5e-9
SETTLE = 1.0e-9
EDGE = 30e-12
LOW_LIMIT_GHZ = 5.0
HIGH_LIMIT_GHZ = 8.0
NAMES = [f"band{i}" for i in range(3, -1, -1)] + [f"fine{i}" for i in range(6, -1, -1)]
SAVED = ["v(clk_out)", "v(xdco.ring1p)", "v(xdco.ring1n)", "i(vsupply)",
         "v(xdco.cs1)", "v(xdco.cs2)", "v(xdco.doubledp)", "v(xdco.doubledn)", "v(xdco.cmos)"]
CODES = [(band, fine) for band in BANDS for fine in FINE_CODES]
# Power up from 0 V ahead of the codes. The ring starts fastest at the highest code, within
# 2.5 ns at the cold crossings, and then runs one segment at the first code, so that the first
# code is measured 3.5 ns after its change, as the crossings bench measures band 0.
RAMP = 100e-12
START_CODE = (15, 127)
START_SEGMENTS = 2
START_CODES = [START_CODE] * START_SEGMENTS + [CODES[0]]
START = len(START_CODES) * SEGMENT


def kit_cells():
    """The code buffer and every kit cell that the leaves call."""
    if "SIGNOFF_NETLIST" in os.environ:
        return [CODE_BUFFER]
    paths = []
    for cell in CELLS:
        path = deck.NETLISTS / f"{cell}.sp"
        if not path.exists():
            raise deck.SimulationError(f"{path} is missing: run make netlists")
        paths.append(path)
    return sorted({CODE_BUFFER} | set(loop.kit_cells_used(paths)))


def bits(band, fine):
    return [(band >> i) & 1 for i in range(3, -1, -1)] + [(fine >> i) & 1 for i in range(6, -1, -1)]


def code_source(index, vdd, codes=CODES, segment=SEGMENT, ramp=None):
    """PWL levels of one code bit over the sequence of codes, with 30 ps edges, rising from 0 V
    over ramp at the start where a ramp is given."""
    first = bits(*codes[0])[index] * vdd
    points = [(0.0, first)] if ramp is None else [(0.0, 0.0), (ramp, first)]
    for step in range(1, len(codes)):
        before, after = bits(*codes[step - 1])[index], bits(*codes[step])[index]
        if before != after:
            points += [(step * segment, before * vdd), (step * segment + EDGE, after * vdd)]
    return " ".join(f"{t:.4e} {v:.4f}" for t, v in points)


def largest_step(process):
    """Largest time step of the deck at a process corner.

    At 2 ps the stock ngspice build stopped at ff with a time step too small inside a kit
    buffer. 1.5 ps read every code of the deck within 0.02 % of a 1 ps run at tt and ss, and
    at ff on c4ef907 read range_low 3.4263 against 3.4259 GHz, range_high 13.018 against
    13.020 GHz and overlap 33.21 against 33.24 % for 285 s of CPU against 343 s. It gives
    more than 50 points a cycle of the fastest clk_out at tt and ss and 51 at ff.
    """
    return 1.5e-12


def deck_body(vdd, codes=CODES, segment=SEGMENT, max_step=1e-12, ramp=None, shift=0.0):
    """One transient that steps through the codes, so the operating point is solved only once.

    With a ramp the deck starts by uic from 0 V, with supply, enable and code bits rising over
    the ramp, and its time is written less shift.
    """
    lines = ["oscillator bands and fine codes", f".include {deck.ROOT / 'spice' / 'dco.sp'}", ""]

    # Supply, codes and enable, each through a kit buffer
    level = "{vdd}" if ramp is None else f"pwl(0 0 {ramp:.3e} {{vdd}})"
    lines.append(f"Vsupply vdd 0 {level}")
    lines.append(f"Venable enable_in 0 {level}")
    for index, name in enumerate(NAMES):
        lines.append(f"V{name} {name}_in 0 pwl({code_source(index, vdd, codes, segment, ramp)})")
    for name in NAMES + ["enable"]:
        lines.append(f"Xbuffer_{name} 0 vdd {name}_in {name} {CODE_BUFFER}")
    lines.append(f"Xdco {' '.join(NAMES)} 0 0 enable clk_out vdd 0 dco")

    # Load clk_out with 20 fF and the divider clock input
    lines.append("Cload clk_out 0 {20f*cap_scale}")
    lines.append("Ndivider_n divider_in clk_out 0 0 nmos_lvt l=20n nfin=3")
    lines.append("Ndivider_p divider_in clk_out vdd vdd pmos_lvt l=20n nfin=3")

    # Start the ring off balance, since the simulator has no noise to do it. A uic start from
    # 0 V cannot hold a node whose charge sits in the devices, so it starts the tail DAC's
    # reference filter at its settled charge instead and lets the ring start by itself.
    if ramp is None:
        lines.append(".ic v(xdco.ring1p)={vdd} v(xdco.ring1n)={0.6*vdd}")

    # the decks' common options and the corner's largest step. The operating point of the
    # whole DCO takes more Newton iterations a gmin step than the default 100: at ff and -40 C
    # with 480-fin ring loads it found none within them.
    lines.append(deck.OPTIONS)
    if ramp is None:
        lines.append(".options itl1=500 itl6=500")
    lines.append(f".save {' '.join(SAVED)}")
    if ramp is not None:
        lines.append(deck.FILTER_START.format(prefix="xdco."))
    start = "" if ramp is None else " uic"
    lines.append(f".tran 1p {len(codes) * segment:.4e} 0 {max_step:.3e}{start}")
    lines.append(".control")
    lines.append("run")
    if shift:
        lines.append(f"let shifted = time - {shift:.4e}")
        lines.append("setscale shifted")
    lines.append(f"wrdata oscillator.txt {' '.join(SAVED)}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def powered_up_body(vdd, max_step):
    """The bench's deck: START_CODES ahead of the codes, from 0 V by uic, with its time written
    from the first code on.

    At -40 C, at ss with 0.665 V and at ff with the passives at 1.2, no operating point of
    the deck was found (gmin stepping failed, then the time step fell too small in a kit code
    buffer). The tail DAC's reference filter capacitor starts charged to vdd less its settled
    gate voltage, because its 2 us settling is the bias's start, made before the loop leaves
    reset, and not the ring's.
    """
    return deck_body(vdd, codes=START_CODES + CODES, max_step=max_step, ramp=RAMP, shift=START)


def measure_code(t, clk, ring, current, step, vdd, segment=SEGMENT):
    """Output and ring frequency, swing and supply power of the code in one segment."""
    begin, end = step * segment + SETTLE, (step + 1) * segment
    window = (t >= begin) & (t <= end)
    t, clk, ring, current = t[window], clk[window], ring[window], current[window]
    low, high = measure.swing(t, clk)
    result = {"low_v": low, "high_v": high, "clk_ghz": None, "ring_ghz": None, "drift_pct": None,
              "power_mw": -float(np.mean(current)) * vdd * 1e3}
    try:
        result["ring_ghz"] = measure.frequency(t, ring, 0.0) / 1e9
        result["clk_ghz"] = measure.frequency(t, clk, vdd / 2) / 1e9
        middle = (begin + end) / 2
        early = measure.frequency(t[t <= middle], clk[t <= middle], vdd / 2)
        late = measure.frequency(t[t >= middle], clk[t >= middle], vdd / 2)
        result["drift_pct"] = 100.0 * (late - early) / early
    except ValueError:
        return result, False

    # Count the code only where every cycle swings rail to rail and doubles the ring
    cycles = measure.crossings(t, clk, vdd / 2, "rise").size
    full = all(abs(measure.crossings(t, clk, level, direction).size - cycles) <= 1
               for level, direction in ((0.1 * vdd, "fall"), (0.9 * vdd, "rise")))
    doubled = abs(result["clk_ghz"] / result["ring_ghz"] - 2.0) < 0.02
    counted = low < 0.1 * vdd and high > 0.9 * vdd and full and doubled
    return result, counted


def ripple_mv(t, cs, ring_ghz):
    """Peak to peak of the component of cs at twice the ring rate, over whole ring periods."""
    cycles = int(np.floor((t[-1] - t[0]) * ring_ghz * 1e9))
    if cycles < 2:
        raise ValueError("fewer than two ring periods in the window")
    grid = np.linspace(t[0], t[0] + cycles / (ring_ghz * 1e9), 64 * cycles, endpoint=False)
    samples = np.interp(grid, t, cs)
    angle = 2.0 * np.pi * 2.0 * ring_ghz * 1e9 * (grid - grid[0])
    amplitude = 2.0 * np.hypot(np.sum(samples * np.cos(angle)), np.sum(samples * np.sin(angle))) / grid.size
    return 2.0 * amplitude * 1e3


def duty_pct(t, v, level):
    """Share of each whole period spent above level, averaged from the first rise to the last."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising crossings of {level}, at least 2 needed")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1:
        raise ValueError(f"{falls.size} falls between {rises.size} rises")
    return 100.0 * float(np.sum(falls - rises[:-1])) / (rises[-1] - rises[0])


def measure_doubler(t, signals, ring_ghz, step, vdd):
    """Ripple of cs1, doubler swing and duty cycles of converter and output in one segment."""
    begin, end = step * SEGMENT + SETTLE, (step + 1) * SEGMENT
    window = (t >= begin) & (t <= end)
    t = t[window]
    cs1, doubledp, doubledn, cmos, clk = (signal[window] for signal in signals)
    result = {"ripple_mv": None, "swing_mv": None, "converter_pct": None, "clk_pct": None}
    differential = doubledp - doubledn
    result["swing_mv"] = float(np.max(differential) - np.min(differential)) * 1e3
    if ring_ghz:
        try:
            result["ripple_mv"] = ripple_mv(t, cs1, ring_ghz)
        except ValueError:
            pass
    for key, signal in (("converter_pct", cmos), ("clk_pct", clk)):
        try:
            result[key] = duty_pct(t, signal, vdd / 2)
        except ValueError:
            pass
    return result


def doubler_figures(doubler):
    """Least ripple and swing, and the duty cycles furthest from 50 %, over the measured codes."""
    lines = []
    for key, name in (("ripple_mv", "cs_ripple_min_mv"), ("swing_mv", "doubler_swing_min_mv")):
        values = [r[key] for r in doubler.values() if r[key] is not None]
        lines.append(f"{name} = {min(values):.2f}" if values else f"no code gives {name}")
    for key, name in (("converter_pct", "converter_duty"), ("clk_pct", "clk_duty")):
        values = [r[key] for r in doubler.values() if r[key] is not None]
        if not values:
            lines.append(f"no code gives {name}_pct")
            continue
        worst = max(values, key=lambda value: abs(value - 50.0))
        lines.append(f"{name}_worst_pct = {abs(worst - 50.0):.2f}")
        lines.append(f"{name}_pct = {worst:.2f}")
    return lines


def figures(results, counted):
    """Range and overlap over the bands that count."""
    bands = [b for b in BANDS if all(counted[(b, f)] for f in FINE_CODES)]
    if not bands:
        return None
    low = results[(bands[0], 0)]["clk_ghz"]
    high = results[(bands[-1], 127)]["clk_ghz"]
    overlaps = []
    for lower, upper in zip(bands, bands[1:]):
        width_lower = results[(lower, 127)]["clk_ghz"] - results[(lower, 0)]["clk_ghz"]
        width_upper = results[(upper, 127)]["clk_ghz"] - results[(upper, 0)]["clk_ghz"]
        shared = results[(lower, 127)]["clk_ghz"] - results[(upper, 0)]["clk_ghz"]
        overlaps.append(100.0 * shared / min(width_lower, width_upper))
    return {"bands": bands, "low": low, "high": high,
            "overlap": min(overlaps) if overlaps else None}


def main(argv=None):
    parser = argparse.ArgumentParser(description="DCO range over bands and fine codes")
    parser.add_argument("--corner", default=None, help="tt, ss or ff (default SIGNOFF_CORNER or tt)")
    args = parser.parse_args(argv)
    corner = args.corner or deck.corner_name()
    if "SIGNOFF_CORNER" in os.environ and corner != deck.corner_name():
        sys.exit(f"--corner {corner} disagrees with SIGNOFF_CORNER")
    params = deck.corner_params(corner)
    vdd, max_step = params["vdd"], largest_step(params["process"])
    print(f"oscillator bench at {corner}, vdd {vdd} V, {len(CODES)} codes of {SEGMENT * 1e9:.1f} ns, "
          f"largest step {max_step * 1e12:.1f} ps", flush=True)

    # Power up, then run all codes in one ngspice job
    if corner == deck.corner_name():
        folder = deck.workdir("oscillator")
    else:
        folder = deck.ROOT / "build" / "run" / corner / "oscillator"
    try:
        text = deck.assemble(powered_up_body(vdd, max_step), CELLS, kit_cells(), corner)
        _, cpu = deck.run(text, folder, "oscillator")
    except deck.SimulationError as error:
        print(f"simulation failed: {error}", flush=True)
        return 1

    # Measure each code in its own segment
    try:
        t, (clk, ringp, ringn, current, cs1, cs2, doubledp, doubledn, cmos) = deck.read_wrdata(folder / "oscillator.txt", len(SAVED))
    except deck.SimulationError as error:
        print(f"cannot read the waveforms: {error}", flush=True)
        return 1
    t, keep = np.unique(t, return_index=True)
    clk, ring, current = clk[keep], ringp[keep] - ringn[keep], current[keep]
    doubler_signals = [cs1[keep], doubledp[keep], doubledn[keep], cmos[keep], clk]

    # Check on the deck's own time that the ring runs by the end of the top code. The segment at
    # the first code is not checked, because at the cold crossings band 0's ring of 1.2 GHz may
    # cross zero rising only once in a window.
    start, running = measure_code(t + START, clk, ring, current, START_SEGMENTS - 1, vdd)
    start_text = "none" if start["clk_ghz"] is None else f"{start['clk_ghz']:.3f} GHz"
    print(f"power-up at band {START_CODE[0]} fine {START_CODE[1]}: clk_out {start_text}, swing "
          f"{start['low_v']:.3f} to {start['high_v']:.3f} V", flush=True)
    if not running:
        print("the ring does not swing rail to rail by the end of the top code, so no code can be measured", flush=True)
        return 1
    results, counted, doubler = {}, {}, {}
    for step, (band, fine) in enumerate(CODES):
        try:
            results[(band, fine)], counted[(band, fine)] = measure_code(t, clk, ring, current, step, vdd)
        except ValueError as error:
            print(f"band {band} fine {fine}: cannot measure ({error})", flush=True)
            return 1
        r = results[(band, fine)]
        clk_text = "none" if r["clk_ghz"] is None else f"{r['clk_ghz']:.3f}"
        ring_text = "none" if r["ring_ghz"] is None else f"{r['ring_ghz']:.3f}"
        drift_text = "none" if r["drift_pct"] is None else f"{r['drift_pct']:+.2f} %"
        print(f"band {band:2d} fine {fine:3d}: clk_out {clk_text} GHz, ring {ring_text} GHz, "
              f"drift {drift_text}, swing {r['low_v']:.3f} to {r['high_v']:.3f} V, "
              f"{r['power_mw']:.2f} mW, {'counted' if counted[(band, fine)] else 'not counted'}", flush=True)

        # Measure the doubler path of the same code
        d = doubler[(band, fine)] = measure_doubler(t, doubler_signals, r["ring_ghz"], step, vdd)
        texts = [("none" if d[key] is None else f"{d[key]:.{digits}f}")
                 for key, digits in (("ripple_mv", 1), ("swing_mv", 1), ("converter_pct", 2), ("clk_pct", 2))]
        print(f"band {band:2d} fine {fine:3d}: cs1 ripple {texts[0]} mV, doubler swing {texts[1]} mV, "
              f"converter duty {texts[2]} %, clk_out duty {texts[3]} %", flush=True)

    # Report fine gain of each counted band
    for band in BANDS:
        if counted[(band, 0)] and counted[(band, 127)]:
            ratio = results[(band, 127)]["clk_ghz"] / results[(band, 0)]["clk_ghz"]
            print(f"k_fine_pct band {band} = {100.0 * (ratio - 1.0) / 127:.4f}")

    # Print the figures
    result = figures(results, counted)
    for line in doubler_figures(doubler):
        print(line, flush=True)
    # Count the filter start runs and the bench's own Python with the deck
    used = [resource.getrusage(who) for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]
    print(f"ngspice CPU of the deck {cpu:.1f} s", flush=True)
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in used):.1f}")
    if result is None:
        print("no band swings rail to rail, so no figure can be given", flush=True)
        return 1
    print(f"bands_counted = {len(result['bands'])}")
    print(f"low_ghz = {result['low']:.4f}")
    print(f"high_ghz = {result['high']:.4f}")
    print(f"margin_low_ghz = {LOW_LIMIT_GHZ - result['low']:.4f}")
    print(f"margin_high_ghz = {result['high'] - HIGH_LIMIT_GHZ:.4f}")
    if result["overlap"] is None:
        print("only one band counts, so overlap_pct cannot be given", flush=True)
        return 1
    print(f"overlap_pct = {result['overlap']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
