"""Plots for the datasheet"""

import argparse
from pathlib import Path

import numpy as np


def lock_transient(table, output, title):
    """Detector phase error and fine code against time from a lock run's cycles.csv.

    A fifth column, where present, holds the model's error of the same cycle, drawn beside the
    transistors' own.
    """
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = np.loadtxt(table, delimiter=",", comments="#", ndmin=2)
    if data.shape[0] < 2 or data.shape[1] not in (4, 5):
        raise ValueError(f"{table}: expected rows of cycle, time, error, fine and the model's error")
    if not np.all(np.isfinite(data[:, :4])):
        raise ValueError(f"{table}: a cycle, time, error or fine code is not a number")
    time_ns, error_ps, fine = data[:, 1], data[:, 2], data[:, 3]
    time_ns = time_ns - time_ns[0]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    upper.plot(time_ns, error_ps, "o-", markersize=3, label="transistors")
    if data.shape[1] == 5 and np.any(np.isfinite(data[:, 4])):
        upper.plot(time_ns, data[:, 4], "s--", markersize=3, color="C1", label="model")
        upper.legend(fontsize=8)
    upper.axhspan(-20, 20, color="0.9", zorder=0)
    upper.axhline(0, color="0.5", linewidth=0.8)
    upper.set_ylabel("detector phase error (ps)")
    upper.set_title(title, fontsize=9)
    lower.step(time_ns, fine, where="post")
    lower.set_ylabel("fine code")
    lower.set_xlabel("time after the first comparison (ns)")
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["lock"])
    parser.add_argument("table")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    lock_transient(Path(args.table), Path(args.output), args.title)


if __name__ == "__main__":
    main()
