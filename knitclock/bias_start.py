"""Bias start from enable"""

import os
import re
import resource
from pathlib import Path

import numpy as np

from knitclock import deck, mismatch

CELLS = ["ring_stage", "tail_dac", "bias_generator"]
BUFFER = "BUFx2_ASAP7_75t_L"
SEQUENCER = deck.ROOT / "rtl" / "startup_sequencer.sv"
NAMES = mismatch.CODE_NAMES
START_NAMES = mismatch.START_NAMES

# Code of the first band trial, and the codes of the LSB and of the highest current
CODE = (8, 64)
LSB_CODES = ((8, 0), (8, 127))
TOP_CODE = (15, 127)

# Reference period and the logic's reset synchroniser, which releases the window's counter
# two reference cycles after enable
REFERENCE_PERIOD = 4e-9
SYNCHRONISER_CYCLES = 2

# The run powers up by uic from 0 V with enable low and the filter capacitor uncharged, and
# enable rises once the disabled circuit has come to rest. An operating point of the disabled
# circuit was not found at ff and -40 C, and a start at the full supply stopped at tt with a
# time step too small in the enable buffer.
RAMP = 20e-9
ENABLE_AT = 50e-9
EDGE = 30e-12

# The filter's own time constant is 2 to 3 us, so the run goes on 7 us past enable and the
# final value is extrapolated from the last 4.5 us
STOP = 10.0e-6
MAX_STEP = 20e-9
RELTOL = 1e-5
TAIL_SPAN = 4.5e-6

# The ring tails' drains are held at 0.4 of the supply, where they stay in saturation
CS_FRACTION = 0.4

# Settling band and the largest correction that the final value's extrapolation may make, in
# fine LSB
SETTLE_LSB = 0.5
EXTRAPOLATION_LSB = 0.1

# Device groups that a seeded run varies
MISMATCH_GROUPS = ("bias", "dac")

# Length of the bias and DAC mirrors' devices
MIRROR_LENGTH = "40n"

# A mirror device carries at least a tenth of the 250 nA a fin of the bias and DAC mirrors
CONDUCTING_PER_FIN = 25e-9
BOLTZMANN_OVER_CHARGE = 8.617333e-5

# Outputs of the start run's last state and of the operating-point run
STATE = "state.raw"
POINTS = "points.txt"


def window_cycles(path=SEQUENCER):
    """Boost and window lengths in reference cycles, the defaults of the startup sequencer."""
    path = Path(path)
    if not path.exists():
        raise deck.SimulationError(f"{path} is missing")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.S)
    found = []
    for name in ("BIAS_BOOST_CYCLES", "BIAS_WINDOW_CYCLES"):
        values = set(re.findall(rf"\b{name}\s*=\s*([0-9][0-9_]*)\b", text))
        if len(values) != 1:
            raise deck.SimulationError(f"{path} gives {len(values)} values for {name}, not one")
        found.append(int(values.pop().replace("_", "")))
    boost, window = found
    if not 0 < boost < window:
        raise deck.SimulationError(f"{path}: boost of {boost} cycles within a window of {window}")
    return boost, window


def switch_times(boost, window, period=REFERENCE_PERIOD):
    """Times from enable at which filter_boost and filter_bypass fall."""
    return ((SYNCHRONISER_CYCLES + boost) * period, (SYNCHRONISER_CYCLES + window) * period)


def header_value(head, pattern, what):
    found = re.findall(pattern, head, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise deck.SimulationError(f"the header gives no {what}")
    return float(found[-1])


def supply(head):
    return header_value(head, r"^\s*\.param\b.*?\bvdd\s*=\s*([-+0-9.eE]+)", "vdd")


def temperature(head):
    return header_value(head, r"^\s*\.temp\s+([-+0-9.eE]+)", ".temp")


def leaves():
    return mismatch.leaf_subcircuits(CELLS)


def top_text(cells, seed=None):
    """Bias generator and tail DAC with the two ring tails as the load: text and name.

    A seed gives each device of the bias generator and the tail DAC its threshold offset.
    """
    library, top = mismatch.dac_top(cells)
    tag = "start" if seed is None else f"start_s{seed}"
    return mismatch.Copies(library, "dac_load", seed, groups=MISMATCH_GROUPS, tag=tag).text(top)


def code_lines(code, vdd):
    return [f"V{name} {name} 0 {bit * vdd:.4f}" for name, bit in zip(NAMES, mismatch.code_bits(*code))]


# Draw the supply ramp in 0.5 ns segments, so that ngspice takes a breakpoint at each. With
# a single segment and the 20 ns largest step, the run at ff with res_scale and cap_scale 1.2
# stopped 4.7 ns into the ramp with a time step too small in the enable buffer.
RAMP_SEGMENTS = 40


def ramp_source(vdd):
    """The supply from 0 V to vdd over RAMP."""
    points = [(RAMP * index / RAMP_SEGMENTS, vdd * index / RAMP_SEGMENTS) for index in range(RAMP_SEGMENTS + 1)]
    return "pwl(" + " ".join(f"{at:.4e} {value:.4f}" for at, value in points) + ")"


def common_lines(top, vdd, enable, boost, bypass, ramp=False):
    """Supply, buffered enable and start path, the code and the held ring tails."""
    source = ramp_source(vdd) if ramp else f"{vdd:.4f}"
    lines = [top, f"Vsupply vdd 0 {source}", f"Venable_in enable_in 0 {enable}",
             f"Xenable_buffer 0 vdd enable_in enable {BUFFER}",
             f"Vboost_in boost_in 0 {boost}", f"Xboost_buffer 0 vdd boost_in filter_boost {BUFFER}",
             f"Vbypass_in bypass_in 0 {bypass}", f"Xbypass_buffer 0 vdd bypass_in filter_bypass {BUFFER}"]
    lines += code_lines(CODE, vdd)
    lines.append(f"Vload load 0 {CS_FRACTION * vdd:.4f}")
    lines.append(f"Xdco {' '.join(NAMES + START_NAMES)} enable load vdd 0 {top_name(top)}")
    return lines


def top_name(text):
    return re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE)[-1]


def schedule(boost_off, bypass_off, reset=None):
    """Level changes of enable, filter_boost and filter_bypass, and the time of the last enable.

    Each signal is (level at time zero, [(time, new level), ...]). reset is (start, length)
    from the first enable: enable falls for that long, and both start pins rise at once, as
    the logic sets them in reset, and fall again at the window's counts from the second
    enable.
    """
    changes = {"enable": (0, [(ENABLE_AT, 1)]), "boost": (1, []), "bypass": (1, [])}
    enables = [ENABLE_AT]
    if reset is not None:
        begin, length = reset
        if not (begin > 2 * EDGE and length > 2 * EDGE):
            raise deck.SimulationError(f"a reset at {begin:.3e} s for {length:.3e} s is too short to draw")
        changes["enable"][1].extend([(ENABLE_AT + begin, 0), (ENABLE_AT + begin + length, 1)])
        enables.append(ENABLE_AT + begin + length)
    for name, off in (("boost", boost_off), ("bypass", bypass_off)):
        events = changes[name][1]
        if reset is not None and ENABLE_AT + off < ENABLE_AT + reset[0]:
            events += [(ENABLE_AT + off, 0), (ENABLE_AT + reset[0], 1)]
        events.append((enables[-1] + off, 0))
    return changes, enables[-1]


def levels(initial, events, vdd):
    """A PWL source from a level at time zero and its changes, each an EDGE long."""
    points = [(0.0, initial)]
    level = initial
    for at, new in events:
        if at <= points[-1][0] + EDGE:
            raise deck.SimulationError(f"level changes at {points[-1][0]:.4e} and {at:.4e} s overlap")
        points += [(at, level), (at + EDGE, new)]
        level = new
    return "pwl(" + " ".join(f"{at:.6e} {value * vdd:.4f}" for at, value in points) + ")"


def transient_deck(cells, vdd, changes, stop, seed=None):
    """The start from enable: the disabled circuit at rest, then enable and the window."""
    top, _ = top_text(cells, seed)
    lines = ["bias start from enable"]
    lines += common_lines(top, vdd, *(levels(*changes[name], vdd) for name in ("enable", "boost", "bypass")),
                          ramp=True)
    lines.append(".ic v(xdco.xdac.pfilter)=0")
    lines.append(f"{deck.UIC_OPTIONS} reltol={RELTOL:g}")
    lines.append(f".tran 1n {stop:.4e} 0 {MAX_STEP:.3e} uic")
    lines += [".control", "set numdgt=12", "set filetype=binary", "run",
              "wrdata start.txt i(vload) v(xdco.xdac.pfilter) v(xdco.xdac.pgain)", f"write {STATE}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def final_state(path):
    """Node voltages at the end of the start run, device-internal nodes left out."""
    state = {}
    for name, values in deck.read_raw(path).items():
        if name.startswith("v(") and name.endswith(")") and "#" not in name:
            state[name[2:-1]] = float(values[-1])
    if not state:
        raise deck.SimulationError(f"{path} holds no node voltage")
    return state


def devices(cells):
    """Transistors of the bias generator and the tail DAC with their instance and nodes."""
    found = []
    for instance, cell in (("xbias", "bias_generator"), ("xdac", "tail_dac")):
        for line in cells[cell]["body"]:
            if line[:1].upper() in "NM":
                fields = mismatch.device(line)
                length = re.search(r"\bl\s*=\s*(\S+)", line, re.IGNORECASE)
                fields["length"] = length.group(1).lower() if length else None
                fields.update(instance=instance, cell=cell, ports=cells[cell]["ports"])
                found.append(fields)
    return found


def instance_connections(cells):
    """Nodes of the bias generator's and the tail DAC's instance lines in the load's top."""
    _, top = mismatch.dac_top(cells)
    found = {}
    for line in top["body"]:
        words = [word for word in line.split() if "=" not in word]
        if words[-1] in ("bias_generator", "tail_dac"):
            found[words[0].lower()] = words[1:-1]
    return found


def node_path(fields, node, connections, top_ports):
    """Top-level name of a device node: a port follows the instance line, others are local."""
    if node.lower() in ("0", "vss", "gnd"):
        return None
    if node in fields["ports"]:
        outer = connections[fields["instance"]][fields["ports"].index(node)]
        if outer.lower() in ("0", "vss", "gnd"):
            return None
        return outer if outer in top_ports else f"xdco.{outer}"
    return f"xdco.{fields['instance']}.{node}"


def probes(cells):
    """Each device's probe name, drain and source node (None for ground)."""
    connections = instance_connections(cells)
    top_ports = set(mismatch.dac_top(cells)[1]["ports"])
    found = []
    for fields in devices(cells):
        name = f"@n.xdco.{fields['instance']}.{fields['name'].lower()}"
        nodes = [node_path(fields, fields[key], connections, top_ports) for key in ("drain", "source")]
        found.append({**fields, "probe": name, "drain_node": nodes[0], "source_node": nodes[1]})
    return found


def dc_deck(cells, vdd, state, seed=None):
    """Operating points with the start path off at the code, with the bypass on, with the boost
    on as well, at the LSB's codes and at the top code, printing the load current and each
    device's operating point. The first starts from the end of the start run (state)."""
    top, _ = top_text(cells, seed)
    lines = ["bias start operating points"]
    lines += common_lines(top, vdd, f"{vdd:.4f}", "0", "0")
    names = sorted(state)
    for index in range(0, len(names), 6):
        lines.append(".nodeset " + " ".join(f"v({name})={state[name]:.9f}" for name in names[index:index + 6]))
    lines += [".options abstol=1e-10 itl1=500", ".control", "set numdgt=12"]
    found = probes(cells)
    nodes = sorted({node for entry in found for node in (entry["drain_node"], entry["source_node"]) if node})
    device_prints = [f"print {entry['probe']}[ids] {entry['probe']}[vdssat] {entry['probe']}[igtot] >> {POINTS}"
                     for entry in found]
    node_prints = [f"print {' '.join(f'v({node})' for node in nodes[i:i + 8])} >> {POINTS}"
                   for i in range(0, len(nodes), 8)]
    previous = mismatch.code_bits(*CODE)

    # Operating point at the code with the start path off
    lines += ["op", f"echo section final > {POINTS}",
              f"print i(vload) v(xdco.xdac.pgain) v(xdco.xdac.pfilter) >> {POINTS}"]
    lines += device_prints + node_prints

    # Operating point with the bypass on
    lines += [f"alter vbypass_in dc={vdd:.4f}", "op", f"echo section bypassed >> {POINTS}",
              f"print i(vload) v(xdco.xdac.pgain) >> {POINTS}"]

    # Operating point with the boost on as well
    lines += [f"alter vboost_in dc={vdd:.4f}", "op", f"echo section boosted >> {POINTS}",
              f"print i(vload) v(xdco.xdac.pgain) >> {POINTS}", "alter vboost_in dc=0", "alter vbypass_in dc=0"]

    # Codes of the LSB and the top code
    for code in LSB_CODES + (TOP_CODE,):
        for bit, before, after in zip(NAMES, previous, mismatch.code_bits(*code)):
            if before != after:
                lines.append(f"alter v{bit} dc={after * vdd:.4f}")
        previous = mismatch.code_bits(*code)
        lines += ["op", f"echo section code {code[0]} {code[1]} >> {POINTS}", f"print i(vload) >> {POINTS}"]
    lines += device_prints + node_prints
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sections(text):
    """Printed values of the operating-point run by section, each as {lower-case name: value}."""
    sections, current = {}, None
    for line in text.splitlines():
        if line.startswith("section "):
            current = line[len("section "):].strip()
            sections[current] = {}
            continue
        words = line.split()
        if current is not None and len(words) == 3 and words[1] == "=":
            try:
                sections[current][words[0].lower()] = float(words[2])
            except ValueError:
                raise deck.SimulationError(f"cannot read the line {line!r}") from None
    expected = ["final", "bypassed", "boosted"] + [f"code {band} {fine}" for band, fine in LSB_CODES + (TOP_CODE,)]
    missing = [name for name in expected if "i(vload)" not in sections.get(name, {})]
    if missing:
        raise deck.SimulationError(f"the operating-point run printed no load current at {missing}")
    return sections


def load_current(section):
    """Tail current into the held ring tails, from the load source's current."""
    return -section["i(vload)"]


def margins(section, found, temp_c):
    """Each mirror device's Vds beyond saturation: Vds less the larger of vdssat and 4kT/q.

    The mirror devices are the diode-connected ones and every device of the mirrors' length;
    switches, gates and start-up devices are shorter. Devices that carry less than
    CONDUCTING_PER_FIN a fin (switched-off cells and the start path in normal operation) are
    left out.
    """
    thermal = 4.0 * BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)
    rows = []
    for entry in found:
        if entry["length"] != MIRROR_LENGTH and entry["gate"] != entry["drain"]:
            continue
        try:
            ids = section[f"{entry['probe']}[ids]"]
            vdssat = section[f"{entry['probe']}[vdssat]"]
        except KeyError:
            raise deck.SimulationError(f"no operating point printed for {entry['probe']}") from None
        if abs(ids) < CONDUCTING_PER_FIN * entry["nfin"]:
            continue
        voltages = []
        for node in (entry["drain_node"], entry["source_node"]):
            if node is None:
                voltages.append(0.0)
            elif f"v({node})" in section:
                voltages.append(section[f"v({node})"])
            else:
                raise deck.SimulationError(f"no voltage printed for {node}")
        vds = voltages[0] - voltages[1]
        if entry["model"].startswith("pmos"):
            vds = -vds
        rows.append({"cell": entry["cell"], "name": entry["name"], "ids": abs(ids), "vds": vds,
                     "vdssat": abs(vdssat), "margin": vds - max(abs(vdssat), thermal)})
    if not rows:
        raise deck.SimulationError("no device conducts in the operating point")
    return rows, thermal


def gate_current(section, found):
    """Gate current that the devices on the filtered gate draw from it, summed."""
    total = 0.0
    for entry in found:
        if entry["cell"] == "tail_dac" and entry["gate"] == "pfilter":
            total += section[f"{entry['probe']}[igtot]"]
    return total


def settle_time(t, error, limit=SETTLE_LSB):
    """Time after which |error| stays within limit to the end, interpolated at the last
    crossing; None where the last point is outside."""
    t, error = np.asarray(t, dtype=float), np.asarray(error, dtype=float)
    if t.ndim != 1 or t.shape != error.shape or t.size < 2 or not np.all(np.isfinite(error)):
        raise ValueError("time and error must be finite arrays of one shape")
    outside = np.abs(error) > limit
    if outside[-1]:
        return None
    if not outside.any():
        return float(t[0])
    last = int(np.nonzero(outside)[0][-1])
    a, b = abs(error[last]), abs(error[last + 1])
    return float(t[last] + (t[last + 1] - t[last]) * (a - limit) / (a - b))


def final_value(t, values, span=TAIL_SPAN):
    """Value that an exponential decay over the last span of the run tends to, and the
    correction made to the last value.

    The means over three equal thirds of the span give the asymptote by the three-point rule;
    where they do not decay monotonically the last third's mean is taken.
    """
    t, values = np.asarray(t, dtype=float), np.asarray(values, dtype=float)
    if t.ndim != 1 or t.shape != values.shape or not np.all(np.isfinite(values)):
        raise ValueError("time and values must be finite arrays of one shape")
    if t[-1] - t[0] < span:
        raise ValueError(f"the run spans {t[-1] - t[0]:.3e} s, less than {span:.3e} s")
    edges = t[-1] - span + span / 3.0 * np.arange(4)
    means = []
    for start, end in zip(edges, edges[1:]):
        inside = (t >= start) & (t <= end)
        if inside.sum() < 2:
            raise ValueError("too few points in the last part of the run")
        means.append(float(np.trapezoid(values[inside], t[inside]) / (t[inside][-1] - t[inside][0])))
    first, second, third = means
    steps = (second - first, third - second)
    if steps[0] == 0.0 or steps[0] * steps[1] <= 0.0 or abs(steps[1]) >= abs(steps[0]):
        final = third
    else:
        ratio = steps[1] / steps[0]
        final = third + steps[1] * ratio / (1.0 - ratio)
    return final, final - values[-1]


def read_transient(path):
    """Time, load current, filtered gate and gain diode gate of the transient."""
    t, (current, pfilter, pgain) = deck.read_wrdata(path, 3)
    t, keep = np.unique(t, return_index=True)
    if t.size < 10:
        raise deck.SimulationError(f"{path} holds {t.size} time points")
    return t, -current[keep], pfilter[keep], pgain[keep]


def run_points(text, folder, name="points"):
    """deck.run of the operating-point run, except that a singular-matrix warning inside an
    operating-point search that then completes is not taken as a failure.

    The band 8 fine 0 point warned on node a of the bias generator when it started from the
    end of a start with a 40 ns reset, and completed by gmin stepping.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        return deck.run(text, folder, name)
    except deck.SimulationError:
        log = (Path(folder) / f"{name}.log").read_text(errors="replace")
        if not mismatch.gmin_warnings_only(log):
            raise
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"{name}: ngspice CPU {cpu:.1f} s, singular-matrix warning in an operating-point search, which "
          f"completed", flush=True)
    return log, cpu


def start(head, folder, code=CODE, cycles=None, reset=None, seed=None, stop=STOP):
    """Run the start from enable and the operating points under head; every figure of the
    bias start bench. cycles gives the boost and the window in reference cycles where they
    are not the sequencer's own. reset (start, length) drops enable once inside the run, and
    times then count from the second enable. seed varies the bias generator's and the tail
    DAC's devices. The run ends stop after the last enable."""
    if code != CODE:
        raise deck.SimulationError(f"the bias start runs at band {CODE[0]} fine {CODE[1]}")
    folder = Path(folder)
    vdd, temp_c = supply(head), temperature(head)
    boost, window = cycles or window_cycles()
    boost_off, bypass_off = switch_times(boost, window)
    cells = leaves()
    kit = [] if "SIGNOFF_NETLIST" in os.environ else [BUFFER]
    cpu = {}

    # Run the start from enable
    changes, enable_at = schedule(boost_off, bypass_off, reset)
    text = transient_deck(cells, vdd, changes, enable_at + stop, seed).splitlines(keepends=True)
    text = text[0] + head + deck.netlist([], kit) + "".join(text[1:])
    _, cpu["start"] = deck.run(text, folder, "start")
    t, current, pfilter, pgain = read_transient(folder / "start.txt")

    # Solve the operating points from the end of the start
    text = dc_deck(cells, vdd, final_state(folder / STATE), seed).splitlines(keepends=True)
    text = text[0] + head + deck.netlist([], kit) + "".join(text[1:])
    (folder / POINTS).unlink(missing_ok=True)
    _, cpu["points"] = run_points(text, folder)
    if not (folder / POINTS).exists():
        raise deck.SimulationError(f"the operating-point run wrote no {folder / POINTS}")
    sections = read_sections((folder / POINTS).read_text())
    found = probes(cells)
    currents = {name: load_current(section) for name, section in sections.items() if "i(vload)" in section}
    lsb = (currents["code 8 127"] - currents["code 8 0"]) / 127.0
    if not lsb > 0.0:
        raise deck.SimulationError(f"the fine DAC does not rise at band 8: LSB {lsb:.4e} A")
    final, correction = final_value(t, current)
    if abs(correction) > EXTRAPOLATION_LSB * lsb:
        raise deck.SimulationError(f"the run ends {correction / lsb:.3f} LSB from its extrapolated final value")
    since = t - enable_at
    error = (current - final) / lsb
    opening = np.interp(bypass_off, since, error)
    final_margins, thermal = margins(sections["final"], found, temp_c)
    top_margins, _ = margins(sections[f"code {TOP_CODE[0]} {TOP_CODE[1]}"], found, temp_c)
    return {
        "time": since, "error_lsb": error, "final": final, "lsb": lsb, "correction": correction,
        "settle": settle_time(since[since >= 0], error[since >= 0]),
        "open_error_lsb": opening,
        "dc_final": currents["final"], "dc_bypassed": currents["bypassed"], "dc_boosted": currents["boosted"],
        "gate_current": gate_current(sections["final"], found),
        "gate_step": sections["final"]["v(xdco.xdac.pfilter)"] - sections["final"]["v(xdco.xdac.pgain)"],
        "pfilter_final": sections["final"]["v(xdco.xdac.pfilter)"],
        "boost_cycles": boost, "window_cycles": window, "boost_off": boost_off, "bypass_off": bypass_off,
        "margins": {"code": final_margins, "top": top_margins}, "thermal": thermal,
        "pfilter": pfilter, "pgain": pgain, "cpu": cpu, "vdd": vdd, "temp": temp_c,
        "reset": reset, "seed": seed,
    }


def tail_settling(head, folder, load=None):
    """Time from enable, the tail current's error in fine LSB against the deck's own final
    value, the final current and the LSB current, at the corner that head gives."""
    if load not in (None, "ring_tails"):
        raise deck.SimulationError(f"the bias start holds the ring tails as its load, not {load}")
    found = start(head, folder)
    return found["time"], found["error_lsb"], found["final"], found["lsb"]
