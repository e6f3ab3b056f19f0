#!/usr/bin/env python3
"""Bias start bench"""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from knitclock import bias_start, deck, headroom  # noqa: E402


def dco_margins(head, folder, filter_vsg):
    """Ring and doubler tail margins in volts by end code and device, and their CPU seconds,
    with the filter capacitor starting at vdd less filter_vsg, this start's own settled gate."""
    head += f".param {deck.FILTER_PARAM}={filter_vsg:.6f}\n"
    results, seconds = headroom.dco_margins(head, folder)
    return {f"band {band} fine {fine} {label}": margin
            for (band, fine), found in results.items() for label, margin in found.items()}, seconds


def print_margins(label, rows, thermal):
    print(f"mirror margins at {label}: Vds less the larger of vdssat and 4kT/q ({thermal * 1e3:.1f} mV)", flush=True)
    for row in sorted(rows, key=lambda row: row["margin"]):
        print(f"  {row['cell']:15s} {row['name']:15s} {row['ids'] * 1e6:9.2f} uA  Vds {row['vds'] * 1e3:6.1f} mV  "
              f"vdssat {row['vdssat'] * 1e3:6.1f} mV  margin {row['margin'] * 1e3:6.1f} mV", flush=True)


def reenable(head, corner, length_us, begin_us):
    """Start with enable dropped once inside the window, and report the second start."""
    folder = deck.workdir(f"bias_start_reset/{begin_us:g}us_{length_us:g}us")
    print(f"bias start at {corner} with a reset: enable falls {begin_us:.3f} us after the first enable for "
          f"{length_us * 1e3:.0f} ns, with filter_boost and filter_bypass high in reset, then a whole window "
          f"from the second enable; reltol {bias_start.RELTOL:g}", flush=True)

    # Run the start with the reset
    try:
        found = bias_start.start(head, folder, reset=(begin_us * 1e-6, length_us * 1e-6))
    except (deck.SimulationError, ValueError) as error:
        print(f"bias start with a reset failed: {error}", flush=True)
        return 1
    lsb = found["lsb"]
    print(f"filter_boost falls {found['boost_off'] * 1e6:.3f} us and filter_bypass {found['bypass_off'] * 1e6:.3f} us "
          f"after the second enable; fine LSB {lsb * 1e6:.4f} uA, final tail current {found['final'] * 1e3:.6f} mA",
          flush=True)

    # Report the tail current around the reset and after the second enable
    length = length_us * 1e-6
    for moment in (-length - 1e-9, -length / 2, -1e-9, 0.1e-6, 0.2e-6, 0.3e-6, found["boost_off"], 0.5e-6,
                   found["bypass_off"], 1e-6, 2e-6):
        error = float(np.interp(moment, found["time"], found["error_lsb"]))
        print(f"  {moment * 1e6:+7.3f} us from the second enable: {error:+10.3f} LSB", flush=True)
    settle = found["settle"]
    if settle is None:
        print("the tail current ends outside 0.5 LSB of its final value", flush=True)
    else:
        print(f"within {bias_start.SETTLE_LSB} LSB of the final value from {settle * 1e6:.3f} us after the second "
              f"enable", flush=True)
    print(f"at the opening the tail current is {found['open_error_lsb']:+.4f} LSB from its final value", flush=True)

    # Print the figures
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {sum(found['cpu'].values()) + own.ru_utime + own.ru_stime:.1f}")
    if settle is not None:
        print(f"reset_settle_us = {settle * 1e6:.4f}")
    print(f"reset_open_step_lsb = {abs(found['open_error_lsb']):.4f}")
    return 0 if settle is not None and settle <= found["bypass_off"] else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="bias generator and tail DAC from enable through the filter's start path")
    parser.add_argument("--corner", default=None, help="corner of a local run (default SIGNOFF_CORNER or tt)")
    parser.add_argument("--reset-us", type=float, default=None,
                        help="drop enable for this long inside the window and judge the second start instead")
    parser.add_argument("--reset-at-us", type=float, default=0.3,
                        help="time from the first enable at which enable drops (default 0.3)")
    args = parser.parse_args(argv)
    if args.corner:
        if "SIGNOFF_CORNER" in os.environ and args.corner != deck.corner_name():
            sys.exit(f"--corner {args.corner} disagrees with SIGNOFF_CORNER")
        deck.select_corner(args.corner)
    corner = deck.corner_name()
    head = deck.header()
    if args.reset_us is not None:
        return reenable(head, corner, args.reset_us, args.reset_at_us)
    folder = deck.workdir("bias_start")
    band, fine = bias_start.CODE
    print(f"bias start at {corner}: bias_generator and tail_dac from enable, band {band} fine {fine} (the first "
          f"band trial's fine code), ring tails held at {bias_start.CS_FRACTION} of the supply, reltol "
          f"{bias_start.RELTOL:g}", flush=True)

    # Run the start and the operating points
    try:
        found = bias_start.start(head, folder)
    except (deck.SimulationError, ValueError) as error:
        print(f"bias start bench failed: {error}", flush=True)
        return 1
    lsb = found["lsb"]
    period = bias_start.REFERENCE_PERIOD
    print(f"window: boost {found['boost_cycles']} and bypass {found['window_cycles']} reference cycles of "
          f"{period * 1e9:.0f} ns, counted from the reset synchroniser's release {bias_start.SYNCHRONISER_CYCLES} "
          f"cycles after enable, so filter_boost falls {found['boost_off'] * 1e6:.3f} us and filter_bypass "
          f"{found['bypass_off'] * 1e6:.3f} us after enable", flush=True)
    print(f"supply {found['vdd']:.3f} V, {found['temp']:g} C; fine LSB {lsb * 1e6:.4f} uA from the operating points "
          f"at band {band} fine 0 and 127", flush=True)

    # Report the start against the final value
    print(f"final tail current {found['final'] * 1e3:.6f} mA, extrapolated from the last "
          f"{bias_start.TAIL_SPAN * 1e6:.1f} us of the run, {found['correction'] / lsb:+.4f} LSB from its last "
          f"point; the operating point reads {(found['dc_final'] - found['final']) / lsb:+.4f} LSB from it", flush=True)
    for moment in (0.1e-6, 0.2e-6, 0.3e-6, found["boost_off"], 0.5e-6, found["bypass_off"], 1e-6, 2e-6, 4e-6):
        error = float(np.interp(moment, found["time"], found["error_lsb"]))
        print(f"  {moment * 1e6:6.3f} us after enable: {error:+10.3f} LSB", flush=True)
    settle = found["settle"]
    if settle is None:
        print("the tail current ends outside 0.5 LSB of its final value", flush=True)
    else:
        print(f"within {bias_start.SETTLE_LSB} LSB of the final value from {settle * 1e6:.3f} us after enable", flush=True)

    # Report what the opening does to the gate
    gate_part = (found["dc_final"] - found["dc_bypassed"]) / lsb
    boost_offset = (found["dc_boosted"] - found["dc_bypassed"]) / lsb
    print(f"at the opening the tail current is {found['open_error_lsb']:+.4f} LSB from its final value", flush=True)
    print(f"gate current of the devices on pfilter {found['gate_current'] * 1e9:+.4f} nA, pfilter {found['gate_step'] * 1e6:+.2f} uV "
          f"from pgain, so the operating points with the bypass open and closed differ by {gate_part:+.4f} LSB", flush=True)
    print(f"boost offset: the operating point with the boost on reads {boost_offset:+.4f} LSB from the bypass alone",
          flush=True)

    # Report the mirrors' margins
    print_margins(f"band {band} fine {fine}", found["margins"]["code"], found["thermal"])
    print_margins(f"band {bias_start.TOP_CODE[0]} fine {bias_start.TOP_CODE[1]}", found["margins"]["top"], found["thermal"])
    least = min(found["margins"]["code"] + found["margins"]["top"], key=lambda row: row["margin"])
    print(f"least margin of the bias and DAC mirrors: {least['cell']} {least['name']}, {least['margin'] * 1e3:.1f} mV",
          flush=True)

    # Report the ring's and the doubler's tails, from the gate this start settled to
    filter_vsg = found["vdd"] - found["pfilter_final"]
    print(f"ring and doubler tails with the filter capacitor at this start's final gate, {filter_vsg * 1e3:.2f} mV "
          f"below vdd", flush=True)
    try:
        tails, found["cpu"]["tails"] = dco_margins(head, deck.workdir("bias_start/tails"), filter_vsg)
    except (deck.SimulationError, ValueError) as error:
        print(f"bias start bench failed: ring and doubler tail margins: {error}", flush=True)
        return 1
    for name, margin in sorted(tails.items(), key=lambda item: item[1]):
        print(f"  tail {name:40s} margin {margin * 1e3:6.1f} mV", flush=True)

    # Print the figures
    for name, seconds in found["cpu"].items():
        print(f"{name}: CPU {seconds:.1f} s", flush=True)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"bench python: CPU {own.ru_utime + own.ru_stime:.1f} s", flush=True)
    print(f"cpu_s = {sum(found['cpu'].values()) + own.ru_utime + own.ru_stime:.1f}")
    print(f"window_us = {found['window_cycles'] * period * 1e6:.4f}")
    print(f"boost_us = {found['boost_cycles'] * period * 1e6:.4f}")
    if settle is not None:
        print(f"settle_us = {settle * 1e6:.4f}")
    print(f"open_step_lsb = {abs(found['open_error_lsb']):.4f}")
    print(f"gate_step_lsb = {gate_part:.4f}")
    print(f"boost_offset_lsb = {boost_offset:.4f}")
    print(f"gate_current_na = {found['gate_current'] * 1e9:.4f}")
    print(f"lsb_ua = {lsb * 1e6:.4f}")
    print(f"headroom_mv = {least['margin'] * 1e3:.2f}")
    print(f"tail_headroom_mv = {min(tails.values()) * 1e3:.2f}")
    return 0 if settle is not None else 1


if __name__ == "__main__":
    sys.exit(main())
