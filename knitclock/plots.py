"""Plots for the datasheet"""

import argparse
import re
import textwrap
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


PHASE_NOISE_LABELS = {
    "dco_free": "DCO without the loop", "dco_ring": "DCO ring devices", "dac_bias": "tail DAC and bias",
    "tdc": "TDC quantisation", "sigma_delta": "fine sigma-delta", "reference": "reference (assumed)",
    "total": "total",
}


def phase_noise(table, output, title):
    """Phase noise by source against offset from a noise budget's phase_noise.csv."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    lines = [line for line in Path(table).read_text().splitlines() if line and not line.startswith("#")]
    if len(lines) < 3:
        raise ValueError(f"{table}: expected a header and at least two offsets")
    names = lines[0].split(",")
    if names[0] != "offset_hz" or set(names[1:]) != set(PHASE_NOISE_LABELS):
        raise ValueError(f"{table}: columns {names} are not offset_hz and the noise budget's sources")
    data = np.array([[float(word) for word in line.split(",")] for line in lines[1:]])
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ValueError(f"{table}: a row is short or holds a value that is not a number")
    offset = data[:, 0]

    figure, axes = plt.subplots(figsize=(6.4, 4.6), dpi=90)
    for index, name in enumerate(names[1:], start=1):
        style = {"total": dict(color="k", linewidth=2), "dco_free": dict(color="0.6", linestyle="--")}
        axes.semilogx(offset, data[:, index], label=PHASE_NOISE_LABELS[name], **style.get(name, {}))
    axes.set_xlim(offset[0], offset[-1])
    axes.set_ylim(max(np.min(data[:, 1:]), -160), np.max(data[:, 1:]) + 5)
    axes.grid(True, which="both", color="0.9")
    axes.set_xlabel("offset from 8.0 GHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(textwrap.fill(title, 80), fontsize=8)
    axes.legend(fontsize=7, ncol=4, loc="upper center", bbox_to_anchor=(0.5, -0.16))
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


CODE_LINE = re.compile(r"^band +(\d+) fine +(\d+): clk_out (\S+) GHz, .*, (counted|not counted)$", re.MULTILINE)


def tuning_codes(text, bands=16, fines=(0, 127)):
    """clk_out frequency in GHz and the counted flag of every band at each fine code of an oscillator log."""
    codes = {}
    for band, fine, ghz, counted in CODE_LINE.findall(text):
        key = (int(band), int(fine))
        if key in codes:
            raise ValueError(f"band {band} fine {fine} is printed twice")
        value = None if ghz == "none" else float(ghz)
        if value is not None and not (np.isfinite(value) and value > 0):
            raise ValueError(f"band {band} fine {fine}: {ghz} GHz is not a frequency")
        codes[key] = (value, counted == "counted")
    missing = [(b, f) for b in range(bands) for f in fines if (b, f) not in codes]
    if missing:
        raise ValueError(f"{len(missing)} codes missing from the log, the first band {missing[0][0]} "
                         f"fine {missing[0][1]}")
    return codes


def tuning_curves(runs, output, title):
    """clk_out against band at fine 0 and 127, one colour a run, with the 5.0 and 8.0 GHz limits."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    for index, (label, path) in enumerate(runs):
        codes = tuning_codes(Path(path).read_text(errors="replace"))
        colour, marker = f"C{index}", "os^Dv"[index % 5]
        for fine, style in ((0, "-"), (127, "--")):
            bands = [b for b in range(16) if codes[(b, fine)][0] is not None]
            ghz = [codes[(b, fine)][0] for b in bands]
            axes.plot(bands, ghz, style, color=colour, marker=marker, markersize=4, linewidth=1,
                      fillstyle="none", label=f"{label}, fine {fine}")
            dropped = [b for b in bands if not codes[(b, fine)][1]]
            if dropped:
                axes.plot(dropped, [codes[(b, fine)][0] for b in dropped], "x", color="k", markersize=6)
    for limit in (5.0, 8.0):
        axes.axhline(limit, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlabel("band")
    axes.set_ylabel("clk_out (GHz)")
    axes.set_xticks(range(16))
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(True, color="0.9")
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    kinds = parser.add_subparsers(dest="kind", required=True)
    lock = kinds.add_parser("lock", help="detector phase error of a lock run")
    lock.add_argument("table")
    lock.add_argument("output")
    lock.add_argument("--title", default="")
    tuning = kinds.add_parser("tuning", help="tuning curves from oscillator bench logs")
    tuning.add_argument("output")
    tuning.add_argument("--run", action="append", required=True, metavar="LABEL=LOG")
    tuning.add_argument("--title", default="")
    noise = kinds.add_parser("noise", help="phase noise by source from a noise budget's phase_noise.csv")
    noise.add_argument("table")
    noise.add_argument("output")
    noise.add_argument("--title", default="")
    args = parser.parse_args(argv)
    if args.kind == "noise":
        phase_noise(Path(args.table), Path(args.output), args.title)
        return
    if args.kind == "lock":
        lock_transient(Path(args.table), Path(args.output), args.title)
        return
    runs = []
    for entry in args.run:
        label, _, path = entry.partition("=")
        if not label or not path:
            parser.error(f"--run takes LABEL=LOG, not {entry}")
        runs.append((label, Path(path)))
    tuning_curves(runs, Path(args.output), args.title)


if __name__ == "__main__":
    main()
