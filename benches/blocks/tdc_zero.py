"""TDC count thresholds near zero offset"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from knitclock import deck, fits, loop  # noqa: E402

# Offsets of the sweep, divider edge less reference edge, in ps. The points at 60 and 90 ps
# give the count well past the first few stages.
NEAR_PS = [0.5, 1.0, 2.0, 3.0] + [2.0 * k for k in range(2, 13)]
FAR_PS = [60.0, 90.0]


def thresholds(cycles, side):
    """Least offset magnitude on one side, within the near points, at which each count from 1 to 3
    is first read."""
    found = {}
    for cycle in sorted(cycles, key=lambda c: abs(c["offset"])):
        if (cycle["offset"] > 0) != (side > 0) or abs(cycle["offset"]) > max(NEAR_PS) * 1.01e-12:
            continue
        for count in (1, 2, 3):
            if cycle["count"] >= count and count not in found:
                found[count] = abs(cycle["offset"]) * 1e12
    return [found.get(count) for count in (1, 2, 3)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float, default=None, help="wire_scale (default the corner's own)")
    parser.add_argument("--out", default=None, help="run folder")
    args = parser.parse_args(argv)
    params = deck.corner_params(args.corner)
    if args.wire is not None:
        params["wire_scale"] = args.wire
    folder = Path(args.out) if args.out else ROOT / "build" / "run" / args.corner / "tdc_zero"

    # run the offsets
    offsets_ps = sorted([-o for o in NEAR_PS + FAR_PS] + NEAR_PS + FAR_PS)
    print(f"tdc_zero: {len(offsets_ps)} offsets at {args.corner}, wire_scale {params['wire_scale']:g}",
          flush=True)
    cells = ["pfd"] + loop.leaves_called([fits.SPICE / "tdc.sp"])
    kit = fits.kit_cells(cells, ["tdc.sp"], fits.DETECTOR_KIT)
    text = fits.assemble(fits.tdc_deck(params["vdd"], [o * 1e-12 for o in offsets_ps]), cells, kit, params)
    try:
        _, cpu = deck.run(text, folder, "tdc")
        raw = deck.read_raw(folder / "tdc.raw")
        words = [raw[f"v(word{k})"] for k in range(fits.TDC_STEPS)]
        cycles = fits.tdc_cycles(raw["time"], raw["v(ref)"], raw["v(div)"], words, raw["v(sign)"],
                                 params["vdd"], fits.TDC_PERIOD, start=fits.TDC_FIRST - fits.TDC_PERIOD / 4)
    except (deck.SimulationError, fits.FitError) as error:
        sys.exit(f"tdc_zero: {error}")
    if len(cycles) != len(offsets_ps):
        sys.exit(f"tdc_zero: {len(cycles)} cycles read, {len(offsets_ps)} run")

    # report each reading and the thresholds
    for c in cycles:
        print(f"  offset {c['offset'] * 1e12:+6.1f} ps count {c['count']:2d} sign {c['sign']}", flush=True)
    for name, side in (("leading", 1), ("lagging", -1)):
        first = thresholds(cycles, side)
        text = ", ".join(f"{count} from {value:.1f} ps" if value is not None else f"{count} not read up to {max(NEAR_PS):.0f} ps"
                         for count, value in zip((1, 2, 3), first))
        print(f"  {name} side: count {text}", flush=True)
    print(f"  cpu {cpu:.0f} s", flush=True)


if __name__ == "__main__":
    main()
