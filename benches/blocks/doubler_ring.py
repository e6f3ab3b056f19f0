"""Doubler chain driven by the ring"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from knitclock import deck, loop, measure, mismatch, sweeps  # noqa: E402

import mismatch as mismatch_bench  # noqa: E402
import oscillator  # noqa: E402

CELLS = ["ring_stage", "tail_dac", "bias_generator", "doubler_amp", "cml_to_cmos", "output_buffer"]
CODE_BUFFER = "BUFx2_ASAP7_75t_L"
NAMES = mismatch.CODE_NAMES

# The lowest code, two codes between, and the top code of the band search
CODES = [(0, 0), (5, 64), (10, 64), (15, 127)]

# Each code starts from rest and is measured over the whole ring periods of its window. At ss
# and -40 C band 0's tail current and ring period settle about 4.5 ns after the start, and the
# window after that holds four periods of its 1.2 GHz ring.
SETTLE = 4.5e-9
STOP = 8.5e-9
LEAST_RING_PERIODS = 2
SUPPLIES = ["ring", "dac", "doubler", "converter", "buffer"]
SAVED = ["v(clk_out)", "v(ring1p)", "v(ring1n)", "v(cs1)", "v(cs2)"] + [f"i(v{name})" for name in SUPPLIES]


def point_name(code):
    return f"b{code[0]}f{code[1]}"


def code_lines(code, ohms):
    """Enable and static code bits, each through the code buffer's output resistance at its level.

    The kit code buffers find no operating point at -40 C, so the bits are held by ideal
    sources behind the resistance that the buffer shows at the corner.
    """
    lines = ["Venable enable_in 0 {vdd}", f"Renable enable_in enable {ohms[1]:.3f}"]
    for name, bit in zip(NAMES, mismatch.code_bits(*code)):
        level = "{vdd}" if bit else "0"
        lines.append(f"V{name} {name}_in 0 {level}")
        lines.append(f"R{name} {name}_in {name} {ohms[bit]:.3f}")
    return lines


def point_deck(code, ohms, max_step):
    """The DCO's own bias, tail DAC and ring at one static code, into the doubler chain."""
    band, fine = code
    lines = [f"doubler chain driven by the ring at band {band} fine {fine}", ""]

    # Supplies, one a block for the currents
    lines += [f"V{name} vdd_{name} 0 {{vdd}}" for name in SUPPLIES + ["divider"]]
    lines += code_lines(code, ohms)

    # Bias and tail DAC, as in the DCO
    lines.append("Xbias enable iref bias vdd_dac 0 bias_generator")
    lines.append(f"Xdac {' '.join(NAMES)} 0 0 iref tail vdd_dac 0 tail_dac")

    # Two stages, the second one crossed
    lines.append("Xstage1 ring1p ring1n ring2p ring2n cs1 tail vdd_ring 0 ring_stage")
    lines.append("Xstage2 ring2p ring2n ring1n ring1p cs2 tail vdd_ring 0 ring_stage")

    # Chain under test
    lines.append("Xdoubler cs1 cs2 doubledp doubledn bias vdd_doubler 0 doubler_amp")
    lines.append("Xconverter doubledp doubledn cmos vdd_converter 0 cml_to_cmos")
    lines.append("Xbuffer cmos clk_out vdd_buffer 0 output_buffer")

    # Load, 20 fF and the divider clock input
    lines.append("Cload clk_out 0 {20f*cap_scale}")
    lines.append("Ndivider_n divider_in clk_out 0 0 nmos_lvt l=20n nfin=3")
    lines.append("Ndivider_p divider_in clk_out vdd_divider vdd_divider pmos_lvt l=20n nfin=3")

    # Start from rest with the reference filter charged and the ring off balance
    lines.append(deck.FILTER_START.format(prefix=""))
    lines.append(".ic v(ring1p)={vdd} v(ring1n)={0.6*vdd}")

    lines.append(deck.UIC_OPTIONS)
    lines.append(f".save {' '.join(SAVED)}")
    lines.append(f".tran 1p {STOP:.4e} 0 {max_step:.3e} uic")
    lines += [".control", "run", f"wrdata {point_name(code)}.txt {' '.join(SAVED)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mean(t, values):
    """Time average over the samples, which the simulator spaces unevenly."""
    return float(np.trapezoid(values, t) / (t[-1] - t[0]))


def measure_point(t, named, vdd):
    """Figures of one code over the whole ring periods after SETTLE; rail_to_rail as the judge
    reads it (clk_out below 10 % and above 90 % of the supply at twice the ring rate)."""
    ring = named["v(ring1p)"] - named["v(ring1n)"]
    rises = measure.crossings(t, ring, 0.0, "rise")
    rises = rises[rises >= SETTLE]
    if rises.size < LEAST_RING_PERIODS + 1:
        raise ValueError(f"{rises.size} ring periods after {SETTLE * 1e9:.1f} ns, "
                         f"at least {LEAST_RING_PERIODS} needed")
    span = (t >= rises[0]) & (t <= rises[-1])
    t = t[span]
    signals = {name: values[span] for name, values in named.items()}
    clk = signals["v(clk_out)"]

    # Frequencies over whole periods, and the clock's move from the first half to the second
    result = {"ring_ghz": (rises.size - 1) / (rises[-1] - rises[0]) / 1e9}
    result["clk_ghz"] = measure.frequency(t, clk, vdd / 2) / 1e9
    middle = (t[0] + t[-1]) / 2
    early = measure.frequency(t[t <= middle], clk[t <= middle], vdd / 2)
    late = measure.frequency(t[t >= middle], clk[t >= middle], vdd / 2)
    result["drift_pct"] = 100.0 * (late - early) / early

    # Levels, duty and currents
    result["min"], result["max"] = measure.swing(t, clk)
    result["duty"] = oscillator.duty_pct(t, clk, vdd / 2) / 100.0
    result["cs_level"] = mean(t, signals["v(cs1)"])
    difference = signals["v(cs1)"] - signals["v(cs2)"]
    result["cs_pp"] = float(np.max(difference) - np.min(difference))
    result["tail_ua"] = -mean(t, signals["i(vring)"]) * 1e6
    for name in SUPPLIES:
        result[f"{name}_uw"] = -mean(t, signals[f"i(v{name})"]) * vdd * 1e6
    rail = (result["min"] < 0.1 * vdd and result["max"] > 0.9 * vdd
            and abs(result["clk_ghz"] / result["ring_ghz"] - 2.0) < 0.02)
    result["rail_to_rail"] = int(rail)
    return result


FIELDS = ["tail_ua", "ring_ghz", "clk_ghz", "drift_pct", "min", "max", "duty", "cs_level", "cs_pp"] + \
    [f"{name}_uw" for name in SUPPLIES] + ["rail_to_rail"]


def point_line(code, result):
    """The "point" line that the judge reads."""
    words = [f"point {point_name(code)} band {code[0]} fine {code[1]}"]
    words += [f"{name} {result[name]:.6g}" for name in FIELDS]
    return " ".join(words)


def kit():
    paths = [deck.NETLISTS / f"{cell}.sp" for cell in CELLS]
    return sorted(set(loop.kit_cells_used(paths)))


def measure_all(corner, overrides, folder):
    """Log lines of every code at a corner with its settings moved."""
    params = deck.corner_params(corner)
    params.update(overrides or {})
    vdd = params["vdd"]
    max_step = oscillator.largest_step(params["process"])
    lines = [f"doubler chain at {corner} ({sweeps.describe(overrides or {})}), codes "
             + ", ".join(f"band {b} fine {f}" for b, f in CODES)]

    # Measure the code buffer's output resistance
    text = deck.assemble(mismatch_bench.buffer_resistance_deck(vdd), (), [CODE_BUFFER], corner, overrides or None)
    log, _ = mismatch_bench.run_deck(text, folder / "buffer", "buffer")
    ohms = mismatch_bench.buffer_resistance(log)
    lines.append(f"code buffer output resistance {ohms[0]:.1f} ohm pulling down, {ohms[1]:.1f} ohm pulling up")

    # Run each code from rest in its own deck, so that one failed run leaves the others' figures
    for code in CODES:
        name = point_name(code)
        print(f"doubler chain: band {code[0]} fine {code[1]}", flush=True)
        try:
            text = deck.assemble(point_deck(code, ohms, max_step), CELLS, kit(), corner, overrides or None)
            deck.run(text, folder / name, name)
            t, columns = deck.read_wrdata(folder / name / f"{name}.txt", len(SAVED))
            t, keep = np.unique(t, return_index=True)
            result = measure_point(t, {key: column[keep] for key, column in zip(SAVED, columns)}, vdd)
        except (deck.SimulationError, ValueError) as error:
            lines.append(f"code {name} failed: {error}")
            continue
        lines.append(point_line(code, result))
    return lines


def run(corner, overrides, folder):
    """Every code at a corner with its settings moved: figures, failures and CPU seconds."""
    text, values, failures, cpu = sweeps.logged_run("doubler_ring", "doubler chain",
                                                    lambda: measure_all(corner, overrides, folder),
                                                    sweeps.judge_doubler_ring, folder)
    failures += [line for line in text.splitlines() if line.startswith("code ") and " failed: " in line]

    # Keep each point's tail current and swing beside the judge's figures
    for row in sweeps.points(text):
        for name in ("tail_ua", "ring_ghz", "min", "max"):
            if name in row:
                values[f"{name}@{row['point']}"] = row[name]
    return values, failures, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description="the doubler chain driven by the ring at the DCO's own codes")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    folder = deck.ROOT / "build" / "run" / args.corner / "doubler_ring"
    values, failures, cpu = run(args.corner, {}, folder)
    sys.stdout.write((folder / "doubler_ring.log").read_text())
    for failure in failures:
        print(f"FAIL {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
