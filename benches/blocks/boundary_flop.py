"""Boundary flop hold clearance"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from knitclock import deck, loop, measure, sweeps  # noqa: E402

# The logic's restart leaves d_cosim about 2 ps after the clock crosses half the supply
# (adc_bridge 1 ps, d_cosim 1 ps), so the flop must keep the old level for a move that early.
LOGIC_DELAY = 2e-12
PERIOD = 1e-9
# moves of the logic's output against the clock at the flop, before and after the edge
OFFSETS = np.arange(-60.0, 12.0, 2.0) * 1e-12
# clock path from the reference pad to ref_buf, roughly, to place the moves around the edge
CLOCK_PATH = 40e-12
KIT = ["BUFx2_ASAP7_75t_L", "BUFx4_ASAP7_75t_L", "HB1xp67_ASAP7_75t_L", "DFFHQNx1_ASAP7_75t_L",
       "INVx2_ASAP7_75t_L"]


def deck_body(vdd):
    """Reference buffers and the restart chain of the top level, restart toggling once a cycle."""
    clock, data = [(0.0, 0.0)], [(0.0, 0.0)]
    level = 0
    for k, offset in enumerate(OFFSETS):
        edge = (k + 1) * PERIOD
        clock += [(edge - 15e-12, 0.0), (edge + 15e-12, vdd), (edge + PERIOD / 2, vdd),
                  (edge + PERIOD / 2 + 30e-12, 0.0)]
        move = edge + CLOCK_PATH + offset
        data += [(move - 0.5e-12, level * vdd), (move + 0.5e-12, (1 - level) * vdd)]
        level = 1 - level
    lines = ["boundary flop hold clearance", loop.supply_lines()]

    # Buffer the reference as the top level does
    lines.append(f"Vref ref_source 0 {loop.pwl(clock)}")
    lines.append(f"Rref ref_source ref {{{loop.REF_SOURCE_OHMS}*res_scale}}")
    lines.append("Xref1 0 vdd ref ref_mid BUFx2_ASAP7_75t_L")
    lines.append("Xref2 0 vdd ref_mid ref_buf BUFx4_ASAP7_75t_L")

    # Retime restart through the chain of spice/knitclock.sp
    lines.append(f"Vrestart restart 0 {loop.pwl(data)}")
    lines.append("Xbufrestart 0 vdd restart restart_logic BUFx2_ASAP7_75t_L")
    lines.append("Xholdrestart 0 vdd restart_logic restart_d HB1xp67_ASAP7_75t_L")
    lines.append("Xflop 0 vdd ref_buf restart_d restart_qn DFFHQNx1_ASAP7_75t_L")
    lines.append("Xinvrestart 0 vdd restart_qn restart_a INVx2_ASAP7_75t_L")
    lines.append("Cload restart_a 0 {10f*cap_scale}")

    lines.append(deck.UIC_OPTIONS)
    lines.append(".save v(ref_buf) v(restart) v(restart_a)")
    lines.append(f".tran 1p {(len(OFFSETS) + 1.6) * PERIOD:.4e} 0 1e-12 uic")
    lines.append(".control\nset filetype=binary\nrun\nwrite boundary.raw v(ref_buf) v(restart) v(restart_a)\n"
                 ".endc\n.end")
    return "\n".join(lines) + "\n"


def clearance(time, clock, data, output, vdd):
    """Earliest move of the logic's output after the clock that the flop still ignores, and the
    clearance of the deck's own move (LOGIC_DELAY) beyond it."""
    edges = measure.crossings(time, clock, vdd / 2, "rise")
    edges = edges[edges > PERIOD / 2][:len(OFFSETS)]
    moves = np.sort(np.concatenate([measure.crossings(time, data, vdd / 2, "rise"),
                                    measure.crossings(time, data, vdd / 2, "fall")]))
    if len(edges) != len(OFFSETS) or len(moves) != len(OFFSETS):
        raise ValueError(f"{len(edges)} clock edges and {len(moves)} moves read, {len(OFFSETS)} run")
    kept = []
    level = 0
    for edge, move in zip(edges, moves):
        # restart_a is the flop's output inverted twice, so it follows D of the edge it took
        taken = np.interp(edge + PERIOD / 2, time, output) > vdd / 2
        kept.append((move - edge, int(taken) == level))
        level = 1 - level
    # the hold limit: every later move is ignored
    earliest = None
    for offset, ignored in reversed(kept):
        if not ignored:
            break
        earliest = offset
    if earliest is None:
        raise ValueError("the flop took even the latest move")
    if all(ignored for _, ignored in kept):
        raise ValueError("the flop ignored every move: the sweep does not reach its hold limit")
    return kept, earliest, LOGIC_DELAY - earliest


def run(corner, overrides, folder):
    """Figures, failures and CPU seconds of the bench at a corner with its settings moved."""
    params = deck.corner_params(corner)
    params.update(overrides)
    vdd = params["vdd"]
    text = deck.assemble(deck_body(vdd), [], KIT, corner, overrides or None)
    _, cpu = deck.run(text, folder, "boundary")
    raw = deck.read_raw(Path(folder) / "boundary.raw")
    try:
        kept, earliest, margin = clearance(raw["time"], raw["v(ref_buf)"], raw["v(restart)"],
                                           raw["v(restart_a)"], vdd)
    except ValueError as error:
        return {}, [str(error)], cpu
    for offset, ignored in kept:
        print(f"move {offset * 1e12:+6.1f} ps after the clock: {'ignored' if ignored else 'taken'}", flush=True)
    values = {"earliest_ignored_ps": earliest * 1e12, "hold_clearance_ps": margin * 1e12}
    failures = [] if margin > 0 else [f"hold clearance {margin * 1e12:.1f} ps"]
    return values, failures, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold clearance of the restart flop at the analog boundary")
    parser.add_argument("--case", default="tt", help=", ".join(sweeps.CASES))
    args = parser.parse_args(argv)
    corner, changes = sweeps.CASES[args.case]
    print(f"boundary flop at {args.case}: {corner} {sweeps.describe(changes)}", flush=True)
    folder = deck.ROOT / "build" / "run" / "boundary_flop" / args.case
    values, failures, cpu = run(corner, changes, folder)
    for name, value in values.items():
        print(f"{name} = {value:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    for failure in failures:
        print(f"boundary flop: {failure}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
