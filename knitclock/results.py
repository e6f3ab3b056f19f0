"""README results from a sign-off run"""

import argparse
import json
import re
import sys
from pathlib import Path

from knitclock import cpu_time

CORNERS = ("tt", "ss", "ff")
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
START = "## Results"
END = "<!-- end of the written results -->"
TT_LOCK = "lock: tt whole transistor loop"

# row text, bench, figure, format, unit, source
ROWS = [
    ("Lowest output, band 0 at fine 0 (at most 5.0 GHz)", "oscillator", "low_ghz", "{:.2f}", " GHz",
     "oscillator, transistors"),
    ("Highest output, band 15 at fine 127 (at least 8.0 GHz)", "oscillator", "high_ghz", "{:.2f}", " GHz",
     "oscillator, transistors"),
    ("Least overlap of adjacent bands (at least 25 %)", "oscillator", "overlap_pct", "{:.1f}", " %",
     "oscillator, transistors"),
    ("Adjacent-period difference at 8.0 GHz, mean plus 3 sigma of 30 seeds (at most 5 ps, stretch 3 ps)",
     "mismatch", "period_step_ps", "{:.2f}", " ps", "mismatch, transistors"),
    ("Doubler tail current sigma over 30 seeds", "mismatch", "doubler_tail_sigma_pct", "{:.2f}", " %",
     "mismatch, transistors, DC operating points"),
    ("Least fine DAC step at the major transitions, mean less 3 sigma (at least 0.5 LSB)", "mismatch",
     "dac_step_min_lsb", "{:.2f}", " LSB", "mismatch, transistors, DC operating points"),
    ("Greatest fine DAC step at the major transitions, mean plus 3 sigma (at most 1.5 LSB)", "mismatch",
     "dac_step_max_lsb", "{:.2f}", " LSB", "mismatch, transistors, DC operating points"),
    ("Lock time from cold start to 5.0 GHz, worst of 8 reference phases (at most 5 µs)", "model",
     "lock_low_us", "{:.2f}", " µs", "model"),
    ("Lock time from cold start to 8.0 GHz, worst of 8 reference phases (at most 5 µs)", "model",
     "lock_high_us", "{:.2f}", " µs", "model"),
    ("Least bandwidth at 5.0, 6.5 and 8.0 GHz, 30 ps tones (at least 3.75 MHz)", "model",
     "bandwidth_min_mhz", "{:.2f}", " MHz", "model"),
    ("Greatest bandwidth at 5.0, 6.5 and 8.0 GHz (at most 6.25 MHz)", "model", "bandwidth_max_mhz", "{:.2f}",
     " MHz", "model"),
    ("Greatest peaking (at most 1 dB)", "model", "peaking_db", "{:.2f}", " dB", "model"),
    ("Top code counted by converter and dividers, band 15 fine 127, M = 11 (1 = yes)", "model",
     "top_count_ok", "{:.0f}", "", "model bench's block fits, transistors"),
    ("First divider edge after restart less the next reference edge, 8.0 GHz (within ±250 ps)", "model",
     "restart_offset_ps", "{:.1f}", " ps", "model bench's block fits, transistors"),
    ("TDC step", "model", "tdc_step_ps", "{:.2f}", " ps", "model bench's block fits, transistors"),
    ("Tail current within 0.5 fine LSB of its final value, from enable (at most 0.6 µs, the bias window)",
     "bias_start", "settle_us", "{:.3f}", " µs", "bias start, transistors"),
    ("Tail current's step when the filter bypass opens (at most 0.5 LSB)", "bias_start", "open_step_lsb",
     "{:.3f}", " LSB", "bias start, transistors"),
    ("Least margin beyond saturation of the bias and tail DAC mirrors", "bias_start", "headroom_mv", "{:.1f}",
     " mV", "bias start, transistors, DC operating points"),
    ("Least margin beyond saturation of the ring and doubler tails, end codes", "bias_start",
     "tail_headroom_mv", "{:.1f}", " mV", "bias start, transistors, worst over the last cycles"),
    ("Detector phase error at the start (at least 50 ps)", "lock", "step_ps", "{:.1f}", " ps",
     f"{TT_LOCK}, ss and ff settling run"),
    ("Worst detector phase error over the last 16 cycles (at most 20 ps)", "lock", "error_ps", "{:.1f}", " ps",
     f"{TT_LOCK}, ss and ff settling run"),
    ("Every divider period holds N = 32 output periods (1 = yes)", "lock", "count_ok", "{:.0f}", "",
     "lock: tt whole loop, ss and ff ten-cycle run, transistors"),
    ("The first corrections reduce the error (1 = yes)", "lock", "sign_ok", "{:.0f}", "",
     "lock: tt whole loop, ss and ff ten-cycle run, transistors"),
    ("Model against transistors, largest error difference over the step (at most 20 %)", "lock",
     "agreement_pct", "{:.1f}", " %", "lock: model against the tt whole loop (32 cycles), ss and ff ten-cycle run"),
    ("Reference spur at 8.0 GHz (at most -35 dBc)", "lock", "spur_dbc", "{:.1f}", " dBc",
     "lock, transistors: tt settled cycles 12 to 31, ss and ff the ten cycles"),
    ("Analog supply power, 8.0 GHz (no limit alone)", "lock", "analog_power_mw", "{:.2f}", " mW",
     "lock, transistors"),
    ("clk_out frequency after the release", "lock", "clk_out_ghz", "{:.3f}", " GHz", "lock, transistors"),
    ("Routed logic power at typical, stated toggle rate", "lock", "logic_power_mw", "{:.3f}", " mW",
     "routed logic (make flow), read by the lock bench"),
    ("Power at 8.0 GHz, analog plus routed logic (at most 32 mW)", "lock", "power_mw", "{:.2f}", " mW",
     "lock, transistors, plus routed logic"),
    ("Integrated random jitter at 8.0 GHz, 10 kHz to 100 MHz (at most 5 ps, stretch 4 ps)", "model",
     "jitter_ps", "{:.2f}", " ps", "model estimate (impulse sensitivity and .noise), not a simulation of noise"),
    ("Flow clock period (at most 4.0 ns)", "flow", "period_ns", "{:.2f}", " ns", "routed logic"),
    ("Flow derate (at least 5 %)", "flow", "derate_pct", "{:.1f}", " %", "routed logic"),
    ("Setup slack, slow corner (at least 0)", "flow", "setup_slack_slow_ns", "{:.3f}", " ns", "routed logic"),
    ("Hold slack, slow corner (at least 0)", "flow", "hold_slack_slow_ns", "{:.3f}", " ns", "routed logic"),
    ("Setup slack, fast corner (at least 0)", "flow", "setup_slack_fast_ns", "{:.3f}", " ns", "routed logic"),
    ("Hold slack, fast corner (at least 0)", "flow", "hold_slack_fast_ns", "{:.3f}", " ns", "routed logic"),
    ("Routing violations and unrouted nets (none)", "flow", "violations", "{:.0f}", "", "routed logic"),
    ("Logic standard-cell area", "flow", "logic_area_um2", "{:.0f}", " µm²", "routed logic"),
]

# rows whose bench or figure is given at some corners only
ROW_CORNERS = {"mismatch": ("tt",), "logic": ("tt",), "flow": ("tt",), "jitter_ps": ("ss",),
               "power_mw": ("tt",), "logic_power_mw": ("tt",)}


def figures(folder, bench, corner):
    """Figures that one bench printed at one corner, by name; empty where it did not run."""
    log = Path(folder) / "spec" / bench / corner / "command.log"
    if not log.is_file():
        return {}
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def cell(found, name, form, unit):
    """One table cell: the figure formatted, or the plain reason it is missing."""
    if name not in found:
        return "not given"
    try:
        return form.format(float(found[name])) + unit
    except ValueError as error:
        raise ValueError(f"figure {name} = {found[name]} is not a number") from error


def table(folder):
    """Markdown rows of every figure at every corner that its bench runs."""
    lines = ["| Row (limit) | tt | ss | ff | Bench, source |", "|---|---|---|---|---|"]
    for text, bench, name, form, unit, source in ROWS:
        corners = ROW_CORNERS.get(name, ROW_CORNERS.get(bench, CORNERS))
        cells = [cell(figures(folder, bench, corner), name, form, unit) if corner in corners else ""
                 for corner in CORNERS]
        lines.append(f"| {text} | " + " | ".join(cells) + f" | {source} |")
    logic = figures(folder, "logic", "tt")
    counts = ", ".join(logic.get(name, "not given") for name in ("failures", "cases", "unknown_outputs"))
    lines.append(f"| Logic bench: failures, cases, unknown outputs after reset | {counts} | | | "
                 "logic (Icarus, SystemVerilog loop model at tt figures) |")
    return lines


def cpu_rows(folder):
    """Markdown rows of each bench's CPU time and the sum; a log without CPU time raises."""
    found = cpu_time.collect(folder)
    missing = [name for name, seconds in found.items() if seconds is None]
    if missing:
        raise ValueError("no CPU time in " + ", ".join(missing))
    total = sum(found.values())
    lines = ["| Bench and corner | CPU |", "|---|---|"]
    lines += [f"| {name} | {seconds:,.0f} s |" for name, seconds in found.items()]
    lines.append(f"| sum | {total:,.0f} s ({total / 60:.0f} minutes) |")
    return lines


def verdict(folder):
    """Sentence on the run's verdict from its report."""
    report = json.loads((Path(folder) / "report.json").read_text())
    word = report.get("verdict")
    if word == "PASS":
        return "That run ended SIGNOFF PASS."
    if word == "OPEN":
        return "That run ended SIGNOFF OPEN, with every failing item listed in signoff/pending."
    raise ValueError(f"the run's verdict is {word!r}")


def section(folder, commit):
    """The README's results section, up to the end marker."""
    return "\n".join([
        "## Results",
        "",
        f"Every figure below comes from the sign-off run of `.ci/run` on a clean clone of {commit}",
        "with an empty HOME, on the ngspice 45 build that CI runs (`signoff run",
        f"signoff/knitclock.toml`). {verdict(folder)} \"Transistors\" means the schematic netlists",
        "of every analog block with 0.15 fF of wire load on every net, the kit's LVT standard cells with",
        "their parasitics at the digital boundaries, and the logic's RTL through ngspice's d_cosim.",
        "\"Model\" means the ngspice loop model (model/README.md), whose block figures come from transistor",
        "runs at the same corner inside the same bench. No figure is from an extracted layout, because",
        "nothing analog is drawn. The tables are written by `python3 -m knitclock.results` from that",
        "run's folder.",
        "",
        *table(folder),
        "",
        "Bench CPU time in that run, on the ngspice that CI runs:",
        "",
        *cpu_rows(folder),
        "",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the README results from a sign-off run folder")
    parser.add_argument("folder", help="sign-off run folder, for example build/signoff/knitclock")
    parser.add_argument("--commit", required=True, help="the commit that the run was made on")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)
    readme = Path(args.readme)
    text = readme.read_text()
    if START not in text or END not in text:
        print(f"results: {readme} has no results section to replace")
        return 1
    try:
        new = section(args.folder, args.commit)
    except (OSError, ValueError) as error:
        print(f"results: {error}")
        return 1
    readme.write_text(text[:text.index(START)] + new + text[text.index(END):])
    print(f"results: {readme} written from {args.folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
