"""Band step settling"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from knitclock import deck, loop, mismatch, sweeps  # noqa: E402

import mismatch as mismatch_bench  # noqa: E402

CELLS = ["ring_stage", "tail_dac", "bias_generator"]
CODE_BUFFER = "BUFx2_ASAP7_75t_L"
NAMES = mismatch.CODE_NAMES
START = (7, 64)
FINE_STEP = 16
# The ring tails' drains are held at 0.4 of the supply, where they stay in saturation.
CS_FRACTION = 0.4
EDGE_AT = 1e-9
WINDOW = 20e-9
MAX_STEP = 5e-12
EDGE = 30e-12
SHARE = 0.01


def code_sources(before, after, vdd, ohms):
    """Code bits moving from one code to the other at EDGE_AT, each through the code buffer's
    measured output resistance for its level.

    A deck with a kit buffer on every bit found no operating point at tt, so the bits are
    30 ps edges behind the buffer's resistance.
    """
    lines = ["Venable enable_in 0 {vdd}", f"Renable enable_in enable {ohms[1]:.3f}"]
    for name, old, new in zip(NAMES, mismatch.code_bits(*before), mismatch.code_bits(*after)):
        points = f"0 {old * vdd:.4f} {EDGE_AT:.4e} {old * vdd:.4f} {EDGE_AT + EDGE:.4e} {new * vdd:.4f}"
        lines.append(f"V{name} {name}_in 0 pwl({points})")
        lines.append(f"R{name} {name}_in {name} {ohms[max(old, new)] if old != new else ohms[old]:.3f}")
    return lines


def step_deck(cells, before, after, vdd, ohms):
    """bias_generator and tail_dac loaded by the two ring tails, the code stepping once."""
    library, top = mismatch.dac_top(cells)
    text, name = mismatch.Copies(library, "dac_load", None, tag="nominal").text(top)
    lines = [f"band step from band {before[0]} fine {before[1]} to band {after[0]} fine {after[1]}",
             "Vsupply vdd 0 {vdd}"]
    lines += code_sources(before, after, vdd, ohms)
    lines.append(text)
    lines.append(f"Vload load 0 {CS_FRACTION * vdd:.4f}")
    lines.append(f"Xdac {' '.join(NAMES)} 0 0 enable load vdd 0 {name}")
    lines.append(".options method=trap abstol=1e-10 reltol=1e-4")
    lines.append(".save i(vload)")
    lines.append(f".tran 1p {EDGE_AT + WINDOW:.4e} 0 {MAX_STEP:.3e}")
    lines += [".control", "run", "wrdata step.txt i(vload)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settling(t, current, initial, final, share=SHARE):
    """Time from the code edge until the current stays within share of the step of its final value.

    Returns None where the last point is still outside, so that the window did not hold it.
    """
    step = final - initial
    if step == 0:
        raise ValueError("the step moves no current")
    outside = np.abs(current - final) > share * abs(step)
    after = t >= EDGE_AT
    if outside[-1]:
        return None
    late = np.nonzero(outside & after)[0]
    if late.size == 0:
        return 0.0
    return float(t[min(late[-1] + 1, t.size - 1)] - EDGE_AT)


def kit(cells):
    paths = [deck.NETLISTS / f"{cell}.sp" for cell in cells]
    return sorted({CODE_BUFFER} | set(loop.kit_cells_used(paths)))


def run(corner, overrides, folder):
    """Both steps at a corner with its settings moved: figures, failures and CPU seconds."""
    _, values, failures, cpu = sweeps.logged_run("band_step", "band step", lambda: measure(corner, overrides, folder),
                                                 sweeps.judge_band_step, folder)
    return values, failures, cpu


def measure(corner, overrides, folder):
    """Log lines of both steps."""
    params = deck.corner_params(corner)
    params.update(overrides or {})
    vdd = params["vdd"]
    cells = mismatch.subcircuits(deck.netlist_text(CELLS))
    level = {band: CS_FRACTION * vdd for band in range(16)}
    lines = [f"band step at {corner} ({sweeps.describe(overrides or {})}), ring tails held at {level[0]:.3f} V"]

    # Measure the code buffer's output resistance
    text = deck.assemble(mismatch_bench.buffer_resistance_deck(vdd), (), [CODE_BUFFER], corner, overrides or None)
    log, _ = mismatch_bench.run_deck(text, folder / "buffer", "buffer")
    ohms = mismatch_bench.buffer_resistance(log)
    lines.append(f"code buffer output resistance {ohms[0]:.1f} ohm pulling down, {ohms[1]:.1f} ohm pulling up")

    # Solve the currents that size one band's worth of fine codes
    band, fine = START
    codes = [(band, 0), (band, 127), START, (band + 1, fine), (band, fine + FINE_STEP)]
    text = deck.assemble(mismatch_bench.dc_deck(cells, "nominal", None, codes, level, vdd), (), kit(CELLS),
                         corner, overrides or None)
    log, _ = mismatch_bench.run_deck(text, folder / "dc", "dc")
    currents = mismatch_bench.read_dc(log, ["nominal"], codes)["nominal"]
    lsb = (currents[(band, 127)] - currents[(band, 0)]) / 127
    worth = (currents[(band + 1, fine)] - currents[START]) / lsb
    handover = (band + 1, max(0, int(round(fine - worth))))
    text = deck.assemble(mismatch_bench.dc_deck(cells, "nominal", None, [handover], level, vdd), (), kit(CELLS),
                         corner, overrides or None)
    log, _ = mismatch_bench.run_deck(text, folder / "dc_handover", "dc")
    currents.update(mismatch_bench.read_dc(log, ["nominal"], [handover])["nominal"])
    lines.append(f"one band is {worth:.1f} LSB at band {band} fine {fine}, so the band step goes to band "
                 f"{handover[0]} fine {handover[1]}")

    # Step the band with the fine code re-centred, then the fine code by one unary segment
    for name, target in (("band", handover), ("fine", (band, fine + FINE_STEP))):
        text = deck.assemble(step_deck(cells, START, target, vdd, ohms), (), kit(CELLS), corner, overrides or None)
        mismatch_bench.run_deck(text, folder / name, "step")
        t, (current,) = deck.read_wrdata(folder / name / "step.txt", 1)
        t, keep = np.unique(t, return_index=True)
        current = -current[keep]
        initial, final = currents[START], currents[target]
        start_error = float(np.mean(current[t < EDGE_AT])) - initial
        settle = settling(t, current, initial, final)
        lines.append(f"{name} step to band {target[0]} fine {target[1]}: {initial * 1e3:.5f} to {final * 1e3:.5f} mA "
                     f"({100 * (final - initial) / initial:+.3f} %), transient start {start_error * 1e6:+.3f} uA "
                     f"from its operating point, end {(current[-1] - final) * 1e6:+.3f} uA from the new one")
        if settle is None:
            lines.append(f"{name} step: not within {SHARE:.0%} of its step after {WINDOW * 1e9:.0f} ns")
        else:
            lines.append(f"{name}_settle_ns = {settle * 1e9:.4f}")
        lines.append(f"{name}_step_pct = {100 * (final - initial) / initial:.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="settling of the tail current after a band and a fine step")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    folder = deck.ROOT / "build" / "run" / args.corner / "band_step"
    values, failures, cpu = run(args.corner, {}, folder)
    sys.stdout.write((folder / "band_step.log").read_text())
    for failure in failures:
        print(f"FAIL {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
