"""Device mismatch draws and adjacent-period figures"""

import re
import zlib

import numpy as np

from knitclock import deck

# Threshold sigma of a two-fin device, scaled as 1/sqrt(nfin)
SIGMA_TWO_FINS = 0.012

# Ports of ring_stage by position: inputs, outputs, source node, tail gate
RING_INPUTS, RING_OUTPUTS, RING_TAIL = (0, 1), (2, 3), 5

CELL_GROUPS = {"tail_dac": "dac", "bias_generator": "bias", "doubler_amp": "doubler",
               "cml_to_cmos": "converter", "output_buffer": "buffer", "dco_load": "load"}
GROUPS = ("pair", "loads", "cross_coupled", "tail", "dac", "bias", "doubler", "converter",
          "buffer", "load")


def sigma_v(nfin):
    """Threshold sigma in volts of a device of nfin fins."""
    if nfin < 1:
        raise ValueError(f"nfin must be at least 1, not {nfin}")
    return SIGMA_TWO_FINS * np.sqrt(2.0 / nfin)


def draw(seed, path, nfin):
    """Threshold offset of one device, fixed by the seed and the device's own path.

    Each device has its own generator, so that its draw is the same whichever other devices
    are varied in a run.
    """
    generator = np.random.default_rng([int(seed), zlib.crc32(path.lower().encode())])
    return float(generator.normal(0.0, sigma_v(nfin)))


def subcircuits(text):
    """Subcircuits of a netlist by name: ports and body lines, .subckt and .ends left out."""
    found, name = {}, None
    for line in deck.joined_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise ValueError(f"subcircuit {words[1]} opens inside {name}")
            name = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            found[name] = {"ports": ports, "body": []}
        elif keyword == ".ends":
            if name is None:
                raise ValueError(".ends outside a subcircuit")
            name = None
        elif name is not None:
            found[name]["body"].append(line)
    if name is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return found


def leaf_subcircuits(cells):
    """Subcircuits of the named leaves, as signoff gives them or from build/netlists."""
    found = subcircuits(deck.netlist_text(cells))
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise deck.SimulationError(f"leaf netlist lacks {missing}")
    return found


def device(line):
    """Name, drain, gate, source, bulk, model and nfin of a transistor line."""
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 5:
        raise ValueError(f"transistor line without four nodes and a model: {line}")
    match = re.search(r"\bnfin\s*=\s*([0-9]+)\b", line, re.IGNORECASE)
    if not match:
        raise ValueError(f"transistor line without nfin: {line}")
    if re.search(r"\bdelvtrand\s*=", line, re.IGNORECASE):
        raise ValueError(f"transistor line already carries delvtrand: {line}")
    drain, gate, source, bulk, model = plain[:5]
    return {"name": words[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model.lower(), "nfin": int(match.group(1))}


def ring_role(ports, fields):
    """Group of a ring_stage device from where it connects."""
    inputs = {ports[i] for i in RING_INPUTS}
    outputs = {ports[i] for i in RING_OUTPUTS}
    if fields["model"].startswith("nmos") and fields["gate"] in inputs:
        return "pair"
    if fields["model"].startswith("nmos") and fields["gate"] == ports[RING_TAIL]:
        return "tail"
    if fields["model"].startswith("pmos") and fields["gate"] == fields["drain"]:
        return "loads"
    if fields["model"].startswith("pmos") and fields["gate"] in outputs:
        return "cross_coupled"
    return "ring_other"


def group_of(cell, ports, fields):
    if cell == "ring_stage":
        return ring_role(ports, fields)
    return CELL_GROUPS.get(cell, cell)


def called_cell(line):
    """Subcircuit that an X line calls."""
    plain = [word for word in line.split()[1:] if "=" not in word]
    if not plain:
        raise ValueError(f"instance line without a subcircuit: {line}")
    return plain[-1]


def with_offset(line, value):
    return f"{line} delvtrand={value:.6e}"


class Copies:
    """Per-instance copies of the leaf cells under one top subcircuit, each device with its offset.

    seed None gives the nominal circuit (every offset zero). groups limits the offsets to
    those device groups. Kit cells called inside a leaf are left as they are, with no offset.
    A definition may carry role_ports, the ports by which its devices are grouped, where it
    is a reduced copy of a cell with fewer ports.
    """

    def __init__(self, leaves, top, seed, groups=None, tag=None):
        self.leaves = leaves
        self.top = top
        self.seed = seed
        self.groups = set(GROUPS) if groups is None else set(groups)
        self.tag = tag or ("nominal" if seed is None else f"s{seed}")
        self.blocks = []
        self.offsets = []

    def offset(self, path, cell, ports, fields):
        group = group_of(cell, ports, fields)
        value = 0.0
        if self.seed is not None and group in self.groups:
            value = draw(self.seed, path, fields["nfin"])
        self.offsets.append({"path": path, "group": group, "nfin": fields["nfin"], "delvtrand": value})
        return value

    def copy(self, cell, path, definition):
        """Name of a new copy of cell for the instance at path, its text added to the blocks."""
        name = f"{cell}_{self.tag}_{path.replace('.', '_')}" if path else f"{cell}_{self.tag}"
        lines = [f".subckt {name} {' '.join(definition['ports'])}"]
        for line in definition["body"]:
            kind = line[:1].upper()
            if kind in "NM":
                fields = device(line)
                instance = f"{path}.{fields['name']}" if path else fields["name"]
                ports = definition.get("role_ports", definition["ports"])
                line = with_offset("N" + line[1:], self.offset(instance, cell, ports, fields))
            elif kind == "X":
                target = called_cell(line)
                if target in self.leaves:
                    instance = line.split()[0]
                    inner = self.copy(target, f"{path}.{instance}" if path else instance, self.leaves[target])
                    line = re.sub(rf"(\s){re.escape(target)}(\s|$)", rf"\g<1>{inner}\g<2>", line, count=1)
            lines.append(line)
        lines.append(f".ends {name}")
        self.blocks.append("\n".join(lines))
        return name

    def text(self, top_definition):
        """Netlist text of the copies and the new name of the top subcircuit."""
        self.blocks, self.offsets = [], []
        name = self.copy(self.top, "", top_definition)
        return "\n\n".join(self.blocks) + "\n", name


def mean_plus_three_sigma(values):
    """Mean plus three sample standard deviations."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"at least two values needed, not {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError("values contain NaN or infinity")
    return float(np.mean(array) + 3.0 * np.std(array, ddof=1))


def adjacent_periods(edges, least=20):
    """Adjacent-period differences of one seed from its rising edges.

    figure is the mean of |T[i+1] - T[i]| over the window. alternating is |mean of the even
    periods - mean of the odd ones|, the pattern that a stage offset gives, and largest the
    largest single difference.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edges must be a finite one-dimensional array")
    if np.any(np.diff(edges) <= 0.0):
        raise ValueError("edges are not strictly increasing")
    periods = np.diff(edges)
    if periods.size < least:
        raise ValueError(f"{periods.size} periods, at least {least} needed")
    steps = np.abs(np.diff(periods))
    return {"periods": periods.size, "mean_period": float(np.mean(periods)),
            "figure": float(np.mean(steps)), "largest": float(np.max(steps)),
            "alternating": float(abs(np.mean(periods[0::2]) - np.mean(periods[1::2])))}


def settled(edges, period_tolerance, figure_tolerance):
    """Whether the two halves of the window agree in mean period and in figure.

    Returns the flag and both halves' figures, so that a run that was still moving is seen.
    """
    edges = np.asarray(edges, dtype=float)

    # Split at a whole pair of periods, so that alternate periods weigh the same in each half
    pairs = (edges.size - 1) // 2
    half = pairs // 2
    first = adjacent_periods(edges[:2 * half + 1], least=4)
    second = adjacent_periods(edges[2 * half:2 * pairs + 1], least=4)
    period_shift = abs(first["mean_period"] - second["mean_period"]) / second["mean_period"]
    figure_shift = abs(first["figure"] - second["figure"])
    ok = period_shift <= period_tolerance and figure_shift <= figure_tolerance
    return ok, first, second


def dac_steps(currents, transitions):
    """Steps of one seed's fine DAC at each transition, in LSB of its own full-scale line.

    currents maps fine code to output current and must hold 0, 127 and both codes of every
    transition. The LSB is (I(127) - I(0)) / 127.
    """
    for code in {0, 127} | {c for pair in transitions for c in pair}:
        if code not in currents or not np.isfinite(currents[code]):
            raise ValueError(f"no current for fine code {code}")
    lsb = (currents[127] - currents[0]) / 127.0
    if not lsb > 0.0:
        raise ValueError(f"full-scale line does not rise: LSB {lsb:.3e} A")
    return {(low, high): (currents[high] - currents[low]) / lsb for low, high in transitions}


def step_bounds(steps_by_seed, transitions):
    """Mean and sigma of each transition over seeds, and the 3-sigma bounds over transitions.

    steps_by_seed is a list with one dac_steps() result per seed. The lower bound is the
    least mean - 3 sigma over transitions, the upper the greatest mean + 3 sigma.
    """
    if len(steps_by_seed) < 2:
        raise ValueError(f"at least two seeds needed, not {len(steps_by_seed)}")
    rows = {}
    for transition in transitions:
        values = np.array([steps[transition] for steps in steps_by_seed], dtype=float)
        if not np.all(np.isfinite(values)):
            raise ValueError(f"transition {transition} has a value that is not finite")
        mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
        rows[transition] = {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma}
    lowest = min(rows, key=lambda key: rows[key]["low"])
    highest = max(rows, key=lambda key: rows[key]["high"])
    return rows, (lowest, rows[lowest]["low"]), (highest, rows[highest]["high"])


def gmin_warnings_only(log):
    """Whether every fatal-looking line of a log is a singular-matrix warning inside the
    operating-point search that then completed, by gmin stepping or, after gmin stepping
    failed, by source stepping, with the analysis run to its end."""
    lines = log.splitlines()
    for index, line in enumerate(lines):
        if not deck.FATAL.search(line):
            continue
        if not line.startswith("Warning: singular matrix"):
            return False
        following = []
        for later in lines[index + 1:index + 12]:
            if later.startswith("Doing analysis"):
                break
            following.append(later)
        following = "\n".join(following)
        if "gmin stepping completed" not in following and "Source stepping completed" not in following:
            return False
    return "No. of Data Rows" in log


def band_power(low, high):
    """Power of the tail current that the output frequency follows within one band.

    low and high are (frequency, current) pairs of the nominal circuit at two fine codes.
    """
    (f_low, i_low), (f_high, i_high) = low, high
    if not (f_low > 0 and f_high > 0 and i_low > 0 and i_high > 0):
        raise ValueError("frequencies and currents must be positive")
    if i_high == i_low:
        raise ValueError("the two codes give the same current")
    power = float(np.log(f_high / f_low) / np.log(i_high / i_low))
    if not power > 0.0:
        raise ValueError(f"frequency does not rise with tail current (power {power:.3f})")
    return power


def frequency_at(current, reference, power):
    """Frequency at a tail current through a band's law: reference is (frequency, current)."""
    f_ref, i_ref = reference
    if not (current > 0 and i_ref > 0):
        raise ValueError("currents must be positive")
    return f_ref * (current / i_ref) ** power


def sigma_pct(values):
    """Sample standard deviation as a percentage of the mean."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)):
        raise ValueError("at least two finite values needed")
    return float(100.0 * np.std(array, ddof=1) / np.mean(array))


def three_sigma(values, side):
    """Mean plus (side +1) or less (side -1) three sample standard deviations."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)):
        raise ValueError("at least two finite values needed")
    if side not in (1, -1):
        raise ValueError("side must be +1 or -1")
    return float(np.mean(array) + side * 3.0 * np.std(array, ddof=1))


def interpolate_fine(currents, band, target):
    """Fine code of band whose current is target, interpolated on the band's visited codes.

    currents maps (band, fine) to current and must hold the band's fine 0 and 127. Returns
    None where target lies outside the band's range.
    """
    codes = sorted(fine for b, fine in currents if b == band)
    if 0 not in codes or 127 not in codes:
        raise ValueError(f"band {band} lacks fine 0 or 127")
    values = [currents[(band, fine)] for fine in codes]
    if not values[0] <= target <= values[-1]:
        return None
    for low, high, a, b in zip(codes, codes[1:], values, values[1:]):
        if a <= target <= b and b > a:
            return int(round(low + (target - a) / (b - a) * (high - low)))
    return None


def code_for_current(currents, target):
    """(band, fine) whose current is target, in the band that holds it nearest its middle.

    currents maps (band, fine) to current; only bands with fine 0 and 127 are searched.
    Returns None where no band holds target.
    """
    found = []
    for band in sorted({b for b, _ in currents}):
        if (band, 0) not in currents or (band, 127) not in currents:
            continue
        fine = interpolate_fine(currents, band, target)
        if fine is not None:
            found.append((abs(fine - 63.5), band, fine))
    if not found:
        return None
    _, band, fine = min(found)
    return band, fine


def bands_to_try(nominal, ratio, target, count=1):
    """Bands of the nominal circuit whose range, scaled by ratio, holds target, with count
    neighbours on each side: where a seed's code lies when its band current is ratio times
    the nominal one."""
    bands = sorted(b for b, f in nominal if f == 0 and (b, 127) in nominal)
    scaled = [b for b in bands if nominal[(b, 0)] * ratio <= target <= nominal[(b, 127)] * ratio]
    if not scaled:
        nearest = min(bands, key=lambda b: abs(np.log(nominal[(b, 0)] * ratio / target)))
        scaled = [nearest]
    low, high = min(scaled) - count, max(scaled) + count
    return [b for b in bands if low <= b <= high]


def level_by_band(known, bands):
    """A level for each band, interpolated on the bands whose level is known (band: level)."""
    if not known:
        raise ValueError("no band has a known level")
    order = sorted(known)
    return {band: float(np.interp(band, order, [known[b] for b in order])) for band in bands}


# Code bits of the DCO, most significant first, and the filter's start path controls after them
CODE_NAMES = [f"band{i}" for i in range(3, -1, -1)] + [f"fine{i}" for i in range(6, -1, -1)]
START_NAMES = ["filter_boost", "filter_bypass"]


def code_bits(band, fine):
    return [(band >> i) & 1 for i in range(3, -1, -1)] + [(fine >> i) & 1 for i in range(6, -1, -1)]


def dco_definition():
    path = deck.ROOT / "spice" / "dco.sp"
    found = subcircuits(path.read_text())
    if "dco" not in found:
        raise deck.SimulationError(f"no subcircuit dco in {path}")
    return found["dco"]


def tail_load(ring):
    """ring_stage reduced to its tail devices, with only the ports they use."""
    kept, used = [], set()
    for line in ring["body"]:
        if line[:1].upper() in "NM" and ring_role(ring["ports"], device(line)) == "tail":
            kept.append(line)
            used.update(device(line)[key] for key in ("drain", "gate", "source", "bulk"))
    if not kept:
        raise deck.SimulationError("ring_stage has no tail device")
    return {"ports": [port for port in ring["ports"] if port in used], "body": kept,
            "role_ports": ring["ports"]}


def dac_top(cells):
    """Bias generator and tail DAC of the DCO, with the ring stages' tails as the load.

    The tail devices' drains go to port `load`, held at the ring's cs level, so that the
    current through it is the ring's tail current. The start path's two controls follow the
    code bits.
    """
    definition = dco_definition()
    ring = cells["ring_stage"]
    reduced = tail_load(ring)
    body = []
    for line in definition["body"]:
        if line[:1].upper() != "X":
            continue
        cell = called_cell(line)
        words = [word for word in line.split() if "=" not in word]
        if cell in ("bias_generator", "tail_dac"):
            body.append(line)
        elif cell == "ring_stage":
            nodes = dict(zip(ring["ports"], words[1:1 + len(ring["ports"])]))
            nodes[ring["ports"][4]] = "load"
            body.append(f"{words[0]} {' '.join(nodes[port] for port in reduced['ports'])} ring_stage")
    ports = CODE_NAMES + START_NAMES + ["enable", "load", "vdd", "vss"]
    library = dict(cells)
    library["ring_stage"] = reduced
    return library, {"ports": ports, "body": body}


def doubler_tail_load(doubler):
    """doubler_amp reduced to its bias mirror and tail, the tail's drain brought out as port
    `load` in place of the pair's common source node."""
    ports = doubler["ports"]
    inputs = {ports[0], ports[1]}
    transistors = [line for line in doubler["body"] if line[:1].upper() in "NM"]
    pair = [device(line) for line in transistors if device(line)["gate"] in inputs]
    common = {fields["source"] for fields in pair}
    if len(pair) != 2 or len(common) != 1:
        raise deck.SimulationError(f"doubler_amp has no pair on {sorted(inputs)} with one common source")
    common = common.pop()
    kept = []
    for line in transistors:
        fields = device(line)
        if fields["gate"] in inputs:
            continue
        words = line.split()
        words[1:5] = ["load" if word == common else word for word in words[1:5]]
        kept.append(" ".join(words))
    if not any("load" in line.split()[1:5] for line in kept):
        raise deck.SimulationError("doubler_amp has no tail on the pair's common source")
    return {"ports": ["load"] + ports[4:], "body": kept}


def doubler_top(cells):
    """Bias generator of the DCO and the doubler's bias mirror and tail, the tail's drain at
    port `load`."""
    definition = dco_definition()
    doubler = cells["doubler_amp"]
    body = []
    for line in definition["body"]:
        if line[:1].upper() != "X":
            continue
        cell = called_cell(line)
        words = [word for word in line.split() if "=" not in word]
        if cell == "bias_generator":
            body.append(line)
        elif cell == "doubler_amp":
            nodes = dict(zip(doubler["ports"], words[1:1 + len(doubler["ports"])]))
            body.append(f"{words[0]} load {' '.join(nodes[port] for port in doubler['ports'][4:])} doubler_amp")
    if len(body) != 2:
        raise deck.SimulationError("the DCO has no single bias generator and doubler")
    library = dict(cells)
    library["doubler_amp"] = doubler_tail_load(doubler)
    return library, {"ports": ["enable", "load", "vdd", "vss"], "body": body}
