#!/usr/bin/env python3
"""Mismatch bench"""

import argparse
import os
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from knitclock import deck, loop, measure, mismatch  # noqa: E402

CELLS = ["ring_stage", "tail_dac", "bias_generator", "doubler_amp", "cml_to_cmos", "output_buffer"]
CODE_BUFFER = "BUFx2_ASAP7_75t_L"
NAMES = mismatch.CODE_NAMES
TARGET_HZ = 8.0e9
LIMIT_PS = 5.0
STRETCH_PS = 3.0
SEEDS = 30

# Band scan on the nominal circuit, fine code at mid-range
SCAN_BANDS = range(7, 16)
SCAN_FINE = 64
SCAN_START = 1.0e-9
SCAN_SEGMENT = 0.7e-9
SCAN_SKIP = 0.3e-9
EDGE = 30e-12

# Seed runs: settle, then at least 20 output periods
SETTLE = 1.0e-9
WINDOW = 3.4e-9
LEAST_PERIODS = 20
# At 1.5 ps the bench read period_step 3.7821 ps against 3.7858 ps at 1 ps on e6b6326, and every
# other figure alike to four digits
MAX_STEP = 1.5e-12
FREQUENCY_TOLERANCE = 0.01

# Settling check between the two halves of the window
PERIOD_SHIFT = 2e-3
FIGURE_SHIFT = 0.25e-12

# Ends of the range on the nominal circuit, for the frequency-per-current law of bands 0 and 15
END_BANDS = (0, 15)
END_CODES = [(band, fine) for band in END_BANDS for fine in (0, 127)]
END_START = 1.5e-9
END_SEGMENT = 1.5e-9
END_SKIP = 0.5e-9

# Static code bits through the code buffer's output resistance, measured this far from a rail
OFFSET = 0.01

# The doubler's tail drain is held this far below vdd, about its Vds in the DCO at tt
DOUBLER_TAIL_VDS = 0.25

# Fine DAC transitions whose steps are measured, and the codes the DC run visits
TRANSITIONS = [(15, 16), (31, 32), (47, 48), (63, 64), (79, 80), (95, 96), (111, 112)]
DC_FINE = sorted({0, 127} | {code for pair in TRANSITIONS for code in pair})


bits = mismatch.code_bits


def leaves():
    """Leaf subcircuits, as signoff gives them or from build/netlists."""
    return mismatch.leaf_subcircuits(CELLS)


def kit_cells():
    """The code buffer and the kit cells that the leaves call, read from the kit when signoff
    gives no netlist."""
    if "SIGNOFF_NETLIST" in os.environ:
        return []
    return sorted({CODE_BUFFER} | set(loop.kit_cells_used([deck.NETLISTS / f"{cell}.sp" for cell in CELLS])))


dco_definition = mismatch.dco_definition


def bench_top():
    """The DCO with the 20 fF load and the divider's clock inverter on clk_out."""
    body = [f"Xdco {' '.join(NAMES)} 0 0 enable clk_out vdd vss dco",
            "Cload clk_out vss {20f*cap_scale}",
            "Ndivider_n divider_in clk_out vss vss nmos_lvt l=20n nfin=3",
            "Ndivider_p divider_in clk_out vdd vdd pmos_lvt l=20n nfin=3"]
    return {"ports": NAMES + ["enable", "clk_out", "vdd", "vss"], "body": body}


def dco_copy(cells, tag, seed, groups=None):
    """Netlist of one bench copy and the name of its top subcircuit."""
    library = dict(cells)
    library["dco"] = dco_definition()
    copies = mismatch.Copies(library, "dco_load", seed, groups, tag)
    text, name = copies.text(bench_top())
    return text, name, copies.offsets


def code_sources(codes, segment, start, vdd):
    """One PWL source a code bit, stepping through codes with 30 ps edges."""
    lines = []
    for index, name in enumerate(NAMES):
        points = [(0.0, bits(*codes[0])[index] * vdd)]
        for step in range(1, len(codes)):
            before, after = bits(*codes[step - 1])[index], bits(*codes[step])[index]
            if before != after:
                moment = start + (step - 1) * segment
                points += [(moment, before * vdd), (moment + EDGE, after * vdd)]
        lines.append(f"V{name} {name} 0 pwl({' '.join(f'{t:.4e} {v:.4f}' for t, v in points)})")
    return lines


def static_codes(band, fine, vdd):
    return [f"V{name} {name} 0 {bit * vdd:.4f}" for name, bit in zip(NAMES, bits(band, fine))]


def scan_deck(cells, vdd, codes, segment, start, name):
    """Nominal DCO stepping through codes with ideal code sources."""
    text, top, _ = dco_copy(cells, "nominal", None)
    stop = start + (len(codes) - 1) * segment
    lines = [f"mismatch {name}", text, "Vsupply vdd 0 {vdd}", "Venable enable 0 {vdd}"]
    lines += code_sources(codes, segment, start, vdd)
    lines.append(f"Xbench {' '.join(NAMES)} enable clk_out vdd 0 {top}")
    lines.append(".ic v(xbench.xdco.ring1p)={vdd} v(xbench.xdco.ring1n)={0.6*vdd}")
    lines.append(deck.OPTIONS)
    lines.append(".save v(clk_out) v(xbench.xdco.cs1) v(xbench.xdco.cs2)")
    lines.append(f".tran 1p {stop:.4e}")
    lines += [".control", "run", f"wrdata {name}.txt v(clk_out) v(xbench.xdco.cs1) v(xbench.xdco.cs2)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def scan_frequencies(t, clk, cs, codes, vdd, segment=SCAN_SEGMENT, start=SCAN_START, skip=SCAN_SKIP):
    """Output frequency and mean cs level of each segment, None where it does not run."""
    results = {}
    for step, code in enumerate(codes):
        begin = start + (step - 1) * segment + skip if step else start / 2
        end = start + step * segment
        window = (t >= begin) & (t <= end)
        try:
            hz = measure.frequency(t[window], clk[window], vdd / 2)
        except ValueError:
            hz = None
        results[code] = {"hz": hz, "cs": float(np.mean(cs[window]))}
    return results


def run_scan_job(job):
    """Worker: run one nominal scan deck and measure each of its codes."""
    name, folder, text, codes, vdd, segment, start, skip = job
    _, cpu = run_deck(text, folder, name)
    t, (clk, cs1, cs2) = deck.read_wrdata(Path(folder) / f"{name}.txt", 3)
    t, keep = np.unique(t, return_index=True)
    return name, cpu, scan_frequencies(t, clk[keep], (cs1[keep] + cs2[keep]) / 2, codes, vdd, segment, start, skip)


dac_top = mismatch.dac_top


def dc_deck(cells, tag, seed, codes, cs_levels, vdd):
    """Operating point of one copy at each code, printing the load's current.

    Every copy has its own deck: one deck of all copies found no operating point at the
    second code, where each copy alone converges. cs_levels gives the ring's cs level at
    which the load is held, by band.
    """
    library, top = dac_top(cells)
    lines = ["mismatch fine DAC steps", "Vsupply vdd 0 {vdd}", "Venable enable 0 {vdd}"]
    lines += static_codes(*codes[0], vdd)
    text, name = mismatch.Copies(library, "dac_load", seed, tag=tag).text(top)
    lines.append(text)
    level = cs_levels[codes[0][0]]
    lines.append(f"Vload_{tag} load_{tag} 0 {level:.4f}")
    lines.append(f"X{tag} {' '.join(NAMES)} 0 0 enable load_{tag} vdd 0 {name}")
    lines += [".options abstol=1e-10", ".control", "set numdgt=12"]
    previous = bits(*codes[0])
    for band, fine in codes:
        for name, before, after in zip(NAMES, previous, bits(band, fine)):
            if before != after:
                lines.append(f"alter v{name} dc={after * vdd:.4f}")
        previous = bits(band, fine)
        if cs_levels[band] != level:
            level = cs_levels[band]
            lines.append(f"alter vload_{tag} dc={level:.4f}")
        lines += ["op", f"echo code {band} {fine}", f"print i(vload_{tag})"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def doubler_deck(cells, tag, seed, vdd):
    """Operating point of one copy of the bias generator and the doubler's mirror and tail,
    printing the tail current into its drain held DOUBLER_TAIL_VDS below vdd."""
    library, top = mismatch.doubler_top(cells)
    text, name = mismatch.Copies(library, "doubler_load", seed, tag=tag).text(top)
    lines = ["mismatch doubler tail", "Vsupply vdd 0 {vdd}", "Venable enable 0 {vdd}", text,
             f"Vdoubler_{tag} load_{tag} 0 {vdd - DOUBLER_TAIL_VDS:.4f}",
             f"X{tag} enable load_{tag} vdd 0 {name}",
             ".options abstol=1e-10", ".control", "set numdgt=12", "op", f"print i(vdoubler_{tag})",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_doubler_deck(job):
    """Worker: run one copy's doubler tail deck and read its tail current."""
    name, folder, text, tag = job
    log, cpu = run_deck(text, folder, name)
    key = f"i(vdoubler_{tag})"
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].lower() == key:
            current = float(words[2])
            if not current > 0.0:
                raise deck.SimulationError(f"{name}: the doubler tail gives {current:.4e} A")
            return name, cpu, current
    raise deck.SimulationError(f"{name} printed no doubler tail current")


def doubler_job(cells, tag, seed, vdd, corner):
    name = f"doubler_{tag}"
    text = deck.assemble(doubler_deck(cells, tag, seed, vdd), (), kit_cells(), corner)
    return run_doubler_deck, (name, str(deck.workdir(f"mismatch/{name}")), text, tag)


def run_dc_deck(job):
    """Worker: run one copy's DC deck and read its currents."""
    name, folder, text, tag, codes = job
    log, cpu = run_deck(text, folder, name)
    return name, cpu, read_dc(log, [tag], codes)


def read_dc(log, tags, codes):
    """Load currents by tag and (band, fine) code from the DC run's printout."""
    found = {tag: {} for tag in tags}
    code = None
    for line in log.splitlines():
        words = line.split()
        if line.startswith("code ") and len(words) == 3:
            code = (int(words[1]), int(words[2]))
        elif len(words) == 3 and words[1] == "=" and words[0].lower().startswith("i(vload_"):
            tag = words[0][len("i(vload_"):-1]
            if tag not in found or code is None:
                raise deck.SimulationError(f"unexpected line in the DC run: {line}")
            found[tag][code] = -float(words[2])
    for tag in tags:
        missing = [code for code in codes if code not in found[tag]]
        if missing:
            raise deck.SimulationError(f"DC run printed no current for {tag} at {missing}")
    return found


def scan_band(scan):
    """Band whose mid fine code runs nearest TARGET_HZ, and its neighbours."""
    running = [band for band in SCAN_BANDS if scan[(band, SCAN_FINE)]["hz"]]
    if not running:
        raise deck.SimulationError("no band runs in the scan")
    band = min(running, key=lambda b: abs(np.log(scan[(b, SCAN_FINE)]["hz"] / TARGET_HZ)))
    lower = max(band - 1, running[0])
    upper = min(band + 1, running[-1])
    if lower == upper:
        raise deck.SimulationError("a single band runs in the scan")
    return band, lower, upper


def fine_for_target(scan, currents, band, lower, upper):
    """Fine code of band whose nominal current gives TARGET_HZ.

    Frequency is taken as a power of the tail current, the power fitted between the
    neighbouring bands, and the fine code is interpolated on the band's visited codes.
    """
    hz = {b: scan[(b, SCAN_FINE)]["hz"] for b in (lower, band, upper)}
    power = (np.log(hz[upper] / hz[lower])
             / np.log(currents[(upper, SCAN_FINE)] / currents[(lower, SCAN_FINE)]))
    if not power > 0.0:
        raise deck.SimulationError(f"frequency does not rise with tail current (power {power:.3f})")
    target = currents[(band, SCAN_FINE)] * (TARGET_HZ / hz[band]) ** (1.0 / power)
    return fine_for_current(currents, band, target), power, target


def fine_for_current(currents, band, target):
    """Fine code of band whose current is target, interpolated on the visited codes."""
    for low, high in zip(DC_FINE, DC_FINE[1:]):
        a, b = currents[(band, low)], currents[(band, high)]
        if min(a, b) <= target <= max(a, b) and a != b:
            return int(round(low + (target - a) / (b - a) * (high - low)))
    raise deck.SimulationError(f"no fine code of band {band} gives {target * 1e3:.4f} mA")


def current_at(currents, band, fine):
    """Current of a fine code, interpolated on the visited codes."""
    return float(np.interp(fine, DC_FINE, [currents[(band, code)] for code in DC_FINE]))


def buffer_resistance_deck(vdd):
    """The code buffer driving low and high, each output held OFFSET from its rail."""
    lines = ["code buffer output resistance", "Vsupply vdd 0 {vdd}",
             "Vlow_in low_in 0 0", f"Xlow 0 vdd low_in low {CODE_BUFFER}", f"Vlow low 0 {OFFSET:.4f}",
             "Vhigh_in high_in 0 {vdd}", f"Xhigh 0 vdd high_in high {CODE_BUFFER}",
             f"Vhigh high 0 {vdd - OFFSET:.4f}",
             ".options abstol=1e-10", ".control", "set numdgt=8", "op", "print i(vlow) i(vhigh)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def buffer_resistance(log):
    """Output resistance of the code buffer pulling down and pulling up, from its DC run."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].lower() in ("i(vlow)", "i(vhigh)"):
            found[words[0].lower()] = abs(float(words[2]))
    if len(found) != 2 or not all(value > 0 for value in found.values()):
        raise deck.SimulationError(f"the code buffer's DC run printed {found}")
    return {0: OFFSET / found["i(vlow)"], 1: OFFSET / found["i(vhigh)"]}


def resistive_codes(band, fine, vdd, ohms):
    """Static code bits and enable, each through the code buffer's measured output resistance.

    A deck with a kit buffer on every bit found no operating point for one seed, so the
    static bits use the buffer's resistance at its output instead.
    """
    lines = ["Venable enable_in 0 {vdd}", f"Renable enable_in enable {ohms[1]:.3f}"]
    for name, bit in zip(NAMES, bits(band, fine)):
        lines.append(f"V{name} {name}_in 0 {bit * vdd:.4f}")
        lines.append(f"R{name} {name}_in {name} {ohms[bit]:.3f}")
    return lines


def seed_deck(cells, tag, seed, code, vdd, stop, ohms, groups=None):
    """One transient holding the bench copy of one seed at its own code."""
    lines = [f"mismatch seed {tag}", "Vsupply vdd 0 {vdd}"]
    lines += resistive_codes(*code, vdd, ohms)
    text, name, offsets = dco_copy(cells, tag, seed, groups)
    lines.append(text)
    lines.append(f"X{tag} {' '.join(NAMES)} enable clk_{tag} vdd 0 {name}")
    lines.append(f".ic v(x{tag}.xdco.ring1p)={{vdd}} v(x{tag}.xdco.ring1n)={{0.6*vdd}}")
    lines.append(deck.OPTIONS)
    lines.append(f".save v(clk_{tag})")
    lines.append(f".tran {MAX_STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}")
    lines += [".control", "run", f"wrdata seeds.txt v(clk_{tag})", ".endc", ".end"]
    return "\n".join(lines) + "\n", {tag: offsets}


def run_deck(text, folder, name):
    """deck.run, except that a singular-matrix warning in the operating-point search that
    then completes, by gmin or source stepping, is not taken as a failure. One seed's
    divider inverter gave that warning at the operating point and ran normally after it,
    and one seed with a probe load on ring1p reached its operating point by source stepping."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        return deck.run(text, folder, name)
    except deck.SimulationError:
        log = (Path(folder) / f"{name}.log").read_text(errors="replace")
        if not mismatch.gmin_warnings_only(log):
            raise
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"{name}: ngspice CPU {cpu:.1f} s, singular-matrix warning in the operating-point "
          f"search, which completed", flush=True)
    return log, cpu


def run_seed_deck(job):
    """Worker: run one seed deck and measure each copy's adjacent periods."""
    name, folder, text, tags, vdd = job
    _, cpu = run_deck(text, folder, name)
    t, columns = deck.read_wrdata(Path(folder) / "seeds.txt", len(tags))
    t, keep = np.unique(t, return_index=True)
    results = {}
    for tag, clk in zip(tags, columns):
        edges = measure.crossings(t, clk[keep], vdd / 2, "rise")
        edges = edges[edges >= SETTLE]
        figures = mismatch.adjacent_periods(edges, LEAST_PERIODS)
        figures["settled"], first, second = mismatch.settled(edges, PERIOD_SHIFT, FIGURE_SHIFT)
        figures["halves"] = (first["figure"], second["figure"])
        results[tag] = figures
    return name, cpu, results


def run_jobs(workers, jobs):
    """Run (worker function, job) pairs over the workers; their results in order."""
    with ProcessPoolExecutor(max_workers=workers) as pool:
        waiting = [pool.submit(function, job) for function, job in jobs]
        return [future.result() for future in waiting]


def seed_jobs(cells, codes, vdd, label, corner, ohms, groups=None):
    """Transient jobs of the seeds, each at its own code (codes by tag), and their offsets."""
    jobs, offsets = [], {}
    for tag, code in codes.items():
        seed = None if tag == "nominal" else int(tag[1:])
        text, found = seed_deck(cells, tag, seed, code, vdd, SETTLE + WINDOW, ohms, groups)
        offsets.update(found)
        name = f"{label}_{tag}"
        jobs.append((run_seed_deck, (name, str(deck.workdir(f"mismatch/{name}")),
                                     deck.assemble(text, (), kit_cells(), corner), [tag], vdd)))
    return jobs, offsets


def dc_job(cells, tag, seed, codes, cs_levels, vdd, corner, name):
    text = deck.assemble(dc_deck(cells, tag, seed, codes, cs_levels, vdd), (), kit_cells(), corner)
    return run_dc_deck, (name, str(deck.workdir(f"mismatch/{name}")), text, tag, codes)


def gather(results, cpu, currents=None, periods=None):
    """Sort worker results into CPU times, DC currents by tag and period figures by tag."""
    for name, seconds, found in results:
        cpu[name] = seconds
        if name.startswith("dc_"):
            for tag, values in found.items():
                currents.setdefault(tag, {}).update(values)
        else:
            periods.update(found)


def seed_figure(results, seeds):
    """Mean plus three sigma over seeds of each seed's mean adjacent-period difference."""
    values = [results[f"s{seed}"]["figure"] for seed in seeds]
    return mismatch.mean_plus_three_sigma(values), float(np.mean(values)), float(np.std(values, ddof=1))


def print_offsets(offsets):
    """Devices varied and their sigma, by group."""
    groups = {}
    for entry in offsets:
        groups.setdefault(entry["group"], []).append(entry)
    for group, entries in sorted(groups.items()):
        fins = sorted({entry["nfin"] for entry in entries})
        sigmas = ", ".join(f"{mismatch.sigma_v(n) * 1e3:.2f}" for n in fins)
        print(f"group {group}: {len(entries)} devices, nfin {fins}, sigma {sigmas} mV", flush=True)


def by_band(sources):
    """Mean cs level of each band that the scans ran."""
    found = {}
    for source in sources:
        for (band, _), result in source.items():
            found.setdefault(band, []).append(result["cs"])
    return {band: float(np.mean(levels)) for band, levels in found.items()}


def print_steps(label, nominal_steps, rows):
    print(f"fine DAC steps at band {label}, in LSB of each seed's own line from fine 0 to 127", flush=True)
    for transition, row in rows.items():
        print(f"band {label} fine {transition[0]:3d} to {transition[1]:3d}: nominal {nominal_steps[transition]:.4f}, "
              f"mean {row['mean']:.4f}, sigma {row['sigma']:.4f}, 3-sigma {row['low']:.4f} to "
              f"{row['high']:.4f} LSB", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="adjacent-period difference, tail current and fine DAC steps under mismatch")
    parser.add_argument("--corner", default=None, help="tt only (default SIGNOFF_CORNER or tt)")
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--groups", action="store_true", help="also vary one device group at a time")
    args = parser.parse_args(argv)
    corner = args.corner or deck.corner_name()
    if "SIGNOFF_CORNER" in os.environ and corner != deck.corner_name():
        sys.exit(f"--corner {corner} disagrees with SIGNOFF_CORNER")
    if corner != "tt":
        sys.exit(f"the mismatch bench runs at tt only, not {corner}")
    if args.seeds < 2 or args.workers < 1:
        sys.exit("at least two seeds and one worker are needed")
    vdd = deck.corner_params(corner)["vdd"]
    seeds = list(range(1, args.seeds + 1))
    tags = [f"s{seed}" for seed in seeds]
    print(f"mismatch bench at {corner}, vdd {vdd} V, seeds {seeds[0]} to {seeds[-1]}, "
          f"delvtrand sigma = {mismatch.SIGMA_TWO_FINS * 1e3:.0f} mV x sqrt(2/nfin) on every "
          f"transistor of the leaves and the divider input; kit cells carry no offset", flush=True)
    print("period step: each seed's transient at its own code for the nominal circuit's 8.0 GHz tail "
          "current, found from the seed's DC tail currents, with each static code bit through the code "
          "buffer's measured output resistance", flush=True)
    print("doubler tail: DC operating points of bias_generator and the doubler's mirror and tail", flush=True)
    print("tail current and range: DC operating points of bias_generator and tail_dac with the ring tails "
          "held at the nominal cs level of each band, and the range at mean +/- 3 sigma of the tail current "
          "through the nominal circuit's frequency-per-current law of band 0 and band 15 (fine 0 and 127), "
          "not a transient of each seed", flush=True)
    cpu, currents, periods = {}, {}, {}
    try:
        cells = leaves()

        # Measure the code buffer's output resistance for the static code bits
        text = deck.assemble(buffer_resistance_deck(vdd), (), kit_cells(), corner)
        log, cpu["buffer"] = run_deck(text, deck.workdir("mismatch/buffer"), "buffer")
        ohms = buffer_resistance(log)
        print(f"code buffer output resistance: {ohms[0]:.1f} ohm pulling down, {ohms[1]:.1f} ohm pulling up, "
              f"{OFFSET * 1e3:.0f} mV from each rail", flush=True)

        # Scan the bands and the ends of the range on the nominal circuit
        scan_codes = [(band, SCAN_FINE) for band in SCAN_BANDS]
        jobs = []
        for name, codes, segment, start, skip in (("scan", scan_codes, SCAN_SEGMENT, SCAN_START, SCAN_SKIP),
                                                   ("ends", END_CODES, END_SEGMENT, END_START, END_SKIP)):
            text = deck.assemble(scan_deck(cells, vdd, codes, segment, start, name), (), kit_cells(), corner)
            jobs.append((run_scan_job, (name, str(deck.workdir(f"mismatch/{name}")), text, codes, vdd,
                                        segment, start, skip)))
        (_, cpu["scan"], scan), (_, cpu["ends"], ends) = run_jobs(args.workers, jobs)
        for code, result in list(scan.items()) + list(ends.items()):
            hz = result["hz"]
            print(f"nominal band {code[0]:2d} fine {code[1]:3d}: "
                  f"{'none' if hz is None else f'{hz / 1e9:.4f}'} GHz, cs {result['cs']:.4f} V", flush=True)
        missing = [code for code in END_CODES if ends[code]["hz"] is None]
        if missing:
            raise deck.SimulationError(f"the nominal circuit does not run at {missing}")
        band, lower, upper = scan_band(scan)
        cs_levels = mismatch.level_by_band(by_band([scan, ends]), range(16))

        # Solve the nominal DAC at every band's ends and at the visited fine codes of three bands
        step_bands = sorted({END_BANDS[0], band, END_BANDS[1]})
        step_codes = [(b, fine) for b in step_bands for fine in DC_FINE]
        every_end = [(b, fine) for b in range(16) for fine in (0, 127)]
        nominal_codes = sorted(set(step_codes) | set(every_end) | {(lower, SCAN_FINE), (upper, SCAN_FINE)})
        gather([run_dc_deck(dc_job(cells, "nominal", None, nominal_codes, cs_levels, vdd, corner, "dc_nominal")[1])],
               cpu, currents, periods)
        nominal = currents["nominal"]

        # Choose the fine code that gives the target on the nominal circuit
        fine, power, target = fine_for_target(scan, nominal, band, lower, upper)
        print(f"code for {TARGET_HZ / 1e9:.1f} GHz: band {band} fine {fine} (frequency as tail current "
              f"to the power {power:.3f}, {target * 1e3:.4f} mA, cs held at {cs_levels[band]:.4f} V)", flush=True)

        # Run the nominal circuit at that code beside the seeds' DC decks
        neighbours = [b for b in (band - 1, band + 1) if 0 <= b <= 15]
        seed_codes = step_codes + [(b, f) for b in neighbours for f in (0, 127) if (b, f) not in step_codes]
        first, _ = seed_jobs(cells, {"nominal": (band, fine)}, vdd, "first", corner, ohms)
        dc_jobs = [dc_job(cells, tag, seed, seed_codes, cs_levels, vdd, corner, f"dc_{tag}")
                   for seed, tag in zip(seeds, tags)]
        gather(run_jobs(args.workers, first + dc_jobs), cpu, currents, periods)

        # Solve the doubler's tail current of each seed
        doubler_jobs = [doubler_job(cells, tag, seed, vdd, corner)
                        for seed, tag in [(None, "nominal")] + list(zip(seeds, tags))]
        doubler = {}
        for name, seconds, current in run_jobs(args.workers, doubler_jobs):
            cpu[name] = seconds
            doubler[name[len("doubler_"):]] = current

        # Correct the target current by the nominal circuit's own frequency there
        first_hz = 1.0 / periods["nominal"]["mean_period"]
        target = current_at(nominal, band, fine) * (TARGET_HZ / first_hz) ** (1.0 / power)
        fine = fine_for_current(nominal, band, target)
        print(f"nominal at that code: {first_hz / 1e9:.4f} GHz, so fine {fine} "
              f"({target * 1e3:.4f} mA)", flush=True)

        # Solve the band ends near each seed whose neighbouring bands do not hold the target
        more = []
        for seed, tag in zip(seeds, tags):
            own = currents[tag]
            if mismatch.code_for_current(own, target) is None:
                ratio = current_at(own, band, fine) / current_at(nominal, band, fine)
                codes = [(b, f) for b in mismatch.bands_to_try(nominal, ratio, target) for f in (0, 127)
                         if (b, f) not in own]
                if codes:
                    more.append(dc_job(cells, tag, seed, codes, cs_levels, vdd, corner, f"dc_more_{tag}"))
        if more:
            print(f"{len(more)} seeds need band ends beyond the neighbouring bands", flush=True)
            gather(run_jobs(args.workers, more), cpu, currents, periods)

        # Run every seed's transient at its own code
        codes = {"nominal": (band, fine)}
        for seed, tag in zip(seeds, tags):
            code = mismatch.code_for_current(currents[tag], target)
            if code is None:
                raise deck.SimulationError(f"no band of seed {seed} gives {target * 1e3:.4f} mA")
            codes[tag] = code
        jobs, offsets = seed_jobs(cells, codes, vdd, "seeds", corner, ohms)
        periods = {}
        gather(run_jobs(args.workers, jobs), cpu, currents, periods)
    except (deck.SimulationError, ValueError) as error:
        print(f"mismatch bench failed: {error}", flush=True)
        return 1
    print_offsets(offsets["s1"])

    # Check the nominal frequency and settling
    nominal_hz = 1.0 / periods["nominal"]["mean_period"]
    print(f"nominal at band {band} fine {fine}: {nominal_hz / 1e9:.4f} GHz, adjacent-period difference "
          f"{periods['nominal']['figure'] * 1e12:.4f} ps", flush=True)
    failed = False
    if abs(nominal_hz / TARGET_HZ - 1.0) > FREQUENCY_TOLERANCE:
        print(f"nominal frequency is more than {FREQUENCY_TOLERANCE:.0%} from the target", flush=True)
        failed = True
    for seed, tag in zip(seeds, tags):
        r = periods[tag]
        print(f"seed {seed:2d} at band {codes[tag][0]:2d} fine {codes[tag][1]:3d}: {1e-9 / r['mean_period']:.4f} GHz, "
              f"{r['periods']} periods, mean |dT| {r['figure'] * 1e12:.4f} ps, alternating "
              f"{r['alternating'] * 1e12:.4f} ps, largest {r['largest'] * 1e12:.4f} ps, halves "
              f"{r['halves'][0] * 1e12:.4f} and {r['halves'][1] * 1e12:.4f} ps"
              f"{'' if r['settled'] else ', NOT SETTLED'}", flush=True)
        failed |= not r["settled"]

    # Report the fine DAC's steps at each of the three bands. The rows dac_step_min and
    # dac_step_max judge the band that holds 8.0 GHz, where the loop locks in this bench; the end
    # bands are printed as figures of their own, and a miss there stands in signoff/pending.
    bounds = {}
    for step_band in step_bands:
        steps = [mismatch.dac_steps({f: currents[tag][(step_band, f)] for f in DC_FINE}, TRANSITIONS) for tag in tags]
        nominal_steps = mismatch.dac_steps({f: currents["nominal"][(step_band, f)] for f in DC_FINE}, TRANSITIONS)
        rows, low, high = mismatch.step_bounds(steps, TRANSITIONS)
        print_steps(step_band, nominal_steps, rows)
        bounds[step_band] = (low, high)
    lowest, highest = (band,) + bounds[band][0], (band,) + bounds[band][1]

    # Tail current at the 8.0 GHz code and the range at 3 sigma through each end band's law
    at_code = [current_at(currents[tag], band, fine) for tag in tags]
    try:
        tail_sigma = mismatch.sigma_pct(at_code)
        ranges = {}
        for code, side in ((END_CODES[0], 1), (END_CODES[-1], -1)):
            end_band = code[0]
            law = [(ends[(end_band, f)]["hz"], nominal[(end_band, f)]) for f in (0, 127)]
            law_power = mismatch.band_power(*law)
            spread = [currents[tag][code] for tag in tags]
            current = mismatch.three_sigma(spread, side)
            reference = law[0] if code[1] == 0 else law[1]
            ranges[code] = mismatch.frequency_at(current, reference, law_power)
            print(f"band {end_band} fine {code[1]}: nominal {reference[0] / 1e9:.4f} GHz at {reference[1] * 1e3:.4f} mA, "
                  f"frequency as tail current to the power {law_power:.3f}, seeds' current mean "
                  f"{np.mean(spread) * 1e3:.4f} mA, sigma {mismatch.sigma_pct(spread):.2f} %, mean "
                  f"{'plus' if side > 0 else 'less'} 3 sigma {current * 1e3:.4f} mA, "
                  f"{ranges[code] / 1e9:.4f} GHz", flush=True)
    except ValueError as error:
        print(f"mismatch bench failed: {error}", flush=True)
        return 1

    # Spread of the doubler's tail current
    doubler_currents = [doubler[tag] for tag in tags]
    try:
        doubler_sigma = mismatch.sigma_pct(doubler_currents)
    except ValueError as error:
        print(f"mismatch bench failed: {error}", flush=True)
        return 1
    print(f"doubler tail current with its drain {DOUBLER_TAIL_VDS * 1e3:.0f} mV below vdd: nominal "
          f"{doubler['nominal'] * 1e6:.2f} uA, seeds' mean {np.mean(doubler_currents) * 1e6:.2f} uA, "
          f"{min(doubler_currents) * 1e6:.2f} to {max(doubler_currents) * 1e6:.2f} uA", flush=True)

    # Print the figures
    figure, mean, sigma = seed_figure(periods, seeds)
    hz = np.array([1.0 / periods[tag]["mean_period"] for tag in tags])
    print(f"seed frequencies at their own codes: {hz.min() / 1e9:.3f} to {hz.max() / 1e9:.3f} GHz, "
          f"sigma {np.std(hz, ddof=1) / np.mean(hz):.2%}", flush=True)
    print(f"tail current at band {band} fine {fine}: mean {np.mean(at_code) * 1e3:.4f} mA, "
          f"{min(at_code) * 1e3:.4f} to {max(at_code) * 1e3:.4f} mA", flush=True)
    for name, seconds in cpu.items():
        print(f"{name}: CPU {seconds:.1f} s", flush=True)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"bench python: CPU {own.ru_utime + own.ru_stime:.1f} s", flush=True)
    print(f"cpu_s = {sum(cpu.values()) + own.ru_utime + own.ru_stime:.1f}")
    print(f"seeds = {len(seeds)}")
    print(f"sigma_two_fins_mv = {mismatch.SIGMA_TWO_FINS * 1e3:.1f}")
    print(f"period_step_mean_ps = {mean * 1e12:.4f}")
    print(f"period_step_sigma_ps = {sigma * 1e12:.4f}")
    print(f"period_step_ps = {figure * 1e12:.4f}")
    print(f"period_step against {LIMIT_PS} ps: {'met' if figure * 1e12 <= LIMIT_PS else 'MISSED'}; "
          f"stretch against {STRETCH_PS} ps: {'met' if figure * 1e12 <= STRETCH_PS else 'missed'}")
    print(f"dac_step_min_lsb = {lowest[2]:.4f}")
    print(f"dac_step_max_lsb = {highest[2]:.4f}")
    print(f"least step at band {lowest[0]} fine {lowest[1][0]} to {lowest[1][1]}, greatest at band "
          f"{highest[0]} fine {highest[1][0]} to {highest[1][1]}")
    for step_band in END_BANDS:
        low, high = bounds[step_band]
        print(f"dac_step_band{step_band}_min_lsb = {low[1]:.4f}")
        print(f"dac_step_band{step_band}_max_lsb = {high[1]:.4f}")
    print(f"tail_current_sigma_pct = {tail_sigma:.3f}")
    print(f"doubler_tail_sigma_pct = {doubler_sigma:.3f}")
    print(f"range_low_ghz = {ranges[END_CODES[0]] / 1e9:.4f}")
    print(f"range_high_ghz = {ranges[END_CODES[-1]] / 1e9:.4f}")

    # Vary one device group at a time, each seed at its own code
    if args.groups:
        for group in mismatch.GROUPS:
            try:
                jobs, _ = seed_jobs(cells, codes, vdd, f"group_{group}", corner, ohms, groups=[group])
                found, seconds = {}, {}
                gather(run_jobs(args.workers, jobs), seconds, currents, found)
            except (deck.SimulationError, ValueError) as error:
                print(f"group {group}: failed ({error})", flush=True)
                failed = True
                continue
            value, mean, sigma = seed_figure(found, seeds)
            hz = [1e-9 / found[tag]["mean_period"] for tag in tags]
            print(f"group {group}: period step mean {mean * 1e12:.4f} ps, sigma {sigma * 1e12:.4f} ps, "
                  f"mean + 3 sigma {value * 1e12:.4f} ps, frequency {min(hz):.3f} to {max(hz):.3f} GHz, "
                  f"CPU {sum(seconds.values()):.1f} s", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
