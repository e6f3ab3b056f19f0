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
NAMES = [f"band{i}" for i in range(3, -1, -1)] + [f"fine{i}" for i in range(6, -1, -1)]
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
MAX_STEP = 1e-12
FREQUENCY_TOLERANCE = 0.01

# Settling check between the two halves of the window
PERIOD_SHIFT = 2e-3
FIGURE_SHIFT = 0.25e-12

# Fine DAC transitions whose steps are measured, and the codes the DC run visits
TRANSITIONS = [(15, 16), (31, 32), (47, 48), (63, 64), (79, 80), (95, 96), (111, 112)]
DC_FINE = sorted({0, 127} | {code for pair in TRANSITIONS for code in pair})


def bits(band, fine):
    return [(band >> i) & 1 for i in range(3, -1, -1)] + [(fine >> i) & 1 for i in range(6, -1, -1)]


def leaves():
    """Leaf subcircuits, as signoff gives them or from build/netlists."""
    found = mismatch.subcircuits(deck.netlist_text(CELLS))
    missing = [cell for cell in CELLS if cell not in found]
    if missing:
        raise deck.SimulationError(f"leaf netlist lacks {missing}")
    return found


def kit_cells():
    """Kit cells that the leaves call, read from the kit when signoff gives no netlist."""
    if "SIGNOFF_NETLIST" in os.environ:
        return []
    return loop.kit_cells_used([deck.NETLISTS / f"{cell}.sp" for cell in CELLS])


def dco_definition():
    path = deck.ROOT / "spice" / "dco.sp"
    found = mismatch.subcircuits(path.read_text())
    if "dco" not in found:
        raise deck.SimulationError(f"no subcircuit dco in {path}")
    return found["dco"]


def bench_top():
    """The DCO with the 20 fF load and the divider's clock inverter on clk_out."""
    body = [f"Xdco {' '.join(NAMES)} enable clk_out vdd vss dco",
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


def scan_deck(cells, vdd):
    """Nominal DCO stepping through the scanned bands at the mid fine code."""
    codes = [(band, SCAN_FINE) for band in SCAN_BANDS]
    text, name, _ = dco_copy(cells, "nominal", None)
    stop = SCAN_START + (len(codes) - 1) * SCAN_SEGMENT
    lines = ["mismatch band scan", text, "Vsupply vdd 0 {vdd}", "Venable enable 0 {vdd}"]
    lines += code_sources(codes, SCAN_SEGMENT, SCAN_START, vdd)
    lines.append(f"Xbench {' '.join(NAMES)} enable clk_out vdd 0 {name}")
    lines.append(".ic v(xbench.xdco.ring1p)={vdd} v(xbench.xdco.ring1n)={0.6*vdd}")
    lines.append(deck.OPTIONS)
    lines.append(".save v(clk_out) v(xbench.xdco.cs1) v(xbench.xdco.cs2)")
    lines.append(f".tran 1p {stop:.4e}")
    lines += [".control", "run", "wrdata scan.txt v(clk_out) v(xbench.xdco.cs1) v(xbench.xdco.cs2)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", codes


def scan_frequencies(t, clk, cs, codes, vdd):
    """Output frequency and mean cs level of each scan segment, None where it does not run."""
    results = {}
    for step, code in enumerate(codes):
        begin = SCAN_START + (step - 1) * SCAN_SEGMENT + SCAN_SKIP if step else SCAN_START / 2
        end = SCAN_START + step * SCAN_SEGMENT
        window = (t >= begin) & (t <= end)
        try:
            hz = measure.frequency(t[window], clk[window], vdd / 2)
        except ValueError:
            hz = None
        results[code] = {"hz": hz, "cs": float(np.mean(cs[window]))}
    return results


def tail_load(ring):
    """ring_stage reduced to its tail devices, with only the ports they use."""
    kept, used = [], set()
    for line in ring["body"]:
        if line[:1].upper() in "NM" and mismatch.ring_role(ring["ports"], mismatch.device(line)) == "tail":
            kept.append(line)
            used.update(mismatch.device(line)[key] for key in ("drain", "gate", "source", "bulk"))
    if not kept:
        raise deck.SimulationError("ring_stage has no tail device")
    return {"ports": [port for port in ring["ports"] if port in used], "body": kept,
            "role_ports": ring["ports"]}


def dac_top(cells):
    """Bias generator and tail DAC of the DCO, with the ring stages' tails as the load.

    The tail devices' drains go to port `load`, held at the ring's cs level, so that the
    current through it is the ring's tail current.
    """
    definition = dco_definition()
    ring = cells["ring_stage"]
    reduced = tail_load(ring)
    body = []
    for line in definition["body"]:
        if line[:1].upper() != "X":
            continue
        cell = mismatch.called_cell(line)
        words = [word for word in line.split() if "=" not in word]
        if cell in ("bias_generator", "tail_dac"):
            body.append(line)
        elif cell == "ring_stage":
            nodes = dict(zip(ring["ports"], words[1:1 + len(ring["ports"])]))
            nodes[ring["ports"][4]] = "load"
            body.append(f"{words[0]} {' '.join(nodes[port] for port in reduced['ports'])} ring_stage")
    ports = NAMES + ["enable", "load", "vdd", "vss"]
    library = dict(cells)
    library["ring_stage"] = reduced
    return library, {"ports": ports, "body": body}


def dc_deck(cells, tag, seed, codes, cs_level, vdd):
    """Operating point of one copy at each code, printing the load's current.

    Every copy has its own deck: one deck of all copies found no operating point at the
    second code, where each copy alone converges.
    """
    library, top = dac_top(cells)
    lines = ["mismatch fine DAC steps", "Vsupply vdd 0 {vdd}", "Venable enable 0 {vdd}"]
    lines += static_codes(*codes[0], vdd)
    text, name = mismatch.Copies(library, "dac_load", seed, tag=tag).text(top)
    lines.append(text)
    lines.append(f"Vload_{tag} load_{tag} 0 {cs_level:.4f}")
    lines.append(f"X{tag} {' '.join(NAMES)} enable load_{tag} vdd 0 {name}")
    lines += [".options abstol=1e-10", ".control", "set numdgt=12"]
    previous = bits(*codes[0])
    for band, fine in codes:
        for name, before, after in zip(NAMES, previous, bits(band, fine)):
            if before != after:
                lines.append(f"alter v{name} dc={after * vdd:.4f}")
        previous = bits(band, fine)
        lines += ["op", f"echo code {band} {fine}", f"print i(vload_{tag})"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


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


def seed_deck(cells, items, band, fine, vdd, stop, groups=None):
    """One transient holding a bench copy for each (tag, seed)."""
    lines = [f"mismatch seeds {' '.join(tag for tag, _ in items)}", "Vsupply vdd 0 {vdd}",
             "Venable enable 0 {vdd}"]
    lines += static_codes(band, fine, vdd)
    saved, starts, offsets = [], [], {}
    for tag, seed in items:
        text, name, offsets[tag] = dco_copy(cells, tag, seed, groups)
        lines.append(text)
        lines.append(f"X{tag} {' '.join(NAMES)} enable clk_{tag} vdd 0 {name}")
        starts.append(f"v(x{tag}.xdco.ring1p)={{vdd}} v(x{tag}.xdco.ring1n)={{0.6*vdd}}")
        saved.append(f"v(clk_{tag})")
    lines.append(".ic " + " ".join(starts))
    lines.append(deck.OPTIONS)
    lines.append(f".save {' '.join(saved)}")
    lines.append(f".tran {MAX_STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}")
    lines += [".control", "run", f"wrdata seeds.txt {' '.join(saved)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", offsets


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


def run_seeds(cells, seeds, band, fine, vdd, workers, label, corner, dc_jobs=(), currents=None,
              groups=None):
    """Seed transients over the workers, one deck a copy; results by tag.

    Every copy has its own deck: a deck of two DCO copies found no operating point, where
    each copy alone converges. DC jobs share the same workers, and their currents are added
    to currents.
    """
    items = [("nominal", None)] + [(f"s{seed}", seed) for seed in seeds]
    jobs, offsets = [], {}
    for tag, seed in items:
        text, found = seed_deck(cells, [(tag, seed)], band, fine, vdd, SETTLE + WINDOW, groups)
        offsets.update(found)
        name = f"{label}_{tag}"
        jobs.append((name, str(deck.workdir(f"mismatch/{name}")), deck.assemble(text, (), kit_cells(), corner),
                     [tag], vdd))
    results, cpu = {}, {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        waiting = [pool.submit(run_seed_deck, job) for job in jobs]
        waiting += [pool.submit(run_dc_deck, job) for job in dc_jobs]
        for index, future in enumerate(waiting):
            name, seconds, found = future.result()
            cpu[name] = seconds
            if index < len(jobs):
                results.update(found)
            else:
                currents.update(found)
    return results, cpu, offsets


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="adjacent-period difference and fine DAC steps under mismatch")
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
    print(f"mismatch bench at {corner}, vdd {vdd} V, seeds {seeds[0]} to {seeds[-1]}, "
          f"delvtrand sigma = {mismatch.SIGMA_TWO_FINS * 1e3:.0f} mV x sqrt(2/nfin) on every "
          f"transistor of the leaves and the divider input; code bits are ideal sources and kit "
          f"cells inside a leaf carry no offset", flush=True)
    cpu = {}
    try:
        cells = leaves()

        # Scan the bands on the nominal circuit
        text, codes = scan_deck(cells, vdd)
        folder = deck.workdir("mismatch/scan")
        _, cpu["scan"] = run_deck(deck.assemble(text, (), kit_cells(), corner), folder, "scan")
        t, (clk, cs1, cs2) = deck.read_wrdata(folder / "scan.txt", 3)
        t, keep = np.unique(t, return_index=True)
        scan = scan_frequencies(t, clk[keep], (cs1[keep] + cs2[keep]) / 2, codes, vdd)
        for code in codes:
            hz = scan[code]["hz"]
            print(f"scan band {code[0]:2d} fine {code[1]}: "
                  f"{'none' if hz is None else f'{hz / 1e9:.4f}'} GHz, cs {scan[code]['cs']:.4f} V", flush=True)
        band, lower, upper = scan_band(scan)
        cs_level = scan[(band, SCAN_FINE)]["cs"]

        # Solve the nominal DAC's current at each code
        seed_codes = [(band, fine) for fine in DC_FINE]
        nominal_codes = sorted({(lower, SCAN_FINE), (upper, SCAN_FINE)}) + seed_codes
        text = deck.assemble(dc_deck(cells, "nominal", None, nominal_codes, cs_level, vdd), (), kit_cells(), corner)
        _, cpu["dc_nominal"], currents = run_dc_deck(("dc_nominal", str(deck.workdir("mismatch/dc_nominal")),
                                                      text, "nominal", nominal_codes))

        # Choose the fine code that gives the target on the nominal circuit
        fine, power, target = fine_for_target(scan, currents["nominal"], band, lower, upper)
        print(f"code for {TARGET_HZ / 1e9:.1f} GHz: band {band} fine {fine} (frequency as tail current "
              f"to the power {power:.3f}, {target * 1e3:.4f} mA, cs held at {cs_level:.4f} V)", flush=True)

        # Correct the fine code by the nominal circuit's own frequency there
        first, seconds, _ = run_seeds(cells, [], band, fine, vdd, 1, "first", corner)
        cpu.update(seconds)
        first_hz = 1.0 / first["nominal"]["mean_period"]
        target = current_at(currents["nominal"], band, fine) * (TARGET_HZ / first_hz) ** (1.0 / power)
        fine = fine_for_current(currents["nominal"], band, target)
        print(f"nominal at that code: {first_hz / 1e9:.4f} GHz, so fine {fine} "
              f"({target * 1e3:.4f} mA)", flush=True)

        # Run the seeds' transients and DC decks
        dc_jobs = []
        for seed in seeds:
            name = f"dc_s{seed}"
            text = deck.assemble(dc_deck(cells, f"s{seed}", seed, seed_codes, cs_level, vdd), (), kit_cells(), corner)
            dc_jobs.append((name, str(deck.workdir(f"mismatch/{name}")), text, f"s{seed}", seed_codes))
        results, seconds, offsets = run_seeds(cells, seeds, band, fine, vdd, args.workers, "seeds",
                                              corner, dc_jobs, currents)
        cpu.update(seconds)
    except (deck.SimulationError, ValueError) as error:
        print(f"mismatch bench failed: {error}", flush=True)
        return 1
    print_offsets(offsets["s1"])

    # Check the nominal frequency and settling
    nominal_hz = 1.0 / results["nominal"]["mean_period"]
    print(f"nominal: {nominal_hz / 1e9:.4f} GHz, adjacent-period difference "
          f"{results['nominal']['figure'] * 1e12:.4f} ps", flush=True)
    failed = False
    if abs(nominal_hz / TARGET_HZ - 1.0) > FREQUENCY_TOLERANCE:
        print(f"nominal frequency is more than {FREQUENCY_TOLERANCE:.0%} from the target", flush=True)
        failed = True
    for seed in seeds:
        r = results[f"s{seed}"]
        print(f"seed {seed:2d}: {1e-9 / r['mean_period']:.4f} GHz, {r['periods']} periods, "
              f"mean |dT| {r['figure'] * 1e12:.4f} ps, alternating {r['alternating'] * 1e12:.4f} ps, "
              f"largest {r['largest'] * 1e12:.4f} ps, halves {r['halves'][0] * 1e12:.4f} and "
              f"{r['halves'][1] * 1e12:.4f} ps{'' if r['settled'] else ', NOT SETTLED'}", flush=True)
        failed |= not r["settled"]

    # Report the fine DAC's steps
    steps = [mismatch.dac_steps({fine: currents[f"s{seed}"][(band, fine)] for fine in DC_FINE}, TRANSITIONS)
             for seed in seeds]
    nominal_steps = mismatch.dac_steps({fine: currents["nominal"][(band, fine)] for fine in DC_FINE},
                                       TRANSITIONS)
    rows, lowest, highest = mismatch.step_bounds(steps, TRANSITIONS)
    print(f"fine DAC steps at band {band}, in LSB of each seed's own line from fine 0 to 127", flush=True)
    for transition, row in rows.items():
        print(f"fine {transition[0]:3d} to {transition[1]:3d}: nominal {nominal_steps[transition]:.4f}, "
              f"mean {row['mean']:.4f}, sigma {row['sigma']:.4f}, 3-sigma {row['low']:.4f} to "
              f"{row['high']:.4f} LSB", flush=True)

    # Print the figures
    figure, mean, sigma = seed_figure(results, seeds)
    hz = np.array([1.0 / results[f"s{seed}"]["mean_period"] for seed in seeds])
    scaled = [results[f"s{seed}"]["figure"] * value / TARGET_HZ for seed, value in zip(seeds, hz)]
    print(f"seed frequencies at the nominal code: {hz.min() / 1e9:.3f} to {hz.max() / 1e9:.3f} GHz, "
          f"sigma {np.std(hz, ddof=1) / np.mean(hz):.2%}", flush=True)
    print(f"for information, each seed's figure scaled to {TARGET_HZ / 1e9:.1f} GHz as 1/f (first order "
          f"only): mean + 3 sigma {mismatch.mean_plus_three_sigma(scaled) * 1e12:.4f} ps", flush=True)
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
    print(f"dac_step_min_lsb = {lowest[1]:.4f}")
    print(f"dac_step_max_lsb = {highest[1]:.4f}")
    print(f"least step at fine {lowest[0][0]} to {lowest[0][1]}, greatest at fine {highest[0][0]} to {highest[0][1]}")

    # Vary one device group at a time
    if args.groups:
        for group in mismatch.GROUPS:
            try:
                found, seconds, _ = run_seeds(cells, seeds, band, fine, vdd, args.workers, f"group_{group}",
                                              corner, groups=[group])
            except (deck.SimulationError, ValueError) as error:
                print(f"group {group}: failed ({error})", flush=True)
                failed = True
                continue
            value, mean, sigma = seed_figure(found, seeds)
            hz = [1e-9 / found[f"s{seed}"]["mean_period"] for seed in seeds]
            print(f"group {group}: period step mean {mean * 1e12:.4f} ps, sigma {sigma * 1e12:.4f} ps, "
                  f"mean + 3 sigma {value * 1e12:.4f} ps, frequency {min(hz):.3f} to {max(hz):.3f} GHz, "
                  f"CPU {sum(seconds.values()):.1f} s", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
