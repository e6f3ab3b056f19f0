"""Bias start under mismatch"""

import argparse
import resource
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from knitclock import bias_start, deck

CORNERS = ("tt", "ss")
SEEDS = 20
WORKERS = 2

# The long window's run shows each seed's error at every later opening, so that one run a
# seed gives the window that the seeds need
LONG_WINDOW = 600

# A seed's tail current leaves the window several LSB from its final value and decays with
# the filter's own 2 to 3 us, so the runs go on for 20 us to keep the final value's
# extrapolation below its 0.1 LSB bound
STOP = 20e-6

# Error of the tail current a little after the opening, once the switches' charge has spread
AFTER_OPENING = 0.1e-6


def bound(values):
    """Magnitude of the mean plus three sample standard deviations."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)):
        raise ValueError("at least two finite values needed")
    return float(abs(np.mean(array)) + 3.0 * np.std(array, ddof=1))


def errors_at(runs, moments):
    """Each run's error in LSB at each moment from its enable: seeds by moments."""
    rows = []
    for run in runs:
        time, error = np.asarray(run["time"]), np.asarray(run["error_lsb"])
        if moments[0] < time[0] or moments[-1] > time[-1]:
            raise ValueError("a moment lies outside a run")
        rows.append(np.interp(moments, time, error))
    return np.array(rows)


def window_needed(runs, boost, longest, limit=bias_start.SETTLE_LSB):
    """Fewest window cycles after which the seeds' error at the opening, as mean plus three
    sigma, is within limit and stays so up to longest; None where it never is.

    runs are starts with the bypass held for longest cycles, so that each shows the error at
    every shorter window's opening.
    """
    if len(runs) < 2:
        raise ValueError(f"at least two seeds needed, not {len(runs)}")
    windows = np.arange(boost + 1, longest + 1)
    openings = np.array([bias_start.switch_times(boost, window)[1] for window in windows])
    errors = errors_at(runs, openings)
    bounds = np.array([bound(errors[:, index]) for index in range(windows.size)])
    outside = np.nonzero(bounds > limit)[0]
    if outside.size == 0:
        return int(windows[0]), bounds
    if outside[-1] == windows.size - 1:
        return None, bounds
    return int(windows[outside[-1] + 1]), bounds


def run_seed(job):
    """Worker: one seed's start at a corner, reduced to what the statistics need."""
    head, folder, seed, cycles = job
    found = bias_start.start(head, folder, cycles=cycles, seed=seed, stop=STOP)
    lsb = found["lsb"]
    keep = ("time", "error_lsb", "final", "lsb", "open_error_lsb", "boost_off", "bypass_off", "cpu")
    reduced = {key: found[key] for key in keep}
    reduced["seed"] = seed
    reduced["boost_offset_lsb"] = (found["dc_boosted"] - found["dc_bypassed"]) / lsb
    reduced["after_opening_lsb"] = float(np.interp(found["bypass_off"] + AFTER_OPENING, found["time"],
                                                   found["error_lsb"]))
    reduced["boost_end_lsb"] = float(np.interp(found["boost_off"], found["time"], found["error_lsb"]))
    return reduced


def describe(label, values):
    array = np.asarray(values, dtype=float)
    return (f"{label}: mean {np.mean(array):+.3f}, sigma {np.std(array, ddof=1):.3f}, "
            f"|mean| + 3 sigma {bound(array):.3f} LSB")


def corner_run(corner, seeds, cycles, longest, workers):
    """Every seed at the window cycles and with the long window; the statistics, printed."""
    deck.select_corner(corner)
    head = deck.header(corner)
    boost, window = cycles
    print(f"bias start mismatch at {corner}: seeds {seeds[0]} to {seeds[-1]}, delvtrand on every device of "
          f"bias_generator and tail_dac, window of {boost} boost and {window} bypass cycles, and a long window of "
          f"{longest} bypass cycles", flush=True)

    # Run every seed at the window and with the long window
    jobs = []
    for seed in seeds:
        for label, counts in (("window", cycles), ("long", (boost, longest))):
            folder = deck.workdir(f"bias_start_mismatch/{label}_{boost}_{counts[1]}/s{seed}")
            jobs.append((label, (head, folder, seed, counts)))
    results = {"window": [], "long": []}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [(label, pool.submit(run_seed, job)) for label, job in jobs]
        for label, future in futures:
            found = future.result()
            results[label].append(found)
            print(f"seed {found['seed']:3d} {label:6s}: opening at {found['bypass_off'] * 1e6:.3f} us, "
                  f"{found['open_error_lsb']:+8.3f} LSB", flush=True)

    # Report each seed at the window
    print(f"seed  boost offset  end of boost  opening  {AFTER_OPENING * 1e6:.1f} us later  (LSB against each seed's "
          f"own final value)", flush=True)
    for found in results["window"]:
        print(f"{found['seed']:4d}  {found['boost_offset_lsb']:+12.3f}  {found['boost_end_lsb']:+12.3f}  "
              f"{found['open_error_lsb']:+7.3f}  {found['after_opening_lsb']:+14.3f}", flush=True)
    window_runs = results["window"]
    lsb_ua = np.mean([found["lsb"] for found in window_runs]) * 1e6
    print(f"fine LSB {lsb_ua:.4f} uA, mean of the seeds", flush=True)
    print(describe("boost offset, operating points", [found["boost_offset_lsb"] for found in window_runs]), flush=True)
    print(describe("error at the end of the boost", [found["boost_end_lsb"] for found in window_runs]), flush=True)
    print(describe("error at the opening", [found["open_error_lsb"] for found in window_runs]), flush=True)
    print(describe(f"error {AFTER_OPENING * 1e6:.1f} us after the opening",
                   [found["after_opening_lsb"] for found in window_runs]), flush=True)

    # Find the window that the seeds need
    needed, bounds = window_needed(results["long"], boost, longest)
    for count in sorted({window, 200, 250, 300, 350, 400, 500}):
        if boost < count <= longest:
            print(f"  window of {count} cycles: |mean| + 3 sigma at the opening {bounds[count - boost - 1]:.3f} LSB",
                  flush=True)
    if needed is None:
        print(f"no window up to {longest} cycles brings |mean| + 3 sigma within {bias_start.SETTLE_LSB} LSB", flush=True)
    else:
        print(f"a window of {needed} cycles with {boost} of boost brings |mean| + 3 sigma within "
              f"{bias_start.SETTLE_LSB} LSB at the opening ({bias_start.switch_times(boost, needed)[1] * 1e6:.3f} us "
              f"after enable)", flush=True)
    cpu = sum(sum(found["cpu"].values()) for label in results for found in results[label])
    return {"corner": corner, "needed": needed, "cpu": cpu,
            "open_bound": bound([found["open_error_lsb"] for found in window_runs]),
            "after_bound": bound([found["after_opening_lsb"] for found in window_runs])}


def main(argv=None):
    parser = argparse.ArgumentParser(description="bias start of seeded mismatch draws at each corner")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--cycles", default=None,
                        help="boost and window cycles as BOOST,WINDOW (default the sequencer's own)")
    parser.add_argument("--long-window", type=int, default=LONG_WINDOW)
    parser.add_argument("-j", "--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    if args.seeds < 2 or args.workers < 1:
        sys.exit("at least two seeds and one worker are needed")
    cycles = bias_start.window_cycles()
    if args.cycles:
        try:
            cycles = tuple(int(word) for word in args.cycles.split(","))
        except ValueError:
            sys.exit(f"--cycles {args.cycles} is not BOOST,WINDOW")
        if len(cycles) != 2 or not 0 < cycles[0] < cycles[1]:
            sys.exit(f"--cycles {args.cycles} is not BOOST,WINDOW with the boost inside the window")
    if not cycles[1] <= args.long_window:
        sys.exit(f"the long window of {args.long_window} cycles is shorter than the window")
    seeds = list(range(1, args.seeds + 1))

    # Run each corner
    summaries = []
    for corner in args.corners.split(","):
        try:
            summaries.append(corner_run(corner, seeds, cycles, args.long_window, args.workers))
        except (deck.SimulationError, ValueError) as error:
            print(f"bias start mismatch failed at {corner}: {error}", flush=True)
            return 1

    # Print the summary
    print("corner  |mean| + 3 sigma at the opening  0.1 us later  window needed", flush=True)
    for summary in summaries:
        needed = "none" if summary["needed"] is None else f"{summary['needed']} cycles"
        print(f"{summary['corner']:6s}  {summary['open_bound']:30.3f}  {summary['after_bound']:12.3f}  {needed}",
              flush=True)
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"ngspice CPU {sum(summary['cpu'] for summary in summaries):.1f} s, all processes {total:.1f} s", flush=True)
    needed = [summary["needed"] for summary in summaries]
    return 0 if all(count is not None and count <= cycles[1] for count in needed) else 1


if __name__ == "__main__":
    sys.exit(main())
