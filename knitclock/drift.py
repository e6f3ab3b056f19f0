"""Frequency drift over temperature"""

import argparse
import csv
import importlib.util
import math
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from knitclock import deck, measure

ROOT = deck.ROOT
OUT = ROOT / "build" / "drift"
CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-40.0, 0.0, 25.0, 85.0, 125.0)
LOCK_TEMP = 25.0
TARGET_GHZ = 8.0

# Band scan at the mid fine code: short segments, each measured after SCAN_SETTLE
SCAN_FINE = 64
SCAN_SEGMENT = 0.8e-9
SCAN_SETTLE = 0.4e-9


class DriftError(RuntimeError):
    pass


def bench(name):
    """A bench script of benches/, loaded as a module."""
    path = ROOT / "benches" / f"{name}.py"
    sys.path.insert(0, str(path.parent))
    spec = importlib.util.spec_from_file_location(f"{name}_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def segment_figures(t, clk, vdd, begin, end):
    """Frequency of clk_out in GHz between begin and end, None unless it swings rail to rail."""
    window = (t >= begin) & (t <= end)
    t, clk = t[window], clk[window]
    if t.size < 4 or np.min(clk) > 0.1 * vdd or np.max(clk) < 0.9 * vdd:
        return None
    try:
        return measure.frequency(t, clk, vdd / 2) / 1e9
    except ValueError:
        return None


def run_codes(job):
    """Worker: the oscillator deck at one corner and temperature over a list of codes, started
    from its own power-up; frequency in GHz of each code (None where it does not count)."""
    corner, temp, codes, segment, settle, folder = job
    oscillator, crossings = bench("oscillator"), bench("crossings")
    params = deck.corner_params(corner)
    vdd, settings = params["vdd"], {"temp": temp}
    max_step = oscillator.largest_step(params["process"])
    kit = oscillator.kit_cells()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        # Power up at the first code, then step through the codes from that state
        first = crossings.power_up_deck(vdd, max_step, codes[0])
        deck.run(deck.assemble(first, oscillator.CELLS, kit, corner, settings), folder, "power_up")
        state, _ = crossings.read_state(Path(folder) / "state.raw")
        body = oscillator.deck_body(vdd, codes=codes, segment=segment, max_step=max_step)
        text = deck.assemble(crossings.started_deck(body, state), oscillator.CELLS, kit, corner, settings)
        deck.run(text, folder, "oscillator")
        t, columns = deck.read_wrdata(Path(folder) / "oscillator.txt", len(oscillator.SAVED))
        t, keep = np.unique(t, return_index=True)
        clk = columns[oscillator.SAVED.index("v(clk_out)")][keep]
        found = {code: segment_figures(t, clk, vdd, step * segment + settle, (step + 1) * segment)
                 for step, code in enumerate(codes)}
        error = None
    except (deck.SimulationError, ValueError) as failure:
        found, error = {}, str(failure)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return corner, temp, found, error, cpu


def scan_band(scan, target=TARGET_GHZ):
    """Band whose mid fine code runs nearest the target."""
    running = {band: ghz for (band, _), ghz in scan.items() if ghz}
    if not running:
        raise DriftError("no band runs in the scan")
    return min(running, key=lambda band: abs(math.log(running[band] / target)))


def lock_fine(low_ghz, high_ghz, target=TARGET_GHZ):
    """Fine code for the target, interpolated linearly between fine 0 and 127; None outside."""
    if low_ghz is None or high_ghz is None or not low_ghz <= target <= high_ghz or high_ghz == low_ghz:
        return None
    return int(round(127 * (target - low_ghz) / (high_ghz - low_ghz)))


def margin_pct(low_ghz, high_ghz, target=TARGET_GHZ):
    """Distance of the target inside the fine range, in percent of the target; negative outside."""
    return 100.0 * min(target - low_ghz, high_ghz - target) / target


def held_swing(temperatures, margins, lock=LOCK_TEMP):
    """Lowest and highest temperature to which the fine range holds the target from the lock.

    margins holds each temperature's margin_pct (None where unknown). The edge is interpolated
    linearly between the last temperature inside and the first outside. Each side comes with
    a flag that is True where the range held to the last measured temperature.
    """
    points = sorted(zip(temperatures, margins))
    if lock not in [t for t, _ in points]:
        raise DriftError(f"no point at the lock temperature {lock:g} C")
    start = [t for t, _ in points].index(lock)
    if points[start][1] is None or points[start][1] < 0:
        raise DriftError("the fine range does not hold the target at the lock temperature")
    edges = []
    for direction in (-1, 1):
        index = start
        edge, open_end = points[start][0], True
        while 0 <= index + direction < len(points):
            t_in, m_in = points[index]
            t_out, m_out = points[index + direction]
            if m_out is None:
                raise DriftError(f"no margin at {t_out:g} C")
            if m_out < 0:
                edge, open_end = t_in + (t_out - t_in) * m_in / (m_in - m_out), False
                break
            edge = t_out
            index += direction
        edges.append((edge, open_end))
    return edges[0], edges[1]


def run_jobs(jobs, workers):
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run_codes, jobs))


def main(argv=None):
    parser = argparse.ArgumentParser(description="frequency at the 8.0 GHz lock code over temperature")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("-j", dest="workers", type=int, default=2)
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    oscillator = bench("oscillator")
    segment, settle = oscillator.SEGMENT, oscillator.SETTLE
    print(f"drift: corners {', '.join(corners)} at {', '.join(f'{t:g}' for t in TEMPERATURES)} C, lock code "
          f"for {TARGET_GHZ:.1f} GHz found at {LOCK_TEMP:g} C, each deck started from its own power-up, "
          f"on {args.workers} workers", flush=True)
    cpu, failures = 0.0, []

    # Scan the bands at the lock temperature
    codes = [(band, SCAN_FINE) for band in range(16)]
    jobs = [(corner, LOCK_TEMP, codes, SCAN_SEGMENT, SCAN_SETTLE, OUT / corner / "scan") for corner in corners]
    bands = {}
    for corner, _, found, error, seconds in run_jobs(jobs, args.workers):
        cpu += seconds
        if error:
            failures.append(f"{corner} scan: {error}")
            continue
        running = ", ".join(f"{b} {g:.3f}" for (b, _), g in found.items() if g)
        print(f"{corner} scan at fine {SCAN_FINE}, band and GHz: {running}", flush=True)
        try:
            bands[corner] = scan_band(found)
        except DriftError as error:
            failures.append(f"{corner} scan: {error}")

    # Interpolate the lock code on the band's fine ends at the lock temperature
    jobs = [(corner, LOCK_TEMP, [(band, 0), (band, 127)], segment, settle, OUT / corner / "ends")
            for corner, band in bands.items()]
    locks, lock_ends = {}, {}
    for corner, _, found, error, seconds in run_jobs(jobs, args.workers):
        cpu += seconds
        band = bands[corner]
        low, high = found.get((band, 0)), found.get((band, 127))
        fine = None if error else lock_fine(low, high)
        if fine is None:
            failures.append(f"{corner}: band {band} does not hold {TARGET_GHZ:.1f} GHz at {LOCK_TEMP:g} C "
                            f"({error or f'fine 0 {low} GHz, fine 127 {high} GHz'})")
            continue
        locks[corner], lock_ends[corner] = (band, fine), (low, high)
        print(f"{corner}: lock code band {band} fine {fine} ({low:.4f} to {high:.4f} GHz at {LOCK_TEMP:g} C)",
              flush=True)

    # Run the lock code and the band's fine ends at every temperature
    jobs = []
    for corner, (band, fine) in locks.items():
        for temp in TEMPERATURES:
            codes = [(band, fine)] if temp == LOCK_TEMP else [(band, 0), (band, fine), (band, 127)]
            jobs.append((corner, temp, codes, segment, settle, OUT / corner / f"temp_{temp:g}"))
    points = {}
    for corner, temp, found, error, seconds in run_jobs(jobs, args.workers):
        cpu += seconds
        if error:
            failures.append(f"{corner} at {temp:g} C: {error}")
        points[(corner, temp)] = found

    # Tabulate the lock code's frequency and the fine range's margin
    rows, swings = [], {}
    for corner, (band, fine) in locks.items():
        margins = []
        for temp in TEMPERATURES:
            found = points.get((corner, temp), {})
            ghz = found.get((band, fine))
            low, high = lock_ends[corner] if temp == LOCK_TEMP else (found.get((band, 0)), found.get((band, 127)))
            margin = None if low is None or high is None else margin_pct(low, high)
            margins.append(margin)
            rows.append({"corner": corner, "temp_c": temp, "band": band, "fine": fine, "lock_ghz": ghz,
                         "fine0_ghz": low, "fine127_ghz": high, "margin_pct": margin})
        try:
            swings[corner] = held_swing(TEMPERATURES, margins)
        except DriftError as error:
            failures.append(f"{corner}: {error}")
    for row in rows:
        lock = next((r["lock_ghz"] for r in rows if r["corner"] == row["corner"] and r["temp_c"] == LOCK_TEMP), None)
        row["change_pct"] = (None if row["lock_ghz"] is None or not lock
                             else 100.0 * (row["lock_ghz"] / lock - 1.0))
        for key in ("lock_ghz", "fine0_ghz", "fine127_ghz"):
            if row[key] is None:
                failures.append(f"{row['corner']} at {row['temp_c']:g} C: no {key} (not rail to rail or not run)")
    write(rows, swings, OUT)
    print_table(rows, swings)
    print(f"drift: CPU {cpu:.1f} s of ngspice over {len(rows)} temperature points", flush=True)
    for failure in failures:
        print(f"drift: {failure}", flush=True)
    return 1 if failures else 0


def text(value, digits):
    return "none" if value is None else f"{value:.{digits}f}"


def swing_text(swing):
    """The held swing as text, with >= where it held to the last measured temperature."""
    (low, low_open), (high, high_open) = swing
    return (f"{'<=' if low_open else ''}{low:.0f} to {'>=' if high_open else ''}{high:.0f} C, "
            f"{'>=' if low_open or high_open else ''}{high - low:.0f} K")


def print_table(rows, swings):
    print("corner  temp C  code       lock GHz  change %  fine 0 GHz  fine 127 GHz  margin %", flush=True)
    for row in rows:
        print(f"{row['corner']:6s}  {row['temp_c']:6.0f}  {row['band']:2d}/{row['fine']:3d}     "
              f"{text(row['lock_ghz'], 4):>8s}  {text(row['change_pct'], 2):>8s}  {text(row['fine0_ghz'], 4):>10s}  "
              f"{text(row['fine127_ghz'], 4):>12s}  {text(row['margin_pct'], 2):>8s}", flush=True)
    for corner, swing in swings.items():
        print(f"{corner}: the fine range holds {TARGET_GHZ:.1f} GHz from a lock at {LOCK_TEMP:g} C over "
              f"{swing_text(swing)}", flush=True)


def write(rows, swings, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "drift.csv"
    names = ["corner", "temp_c", "band", "fine", "lock_ghz", "change_pct", "fine0_ghz", "fine127_ghz", "margin_pct"]
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(names)
        for row in rows:
            table.writerow(["" if row[name] is None else row[name] for name in names])
    path = folder / "drift_swing.csv"
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["corner", "held_from_c", "held_to_c", "swing_k", "held_to_the_ends"])
        for corner, ((low, low_open), (high, high_open)) in swings.items():
            table.writerow([corner, f"{low:.1f}", f"{high:.1f}", f"{high - low:.1f}", int(low_open or high_open)])
    print(f"wrote {folder / 'drift.csv'} and {path}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
