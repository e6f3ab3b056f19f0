"""Behavioural loop model"""

import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

from knitclock import deck, fits as block_fits, loop, measure

ROOT = deck.ROOT
SPICE = ROOT / "spice"
OSDI = deck.MODEL / "oscillator.osdi"
IMAGE = "model_top.vvp"

REF_PERIOD = 4e-9
FIRST_EDGE = 4e-9
# Reference period while a preset run takes its register writes, as in the lock bench's
# transistor decks. The cycle that ends at the release and every cycle after it last REF_PERIOD.
PRESET_PERIOD = loop.PRESET_PERIOD
RESET_RELEASE = 1.03e-9
FS = 1e-15

# register addresses and control bits
CONTROL, CHANNEL, BAND, FINE, KP, KI = 0, 1, 2, 3, 4, 5
STATUS, FRACTION, CAL_K = 8, 11, 12
TRACK = 1
MONITORED = (STATUS, CAL_K, KP, KI)
# first cycle whose write the logic takes, after its reset synchroniser
FIRST_WRITE_CYCLE = 3

# largest difference of the phase advance a cycle of the edges from the oscillator law's, cycles
# A band step of 3 GHz seen 1.5 ps later parts them by 4.5e-3; one fine LSB wrong would give 0.03.
PHASE_AGREEMENT = 1e-2

# lock figures
LOCK_BOUND = 20e-12
HOLD_CYCLES = 100
COLD_START_STOP = 6.5e-6
# reference phases of the cold starts, spread over one reference period
PHASES = 8

# bandwidth tones: reference cycles a period, modulation amplitude, periods to settle and to measure
TONE_PERIODS = (250, 125, 83, 63, 56, 50, 45, 42, 38, 34, 28, 20)
TONE_AMPLITUDE = 30e-12
TONE_SETTLE = 1
TONE_MEASURE = 3
TONE_START = 4.5e-6

# transistor detector: reference source edge and resistance as on the lock bench, and the
# edge times and length of the path timing deck
REFERENCE_EDGE = 30e-12
REFERENCE_OHMS = 200
PATH_EDGES = (1e-9, 1.2e-9)
PATH_STOP = 1.6e-9

# Hold the tail current's relative error within +-0.5, because the band law extrapolated towards
# zero current means nothing and near it gives no positive frequency. Only the first part of the
# bias window, while the logic holds the dividers, comes near this.
SETTLING_LIMIT = 0.5
# a point of the settling table parts from the transient by at most this, in fine LSB, plus this
# share of the error
SETTLING_TOLERANCE_LSB = 0.05
SETTLING_TOLERANCE_SHARE = 0.02
SETTLING_KNOTS = 256
SETTLING_FILE = "model_settling.txt"

FIT_KEYS = ("band_low_hz", "band_high_hz", "tdc_step_s", "tdc_slope_sign", "tdc_zero_offset_s",
            "tdc_settle_s", "tdc_range_steps", "divider_latency_s", "restart_offset_s", "top_count_ok")


class ModelError(deck.SimulationError):
    pass


# fits

def check_fits(fits):
    """The fits dict, checked for every field the model reads."""
    if not isinstance(fits, dict):
        raise ValueError(f"fits must be a dict, not {type(fits).__name__}")
    missing = [key for key in FIT_KEYS if key not in fits]
    if missing:
        raise ValueError(f"fits lack {', '.join(missing)}")
    for key in ("band_low_hz", "band_high_hz"):
        table = np.asarray(fits[key], dtype=float)
        if table.shape != (16,) or not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise ValueError(f"fits {key} must be 16 positive frequencies")
    if np.any(np.asarray(fits["band_high_hz"]) <= np.asarray(fits["band_low_hz"])):
        raise ValueError("fits give a band whose fine 127 is not above its fine 0")
    if not 1e-12 <= fits["tdc_step_s"] <= 50e-12:
        raise ValueError(f"TDC step {fits['tdc_step_s']!r} s is outside 1 to 50 ps")
    # Take a top count of None only where the fits say that it was not measured
    unmeasured = fits["top_count_ok"] is None and "top_count_ok" in fits.get("unmeasured", ())
    if fits["top_count_ok"] not in (0, 1) and not unmeasured:
        raise ValueError(f"top count {fits['top_count_ok']!r} is not 0 or 1")
    if fits["tdc_slope_sign"] not in (1, -1):
        raise ValueError(f"TDC slope sign {fits['tdc_slope_sign']!r} is not +1 or -1")
    if int(fits["tdc_range_steps"]) != fits["tdc_range_steps"] or not 1 <= fits["tdc_range_steps"] <= 16:
        raise ValueError(f"TDC range {fits['tdc_range_steps']!r} is not 1 to 16 steps")
    for key in ("tdc_zero_offset_s", "tdc_settle_s", "divider_latency_s", "restart_offset_s"):
        if not (isinstance(fits[key], (int, float)) and math.isfinite(fits[key]) and abs(fits[key]) < 2e-9):
            raise ValueError(f"fits {key} = {fits[key]!r} is not a time under 2 ns")
    if not 0 <= fits["tdc_settle_s"] < 1.5e-9:
        raise ValueError(f"TDC settle {fits['tdc_settle_s']!r} s does not fit before the capture")
    return fits


def frequency(fits, band, fine, relative=0.0, base_lsb=0.0):
    """clk_out of the oscillator law at one band and fine code, with the tail current off its
    settled value by relative (a share of it) and base_lsb fine LSB of tail current at fine 0."""
    low, high = fits["band_low_hz"][band], fits["band_high_hz"][band]
    return low * (1.0 + (fine + relative * (base_lsb + fine)) / 127.0 * (high / low - 1.0))


def band_for(fits, target):
    """Band whose fine range holds target nearest its middle, and the fine code there."""
    best = None
    for band in range(16):
        low, high = fits["band_low_hz"][band], fits["band_high_hz"][band]
        fine = 127.0 * (target / low - 1.0) / (high / low - 1.0)
        if 0 <= fine <= 127 and (best is None or abs(fine - 63.5) < abs(best[1] - 63.5)):
            best = (band, fine)
    if best is None:
        raise ModelError(f"no band holds {target / 1e9:.3f} GHz")
    return best


def true_k(fits, band, m):
    """Fine-code gain in TDC steps per reference cycle per LSB, at the channel's frequency."""
    step = (fits["band_high_hz"][band] - fits["band_low_hz"][band]) / 127.0
    return step / (2 * m / REF_PERIOD) * REF_PERIOD / fits["tdc_step_s"]


def divider_delay(fits):
    """Delay from the clk_out edge that ends a count to the divider edge.

    The fit gives the first divider edge less N output periods after the release. That first
    clk_out edge falls anywhere in one output period after the release, so the delay is the fit
    plus half an 8.0 GHz period, which puts the fitted latency at the centre of that window.
    """
    delay = fits["divider_latency_s"] + 0.5 / 8.0e9
    if delay < 0:
        raise ModelError(f"divider latency {fits['divider_latency_s'] * 1e12:.1f} ps is below "
                         f"minus half an output period")
    return delay


def release_delay(fits):
    """Reference edge to the buffered restart's fall, from the two restart figures."""
    delay = fits["restart_offset_s"] - fits["divider_latency_s"]
    if not 0 <= delay < 1e-9:
        raise ModelError(f"restart offset less divider latency is {delay * 1e12:.1f} ps, "
                         f"not a release delay of 0 to 1 ns")
    return delay


# tail current settling

def reduce_points(time, values, tolerance):
    """Indices of the fewest points, first and last kept, whose straight segments stay within
    tolerance (one a point) of every point between them."""
    keep = {0, len(time) - 1}
    spans = [(0, len(time) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        share = (time[inner] - time[first]) / (time[last] - time[first])
        line = values[first] + (values[last] - values[first]) * share
        excess = np.abs(values[inner] - line) - tolerance[inner]
        worst_point = int(np.argmax(excess))
        if excess[worst_point] > 0:
            split = int(inner[worst_point])
            keep.add(split)
            spans += [(first, split), (split, last)]
    return np.array(sorted(keep))


def settling_table(time_s, error_lsb, final_a, lsb_a, fine_code):
    """The settling table of the model from a tail current transient from enable.

    time_s counts from enable, and points before it are left out. error_lsb is the tail current less its final value final_a, in fine LSB of lsb_a, at a
    fine code fine_code. Every coarse and fine cell mirrors the filtered gate, so the error as a
    share of the tail current holds at every code; the table keeps that share, and base_lsb,
    the tail current at fine 0 in fine LSB, scales it to any code.
    """
    time = np.asarray(time_s, dtype=float)
    error = np.asarray(error_lsb, dtype=float)
    if time.ndim != 1 or time.shape != error.shape or time.size < 2:
        raise ValueError("the settling needs matching lists of at least two times and errors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(error))):
        raise ValueError("the settling holds a time or error that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("the settling's times must rise")
    if time[-1] <= 0:
        raise ValueError("the settling ends before enable")
    for name, value in (("final current", final_a), ("LSB current", lsb_a), ("fine code", fine_code)):
        if not (isinstance(value, (int, float, np.floating, np.integer)) and math.isfinite(value)):
            raise ValueError(f"the settling's {name} {value!r} is not a number")
    if not (final_a > 0 and lsb_a > 0 and 0 <= fine_code <= 127):
        raise ValueError(f"the settling's final current {final_a!r} A, LSB {lsb_a!r} A or fine code "
                         f"{fine_code!r} is out of range")
    base_lsb = final_a / lsb_a - fine_code
    if not 127 <= base_lsb <= 1e5:
        raise ValueError(f"the settling puts {base_lsb:.1f} fine LSB of tail current at fine 0")

    # start the table at enable
    if time[0] < 0:
        at_enable = np.interp(0.0, time, error)
        after = time > 0
        time = np.concatenate(([0.0], time[after]))
        error = np.concatenate(([at_enable], error[after]))

    # keep the points that the tolerance needs
    limit = SETTLING_LIMIT * final_a / lsb_a
    clipped = np.clip(error, -limit, limit)
    tolerance = SETTLING_TOLERANCE_LSB + SETTLING_TOLERANCE_SHARE * np.abs(clipped)
    chosen = reduce_points(time, clipped, tolerance)
    if chosen.size > SETTLING_KNOTS:
        raise ValueError(f"the settling needs {chosen.size} knots, more than {SETTLING_KNOTS}")
    return {"time_s": time[chosen], "relative": clipped[chosen] * lsb_a / final_a,
            "error_lsb": clipped[chosen], "base_lsb": base_lsb, "final_a": float(final_a),
            "lsb_a": float(lsb_a), "fine_code": fine_code, "transient_points": int(time.size)}


def settled():
    """The settling table of a bias that starts at its settled value."""
    return {"time_s": np.array([0.0]), "relative": np.array([0.0]), "error_lsb": np.array([0.0]),
            "base_lsb": 0.0}


def settling_error(settling, time_from_enable):
    """Tail current error of the table in fine LSB at the measured code, held beyond its ends."""
    return float(np.interp(time_from_enable, settling["time_s"], settling["error_lsb"]))


def settling_knots(settling):
    """Knots of the settling table on the model's time: whole fs after the release of rst_n."""
    knots = np.round((RESET_RELEASE + np.asarray(settling["time_s"])) / FS).astype(np.int64)
    if np.any(np.diff(knots) <= 0):
        raise ValueError("two knots of the settling table fall within 1 fs")
    return knots, np.asarray(settling["relative"], dtype=float)


def settling_text(settling):
    """The settling table as model_oscillator reads it."""
    knots, relative = settling_knots(settling)
    lines = [f"base_lsb {settling['base_lsb']:.9e}", f"knots {knots.size}"]
    lines += [f"{knot} {value:.15e}" for knot, value in zip(knots, relative)]
    return "\n".join(lines) + "\n"


def settling_source(settling):
    """A PWL source of the same relative error for the oscillator law, continued line by line."""
    knots, relative = settling_knots(settling)
    points = [f"{knot}e-15 {value:.15e}" for knot, value in zip(knots, relative)]
    lines = ["Vsettling settling 0 pwl("]
    lines += [f"+ {point}" for point in points]
    lines[-1] += ")"
    return lines


def measure_settling(params):
    """The tail current's settling from enable, from the start-path transient at this corner."""
    try:
        from knitclock import bias_start
    except ImportError as error:
        raise ModelError(f"knitclock/bias_start.py cannot be imported ({error})") from error
    started = cpu_seconds()
    time_s, error_lsb, final_a, lsb_a = bias_start.tail_settling(deck.header(), deck.workdir("bias_start"))
    settling = settling_table(time_s, error_lsb, final_a, lsb_a, bias_start.CODE[1])
    settling["cpu_s"] = cpu_seconds() - started
    return settling


# run inputs

def setup_text(fits, transistor_detector=False):
    """Settings of the Icarus image, in its reading order."""
    values = [
        ("step_fs", fits["tdc_step_s"]),
        ("offset_fs", fits["tdc_zero_offset_s"]),
        ("settle_fs", fits["tdc_settle_s"]),
        ("slope", None),
        ("range", None),
        ("divider_delay_fs", divider_delay(fits)),
        ("release_delay_fs", release_delay(fits)),
        ("reset_release_fs", RESET_RELEASE),
        ("transistor_detector", None),
    ]
    whole = {"slope": int(fits["tdc_slope_sign"]), "range": int(fits["tdc_range_steps"]),
             "transistor_detector": int(bool(transistor_detector))}
    lines = []
    for name, seconds in values:
        value = whole[name] if seconds is None else int(round(seconds / FS))
        lines.append(f"{name} {value}")
    for band in range(16):
        lines.append(f"f_low_hz {int(round(fits['band_low_hz'][band]))}")
        lines.append(f"f_high_hz {int(round(fits['band_high_hz'][band]))}")
    return "\n".join(lines) + "\n"


def edge_time(k, fast_edges=0):
    """Rising reference edge k on the grid: PRESET_PERIOD apart up to edge fast_edges and
    REF_PERIOD apart after it."""
    k = np.asarray(k)
    return FIRST_EDGE + np.minimum(k, fast_edges) * PRESET_PERIOD + np.maximum(k - fast_edges, 0) * REF_PERIOD


def reference_edges(cycles, phase=0.0, shift=0.0, shift_from=None, tones=(), fast_edges=0):
    """Rising reference edges: the grid of edge_time moved by phase, a step and sinusoidal tones.

    Edge k falls at edge_time(k, fast_edges) + phase, plus shift from edge shift_from on, plus
    amplitude sin(2 pi (k - first) / period) for each tone (first, count, period, amplitude)
    while first <= k < first + count.
    """
    k = np.arange(cycles)
    edges = edge_time(k, fast_edges) + phase
    if shift_from is not None:
        edges = edges + np.where(k >= shift_from, shift, 0.0)
    for first, count, period, amplitude in tones:
        inside = (k >= first) & (k < first + count)
        edges = edges + np.where(inside, amplitude * np.sin(2 * np.pi * (k - first) / period), 0.0)
    return edges


def high_times(edges):
    """High time of the reference after each rising edge: half of a preset cycle, else 2 ns."""
    spacing = np.diff(np.asarray(edges, dtype=float))
    half = np.where(spacing < 0.75 * REF_PERIOD, spacing / 2, REF_PERIOD / 2)
    return np.append(half, REF_PERIOD / 2)


def reference_source_text(edges):
    """The d_source file of a reference with the given rising edges and the high times of
    high_times."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise ValueError("reference edges must be a non-empty finite list")
    if edges[0] <= RESET_RELEASE or np.any(np.diff(edges) < 0.75 * PRESET_PERIOD):
        raise ValueError(f"reference edges must follow the reset and stay near {PRESET_PERIOD * 1e9:g} or "
                         f"{REF_PERIOD * 1e9:g} ns apart")
    lines = ["0 0s"]
    for edge, high in zip(edges, high_times(edges)):
        lines += [f"{edge:.15e} 1s", f"{edge + high:.15e} 0s"]
    return "\n".join(lines) + "\n"


def bus_text(operations):
    """Register operations (cycle, address, data, write), one a cycle, in cycle order."""
    lines = []
    last = -1
    for cycle, address, data, write in operations:
        if cycle <= last:
            raise ValueError(f"register operations must be one a cycle in order (cycle {cycle})")
        if not (0 <= address < 16 and 0 <= data < 65536):
            raise ValueError(f"register operation {address}, {data} is out of range")
        lines.append(f"{cycle} {address} {data} {int(bool(write))}")
        last = cycle
    return "\n".join(lines) + "\n"


def monitor(first, last):
    """Reads that cycle through the monitored registers from cycle first to last."""
    return [(cycle, MONITORED[(cycle - first) % len(MONITORED)], 0, 0) for cycle in range(first, last)]


# decks

def bus(name, width):
    return [f"{name}{i}" for i in range(width - 1, -1, -1)]


DETECTOR_NODES = bus("word", 16) + ["sign", "up", "dn"]
CODE_NODES = bus("band", 4) + bus("fine", 7)


def oscillator_lines(fits, settling):
    """The oscillator law, which integrates the phase of the codes that the logic drives with
    the tail current's settling."""
    table = " ".join(f"f_low{b}={fits['band_low_hz'][b]:.9e} f_high{b}={fits['band_high_hz'][b]:.9e}"
                     for b in range(16))
    analog = " ".join(f"v{name}" for name in CODE_NODES)
    start = frequency(fits, 0, 0) * 1e-9
    return settling_source(settling) + [
        f"Acodes [{' '.join(CODE_NODES)}] [{analog}] code_level",
        ".model code_level dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=1e-12 t_fall=1e-12",
        f"Nlaw {analog} settling control phase oscillator",
        f".model oscillator oscillator_law {table} base_lsb={settling['base_lsb']:.9e}",
        f".ic v(control)={start:.9f} v(phase)=0",
    ]


def logic_lines(detector_inputs):
    outputs = CODE_NODES + ["restart_out", "lock", "ref_out", "div_out"]
    return [
        # the reference comes from a listed source, so no code change arrives from inside Icarus
        "Aref [ref_clock] reference_source",
        '.model reference_source d_source input_file="reference_source.txt"',
        f"Aloop [ref_clock {' '.join(detector_inputs)}] [{' '.join(outputs)}] loop_image",
        f'.model loop_image d_cosim simulation="ivlng" sim_args=["{IMAGE}"] delay=1e-12',
    ]


def transistor_detector_lines():
    """The PFD and TDC on transistors, driven by real edges from the model's reference and divider.

    The reference reaches the PFD as on the chip, with 30 ps edges behind 200 ohm and through the
    top's two kit buffers. The divider edge passes the output stage of divider_m (two
    divider_inverter leaves). Matched paths on both inputs gave the PFD two identical edges at
    zero error, a symmetry the chip does not have, and its reset then hung.
    """
    lines = [
        "Vsupply vdd 0 {vdd}",
        "Areference [ref_out] [ref_source] reference_level",
        ".model reference_level dac_bridge out_low=0 out_high={vdd} out_undef=0 "
        f"t_rise={REFERENCE_EDGE:.0e} t_fall={REFERENCE_EDGE:.0e}",
        f"Rref ref_source ref_a {{{REFERENCE_OHMS}*res_scale}}",
        "Aedges [div_out restart_out] [div_a restart_d] edge_level",
        ".model edge_level dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=10e-12 t_fall=10e-12",
    ]
    lines += path_lines()
    lines += [
        "Xrestart 0 vdd restart_d restart_a BUFx2_ASAP7_75t_L",
        f"Xtdc up dn restart_a {' '.join(bus('word', 16))} sign vdd 0 tdc",
    ]
    # the logic's capture flops load the TDC outputs as in the top level
    for name in DETECTOR_NODES:
        lines.append(f"Cload{name} {name} 0 {{0.59f+1f*wire_scale}}")
    sensed = " ".join(f"%vd({name} 0)" for name in DETECTOR_NODES)
    digital = " ".join(f"d_{name}" for name in DETECTOR_NODES)
    lines += [f"Asense [{sensed}] [{digital}] detector_level",
              ".model detector_level adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 "
              "fall_delay=1e-12"]
    return lines


def path_lines():
    """Reference and divider paths from ref_a and div_a to the PFD inputs, and the PFD."""
    return [
        "Xref1 0 vdd ref_a ref_mid BUFx2_ASAP7_75t_L",
        "Xref2 0 vdd ref_mid ref_buf BUFx4_ASAP7_75t_L",
        "Xdiv1 div_a div_mid vdd 0 divider_inverter",
        "Xdiv2 div_mid div_buf vdd 0 divider_inverter",
        "Xpfd ref_buf div_buf restart_a up dn vdd 0 pfd",
    ]


def path_offset_text(stop=PATH_STOP):
    """A deck that times both paths to the PFD inputs, with edges 0.2 ns apart and the PFD released.

    Edges start ramping at the same instants relative to their events as in the model deck, so
    the difference of the two delays is the PFD-input error less the model's edge error. The TDC
    is left out, because it loads only the PFD outputs.
    """
    first, second = PATH_EDGES
    lines = [
        "knitclock detector paths",
        f".include {SPICE / 'tdc.sp'}",
        "Vsupply vdd 0 {vdd}",
        f"Vref ref_source 0 pwl(0 0 {first:.4e} 0 {first + REFERENCE_EDGE:.4e} {{vdd}})",
        f"Rref ref_source ref_a {{{REFERENCE_OHMS}*res_scale}}",
        f"Vdiv div_a 0 pwl(0 0 {second:.4e} 0 {second + 10e-12:.4e} {{vdd}})",
        "Vrestart restart_a 0 0",
    ]
    lines += path_lines()
    lines += [
        deck.UIC_OPTIONS,
        ".save v(ref_buf) v(div_buf)",
        f".tran 1p {stop:.4e} 0 1p uic",
        ".control",
        "set filetype=binary",
        "run",
        "write paths.raw v(ref_buf) v(div_buf)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def path_offset(name, vdd, corner=None):
    """Divider path delay less reference path delay to the PFD inputs, in seconds."""
    leaves, kit = detector_cells()
    folder = deck.workdir(f"model_{name}")
    deck.run(deck.assemble(path_offset_text(), leaves, kit, corner), folder, "paths")
    raw = deck.read_raw(folder / "paths.raw")
    first, second = PATH_EDGES
    reference = measure.crossings(raw["time"], raw["v(ref_buf)"], vdd / 2, "rise")
    divider = measure.crossings(raw["time"], raw["v(div_buf)"], vdd / 2, "rise")
    reference, divider = reference[reference > first], divider[divider > second]
    if reference.size != 1 or divider.size != 1:
        raise ModelError(f"{name}: {reference.size} reference and {divider.size} divider edges "
                         f"at the PFD inputs, not one each")
    return float((divider[0] - second) - (reference[0] - first))


def detector_cells():
    """Leaf cells and kit cells of the transistor PFD and TDC."""
    text = (SPICE / "tdc.sp").read_text()
    leaves = ["pfd", "divider_inverter"]
    for match in re.finditer(r"^X\S+\s.*?(\S+)\s*$", text, re.MULTILINE):
        name = match.group(1)
        if (deck.NETLISTS / f"{name}.sp").exists() and name not in leaves:
            leaves.append(name)
    kit = {"BUFx2_ASAP7_75t_L", "BUFx4_ASAP7_75t_L"}
    for path in [SPICE / "tdc.sp"] + [deck.NETLISTS / f"{leaf}.sp" for leaf in leaves]:
        if path.exists():
            kit.update(re.findall(r"\b([A-Za-z0-9]+_ASAP7_75t_L)\b", path.read_text()))
    return leaves, sorted(kit)


def deck_text(fits, stop, transistor_detector=False, max_step=None, process=None, settling=None):
    """The model deck; the detector is behavioural unless transistor_detector is set, and the
    bias starts settled unless a settling table is given."""
    lines = ["knitclock loop model"]
    if transistor_detector:
        lines.append(f".include {SPICE / 'tdc.sp'}")
    lines += oscillator_lines(fits, settling or settled())
    if transistor_detector:
        lines += logic_lines([f"d_{name}" for name in DETECTOR_NODES])
        lines += transistor_detector_lines()
    else:
        lines += logic_lines(DETECTOR_NODES)
        # tie the transistor detector's inputs, which the behavioural detector leaves unread
        for name in DETECTOR_NODES:
            lines.append(f"Atie{name} {name} tie_low")
        lines.append(".model tie_low d_pulldown")
    # the transistor detector takes the loop runs' largest step
    if process is None:
        process = deck.corner_params()["process"]
    step = max_step or (loop.largest_step(process) if transistor_detector else 1e-9)
    vectors = "v(phase) v(control) v(ref_buf) v(div_buf)" if transistor_detector else "v(phase) v(control)"
    lines += [
        deck.UIC_OPTIONS if transistor_detector else ".options method=trap",
        f".save {vectors}",
        f".tran 10p {stop:.6e} 0 {step:.3e} uic",
        ".control",
        f"pre_osdi {OSDI}",
        "set filetype=binary",
        "run",
        f"write phase.raw {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# runs

def parse_log(path):
    """Edges and captures of the Icarus log, checked."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} is missing")
    references, dividers, captures = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        kind = words[0]
        try:
            if kind == "E":
                raise ModelError(f"{path}: {' '.join(words[1:])}")
            if kind == "R" and len(words) == 3:
                references.append((int(words[1]), int(words[2]) * FS))
            elif kind == "D" and len(words) == 2:
                dividers.append(int(words[1]) * FS)
            elif kind == "C" and len(words) == 14:
                captures.append({
                    "cycle": int(words[1]), "count": bin(int(words[2], 16)).count("1"),
                    "sign": int(words[3], 2), "up": int(words[4], 2), "dn": int(words[5], 2),
                    "band": int(words[6]), "fine": int(words[7]), "restart": int(words[8], 2),
                    "lock": int(words[9], 2), "addr": int(words[10]), "rdata": int(words[11], 16),
                    "phase": float(words[13]),
                })
            elif kind == "S":
                continue
            elif kind == "W":
                raise ModelError(f"{path}: {' '.join(words[1:])}")
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise ModelError(f"{path} line {number} is garbled: {line!r} ({error})") from error
    if not references or not captures:
        raise ModelError(f"{path} holds no reference edges or captures")
    cycles = [c for c, _ in references]
    if cycles != list(range(len(cycles))):
        raise ModelError(f"{path}: reference cycles are not numbered in order")
    return {"ref": np.array([t for _, t in references]), "div": np.array(dividers),
            "captures": captures}


def run_model(fits, name, reference, operations, stop, transistor_detector=False, max_step=None,
              corner=None, settling=None):
    """One model run in its own folder; returns the parsed log and the CPU seconds. The bias
    starts settled unless a settling table is given."""
    settling = settling or settled()
    check_fits(fits)
    if not OSDI.exists() or not (deck.MODEL / IMAGE).exists():
        raise ModelError("the model is not built: run make model")
    folder = deck.workdir(f"model_{name}")
    if (folder / "model_log.txt").exists():
        (folder / "model_log.txt").unlink()
    (folder / "model_setup.txt").write_text(setup_text(fits, transistor_detector))
    (folder / "reference_source.txt").write_text(reference_source_text(reference))
    (folder / "bus.txt").write_text(bus_text(operations))
    (folder / SETTLING_FILE).write_text(settling_text(settling))
    text = deck_text(fits, stop, transistor_detector, max_step, deck.corner_params(corner)["process"], settling)
    if transistor_detector:
        leaves, kit = detector_cells()
        text = deck.assemble(text, leaves, kit, corner)
    _, cpu = deck.run(text, folder, "model")
    log = parse_log(folder / "model_log.txt")
    log["phase_difference"] = phase_difference(log, deck.read_raw(folder / "phase.raw"))
    if log["phase_difference"] > PHASE_AGREEMENT:
        raise ModelError(f"model run {name}: the edges and the oscillator law's phase part by "
                         f"{log['phase_difference']:.2e} cycles")
    if log["ref"][-1] < stop - 1.5 * REF_PERIOD:
        raise ModelError(f"model run {name} stopped at {log['ref'][-1] * 1e9:.1f} ns of {stop * 1e9:.1f}")
    return log, cpu


# measurements

def phase_difference(log, raw):
    """Largest difference in cycles between the phase advance of the edges and of the oscillator law,
    from capture to capture.

    Increments are compared, not the phases, because the law sees each code 1.5 ps after the
    edges do (bridge delay and half its ramp), which adds up over a band search.
    """
    for key in ("v(phase)", "v(control)"):
        if key not in raw:
            raise ModelError(f"the oscillator law's {key} was not saved")
    cycles = [c["cycle"] for c in log["captures"]]
    times = log["ref"][cycles] + high_times(log["ref"])[cycles]
    inside = times <= raw["time"][-1]
    law = law_phase(raw, times[inside])
    edges = np.array([c["phase"] for c in log["captures"]])[inside]
    if law.size < 2:
        raise ModelError("no two captures fall inside the analog run")
    return float(np.max(np.abs(np.diff(law) - np.diff(edges))))


def law_phase(raw, times):
    """Phase of the oscillator law at the given times, between the run's time points.

    The frequency (control, in GHz) is linear between time points, as the trapezoidal rule takes
    it, so the phase is quadratic there. A straight line between phases was up to 0.019 cycles
    off where the settling moves the frequency by about 1 GHz in 7 ns at 1 ns steps.
    """
    time, phase, freq = raw["time"], raw["v(phase)"], raw["v(control)"] * 1e9
    index = np.clip(np.searchsorted(time, times, side="right") - 1, 0, time.size - 2)
    step = time[index + 1] - time[index]
    elapsed = times - time[index]
    rate = np.where(step > 0, (freq[index + 1] - freq[index]) / np.where(step > 0, step, 1.0), 0.0)
    return phase[index] + freq[index] * elapsed + 0.5 * rate * elapsed ** 2


def cycle_errors(ref_edges, div_edges, period=REF_PERIOD):
    """For every reference edge, the nearest divider edge less it, or NaN with none within half a period."""
    reference = np.asarray(ref_edges, dtype=float)
    divider = np.asarray(div_edges, dtype=float)
    if reference.ndim != 1 or reference.size == 0 or not np.all(np.isfinite(reference)):
        raise ValueError("reference edges must be a non-empty finite list")
    if np.any(np.diff(reference) <= 0):
        raise ValueError("reference edges are not increasing")
    errors = np.full(reference.size, np.nan)
    if divider.size == 0:
        return errors
    if divider.ndim != 1 or not np.all(np.isfinite(divider)) or np.any(np.diff(divider) <= 0):
        raise ValueError("divider edges must be finite and increasing")
    later = np.clip(np.searchsorted(divider, reference), 0, divider.size - 1)
    earlier = np.clip(later - 1, 0, divider.size - 1)
    nearest = np.where(np.abs(divider[earlier] - reference) < np.abs(divider[later] - reference),
                       earlier, later)
    difference = divider[nearest] - reference
    inside = np.abs(difference) < period / 2
    errors[inside] = difference[inside]
    return errors


def lock_time(ref_edges, errors, start, bound=LOCK_BOUND, hold=HOLD_CYCLES):
    """Time from start to the first reference edge after which every error stays within bound.

    Returns None when no such edge is followed by at least hold cycles of the run. A cycle with
    no divider edge (NaN) is outside the bound.
    """
    reference = np.asarray(ref_edges, dtype=float)
    error = np.asarray(errors, dtype=float)
    if reference.shape != error.shape or reference.ndim != 1:
        raise ValueError("reference edges and errors must be matching lists")
    outside = ~(np.abs(error) <= bound)
    outside |= reference < start
    last = np.nonzero(outside)[0]
    first = 0 if last.size == 0 else last[-1] + 1
    if reference.size - first < hold:
        return None
    return float(reference[first] - start)


def tone_gain(ref_shift, div_shift, period):
    """Complex ratio of divider to reference phase at one tone, over whole periods."""
    reference = np.asarray(ref_shift, dtype=float)
    divider = np.asarray(div_shift, dtype=float)
    if reference.shape != divider.shape or reference.ndim != 1:
        raise ValueError("reference and divider phases must be matching lists")
    if reference.size == 0 or reference.size % period:
        raise ValueError(f"{reference.size} cycles are not whole periods of {period}")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(divider))):
        raise ValueError("a phase is missing (NaN) inside the tone window")
    rotation = np.exp(-2j * np.pi * np.arange(reference.size) / period)
    driven = np.sum(reference * rotation)
    if abs(driven) == 0:
        raise ValueError("the reference carries no tone")
    return np.sum(divider * rotation) / driven


def bandwidth_and_peaking(freqs, gains):
    """-3 dB frequency by interpolation in dB against log frequency, and the largest gain in dB."""
    freq = np.asarray(freqs, dtype=float)
    gain = np.abs(np.asarray(gains, dtype=complex))
    if freq.ndim != 1 or freq.size < 2 or freq.shape != gain.shape:
        raise ValueError("need matching lists of at least two tones")
    if np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise ValueError("tones must rise in frequency with finite, non-zero gains")
    level = 20 * np.log10(gain)
    below = np.nonzero(level < -3.0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the tones do not bracket the -3 dB point")
    i = below[0]
    x0, x1 = np.log(freq[i - 1]), np.log(freq[i])
    y0, y1 = level[i - 1], level[i]
    corner = math.exp(x0 + (-3.0 - y0) * (x1 - x0) / (y1 - y0))
    return corner, float(np.max(level))


def worst(results, key, larger=True):
    """The result whose key is largest (or smallest), NaN and None counting as worst."""
    if not results:
        raise ValueError("no results to choose from")

    def badness(result):
        value = result[key]
        if value is None or not math.isfinite(value):
            return math.inf
        return value if larger else -value
    return max(results, key=badness)


def register_values(captures):
    """Last value read from every monitored register."""
    values = {}
    for capture in captures:
        values[capture["addr"]] = capture["rdata"]
    return values


def gain_value(word):
    """A {shift, mantissa} gain word as a number."""
    return (word & 0xFF) * 2.0 ** -(word >> 8)


def release_edge(log):
    """Index of the reference edge on whose capture the boundary flop's restart was first seen
    released."""
    for capture in log["captures"]:
        if capture["restart"] == 0:
            return capture["cycle"]
    raise ModelError("restart was never released")


# runs the benches need

def cold_start(fits, m, reference_phase, settling=None, name=None, stop=COLD_START_STOP, tones=()):
    """Automatic start from reset at channel m; errors, lock time and calibrated gains.

    The tail current follows the settling table from enable, or starts settled where none is
    given. The error at the first band trial is taken where the dividers are first released.
    """
    if not 10 <= m <= 16:
        raise ValueError(f"channel {m} is outside 10 to 16")
    cycles = int((stop - FIRST_EDGE) / REF_PERIOD) + 2
    reference = reference_edges(cycles, reference_phase, tones=tones)
    operations = [(FIRST_WRITE_CYCLE, CHANNEL, m, 1)] + monitor(FIRST_WRITE_CYCLE + 1, cycles - 1)
    name = name or f"cold_m{m}_{int(round(reference_phase * 1e12))}ps"
    settling = settling or settled()
    log, cpu = run_model(fits, name, reference, operations, stop, settling=settling)
    ref = log["ref"]
    errors = cycle_errors(ref, log["div"])
    try:
        first_trial = ref[release_edge(log)] - RESET_RELEASE
    except ModelError:
        first_trial = math.nan
    found = lock_time(ref, errors, RESET_RELEASE)
    registers = register_values(log["captures"])
    last = log["captures"][-1]
    status = registers.get(STATUS, 0)
    result = {
        "m": m, "reference_phase_s": reference_phase, "ref_edges": ref, "errors": errors,
        "lock": np.array([c["lock"] for c in log["captures"]]),
        "locked": found is not None, "lock_time_s": found if found is not None else stop - RESET_RELEASE,
        "band": last["band"], "fine": last["fine"],
        "calibrated_k": registers.get(CAL_K, 0) / 256.0, "kp": registers.get(KP), "ki": registers.get(KI),
        "calibration_failed": bool(status >> 9 & 1), "state": status >> 12,
        "true_k": true_k(fits, last["band"], m), "cpu_s": cpu, "simulated_s": stop, "log": log,
        "first_trial_s": first_trial,
        "first_trial_error_lsb": settling_error(settling, first_trial) if math.isfinite(first_trial) else math.nan,
    }
    return result


def describe(result):
    """One log line for a cold start."""
    lock = (f"lock at {result['lock_time_s'] * 1e6:.3f} us" if result["locked"]
            else f"no lock in {result['lock_time_s'] * 1e6:.3f} us")
    kp = "none" if result["kp"] is None else f"{result['kp']:#06x} ({gain_value(result['kp']):.4f})"
    ki = "none" if result["ki"] is None else f"{result['ki']:#06x} ({gain_value(result['ki']):.6f})"
    return (f"cold start at M {result['m']}, reference phase {result['reference_phase_s'] * 1e9:.2f} ns: {lock}, "
            f"band {result['band']}, fine {result['fine']}, calibrated K {result['calibrated_k']:.4f}, "
            f"true K {result['true_k']:.4f}, KP {kp}, KI {ki}, "
            f"calibration {'failed' if result['calibration_failed'] else 'passed'}, "
            f"state {result['state']}, first band trial released {result['first_trial_s'] * 1e6:.3f} us "
            f"from enable with the tail current {result['first_trial_error_lsb']:+.3f} LSB off, "
            f"CPU {result['cpu_s']:.1f} s for {result['simulated_s'] * 1e6:.1f} us "
            f"({result['cpu_s'] / (result['simulated_s'] * 1e6):.2f} s a us)")


def tone_plan(start_cycle, periods=TONE_PERIODS, amplitude=TONE_AMPLITUDE):
    """Tones one after another: (first, count, period, amplitude) and the measured window of each."""
    tones, windows = [], []
    first = start_cycle
    for period in periods:
        count = (TONE_SETTLE + TONE_MEASURE) * period
        tones.append((first, count, period, amplitude))
        windows.append((first + TONE_SETTLE * period, first + count, period))
        first += count
    return tones, windows, first


def bandwidth(fits, m, settling=None, reference_phase=0.0, periods=TONE_PERIODS, amplitude=TONE_AMPLITUDE):
    """Closed-loop |H| of divider against reference phase after an automatic start at channel m."""
    start_cycle = int((TONE_START - FIRST_EDGE) / REF_PERIOD)
    tones, windows, end_cycle = tone_plan(start_cycle, periods, amplitude)
    stop = FIRST_EDGE + (end_cycle + 2) * REF_PERIOD
    result = cold_start(fits, m, reference_phase, settling, name=f"bandwidth_m{m}", stop=stop, tones=tones)
    ref = result["ref_edges"]
    errors = result["errors"]

    # lock before the tones
    found = lock_time(ref[:start_cycle], errors[:start_cycle], RESET_RELEASE)
    result["locked"] = found is not None
    result["lock_time_s"] = found if found is not None else ref[start_cycle] - RESET_RELEASE

    # compare divider and reference phase over whole periods of each tone
    grid = FIRST_EDGE + np.arange(ref.size) * REF_PERIOD + reference_phase
    ref_shift = ref - grid
    div_shift = errors + ref_shift
    freqs, gains = [], []
    for first, last, period in windows:
        window = slice(first, last)
        try:
            gain = tone_gain(ref_shift[window], div_shift[window], period)
        except ValueError as error:
            print(f"bandwidth at M = {m}, tone of {period} cycles: {error}", flush=True)
            gain = math.nan
        freqs.append(1.0 / (period * REF_PERIOD))
        gains.append(gain)
    lost = int(np.sum(result["lock"][start_cycle:end_cycle] == 0))
    result.update({"tone_hz": np.array(freqs), "gain": np.array(gains, dtype=complex),
                   "lock_lost_cycles": lost})
    result["bandwidth_hz"], result["peaking_db"] = math.nan, math.nan
    if not result["locked"]:
        print(f"bandwidth at M = {m}: no lock before the tones", flush=True)
    elif lost:
        print(f"bandwidth at M = {m}: lock dropped in {lost} tone cycles", flush=True)
    else:
        try:
            result["bandwidth_hz"], result["peaking_db"] = bandwidth_and_peaking(freqs, gains)
        except ValueError as error:
            print(f"bandwidth at M = {m}: {error}", flush=True)
    return result


def manual_operations(band, fine, kp, ki, m):
    """Writes of the lock bench's preset, one a cycle: CONTROL = 0 first and CONTROL = track last."""
    whole = int(math.floor(fine))
    fraction = min(int(round((fine - whole) * 65536)), 65535)
    writes = [(CONTROL, 0), (BAND, band), (FINE, whole), (KP, kp), (KI, ki), (FRACTION, fraction),
              (CHANNEL, m), (CONTROL, TRACK)]
    return [(FIRST_WRITE_CYCLE + i, address, value, 1) for i, (address, value) in enumerate(writes)]


def preset_run(fits, band, fine, kp, ki, step_s, cycles, m, transistor_detector, name, max_step=None,
               corner=None):
    """Errors of the first cycles comparisons after a release from preset codes.

    A first run with the reference on its grid gives the first error; the second moves every
    reference edge after the release so that the first comparison sees step_s. Nothing before
    the release depends on the detector, so the first run is always behavioural. With the
    transistor detector the errors are taken at the PFD inputs, as on the whole transistor loop.
    """
    operations = manual_operations(band, fine, kp, ki, m)
    # Take the writes at PRESET_PERIOD up to the edge that takes the last one. The logic drops
    # restart on the edge after it, and the boundary flop on the next.
    fast_edges = operations[-1][0]
    release_cycle = fast_edges + 2
    # end one period after the last comparison, which leaves its capture half a period inside
    total = release_cycle + cycles + 1
    stop = float(edge_time(total, fast_edges))
    first = None
    for attempt, transistors in enumerate((False, transistor_detector)):
        offset = 0.0
        if transistors:
            offset = path_offset(f"{name}_paths", deck.corner_params(corner)["vdd"], corner)
            print(f"{name}: divider path less reference path to the PFD inputs {offset * 1e12:.2f} ps",
                  flush=True)
        shift = 0.0 if first is None else first + offset - step_s
        reference = reference_edges(total + 2, shift=shift, shift_from=release_cycle + 1, fast_edges=fast_edges)
        run_name = f"{name}_{attempt}"
        log, cpu = run_model(fits, run_name, reference, operations, stop,
                             transistor_detector=transistors, max_step=max_step, corner=corner)
        released = release_edge(log)
        chosen = slice(released + 1, released + 1 + cycles)
        errors = cycle_errors(log["ref"], log["div"])[chosen]
        if transistors:
            model_errors = errors
            raw = deck.read_raw(deck.workdir(f"model_{run_name}") / "phase.raw")
            errors = input_errors(raw, log["ref"], deck.corner_params(corner)["vdd"])[chosen]
        if errors.size < cycles or not np.all(np.isfinite(errors)):
            raise ModelError(f"{name}: {np.sum(np.isfinite(errors))} of {cycles} comparisons after release")
        if not transistors:
            first = errors[0]
        detector = "transistor" if transistors else "behavioural"
        print(f"{name} run {attempt} ({detector} detector): reference moved {shift * 1e12:.1f} ps after "
              f"cycle {released}, first error {errors[0] * 1e12:.1f} ps, CPU {cpu:.1f} s", flush=True)
        if transistors:
            apart = (errors - model_errors) * 1e12
            print(f"{name}: PFD-input errors less model edge errors {np.min(apart):.2f} to "
                  f"{np.max(apart):.2f} ps", flush=True)
            stuck = stuck_captures(log, released + 1, released + 1 + cycles)
            print(f"{name}: comparisons with up or dn still high at capture: "
                  f"{', '.join(str(c - released - 1) for c in stuck) or 'none'}", flush=True)
    return errors


def input_errors(raw, model_ref, vdd):
    """Divider less reference edge at the PFD inputs, one for each model reference edge.

    Each model edge takes the buffered reference edge that follows it within 0.5 ns; NaN where none.
    """
    for key in ("v(ref_buf)", "v(div_buf)"):
        if key not in raw:
            raise ModelError(f"{key} was not saved")
    reference = measure.crossings(raw["time"], raw["v(ref_buf)"], vdd / 2, "rise")
    divider = measure.crossings(raw["time"], raw["v(div_buf)"], vdd / 2, "rise")
    matched = np.full(len(model_ref), np.nan)
    if reference.size:
        later = np.clip(np.searchsorted(reference, model_ref), 0, reference.size - 1)
        delay = reference[later] - model_ref
        inside = (delay >= 0) & (delay < 0.5e-9)
        matched[inside] = reference[later][inside]
    errors = np.full(len(model_ref), np.nan)
    found = np.isfinite(matched)
    if np.any(found):
        errors[found] = cycle_errors(matched[found], divider)
    return errors


def stuck_captures(log, first, last):
    """Reference cycles from first to last (not included) whose capture saw up or dn high."""
    return [c["cycle"] for c in log["captures"] if first <= c["cycle"] < last and (c["up"] or c["dn"])]


def phase_step(fits, band, fine, kp, ki, step_s, cycles, m=16):
    """Per-cycle detector errors (s) of the model from preset codes after a phase step."""
    return preset_run(fits, band, fine, kp, ki, step_s, cycles, m, False, f"step_m{m}")


def settling_run(fits, band, fine, kp, ki, step_s, cycles, m=16, max_step=None, corner=None):
    """phase_step with the PFD and TDC on transistors, the oscillator and dividers behavioural."""
    return preset_run(fits, band, fine, kp, ki, step_s, cycles, m, True, f"settle_m{m}",
                      max_step=max_step, corner=corner)


# the model bench

def describe_settling(settling):
    """Log lines of the settling table."""
    print(f"tail settling (transistors): {settling['transient_points']} transient points in a table of "
          f"{settling['time_s'].size} knots to {settling['time_s'][-1] * 1e6:.3f} us, final current "
          f"{settling['final_a'] * 1e3:.4f} mA, LSB {settling['lsb_a'] * 1e6:.4f} uA at fine "
          f"{settling['fine_code']}, {settling['base_lsb']:.1f} LSB at fine 0, CPU {settling['cpu_s']:.1f} s",
          flush=True)
    for time_s in (0.0, 0.2e-6, 0.4e-6, 0.6e-6, 0.8e-6, 1.0e-6, 1.5e-6, 2.0e-6, 3.0e-6):
        print(f"  {time_s * 1e6:.1f} us from enable: {settling_error(settling, time_s):+.3f} LSB", flush=True)

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def bench_main():
    """The model bench: fits, cold starts, bandwidth and peaking, and at ss the noise budget; figures
    one a line."""
    started = cpu_seconds()
    params = deck.corner_params()
    print(f"model bench at {params['name']}: vdd {params['vdd']} V, {params['temp']} C", flush=True)
    try:
        fits = check_fits(block_fits.measure_blocks(params))
        fits_cpu = cpu_seconds() - started
        print(f"fits: TDC step {fits['tdc_step_s'] * 1e12:.2f} ps, slope sign {fits['tdc_slope_sign']}, "
              f"zero offset {fits['tdc_zero_offset_s'] * 1e12:.2f} ps, divider latency "
              f"{fits['divider_latency_s'] * 1e12:.1f} ps, restart offset {fits['restart_offset_s'] * 1e12:.1f} ps, "
              f"CPU {fits_cpu:.1f} s", flush=True)

        # measure the tail current's settling from enable
        settling = measure_settling(params)
        describe_settling(settling)

        # cold starts over the reference phase
        phases = [k * REF_PERIOD / PHASES for k in range(PHASES)]
        lock_figures, cold, measured = {}, {}, {}
        for m, label in ((10, "lock_low_us"), (16, "lock_high_us")):
            results = []
            for phase in phases:
                result = cold_start(fits, m, phase, settling)
                print("cold start (model): " + describe(result), flush=True)
                results.append(result)
            chosen = worst(results, "lock_time_s")
            cold[m] = chosen
            lock_figures[label] = chosen["lock_time_s"] * 1e6
            print(f"worst cold start at M = {m}: reference phase {chosen['reference_phase_s'] * 1e9:.2f} ns, "
                  f"lock {chosen['lock_time_s'] * 1e6:.3f} us from enable, tail current "
                  f"{chosen['first_trial_error_lsb']:+.3f} LSB off at the first band trial", flush=True)

        # bandwidth and peaking after calibration
        corners, peaks = [], []
        print(f"bandwidth tones: {len(TONE_PERIODS)} tones of {TONE_AMPLITUDE * 1e12:.0f} ps reference phase "
              f"from {TONE_START * 1e6:.1f} us, each {TONE_SETTLE} period to settle and {TONE_MEASURE} "
              f"measured, at {', '.join(f'{250 / p:.2f}' for p in TONE_PERIODS)} MHz", flush=True)
        for m in (10, 13, 16):
            result = bandwidth(fits, m, settling)
            print("bandwidth run (model): " + describe(result), flush=True)
            print(f"  at M {m}: lock {result['lock_time_s'] * 1e6:.3f} us from enable, "
                  f"{(TONE_START - RESET_RELEASE - result['lock_time_s']) * 1e6:.3f} us ahead of the tones",
                  flush=True)
            for f, g in zip(result["tone_hz"], result["gain"]):
                print(f"  at M {m}: {f / 1e6:6.2f} MHz |H| {20 * np.log10(abs(g)):6.2f} dB, "
                      f"phase {np.degrees(np.angle(g)):7.1f} deg", flush=True)
            print(f"  at M {m}: bandwidth {result['bandwidth_hz'] / 1e6:.3f} MHz, peaking "
                  f"{result['peaking_db']:.3f} dB, lock flag low in {result['lock_lost_cycles']} tone cycles",
                  flush=True)
            corners.append(result["bandwidth_hz"])
            peaks.append(result["peaking_db"])
            measured[m] = result["bandwidth_hz"]
    except (deck.SimulationError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", flush=True)
        return 1

    # noise budget at the slow corner
    jitter = None
    if params["name"] == "ss":
        jitter = noise_budget(fits, params, cold[16], measured[16])

    figures = {
        "lock_low_us": lock_figures["lock_low_us"],
        "lock_high_us": lock_figures["lock_high_us"],
        "bandwidth_min_mhz": nan_worst(corners, min) / 1e6,
        "bandwidth_max_mhz": nan_worst(corners, max) / 1e6,
        "peaking_db": nan_worst(peaks, max),
        "top_count_ok": int(fits["top_count_ok"]),
        "restart_offset_ps": fits["restart_offset_s"] * 1e12,
        "tdc_step_ps": fits["tdc_step_s"] * 1e12,
    }
    print("figures: lock times from enable, bandwidth and peaking from the model with the tail current's "
          "settling on transistors; top_count_ok, restart_offset_ps and tdc_step_ps from the block fits on "
          "transistors", flush=True)
    if jitter is not None:
        figures["jitter_ps"] = jitter * 1e12
        print("figures: jitter_ps is a model estimate of random jitter from impulse sensitivity and device "
              ".noise, not a simulation of noise", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}", flush=True)
    print(f"cpu_s = {cpu_seconds() - started:.1f}", flush=True)
    return 0 if jitter is None or math.isfinite(jitter) else 1


def noise_budget(fits, params, cold, bandwidth_hz):
    """Integrated jitter of the noise budget at the 8.0 GHz cold start's gains, or NaN where it fails."""
    from knitclock import noise

    started = cpu_seconds()
    try:
        if cold["kp"] is None or cold["ki"] is None:
            raise ModelError("the 8.0 GHz cold start never read KP and KI back")
        kp, ki = gain_value(cold["kp"]), gain_value(cold["ki"])
        print(f"noise budget at the gains of the 8.0 GHz cold start at reference phase "
              f"{cold['reference_phase_s'] * 1e9:.2f} ns: KP {cold['kp']:#06x}, KI {cold['ki']:#06x}", flush=True)
        jitter = noise.budget(fits, params, kp, ki, bandwidth_hz, deck.workdir("noise"))["total"]
    except (deck.SimulationError, OSError, ValueError, KeyError) as error:
        print(f"noise budget failed: {error}", flush=True)
        jitter = math.nan
    print(f"noise budget: {cpu_seconds() - started:.1f} s of CPU", flush=True)
    return jitter


def nan_worst(values, pick):
    """pick (min or max) of the values; NaN if any is NaN, so a failed measurement fails its row."""
    if any(not math.isfinite(v) for v in values):
        return math.nan
    return pick(values)


if __name__ == "__main__":
    sys.exit(bench_main())
