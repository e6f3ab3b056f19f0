"""Closed-loop decks"""

import re
from pathlib import Path

import numpy as np

from knitclock import deck, measure

ROOT = deck.ROOT
SPICE = ROOT / "spice"
REF_PERIOD = 4e-9
REF_EDGE = 30e-12
REF_SOURCE_OHMS = 200

UPPER = ["dco.sp", "divider.sp", "tdc.sp", "logic_cosim.sp", "knitclock.sp"]

# Icarus images of the logic
# Every closed-loop deck starts the filter at its settled charge from preset codes, so it runs
# the image without the bias window, whose start path would pull the filtered gate away again.
COLD_IMAGE = "knitclock_logic.vvp"
PRESET_IMAGE = "knitclock_logic_preset.vvp"

# register addresses
CONTROL, CHANNEL, BAND, FINE, KP, KI, FRACTION = 0, 1, 2, 3, 4, 5, 11
TRACK = 1
# The reset synchroniser lets the registers go on the second rising reference edge after the
# rst_n pulse, so the first write is taken on the third.
FIRST_WRITE_CYCLE = 2
# Reference period while the registers take the preset. The logic takes one write a cycle and
# nothing before the release depends on the reference rate, so the writes run at 1.6 ns, which
# shortens the transistor time before the release by 26.4 ns against REF_PERIOD. At ss the open
# run put 8.0 GHz at fine 37.2414 with 2 ns, 37.2380 with 1.6 ns, 37.2377 with 1.5 ns and 37.2115
# with 1 ns. 1.6 ns keeps the first edge more than half a nanosecond after the end of the rst_n
# pulse. The cycle that ends at the release and every cycle after it last REF_PERIOD.
PRESET_PERIOD = 1.6e-9
WRITE_COUNT = 9
# the edge that takes the last write, the last edge at PRESET_PERIOD
FAST_EDGES = FIRST_WRITE_CYCLE + WRITE_COUNT
CHANNELS = range(10, 17)
GAIN_MASK = 0x1FFF


def kit_cells_used(paths):
    """Kit cells named by hand-written upper levels."""
    names = set()
    for path in paths:
        names.update(re.findall(r"\b([A-Za-z0-9]+_ASAP7_75t_L)\b", Path(path).read_text()))
    return sorted(names)


def leaves_called(paths):
    """Leaf cells that hand-written upper levels call: neither kit cells nor defined among them."""
    defined, called = set(), set()
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        for line in text.splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                defined.add(words[1])
            elif words[0][0] in "Xx":
                called.add([word for word in words[1:] if "=" not in word][-1])
    return sorted(name for name in called - defined if not name.endswith("_ASAP7_75t_L"))


def pwl(points):
    """A PWL source body from (time, value) pairs."""
    body = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    return f"pwl({body})"


def edge_time(k, fast_edges=FAST_EDGES):
    """Rising reference edge k, edge 0 at time zero: PRESET_PERIOD apart up to edge
    fast_edges and REF_PERIOD apart after it."""
    if k <= fast_edges:
        return k * PRESET_PERIOD
    return fast_edges * PRESET_PERIOD + (k - fast_edges) * REF_PERIOD


def cycle_period(k, fast_edges=FAST_EDGES):
    """Length of the reference cycle that starts at edge k."""
    return PRESET_PERIOD if k < fast_edges else REF_PERIOD


def edges_before(stop, fast_edges=FAST_EDGES):
    """Count of rising reference edges up to two periods past stop."""
    k = 0
    while edge_time(k + 1, fast_edges) <= stop + 2 * REF_PERIOD:
        k += 1
    return k


def reference_points(cycles, vdd, shift=0.0, shift_after=None, fast_edges=FAST_EDGES):
    """Rising edges of the preset and then every reference period, with half-period highs;
    edges after shift_after move by shift."""
    points = [(0.0, 0.0)]
    for k in range(1, cycles + 1):
        start = edge_time(k, fast_edges)
        half = cycle_period(k, fast_edges) / 2
        if shift_after is not None and start > shift_after:
            start += shift
        for t, v in ((start, 0.0), (start + REF_EDGE, vdd),
                     (start + half, vdd), (start + half + REF_EDGE, 0.0)):
            points.append((t, v))
    return points


def falling_edge(k, fast_edges=FAST_EDGES):
    """Falling reference edge of the cycle that starts at rising edge k."""
    return edge_time(k, fast_edges) + cycle_period(k, fast_edges) / 2


def register_sources(writes, vdd, first_cycle=FIRST_WRITE_CYCLE, fast_edges=FAST_EDGES):
    """PWL sources for addr, wdata and write; one write a reference cycle.

    Each write is set up at a falling reference edge and taken by the next rising edge.
    """
    rise = REF_EDGE
    bits = {f"addr{i}": [] for i in range(4)}
    bits.update({f"wdata{i}": [] for i in range(16)})
    bits["write"] = []
    for index, (address, value) in enumerate(writes):
        start = falling_edge(first_cycle + index, fast_edges)
        for i in range(4):
            bits[f"addr{i}"].append((start, (address >> i) & 1))
        for i in range(16):
            bits[f"wdata{i}"].append((start, (value >> i) & 1))
        bits["write"].append((start, 1))
    end = falling_edge(first_cycle + len(writes), fast_edges)
    bits["write"].append((end, 0))
    lines = []
    for name, steps in bits.items():
        points = [(0.0, 0.0)]
        level = 0
        for t, value in steps:
            if value != level:
                points += [(t, level * vdd), (t + rise, value * vdd)]
                level = value
        lines.append(f"V{name} {name} 0 {pwl(points)}")
    return "\n".join(lines)


def count_devices(text, top):
    """Devices under one subcircuit instance, through the hierarchy."""
    bodies = {}
    current = None
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            bodies[current] = []
        elif head.startswith(".ends"):
            current = None
        elif current is not None:
            bodies[current].append(words)

    def count(name, depth=0):
        if depth > 20:
            raise ValueError(f"subcircuit nesting too deep at {name}")
        total = 0
        for words in bodies.get(name, []):
            kind = words[0][0].upper()
            if kind == "N":
                total += 1
            elif kind == "X":
                plain = [w for w in words[1:] if "=" not in w]
                if plain[-1].lower() not in bodies:
                    raise ValueError(f"{name} calls {plain[-1]}, which is not in the netlist")
                total += count(plain[-1].lower(), depth + 1)
        return total

    if top.lower() not in bodies:
        raise ValueError(f"no subcircuit {top}")
    return count(top.lower())


def edges(raw, name, vdd, skip=0.0):
    """Rising crossings of one saved node at half supply."""
    key = f"v({name.lower()})"
    if key not in raw:
        raise deck.SimulationError(f"vector {key} was not saved")
    found = measure.crossings(raw["time"], raw[key], vdd / 2, "rise")
    return found[found >= skip]


def code(raw, names, vdd, time):
    """Binary value of saved nodes, most significant first, at one time."""
    index = int(np.searchsorted(raw["time"], time))
    index = min(index, len(raw["time"]) - 1)
    value = 0
    for name in names:
        value = 2 * value + int(raw[f"v({name.lower()})"][index] > vdd / 2)
    return value


def bus(name, width):
    return [f"{name}{i}" for i in range(width - 1, -1, -1)]


# closed-loop run, 8.0 GHz by default
M = 16
N = 2 * M
STEP = 60e-12
SUPPLY_OHMS = 0.5
DECOUPLING = "100p"
LOAD = "20f"
# Largest time step of the loop runs. Nearly every step of a loop run is this largest one (70,470
# of 71,452 at 2 ps at tt), so the run's CPU goes with it. At 3 ps the doubled 8 GHz output
# has 42 points a period, and the in-loop frequency moved by 0.26 fine LSB at tt and 0.21 at ss
# from its 2 ps value (0.09 from 1 to 2 ps). Every run of one bench uses the same step, so the
# preset and the closed run agree.
MAX_STEP = 3e-12
# At ff (0.735 V, -40 C) the open run stopped at 3 ps with a time step too small 4.70 ns into
# the register writes, so ff takes 2.5 ps, where the in-loop code moved by 0.09 LSB from 2 ps.
FF_MAX_STEP = 2.5e-12


def largest_step(process):
    """Largest time step of the loop runs at a process corner."""
    return FF_MAX_STEP if process == "ff" else MAX_STEP
# start the ring off its balanced point
RING_KICK = ".ic v({prefix}ring1p)={{vdd}} v({prefix}ring1n)={{0.6*vdd}}"


def supply_lines():
    """The IP's supply through 0.5 ohm with on-chip decoupling."""
    return "\n".join([
        "Vsupply supply 0 {vdd}",
        f"Rsupply supply vdd {{{SUPPLY_OHMS}*res_scale}}",
        f"Cdecouple vdd 0 {{{DECOUPLING}*cap_scale}}",
    ])


def target_hz(m):
    """Output frequency of channel m."""
    if m not in CHANNELS:
        raise ValueError(f"channel M = {m} is outside 10 to 16")
    return 2 * m / REF_PERIOD


def preset_from_table(low_hz, high_hz, target):
    """Band and fine code that give the target on a measured band table.

    Every band is taken as linear in the fine code between its two measured ends. The band
    whose target code lies nearest mid-range is chosen, so the preset keeps room for the
    in-loop offset of the code on either side.
    """
    low = np.asarray(low_hz, dtype=float)
    high = np.asarray(high_hz, dtype=float)
    if low.shape != (16,) or high.shape != (16,):
        raise ValueError(f"band table needs 16 entries at each end, has {low.size} and {high.size}")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high)) and np.all(high > low) and np.all(low > 0)):
        raise ValueError("band table holds a band whose fine-127 end is not above its fine-0 end")
    fine = 127 * (target - low) / (high - low)
    inside = np.nonzero((fine >= 0) & (fine <= 127))[0]
    if inside.size == 0:
        raise ValueError(f"no band of the table holds {target / 1e9:.3f} GHz")
    band = int(inside[np.argmin(np.abs(fine[inside] - 63.5))])
    return band, float(fine[band])


def gain_word(value):
    """A 13-bit {shift, mantissa} gain word, checked."""
    if isinstance(value, bool) or int(value) != value or not 0 <= value <= GAIN_MASK:
        raise ValueError(f"gain word {value!r} is not a 13-bit value")
    return int(value)


def preset_writes(band, fine, m, kp, ki):
    """Register writes of a closed run preset to fine, with its fraction, at channel m.

    CONTROL = 0 goes first, because it stops the sequencer that runs out of reset. The fine
    code is written one LSB up and then, three writes later, at its whole part, so the open
    run can measure the output at both codes before the release. Before tracking the
    fraction does not reach the code, and the channel reaches the divider while restart
    holds it. The last write starts tracking and releases the dividers.
    """
    if not 0 <= band <= 15:
        raise ValueError(f"band {band} is outside 0 to 15")
    if not 0 <= fine < 127:
        raise ValueError(f"fine preset {fine} is outside 0 to 127")
    if m not in CHANNELS:
        raise ValueError(f"channel M = {m} is outside 10 to 16")
    whole = int(np.floor(fine))
    fraction = min(int(round((fine - whole) * 65536)), 65535)
    writes = [(CONTROL, 0), (BAND, band), (FINE, whole + 1), (KP, gain_word(kp)), (KI, gain_word(ki)),
              (FINE, whole), (FRACTION, fraction), (CHANNEL, m), (CONTROL, TRACK)]
    if len(writes) != WRITE_COUNT:
        raise ValueError(f"{len(writes)} preset writes, the reference schedule has {WRITE_COUNT}")
    return writes


def open_writes(band, fine, m, kp, ki):
    """Register writes of the open run: in-loop frequency at fine + 1 and fine, and the first error.

    They are the closed run's writes with a zero fraction, so the band and fine-code writes and
    the release fall in the same cycles, the oscillator has the same history and phase at the
    release, and the first error differs from the closed run's only by the reference shift.
    The open run ends at the first comparison, before the gains act.
    """
    if int(fine) != fine:
        raise ValueError(f"the open run takes a whole fine code, not {fine}")
    return preset_writes(band, int(fine), m, kp, ki)


# indices of the writes by which each fine code has reached the oscillator
HIGH_CODE_WRITE = 2
LOW_CODE_WRITE = 5


def write_time(index, first_cycle=FIRST_WRITE_CYCLE, fast_edges=FAST_EDGES):
    """Rising edge by which write number index has reached the codes.

    The register takes the write on one rising edge and the codes follow on the next.
    """
    return edge_time(first_cycle + index + 2, fast_edges)


def boundary_release_time(writes, first_cycle=FIRST_WRITE_CYCLE, fast_edges=FAST_EDGES):
    """Rising edge on which the boundary flop releases the dividers after the preset writes.

    The logic drops restart on the edge by which the last write has reached it, and the kit
    flop at the analog boundary passes that on the next edge.
    """
    return edge_time(first_cycle + len(writes) + 2, fast_edges)


def top_ports(top, text):
    """Port names of one subcircuit in a netlist text."""
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == top.lower():
            return [word for word in words[2:] if "=" not in word]
    raise ValueError(f"no subcircuit {top}")


def instance_ports(ports):
    """Bench nets of the top's ports: every port by its own name, the rails on the bench's."""
    known = {"ref", "rst_n", "clk_out", "lock", "write", "vdd", "vdd_logic"}
    known.update(bus("addr", 4) + bus("wdata", 16) + bus("rdata", 16))
    nets = []
    for port in ports:
        if port.lower() == "vss":
            nets.append("0")
        elif port.lower() in known:
            nets.append(port.lower())
        else:
            raise ValueError(f"top port {port} has no bench net")
    return nets


def logic_cosim_text(image):
    """The logic co-simulation subcircuit with its d_cosim model naming one Icarus image."""
    text = (SPICE / "logic_cosim.sp").read_text()
    named = f'sim_args=["{COLD_IMAGE}"]'
    if text.count(named) != 1:
        raise ValueError(f"logic_cosim.sp does not name {COLD_IMAGE} exactly once")
    return text.replace(named, f'sim_args=["{image}"]')


def loop_deck(top, writes, vdd, stop, shift=0.0, shift_after=None, saved=(), extra="",
              includes=UPPER, ring_kick=True, max_step=None, fast_edges=FAST_EDGES):
    """A closed loop behind the supply network, preset and started through the register port."""
    cycles = edges_before(stop, fast_edges)
    netlist = extra + "".join((SPICE / name).read_text() for name in includes)
    ports = " ".join(instance_ports(top_ports(top, netlist)))
    lines = [f"knitclock loop, {top}"]
    for name in includes:
        if name == "logic_cosim.sp":
            lines.append(logic_cosim_text(PRESET_IMAGE))
        else:
            lines.append(f".include {SPICE / name}")
    lines.append(extra)
    lines.append(supply_lines())
    lines.append("Vlogic vdd_logic 0 {vdd}")
    lines.append(f"Vref ref_source 0 {pwl(reference_points(cycles, vdd, shift, shift_after, fast_edges))}")
    lines.append(f"Rref ref_source ref {{{REF_SOURCE_OHMS}*res_scale}}")
    # pulse rst_n so the logic sees a falling edge; a level held from time zero resets nothing
    lines.append(f"Vrst rst_n 0 pwl(0 {vdd} 0.2n {vdd} 0.23n 0 1n 0 1.03n {vdd})")
    lines.append(register_sources(writes, vdd, fast_edges=fast_edges))
    lines.append(f"Xip {ports} {top}")
    lines.append(f"Cload clk_out 0 {{{LOAD}*cap_scale}}")
    if ring_kick:
        lines.append(RING_KICK.format(prefix="xip.xdco."))
    lines.append(deck.FILTER_START.format(prefix="xip.xdco."))
    lines.append(deck.UIC_OPTIONS)
    vectors = "v(clk_out) " + " ".join(f"v(xip.{name})" for name in saved) + " i(vsupply)"
    lines.append(f".save {vectors}")
    step = max_step or largest_step(deck.corner_params()["process"])
    lines.append(f".tran 1p {stop:.4e} 0 {step:.3e} uic")
    lines.append(f".control\nset filetype=binary\nrun\nwrite loop.raw {vectors}\n.endc\n.end")
    return "\n".join(lines) + "\n"


def run_loop(text, name):
    folder = deck.workdir(name)
    _, cpu = deck.run(text, folder, "loop")
    return deck.read_raw(folder / "loop.raw"), cpu


def release_time(raw, vdd):
    """Falling edge of the buffered restart."""
    falls = measure.crossings(raw["time"], raw["v(xip.restart_a)"], vdd / 2, "fall")
    if len(falls) == 0:
        raise deck.SimulationError("restart was never released")
    return falls[0]


def first_error(raw, vdd, release, div_node):
    """Detector phase error of the first comparison after release, and the count of output
    periods from the release to that divider edge."""
    ref_edges = edges(raw, "xip.ref_buf", vdd, skip=release + 0.5 * REF_PERIOD)
    div_edges = edges(raw, div_node, vdd, skip=release)
    if len(div_edges) == 0 or len(ref_edges) == 0:
        raise deck.SimulationError("no divider edge after release")
    out_edges = edges(raw, "clk_out", vdd, skip=release)
    periods = int(np.sum(out_edges < div_edges[0]))
    return div_edges[0] - ref_edges[0], periods


def measure_lock(raw, vdd, release, div_node, fine_nodes, m=M, least=24, settle_cycles=12):
    """Lock figures of one closed-loop run.

    The spur and the supply power are taken from settle_cycles reference periods after the
    first comparison to the end of the run, and the error over the last 16 comparisons.
    """
    t = raw["time"]
    ref_edges = edges(raw, "xip.ref_buf", vdd, skip=release + 0.5 * REF_PERIOD)
    div_edges = edges(raw, div_node, vdd, skip=release)
    if len(ref_edges) == 0 or len(div_edges) == 0:
        raise deck.SimulationError("no reference or divider edge after release")
    ref_edges = ref_edges[ref_edges < t[-1] - 0.5 * REF_PERIOD]
    div_edges = div_edges[div_edges < ref_edges[-1] + 0.5 * REF_PERIOD]
    errors = measure.phase_errors(ref_edges, div_edges)
    for k, error in enumerate(errors):
        print(f"cycle {k:2d}: detector phase error {error * 1e12:7.1f} ps", flush=True)
    if len(errors) < least:
        raise deck.SimulationError(f"only {len(errors)} comparisons after release, {least} needed")

    # count output periods in each divider period
    out_edges = edges(raw, "clk_out", vdd, skip=release)
    counts = [int(np.sum((out_edges >= a) & (out_edges < b))) for a, b in zip(div_edges[:-1], div_edges[1:])]
    count_ok = int(len(counts) > 0 and all(c == 2 * m for c in counts))
    if not count_ok:
        print(f"output periods per divider period: {counts}", flush=True)

    # check that the first corrections move the code the right way
    preset = code(raw, fine_nodes, vdd, release)
    later = np.mean([code(raw, fine_nodes, vdd, div_edges[0] + (k + 1.25) * REF_PERIOD) for k in range(3)])
    moved = later - preset
    sign_ok = int(np.sign(moved) == np.sign(errors[0]) and abs(errors[4]) < abs(errors[0]))

    # spur and supply power over the settled part
    settled = div_edges[0] + settle_cycles * REF_PERIOD
    spur = measure.sideband_dbc(t, raw["v(clk_out)"], 2 * m / REF_PERIOD, 1 / REF_PERIOD, skip=settled)
    window = t >= settled
    current = -np.trapezoid(raw["i(vsupply)"][window], t[window]) / (t[window][-1] - t[window][0])
    codes = [code(raw, fine_nodes, vdd, edge + 0.75 * REF_PERIOD) for edge in div_edges[:len(errors)]]
    series = {"time_ns": div_edges[:len(errors)] * 1e9, "error_ps": errors * 1e12, "fine": codes}
    return series, {
        "step_ps": abs(errors[0]) * 1e12,
        "error_ps": measure.worst_abs(errors[-16:]) * 1e12,
        "count_ok": count_ok,
        "sign_ok": sign_ok,
        "spur_dbc": spur,
        "analog_power_mw": current * vdd * 1e3,
        "fine_move_lsb": float(moved),
    }


def agreement_pct(transistor_ps, model_ps, step_ps, cycles):
    """Largest difference of two per-cycle error records over their first cycles, in % of the step.

    Both records start at the first comparison after the step and are compared cycle by cycle.
    A record shorter than cycles, a value that is not finite or a zero step raises ValueError.
    """
    first = np.asarray(transistor_ps, dtype=float)
    second = np.asarray(model_ps, dtype=float)
    if first.ndim != 1 or second.ndim != 1:
        raise ValueError("error records must be one-dimensional")
    if cycles < 1 or first.size < cycles or second.size < cycles:
        raise ValueError(f"need {cycles} cycles in both records, have {first.size} and {second.size}")
    first, second = first[:cycles], second[:cycles]
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ValueError("an error record holds a value that is not finite")
    if not (np.isfinite(step_ps) and abs(step_ps) > 0):
        raise ValueError(f"step {step_ps} ps is not a usable size")
    return float(np.max(np.abs(first - second)) / abs(step_ps) * 100)


def lock_figures(measured, run, settle_cycles, agreement, settling_ps=None):
    """Figures of the lock bench and the run that made each, as two dicts by figure name.

    measured holds the figures of measure_lock on the transistor run named run. Where
    settling_ps is given (the two-run form), the step and the settled error come from that
    record of the settling run's errors in ps, and the transistor run gives the rest.
    """
    transistors = f"the {run} run, whole transistor loop"
    window = (f"{transistors}, from {settle_cycles} reference cycles after the first comparison "
              f"to the end of the run")
    figures, sources = {}, {}
    if settling_ps is None:
        figures["step_ps"] = measured["step_ps"]
        sources["step_ps"] = transistors
        figures["error_ps"] = measured["error_ps"]
        sources["error_ps"] = transistors + ", worst of the last 16 comparisons"
    else:
        settled = np.asarray(settling_ps, dtype=float)
        if settled.ndim != 1 or settled.size < 24 or not np.all(np.isfinite(settled)):
            raise ValueError(f"the settling run's record of {settled.size} errors is not a settled run")
        settling = ("the settling run, behavioural oscillator and dividers fitted at this corner "
                    "with the PFD and TDC on transistors, errors at the PFD inputs")
        figures["step_ps"] = float(abs(settled[0]))
        sources["step_ps"] = settling
        figures["error_ps"] = measure.worst_abs(settled[-16:])
        sources["error_ps"] = settling + f", worst of the last 16 of {settled.size} comparisons"
    for name in ("count_ok", "sign_ok"):
        figures[name] = measured[name]
        sources[name] = transistors
    figures["agreement_pct"] = float(agreement)
    sources["agreement_pct"] = f"{transistors}, against the model's phase step, cycle by cycle"
    for name in ("spur_dbc", "analog_power_mw"):
        figures[name] = measured[name]
        sources[name] = window
    figures["fine_move_lsb"] = measured["fine_move_lsb"]
    sources["fine_move_lsb"] = transistors
    return figures, sources


def doubling(raw, vdd, release, settle_cycles=12):
    """Ring, common-source and output rates of the loop from settle_cycles after the release."""
    t = raw["time"]
    settled = release + settle_cycles * REF_PERIOD
    ring = raw["v(xip.xdco.ring1p)"] - raw["v(xip.xdco.ring1n)"]
    common = raw["v(xip.xdco.cs1)"] - raw["v(xip.xdco.cs2)"]
    window = t >= settled
    low, high = measure.swing(t, common, skip=settled)
    return {
        "ring_ghz": measure.frequency(t[window], ring[window], 0.0) / 1e9,
        "cs_ghz": measure.frequency(t[window], common[window], 0.5 * (low + high)) / 1e9,
        "cs_swing_mv": (high - low) * 1e3,
        "clk_out_ghz": measure.frequency(t, raw["v(clk_out)"], vdd / 2, skip=settled) / 1e9,
        "div_mhz": measure.frequency(t, raw["v(xip.div)"], vdd / 2, skip=settled) / 1e6,
    }
