#!/usr/bin/env python3
"""Crossings bench"""

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from knitclock import deck  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import oscillator  # noqa: E402

# Crossings of process against supply, temperature and the passives: corner and settings
POINTS = {
    "ss_cold": ("ss", {"vdd": 0.665, "temp": -40.0, "res_scale": 1.2, "cap_scale": 1.2}),
    "ff_hot_low": ("ff", {"vdd": 0.665, "temp": 125.0, "res_scale": 0.8, "cap_scale": 0.8}),
    "ff_slow_passives": ("ff", {"vdd": 0.735, "temp": -40.0, "res_scale": 1.2, "cap_scale": 1.2}),
    "ss_fast_passives": ("ss", {"vdd": 0.665, "temp": 125.0, "res_scale": 0.8, "cap_scale": 0.8}),
}
LOW_CODE = (0, 0)
HIGH_CODE = (15, 127)
# The high code first: the ring restarts fastest at its largest tail current, and band 0
# is then reached by a code change, as in the oscillator bench
CODES = [HIGH_CODE, LOW_CODE]
# Each code holds 3.5 ns and is measured after 1 ns, so that the early and late halves of
# the window each hold a whole period of band 0 at the cold crossings (a ring near 1.2 GHz)
SEGMENT = 3.5e-9
# Power-up run whose last state starts each crossing's deck; code bits rise with the supply
RAMP = 100e-12
HELD_BIT = re.compile(r"^(V(?:band|fine)\d+ \S+ 0) pwl\(0\.0000e\+00 ([0-9.]+)\)$")
POWER_UP = 6e-9
STATE_WINDOW = 0.5e-9
LOW_LIMIT_GHZ = 5.0
HIGH_LIMIT_GHZ = 8.0


def point_settings(name):
    """Corner and settings of a crossing, with the wire scale that signoff gives."""
    corner, settings = POINTS[name]
    settings = dict(settings)
    settings["wire_scale"] = float(os.environ.get("SIGNOFF_WIRE_SCALE", 1.0))
    return corner, settings


def power_up_deck(vdd, max_step, code=HIGH_CODE):
    """The oscillator deck at one code, started from 0 V with the supply and enable rising
    together, ending with every node's state written.

    At ss with 0.665 V and -40 C no operating point of the DCO was found (gmin and source
    stepping failed, then the time step fell too small at the initial point in a code
    buffer), so each crossing starts from the state that this power-up reaches. The tail
    DAC's reference filter capacitor starts charged to vdd less its settled gate voltage, since
    its 2 us settling is the bias's start, made before the loop leaves reset, and not the ring's.
    """
    body = oscillator.deck_body(vdd, codes=[code], max_step=max_step)
    replaced = {
        "Vsupply vdd 0 {vdd}": f"Vsupply vdd 0 pwl(0 0 {RAMP:.3e} {{vdd}})",
        "Venable enable_in 0 {vdd}": f"Venable enable_in 0 pwl(0 0 {RAMP:.3e} {{vdd}})",
    }
    lines = []
    for line in body.splitlines():
        held = HELD_BIT.match(line)
        if line in replaced:
            line = replaced.pop(line)
        elif held:
            line = f"{held.group(1)} pwl(0 0 {RAMP:.3e} {held.group(2)})"
        elif line.startswith((".ic ", ".save ", "wrdata ")):
            continue
        elif line.startswith(".tran "):
            lines.append(deck.FILTER_START.format(prefix="xdco."))
            line = f".tran 1p {POWER_UP:.4e} {POWER_UP - STATE_WINDOW:.4e} {max_step:.3e} uic"
        elif line == "run":
            line = "set filetype=binary\nrun\nwrite state.raw"
        lines.append(line)
    if replaced or "write state.raw" not in "\n".join(lines):
        raise deck.SimulationError("the oscillator deck has changed: no supply, enable or run line to start from")
    return "\n".join(lines) + "\n"


def read_state(path):
    """Last value of every node voltage of the power-up run, and the largest move of any node
    over the saved window. Device-internal nodes (names with #) are left to the simulator."""
    vectors = deck.read_raw(path)
    state, moves = {}, {}
    for name, values in vectors.items():
        if not (name.startswith("v(") and name.endswith(")")) or "#" in name:
            continue
        state[name[2:-1]] = float(values[-1])
        moves[name[2:-1]] = float(np.ptp(values))
    if not state:
        raise deck.SimulationError(f"{path} holds no node voltage")
    return state, max(moves.items(), key=lambda item: item[1])


def started_deck(body, state):
    """The oscillator deck started by uic from a node state, the ring's own start lines kept."""
    kept = [f"v({node})={value:.6g}" for node, value in sorted(state.items())
            if node not in ("xdco.ring1p", "xdco.ring1n")]
    lines = []
    for line in body.splitlines():
        if line.startswith(".ic "):
            lines += [".ic " + " ".join(kept[i:i + 8]) for i in range(0, len(kept), 8)]
        elif line.startswith(".tran "):
            line += " uic"
        lines.append(line)
    if not any(line.endswith(" uic") for line in lines) or len(lines) == len(body.splitlines()):
        raise deck.SimulationError("the oscillator deck has changed: no .ic or .tran line to start from")
    return "\n".join(lines) + "\n"


def point_decks(name, state=None):
    """The power-up deck at one crossing, or with a power-up state its measured deck."""
    corner, settings = point_settings(name)
    max_step = oscillator.largest_step(deck.corners()[corner]["process"])
    if state is None:
        body = power_up_deck(settings["vdd"], max_step)
    else:
        body = started_deck(oscillator.deck_body(settings["vdd"], codes=CODES, segment=SEGMENT, max_step=max_step), state)
    return deck.assemble(body, oscillator.CELLS, oscillator.kit_cells(), corner, settings)


def measure_point(path, vdd):
    """Each code's figures and whether it counts, from one crossing's waveforms."""
    t, columns = deck.read_wrdata(path, len(oscillator.SAVED))
    t, keep = np.unique(t, return_index=True)
    named = dict(zip(oscillator.SAVED, columns))
    clk = named["v(clk_out)"][keep]
    ring = named["v(xdco.ring1p)"][keep] - named["v(xdco.ring1n)"][keep]
    current = named["i(vsupply)"][keep]
    results = {}
    for step, code in enumerate(CODES):
        results[code] = oscillator.measure_code(t, clk, ring, current, step, vdd, SEGMENT)
    return results


def run_point(name, base):
    """Worker: run one crossing and measure it; the figures or the reason it has none."""
    folder = Path(base) / name
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        # Power up at the highest code, then start the codes from that state
        deck.run(point_decks(name), folder, "power_up")
        state, (node, move) = read_state(folder / "state.raw")
        print(f"{name}: power-up state of {len(state)} nodes after {POWER_UP * 1e9:.1f} ns, largest move "
              f"over its last {STATE_WINDOW * 1e9:.1f} ns {move * 1e3:.1f} mV at {node}", flush=True)
        deck.run(point_decks(name, state), folder, "oscillator")
        results, error = measure_point(folder / "oscillator.txt", point_settings(name)[1]["vdd"]), None
    except (deck.SimulationError, ValueError) as failure:
        results, error = None, str(failure)

    # Count the CPU of a failed run too
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return name, results, error, cpu


def worst(points):
    """Highest lowest-code and lowest highest-code frequency over the crossings.

    points maps each crossing to its (result, counted) pair for each code. A code that does
    not count makes its figure unknown, so None is returned for that side.
    """
    low, high = [], []
    for name, codes in points.items():
        for code, store in ((LOW_CODE, low), (HIGH_CODE, high)):
            result, counted = codes[code]
            store.append(result["clk_ghz"] if counted else None)
    low_ghz = None if None in low or not low else max(low)
    high_ghz = None if None in high or not high else min(high)
    return low_ghz, high_ghz


def main(argv=None):
    parser = argparse.ArgumentParser(description="lowest and highest code at the four crossings")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--points", default=",".join(POINTS), help="crossings, with commas")
    args = parser.parse_args(argv)
    names = args.points.split(",")
    unknown = [name for name in names if name not in POINTS]
    if unknown or args.workers < 1:
        sys.exit(f"unknown crossing {', '.join(unknown)}" if unknown else "at least one worker is needed")
    print(f"crossings bench: band {LOW_CODE[0]} fine {LOW_CODE[1]} and band {HIGH_CODE[0]} fine "
          f"{HIGH_CODE[1]} at {len(names)} crossings, {SEGMENT * 1e9:.1f} ns a code, "
          f"on {args.workers} workers", flush=True)
    for name in names:
        corner, settings = point_settings(name)
        print(f"point {name}: {corner}, " + ", ".join(f"{k} {v:g}" for k, v in settings.items()), flush=True)

    # Run each crossing as its own ngspice job
    base = deck.workdir("crossings")
    found, failed, cpu = {}, [], 0.0
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        for name, results, error, seconds in pool.map(run_point, names, [str(base)] * len(names)):
            cpu += seconds
            if error:
                print(f"{name}: simulation failed: {error}", flush=True)
                failed.append(name)
                continue
            found[name] = results

    # Print each crossing's own figures
    for name in names:
        if name not in found:
            continue
        for code in CODES:
            result, counted = found[name][code]
            ghz = "none" if result["clk_ghz"] is None else f"{result['clk_ghz']:.4f}"
            ring = "none" if result["ring_ghz"] is None else f"{result['ring_ghz']:.4f}"
            drift = "none" if result["drift_pct"] is None else f"{result['drift_pct']:+.2f} %"
            print(f"{name} band {code[0]:2d} fine {code[1]:3d}: clk_out {ghz} GHz, ring {ring} GHz, "
                  f"drift {drift}, swing "
                  f"{result['low_v']:.3f} to {result['high_v']:.3f} V, {result['power_mw']:.2f} mW, "
                  f"{'counted' if counted else 'not counted'}", flush=True)
            if counted:
                side = "low" if code == LOW_CODE else "high"
                print(f"{name}_{side}_ghz = {result['clk_ghz']:.4f}")

    # Print the figures over every crossing
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"bench python: CPU {own.ru_utime + own.ru_stime:.1f} s", flush=True)
    print(f"cpu_s = {cpu + own.ru_utime + own.ru_stime:.1f}")
    if failed:
        print(f"no figure: {len(failed)} crossings did not run ({', '.join(failed)})", flush=True)
        return 1
    # Leave out a figure whose code does not count at some crossing, so that its row reads
    # no value, and still give the other
    low_ghz, high_ghz = worst(found)
    if low_ghz is None:
        print("no low_ghz: band 0 at fine 0 does not swing rail to rail at every crossing", flush=True)
    else:
        print(f"low_ghz = {low_ghz:.4f}")
        print(f"margin_low_ghz = {LOW_LIMIT_GHZ - low_ghz:.4f}")
    if high_ghz is None:
        print("no high_ghz: band 15 at fine 127 does not swing rail to rail at every crossing", flush=True)
    else:
        print(f"high_ghz = {high_ghz:.4f}")
        print(f"margin_high_ghz = {high_ghz - HIGH_LIMIT_GHZ:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
