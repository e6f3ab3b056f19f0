#!/usr/bin/env python3
"""Lock bench"""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from knitclock import deck, loop, measure  # noqa: E402

# Comparisons after the release in the whole transistor loop. The transistor loop lags the
# model by one to two comparisons and came within 20 ps only at comparison 12 to 13 at tt, so
# with 28 comparisons the first of the last 16 was still on its slope (19.9, 18.3 and 20.7 ps
# at largest steps of 2, 2.5 and 3 ps). It runs 32, as the settling run does.
CLOSED_CYCLES = 32
# Comparisons of the closed transistor run of the two-run form
IN_LOCK_CYCLES = 10
# Comparisons of the two-run form's settling run. It settles more slowly than the whole
# transistor loop (at ff it read 26.8 ps at comparison 10, where the ten-cycle transistor run
# read 15.2 ps), and after 28 comparisons the first of the last 16 was still 20.2 ps on its
# slope, so it runs four more.
SETTLING_CYCLES = 32
# The open run ends this long after the reference edge that follows the release, which leaves
# room for the first divider edge within the 0.25 ns restart window.
OPEN_MARGIN = 0.75e-9
# The loop needs a higher fine code than the band table for the same output, by 5.26, 4.16
# and 6.32 LSB at tt, ss and ff in the open runs of the lock bench at 8.0 GHz on the circuits
# with the 480-fin ring loads (79.81 for 74.55, 77.06 for 72.91 and 88.09 for 81.77, f3a4911);
# the band table comes from the oscillator deck at 1.5 ps. Going to the loop runs' largest
# steps from 2 ps had moved the in-loop code by 0.26, 0.21 and 0.09 LSB, so most of the offset
# is the loop's own (supply network, loads and code buffers), not measured further. A first
# try that misses costs a whole open run (about 250 s of CPU).
IN_LOOP_OFFSET = {"tt": 5.26, "ss": 4.16, "ff": 6.32}
# open runs that may be spent finding the fine code whose LSB holds the target
ATTEMPTS = 3
# Corners whose whole transistor loop passes 30 minutes of CPU take the two-run form
TWO_RUN_CORNERS = ("ss", "ff")
# The power row is set at typical, and the routed logic power is timed at typical libraries
POWER_CORNERS = ("tt",)
SAVED = ["ref_buf", "restart_a", "enable_a", "div", "up", "dn",
         "xdco.ring1p", "xdco.ring1n", "xdco.cs1", "xdco.cs2"] + loop.bus("fine", 7)
FINE_NODES = [f"xip.{name}" for name in loop.bus("fine", 7)]
KIT_AT_BOUNDARY = {"BUFx2_ASAP7_75t_L", "BUFx4_ASAP7_75t_L"}


def cpu_used():
    """CPU seconds of this process and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class Ledger:
    """CPU seconds of each part of the bench."""

    def __init__(self):
        self.started = cpu_used()
        self.mark = self.started
        self.parts = []

    def close(self, name):
        now = cpu_used()
        self.parts.append((name, now - self.mark))
        print(f"{name}: {now - self.mark:.1f} s of CPU", flush=True)
        self.mark = now

    def total(self):
        """CPU seconds of the whole bench process and its simulations."""
        return cpu_used()


def imported(name):
    """A module of the model side, or a failure that names it."""
    try:
        return __import__(f"knitclock.{name}", fromlist=[name])
    except ImportError as error:
        raise deck.SimulationError(f"knitclock/{name}.py cannot be imported ({error})") from error


def model_gains(result):
    """KP and KI words that the model's calibration chose, from a cold start's result."""
    try:
        kp, ki = result["kp"], result["ki"]
    except (KeyError, TypeError) as error:
        raise deck.SimulationError(f"the model's cold start gave no chosen gains ({error})") from error
    if kp is None or ki is None:
        raise deck.SimulationError("the model's cold start never read KP and KI back")
    if result.get("calibration_failed"):
        print("model cold start: calibration failed, so KP and KI are the logic's defaults", flush=True)
    return loop.gain_word(kp), loop.gain_word(ki)


def measured_band(fits, band, what):
    """Fail unless the fits measured the band's ends, since its gains and law would otherwise come
    from an estimated band."""
    if band not in fits["measured_bands"]:
        raise deck.SimulationError(f"{what} is in band {band}, but the block fits measured the ends of band "
                                   f"{', '.join(str(b) for b in fits['measured_bands'])} and estimated the rest")


def whole_loop_parts():
    """Leaf cells and kit cells of the whole transistor loop."""
    upper = [loop.SPICE / name for name in loop.UPPER]
    cells = loop.leaves_called(upper)
    kit = set(loop.kit_cells_used(upper + [deck.NETLISTS / f"{cell}.sp" for cell in cells]))
    return cells, sorted(kit | KIT_AT_BOUNDARY)


def open_run(band, fine, m, kp, ki, vdd, cells, kit, offset):
    """In-loop preset that holds the target, the release, and the first error of the open loop.

    The first try is the table's code moved by the in-loop offset, and each further try takes
    the whole part of the preset that the last one found.
    """
    target = loop.target_hz(m)
    whole = int(np.clip(np.floor(fine + offset), 0, 126))
    for attempt in range(ATTEMPTS):
        writes = loop.open_writes(band, whole, m, kp, ki)
        stop = loop.boundary_release_time(writes) + loop.REF_PERIOD + OPEN_MARGIN
        text = loop.loop_deck("knitclock", writes, vdd, stop, saved=SAVED)
        raw, _ = loop.run_loop(deck.assemble(text, cells, kit), f"lock_open_{attempt}")
        release = loop.release_time(raw, vdd)
        preset = in_loop_code(raw, release, whole, target, vdd, f"open run {attempt}")
        at_end = (whole == 0 and preset < 0) or (whole == 126 and preset >= 127)
        if whole <= preset < whole + 1 or at_end:
            break
        whole = int(np.clip(np.floor(preset), 0, 126))
    else:
        raise deck.SimulationError(f"no fine code brackets {target / 1e9:.2f} GHz in the loop "
                                   f"after {ATTEMPTS} open runs")
    preset = float(np.clip(preset, whole, whole + 0.99998))
    latency, periods = loop.first_error(raw, vdd, release, "xip.div")
    print(f"open run at fine {whole}: release at {release * 1e9:.3f} ns, first error "
          f"{latency * 1e12:.1f} ps after {periods} output periods", flush=True)
    return preset, release, latency


def in_loop_code(raw, release, whole, target, vdd, name):
    """Fine code, with its fraction, that holds the target in the loop.

    The output is read before the release at whole + 1 and at whole, the two codes that the
    preset writes hold in turn.
    """
    t, clock = raw["time"], raw["v(clk_out)"]
    high_from = loop.write_time(loop.HIGH_CODE_WRITE) + 1e-9
    low_from = loop.write_time(loop.LOW_CODE_WRITE) + 1e-9
    if not release > low_from + 2e-9:
        raise deck.SimulationError(f"release at {release * 1e9:.3f} ns leaves no time at fine {whole}")
    early = t < low_from - 1e-9
    above = measure.frequency(t[early], clock[early], vdd / 2, skip=high_from)
    below = measure.frequency(t[t < release], clock[t < release], vdd / 2, skip=low_from)
    if not above > below:
        raise deck.SimulationError(f"fine code {whole + 1} is not faster than {whole}: "
                                   f"{above / 1e9:.5f} against {below / 1e9:.5f} GHz")
    code = whole + (target - below) / (above - below)
    print(f"{name}: fine {whole} gives {below / 1e9:.5f} GHz, {whole + 1} gives "
          f"{above / 1e9:.5f} GHz in the loop; {target / 1e9:.2f} GHz at {code:.4f}", flush=True)
    return code


def closed_run(band, preset, m, kp, ki, step, release, latency, periods, vdd, cells, kit, name):
    """The whole transistor loop from the preset, with the reference moved to give the step.

    The run ends the given count of reference periods after the release.
    """
    shift = latency - step
    writes = loop.preset_writes(band, preset, m, kp, ki)
    stop = release + periods * loop.REF_PERIOD
    text = loop.loop_deck("knitclock", writes, vdd, stop, shift=shift, shift_after=release, saved=SAVED)
    raw, _ = loop.run_loop(deck.assemble(text, cells, kit), name)
    seen = loop.release_time(raw, vdd)
    if abs(seen - release) > 0.5e-9:
        raise deck.SimulationError(f"closed run released at {seen * 1e9:.3f} ns, "
                                   f"not at the open run's {release * 1e9:.3f} ns")
    print(f"{name}: reference moved by {shift * 1e12:.1f} ps after the release at {seen * 1e9:.3f} ns",
          flush=True)
    return raw, seen


def write_cycles(name, series, model_ps=None):
    """Per-cycle record of a run, with the model's errors beside it where there are some."""
    table = deck.workdir(name) / "cycles.csv"
    with open(table, "w") as handle:
        handle.write("# cycle, divider edge time ns, detector phase error ps, fine code, model error ps\n")
        for k, (when, error, fine_code) in enumerate(zip(series["time_ns"], series["error_ps"], series["fine"])):
            model = f"{model_ps[k]:.2f}" if model_ps is not None and k < len(model_ps) else "nan"
            handle.write(f"{k}, {when:.4f}, {error:.2f}, {fine_code}, {model}\n")
    print(f"per-cycle record in {table}", flush=True)


def report(figures, sources, ledger):
    """Print every figure, one a line, with the run that made it above it."""
    figures["cpu_s"] = ledger.total()
    sources["cpu_s"] = "the whole bench: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in ledger.parts)
    for name, value in figures.items():
        print(f"  ({name}: {sources[name]})")
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def lock_bench(corner, m, step, two_run):
    ledger = Ledger()
    params = deck.corner_params()
    vdd = params["vdd"]
    target = loop.target_hz(m)
    form = "two-run form" if two_run else "whole transistor loop"
    print(f"lock bench at {params['name']}: vdd {vdd} V, {params['temp']} C, channel M {m} "
          f"({target / 1e9:.1f} GHz), step {step * 1e12:.1f} ps, {form}", flush=True)
    fits_module = imported("fits")
    model = imported("model")

    # read the routed logic power before the long runs
    logic = None
    if corner in POWER_CORNERS:
        power_module = imported("logic_power")
        power_module.check_fresh()
        logic = power_module.read()
        print(f"routed logic power: {logic['logic_power_mw']:.3f} mW at a toggle rate of {logic['activity']:g}, "
              f"from {logic['report']}", flush=True)

    # fit the blocks at this corner, the oscillator only next to the target
    fits = fits_module.measure_near_blocks(params, target=target)
    print(f"fits: TDC step {fits['tdc_step_s'] * 1e12:.2f} ps, slope sign {fits['tdc_slope_sign']}, "
          f"restart offset {fits['restart_offset_s'] * 1e12:.1f} ps", flush=True)
    ledger.close("block fits near the target band on transistors")

    # take the gains that the model's calibration chooses
    start = model.cold_start(fits, m, 0.0)
    kp, ki = model_gains(start)
    print(f"model cold start at channel M {m}: calibrated K {start.get('calibrated_k', float('nan')):.4f}, "
          f"true K {start.get('true_k', float('nan')):.4f}, KP {kp:#06x}, KI {ki:#06x}", flush=True)
    measured_band(fits, start.get("band"), "the model cold start's last code")
    ledger.close("model cold start")

    # find the in-loop preset on transistors
    band, table_fine = loop.preset_from_table(fits["band_low_hz"], fits["band_high_hz"], target)
    print(f"band table: band {band}, fine {table_fine:.3f} for {target / 1e9:.1f} GHz", flush=True)
    measured_band(fits, band, "the preset")
    cells, kit = whole_loop_parts()
    offset = IN_LOOP_OFFSET.get(corner, np.mean(list(IN_LOOP_OFFSET.values())))
    cycles = IN_LOCK_CYCLES if two_run else CLOSED_CYCLES
    name = "lock_in_lock" if two_run else "lock_all"
    preset, release, latency = open_run(band, table_fine, m, kp, ki, vdd, cells, kit, offset)
    ledger.close("open run on transistors")

    # Run the loop on transistors from the preset. The ten-cycle run of the two-run form gets
    # half a period more, so its spur record holds the 40 ns that resolve the reference offset.
    periods = cycles + 1.5 if two_run else cycles + 1.0
    raw, release = closed_run(band, preset, m, kp, ki, step, release, latency, periods,
                              vdd, cells, kit, name)
    settle = 0 if two_run else 12
    series, measured = loop.measure_lock(raw, vdd, release, "xip.div", FINE_NODES, m=m, least=cycles,
                                         settle_cycles=settle)
    doubled = loop.doubling(raw, vdd, release, settle_cycles=settle + 1)
    ledger.close("ten-cycle run on transistors" if two_run else "closed run on transistors")

    # phase step in the model from the same frequency and first error
    model_ps = np.asarray(model.phase_step(fits, band, table_fine, kp, ki, series["error_ps"][0] * 1e-12,
                                           cycles, m=m), dtype=float) * 1e12
    agreement = loop.agreement_pct(series["error_ps"], model_ps, series["error_ps"][0], cycles)
    write_cycles(name, series, model_ps)
    ledger.close("model phase step")

    # take the step and the settled error from the settling run in the two-run form
    settling_ps = None
    if two_run:
        settling = model.settling_run(fits, band, table_fine, kp, ki, step, SETTLING_CYCLES, m=m)
        settling_ps = np.asarray(settling, dtype=float) * 1e12
        print("settling run: " + " ".join(f"{value:.1f}" for value in settling_ps) + " ps", flush=True)
        ledger.close("settling run, behavioural oscillator and dividers with transistor PFD and TDC")
    figures, sources = loop.lock_figures(measured, name, settle, agreement, settling_ps)
    sources["agreement_pct"] += f", first {cycles} comparisons"
    for key, value in doubled.items():
        figures[key] = value
        sources[key] = f"the {name} run, whole transistor loop, from {settle + 1} reference cycles after the release"

    # add the routed logic to the locked run's analog supply power
    if logic is not None:
        figures["logic_power_mw"] = logic["logic_power_mw"]
        sources["logic_power_mw"] = (f"routed logic at typical, toggle rate {logic['activity']:g}, "
                                     f"{logic['report']} (make flow)")
        figures["power_mw"] = power_module.total(figures["analog_power_mw"], logic)
        sources["power_mw"] = (f"analog_power_mw {figures['analog_power_mw']:.3f} mW of the locked run on "
                               f"transistors plus logic_power_mw {logic['logic_power_mw']:.3f} mW of the routed logic")
    else:
        print(f"power_mw not given at {corner}: the power row is set at typical", flush=True)

    # count the devices of the loop
    netlist = deck.netlist_text(cells, kit) + "".join((loop.SPICE / part).read_text() for part in loop.UPPER)
    figures["devices"] = loop.count_devices(netlist, "knitclock")
    sources["devices"] = "whole transistor loop netlist"
    report(figures, sources, ledger)


def main():
    parser = argparse.ArgumentParser(description="closed loop from preset codes with a phase step")
    parser.add_argument("--mode", choices=["lock", "model"], default="lock",
                        help="model runs the model bench alone")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--m", type=int, default=loop.M, help="channel M, 10 to 16")
    parser.add_argument("--step", type=float, default=loop.STEP * 1e12, help="phase step, ps, either sign")
    parser.add_argument("--form", choices=["auto", "whole", "two-run"], default="auto",
                        help="whole transistor loop or two-run form; auto picks by corner")
    args = parser.parse_args()
    if args.corner:
        deck.select_corner(args.corner)
    if args.mode == "model":
        return imported("model").bench_main()
    loop.target_hz(args.m)
    if not abs(args.step) >= 1.0:
        raise ValueError(f"step of {args.step} ps is too small to measure")
    corner = deck.corner_name()
    two_run = args.form == "two-run" or (args.form == "auto" and corner in TWO_RUN_CORNERS)
    lock_bench(corner, args.m, args.step * 1e-12, two_run)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"lock bench failed: {error}", flush=True)
        sys.exit(1)
