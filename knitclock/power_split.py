"""Supply power by block"""

import argparse
import platform
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from knitclock import deck, fits, loop, measure, results

ROOT = deck.ROOT
SPICE = ROOT / "spice"
DATASHEET = ROOT / "doc" / "datasheet.rst"
START = ".. power by block: written by python3 -m knitclock.power_split"
END = ".. end of the power by block"

CELLS = ["ring_stage", "tail_dac", "bias_generator", "doubler_amp", "cml_to_cmos", "output_buffer",
         "tspc_divide2", "tspc_flop_reset", "tspc_flop_set", "tspc_tap_flop", "tap_decode",
         "divider_inverter", "pfd", "tdc_stage", "tdc_start_stop", "tdc_sign_delay"]
UPPER = ["divider.sp", "tdc.sp"]
CODE_BUFFER = "BUFx2_ASAP7_75t_L"
M = 16
REF_PERIOD = loop.REF_PERIOD
FIRST_EDGE = 1e-9
EDGE = 30e-12
# Restart falls just after the second reference edge, as the logic's flop releases it
RELEASE = FIRST_EDGE + REF_PERIOD + 50e-12
# Move the reference edges after the release by 90 ps, as the lock bench moves them for its
# step, so that the divider edges meet them within a few ps at tt as in lock. Unmoved, the
# detector compared edges 93 ps apart and the converter ran near saturation.
SHIFT = 90e-12
REFERENCE_EDGES = 5
# Measure two whole reference periods that start just before the first divider edge
WINDOW_START = FIRST_EDGE + 2 * REF_PERIOD + SHIFT - 0.1e-9
WINDOW_PERIODS = 2
STOP = WINDOW_START + WINDOW_PERIODS * REF_PERIOD + 0.1e-9


def reference_points(vdd):
    """PWL points of the reference: rising edges on a 4 ns grid, moved by SHIFT after the release.

    Each edge starts on the grid and lasts EDGE, as a pulse source's edges do. With edges
    centred on the grid the run stopped with a time step too small in divider_m's first flop
    at the corner of a falling edge.
    """
    points = [(0.0, 0.0)]
    for k in range(REFERENCE_EDGES):
        rise = FIRST_EDGE + k * REF_PERIOD
        rise += SHIFT if rise > RELEASE else 0.0
        fall = rise + REF_PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return points

# supply source, block, plan group; the plan's budget in mW by group at 8.0 GHz, typical
SUPPLIES = [
    ("vring", "tail_dac and both ring_stage", "ring and tail DAC"),
    ("vdoubler", "doubler_amp", "doubler_amp"),
    ("vconverter", "cml_to_cmos", "cml_to_cmos and output_buffer"),
    ("voutput", "output_buffer into 20 fF", "cml_to_cmos and output_buffer"),
    ("vdivide2", "tspc_divide2", "dividers"),
    ("vdivider", "divider_m at M = 16", "dividers"),
    ("vpfd", "pfd", "pfd and tdc"),
    ("vtdc", "tdc", "pfd and tdc"),
    ("vbias", "bias_generator", "bias_generator"),
    ("vreference", "reference buffer (BUFx2, BUFx4)", "kit buffers at the boundary"),
    ("vcodes", "code, restart and enable buffers (18 BUFx2)", "kit buffers at the boundary"),
]
BUDGET_MW = {"ring and tail DAC": 10.0, "doubler_amp": 1.5, "cml_to_cmos and output_buffer": 2.5,
             "dividers": 1.5, "pfd and tdc": 0.5, "bias_generator": 0.3}
LOGIC_BUDGET_MW = 4.0


def average(time, values, begin, end):
    """Time average of a sampled waveform from begin to end, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not end > begin:
        raise ValueError(f"the window {begin:.4g} to {end:.4g} s is empty")
    if time.size < 2 or time[0] > begin or time[-1] < end:
        raise ValueError(f"the record does not cover {begin:.4g} to {end:.4g} s")
    inside = (time > begin) & (time < end)
    t = np.concatenate([[begin], time[inside], [end]])
    v = np.concatenate([[np.interp(begin, time, values)], values[inside], [np.interp(end, time, values)]])
    return float(np.trapezoid(v, t) / (end - begin))


def supply_power_mw(current_a, vdd):
    """Power that a voltage source delivers, in mW, from its mean branch current.

    ngspice gives a source that delivers current a negative branch current, so a block that
    draws 1 mA from 0.7 V reads -1 mA and 0.7 mW.
    """
    power = -current_a * vdd * 1e3
    if not np.isfinite(power):
        raise ValueError(f"current {current_a!r} A gives no power")
    return float(power)


def grouped(blocks):
    """Block powers summed by the plan's groups, in the order they first appear, and the total."""
    groups = {}
    for source, _, group in SUPPLIES:
        if source not in blocks:
            raise ValueError(f"no power for supply {source}")
        groups[group] = groups.get(group, 0.0) + blocks[source]
    return groups, float(sum(blocks[source] for source, _, _ in SUPPLIES))


def code_for(params, folder):
    """Band and fine code nearest 8.0 GHz, found as the lock bench's fits find it, and CPU seconds."""
    scan, cpu = fits.band_scan(params, folder / "scan")
    band, bands = fits.scan_choice(scan)
    codes = [(measured, fine) for measured in bands for fine in (0, 127)]
    lead = [(bands[0] - 1, 127)] if bands[0] > 0 else []
    t, clk, ring, used = fits.oscillator_run(params, folder / "ends", lead + codes, fits.BAND_SEGMENT)
    cpu += used
    rates = fits.code_table(t, clk, ring, params["vdd"], codes, fits.BAND_SEGMENT, fits.BAND_SETTLE,
                            first=len(lead))
    low, high = fits.estimated_table(scan, {b: (rates[(b, 0)], rates[(b, 127)]) for b in bands}, band)
    return fits.nearest_code(low, high), cpu


def deck_body(band, fine, vdd):
    """The chip's blocks and loads, each block on its own supply, open loop at one code."""
    bits = fits.code_bits(band, fine)
    names = loop.bus("band", 4) + loop.bus("fine", 7)
    lines = ["power by block at one code"]
    for name in UPPER:
        lines.append(f".include {SPICE / name}")

    # one supply a block
    lines.append("")
    for source, _, _ in SUPPLIES:
        lines.append(f"{source.capitalize()} vdd_{source[1:]} 0 {{vdd}}")

    # reference through the source resistance of the loop decks and the kit buffers
    lines.append(f"Vref ref_source 0 {loop.pwl(reference_points(vdd))}")
    lines.append(f"Rref ref_source ref {{{loop.REF_SOURCE_OHMS}*res_scale}}")
    lines.append("Xref1 0 vdd_reference ref ref_mid BUFx2_ASAP7_75t_L")
    lines.append("Xref2 0 vdd_reference ref_mid ref_buf BUFx4_ASAP7_75t_L")

    # code, channel, restart and enable bits through one kit buffer each
    levels = dict(zip(names, bits))
    levels.update(zip(loop.bus("m", 5), fits.m_bits(M)))
    for name, bit in levels.items():
        lines.append(f"V{name} {name}_in 0 {vdd * bit:.4f}")
        lines.append(f"Xbuf{name} 0 vdd_codes {name}_in {name}_a {CODE_BUFFER}")
    lines.append(f"Vrestart restart_in 0 pwl(0 {vdd} {RELEASE:.4e} {vdd} {RELEASE + EDGE:.4e} 0)")
    lines.append(f"Xbufrestart 0 vdd_codes restart_in restart_a {CODE_BUFFER}")
    lines.append(f"Venable enable_in 0 {vdd}")
    lines.append(f"Xbufenable 0 vdd_codes enable_in enable_a {CODE_BUFFER}")

    # oscillator as the dco subcircuit wires it
    code = " ".join(f"{name}_a" for name in names)
    lines += [
        "Xbias enable_a iref bias vdd_bias 0 bias_generator",
        f"Xdac {code} 0 0 iref tail vdd_ring 0 tail_dac",
        "Xstage1 ring1p ring1n ring2p ring2n cs1 tail vdd_ring 0 ring_stage",
        "Xstage2 ring2p ring2n ring1n ring1p cs2 tail vdd_ring 0 ring_stage",
        "Xdoubler cs1 cs2 doubledp doubledn bias vdd_doubler 0 doubler_amp",
        "Xconverter doubledp doubledn cmos vdd_converter 0 cml_to_cmos",
        "Xbuffer cmos clk_out vdd_output 0 output_buffer",
        f"Cload clk_out 0 {{{loop.LOAD}*cap_scale}}",
    ]

    # dividers, detector and the logic's capture loads as the top level wires them
    words = " ".join(loop.bus("word", 16))
    lines += [
        "Xhalf clk_out restart_a clk_half vdd_divide2 0 tspc_divide2",
        "Xcount clk_half m4_a m3_a m2_a m1_a m0_a restart_a div vdd_divider 0 divider_m",
        "Xpfd ref_buf div restart_a up dn vdd_pfd 0 pfd",
        f"Xtdc up dn restart_a {words} sign vdd_tdc 0 tdc",
    ]
    for node in loop.bus("word", 16) + ["sign", "up", "dn"]:
        lines.append(f"Cload{node} {node} 0 {{0.59f+1f*wire_scale}}")

    # start the ring off balance and run as the loop decks do
    lines.append(loop.RING_KICK.format(prefix=""))
    lines.append(deck.FILTER_START.format(prefix=""))
    lines.append(deck.UIC_OPTIONS)
    saved = ["v(clk_out)", "v(ref_buf)", "v(div)"] + [f"i({source})" for source, _, _ in SUPPLIES]
    lines.append(f".save {' '.join(saved)}")
    lines.append(f".tran 1p {STOP:.4e} 0 {loop.largest_step(deck.corner_params()['process']):.3e} uic")
    lines.append(f".control\nset filetype=binary\nrun\nwrite split.raw {' '.join(saved)}\n.endc\n.end")
    return "\n".join(lines) + "\n"


def measure_split(raw, vdd):
    """Power of every supply over the window, the output frequency and the detector errors."""
    t = raw["time"]
    blocks = {source: supply_power_mw(average(t, raw[f"i({source})"], WINDOW_START, WINDOW_START
                                              + WINDOW_PERIODS * REF_PERIOD), vdd)
              for source, _, _ in SUPPLIES}
    clk_hz = measure.frequency(t, raw["v(clk_out)"], vdd / 2, skip=WINDOW_START)
    ref_edges = measure.crossings(t, raw["v(ref_buf)"], vdd / 2, "rise")
    div_edges = measure.crossings(t, raw["v(div)"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > WINDOW_START]
    div_edges = div_edges[div_edges > WINDOW_START]
    if len(div_edges) < WINDOW_PERIODS or len(ref_edges) < WINDOW_PERIODS:
        raise deck.SimulationError(f"{len(div_edges)} divider and {len(ref_edges)} reference edges in the window, "
                                   f"{WINDOW_PERIODS} needed")
    errors = [float(d - r) for r, d in zip(ref_edges[:WINDOW_PERIODS], div_edges[:WINDOW_PERIODS])]
    return blocks, clk_hz, errors


def commit():
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise deck.SimulationError(f"no commit for the record: {error}") from error
    return found + (" with local changes" if dirty else "")


def processor():
    for line in Path("/proc/cpuinfo").read_text().splitlines():
        if line.startswith("model name"):
            return line.split(":", 1)[1].strip()
    return platform.processor() or "unknown processor"


def microwatts(power_mw):
    """A block's power in µW, to three figures or to 0.01 µW."""
    value = power_mw * 1e3
    if abs(value) >= 100:
        return f"{value:,.0f} µW"
    return f"{value:.1f} µW" if abs(value) >= 1 else f"{value:.2f} µW"


def table(blocks, locked_mw, code, clk_hz, errors, cpu, made):
    """RST text of the block powers, the plan's budget and the comparison with the locked run."""
    groups, total = grouped(blocks)
    lines = [START, "", f"These figures are written by ``python3 -m knitclock.power_split`` ({made}).", ""]
    lines += [".. list-table:: Supply power by block at tt, 8.0 GHz code, schematic transistors",
              "   :header-rows: 1", "   :widths: 40 30 15 15", "",
              "   * - Block", "     - Group", "     - Power", "     - Group budget"]
    shown = set()
    for source, block, group in SUPPLIES:
        budget = BUDGET_MW.get(group)
        if group in shown:
            cell = ""
        else:
            cell = f"{budget:.1f} mW" if budget is not None else "not budgeted"
            shown.add(group)
        lines += [f"   * - {block}", f"     - {group}", f"     - {microwatts(blocks[source])}",
                  f"     - {cell}" if cell else "     -"]
    budget = sum(BUDGET_MW.values())
    lines += ["   * - sum", "     -", f"     - {total:.2f} mW",
              f"     - {budget:.1f} mW ({budget + LOGIC_BUDGET_MW:.1f} mW with the logic)"]
    lines.append("")
    compared = " and ".join(f"{e * 1e12:.0f}" for e in errors)
    lines.append(f"The code was band {code[0]} fine {code[1]}, which gave {clk_hz / 1e9:.3f} GHz at clk_out. "
                 f"Power is the mean over two reference periods ({WINDOW_PERIODS * REF_PERIOD * 1e9:.0f} ns), "
                 f"in which the detector compared edges {compared} ps apart.")
    lines.append(f"The command took {cpu:.0f} s of CPU, with one thread for each ngspice run ({processor()}).")
    if locked_mw is not None:
        lines.append(f"The locked run's analog supply power at tt is {locked_mw:.2f} mW, so the blocks sum to "
                     f"{total - locked_mw:+.2f} mW ({(total / locked_mw - 1) * 100:+.1f} %) from it.")
    lines += ["", END]
    return lines


def write(lines, path=DATASHEET):
    path = Path(path)
    text = path.read_text()
    if START not in text or END not in text:
        raise ValueError(f"{path} has no power by block section to replace")
    path.write_text(text[:text.index(START)] + "\n".join(lines) + text[text.index(END) + len(END):])


def main(argv=None):
    parser = argparse.ArgumentParser(description="supply power of every block at tt at the 8.0 GHz code")
    parser.add_argument("--code", default=None, help="band,fine in place of the search for 8.0 GHz")
    parser.add_argument("--locked", default=None,
                        help="a sign-off run folder, whose lock bench at tt gives the locked run's analog power")
    parser.add_argument("--datasheet", default=None, help="write the table into this datasheet")
    parser.add_argument("--out", default=None, help="run folder (default build/run/tt/power_split)")
    args = parser.parse_args(argv)
    deck.select_corner("tt")
    params = deck.corner_params("tt")
    vdd = params["vdd"]
    folder = Path(args.out or ROOT / "build" / "run" / "tt" / "power_split")
    before = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    try:
        made = f"commit {commit()}"

        # find the 8.0 GHz code
        if args.code:
            band, fine = (int(part) for part in args.code.split(","))
            code_cpu = 0.0
        else:
            (band, fine), code_cpu = code_for(params, folder)
        print(f"power split: band {band} fine {fine}", flush=True)

        # run every block on its own supply
        text = deck.assemble(deck_body(band, fine, vdd), CELLS,
                             sorted({"BUFx2_ASAP7_75t_L", "BUFx4_ASAP7_75t_L"}
                                    | set(loop.kit_cells_used(deck.NETLISTS / f"{c}.sp" for c in CELLS))),
                             "tt")
        _, split_cpu = deck.run(text, folder / "split", "split")
        raw = deck.read_raw(folder / "split" / "split.raw")
        blocks, clk_hz, errors = measure_split(raw, vdd)

        # read the locked run's total
        locked = None
        if args.locked:
            found = results.figures(args.locked, "lock", "tt")
            if "analog_power_mw" not in found:
                raise ValueError(f"{args.locked} has no analog_power_mw in its lock bench at tt")
            locked = float(found["analog_power_mw"])
    except (deck.SimulationError, fits.FitError, ValueError, OSError) as error:
        print(f"power split: {error}", flush=True)
        return 1
    after = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum((a.ru_utime - b.ru_utime) + (a.ru_stime - b.ru_stime) for a, b in zip(after, before))

    # report
    groups, total = grouped(blocks)
    for source, block, _ in SUPPLIES:
        print(f"{source[1:]}_mw = {blocks[source]:.4f}    ({block})")
    for group, power in groups.items():
        print(f"  group {group}: {power:.3f} mW")
    print(f"clk_out_ghz = {clk_hz / 1e9:.4f}")
    print(f"detector errors {', '.join(f'{e * 1e12:.1f}' for e in errors)} ps")
    print(f"sum_mw = {total:.4f}")
    print(f"code search {code_cpu:.1f} s, split run {split_cpu:.1f} s of ngspice CPU")
    print(f"cpu_s = {cpu:.1f}")
    if args.datasheet:
        try:
            write(table(blocks, locked, (band, fine), clk_hz, errors, cpu, made), args.datasheet)
        except (OSError, ValueError) as error:
            print(f"power split: {error}")
            return 1
        print(f"power split: {args.datasheet} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
