"""Mirror headroom"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from knitclock import deck, mismatch

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Every mirror and tail keeps this much Vds beyond saturation at ss, 0.665 V and -40 C
LEAST_MARGIN = 0.050

CORE_CELLS = ["bias_generator", "tail_dac", "ring_stage", "doubler_amp", "cml_to_cmos"]

# Ends of the band search, each run from rest and read over its last cycles. The bias
# generator starts about 7 ns after the supply at ss and 125 C, and band 0's ring settles
# about 4.5 ns after its tail current and runs near 1.2 GHz at ss and -40 C, so the window
# after 13.5 ns holds two of its periods on a settled bias.
END_CODES = [(15, 127), (0, 0)]
STOP = 16.0e-9
WINDOW = 2.5e-9
MAX_STEP = 2.0e-12

# Tails of the ring and the doubler, and the mirrors of the bias generator
CORE_TAILS = [("ring tail 1", "xstage1", "ring_stage", "N7"),
              ("ring tail 2", "xstage2", "ring_stage", "N7"),
              ("doubler tail", "xdoubler", "doubler_amp", "N3")]

MARGIN_LINE = re.compile(r"^margin (\S+) (\S+) (\S+) (\S+)", re.MULTILINE)

# A device below this drain current is switched off at that code
OFF_CURRENT = 0.1e-6


@dataclass(frozen=True)
class Device:
    """A transistor by its label, its ngspice path and the nodes across its channel."""
    label: str
    path: str
    drain: str
    source: str

    def vectors(self):
        nodes = [f"v({node})" for node in (self.drain, self.source) if node != "0"]
        return nodes + [f"@{self.path}[vdssat]", f"@{self.path}[ids]"]


def thermal_floor(temp_c):
    """4 kT/q, the Vds a device in weak inversion needs to saturate."""
    return 4.0 * BOLTZMANN * (temp_c + 273.15) / CHARGE


def margin(vds, vdssat, temp_c):
    """Vds beyond saturation: |Vds| less the larger of |Vdssat| and 4 kT/q."""
    vds = np.abs(np.asarray(vds, dtype=float))
    vdssat = np.abs(np.asarray(vdssat, dtype=float))
    if vds.shape != vdssat.shape:
        raise ValueError(f"{vds.shape} Vds values against {vdssat.shape} Vdssat values")
    if not (np.all(np.isfinite(vds)) and np.all(np.isfinite(vdssat))):
        raise ValueError("Vds or Vdssat is not finite")
    return vds - np.maximum(vdssat, thermal_floor(temp_c))


def instance_node(node, ports, connections, instance):
    """Top-level name of a cell node: its connection where it is a port, else instance.node."""
    if node in ports:
        return connections[ports.index(node)]
    return f"{instance}.{node}"


def cell_devices(cells, cell, instance, connections, names=None, prefix=""):
    """Transistors of one instance of cell at the deck's top level (or under prefix).

    cells maps subcircuit name to its ports and body, as mismatch.subcircuits() reads them.
    names limits the devices, in the order given; labels are instance.device.
    """
    if cell not in cells:
        raise ValueError(f"no subcircuit {cell}")
    ports = cells[cell]["ports"]
    if len(connections) != len(ports):
        raise ValueError(f"{instance}: {len(connections)} nodes for the {len(ports)} ports of {cell}")
    found = {}
    for line in cells[cell]["body"]:
        if line[:1].upper() not in "NM":
            continue
        fields = mismatch.device(line)
        name = "N" + fields["name"][1:]
        where = f"{prefix}{instance}".lower()
        found[name.lower()] = Device(
            label=f"{instance}.{name}",
            path=f"n.{where}.{name}".lower(),
            drain=instance_node(fields["drain"], ports, connections, where).lower(),
            source=instance_node(fields["source"], ports, connections, where).lower())
    if names is None:
        return list(found.values())
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise ValueError(f"{cell} has no device {', '.join(missing)}")
    return [found[name.lower()] for name in names]


def vectors(devices):
    """Vectors to save for the devices, each once, in a fixed order."""
    order = []
    for device in devices:
        for vector in device.vectors():
            if vector not in order:
                order.append(vector)
    return order


def device_readings(columns, devices, temp_c):
    """Vds, Vdssat, drain current and margin arrays by device label, from saved vectors by
    name (a node at 0 may be left out)."""
    result = {}
    for device in devices:
        def value(key):
            if key not in columns:
                raise ValueError(f"no vector {key} for {device.label}")
            return np.asarray(columns[key], dtype=float)
        vdssat = value(f"@{device.path}[vdssat]")
        drain = 0.0 if device.drain == "0" else value(f"v({device.drain})")
        source = 0.0 if device.source == "0" else value(f"v({device.source})")
        vds = np.broadcast_to(drain - source, vdssat.shape)
        result[device.label] = {"vds": vds, "vdssat": vdssat, "ids": value(f"@{device.path}[ids]"),
                                "margin": margin(vds, vdssat, temp_c)}
    return result


def device_margins(columns, devices, temp_c):
    """Margin arrays by device label from saved vectors by name."""
    return {label: reading["margin"] for label, reading in device_readings(columns, devices, temp_c).items()}


def mean_over(values, t=None):
    """Mean of the samples, over time where t is given."""
    values = np.asarray(values, dtype=float).reshape(-1)
    if t is not None and values.size > 1:
        return float(np.trapezoid(values, t) / (t[-1] - t[0]))
    return float(np.mean(values))


def worst(reading, t=None, temp_c=None):
    """Vds, Vdssat, drain current and margin where the margin is least, and the mean drain
    current over the samples (over time where t is given).

    Where temp_c is given, mean_margin is the margin of the mean Vds against the mean Vdssat,
    the figure a tail reads on its cycle mean.
    """
    index = int(np.argmin(reading["margin"]))
    found = {key: float(np.asarray(values).reshape(-1)[index]) for key, values in reading.items()}
    found["mean_ids"] = mean_over(reading["ids"], t)
    if temp_c is not None:
        vds = mean_over(np.abs(np.broadcast_to(reading["vds"], np.shape(reading["vdssat"]))), t)
        vdssat = mean_over(np.abs(reading["vdssat"]), t)
        found["mean_margin"] = float(margin(vds, vdssat, temp_c))
    return found


def read_print(log, names):
    """Values of "name = value" lines of an ngspice print, by lower-case name."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].lower() in names:
            found[words[0].lower()] = float(words[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise deck.SimulationError(f"the run printed no {', '.join(missing)}")
    return found


def operating_margins(text, devices, temp_c, folder, name="margins"):
    """Margins in volts, by device label, at the DC operating point of a deck.

    text is a whole deck with no .control section or .end line; the operating point is
    solved and every device's node voltages and Vdssat are printed.
    """
    names = vectors(devices)
    lines = [".control", "set numdgt=8", "op"]
    lines += [f"print {vector}" for vector in names]
    lines += [".endc", ".end"]
    log, _ = deck.run(text.rstrip("\n") + "\n" + "\n".join(lines) + "\n", folder, name)
    values = read_print(log, [vector.lower() for vector in names])
    return {label: float(value) for label, value in device_margins(values, devices, temp_c).items()}


def leaves():
    """Subcircuits of the core's leaves, as signoff gives them or from build/netlists."""
    return mismatch.leaf_subcircuits(CORE_CELLS)


def dac_connections(cells):
    """tail_dac's nodes in the core: code bits, the start path held off where it has one."""
    ports = cells["tail_dac"]["ports"]
    nodes = {name: name for name in mismatch.CODE_NAMES}
    nodes.update({"filter_boost": "0", "filter_bypass": "0", "iref": "iref", "tail": "tail",
                  "vdd": "vdd", "vss": "0"})
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise deck.SimulationError(f"tail_dac has ports {unknown} that the core does not tie")
    return [nodes[port] for port in ports]


def core_instances(cells):
    """Instance lines of the DCO's analog core, with each instance's cell and nodes."""
    instances = [("xbias", "bias_generator", ["enable", "iref", "bias", "vdd", "0"]),
                 ("xdac", "tail_dac", dac_connections(cells)),
                 ("xstage1", "ring_stage", ["ring1p", "ring1n", "ring2p", "ring2n", "cs1", "tail", "vdd", "0"]),
                 ("xstage2", "ring_stage", ["ring2p", "ring2n", "ring1n", "ring1p", "cs2", "tail", "vdd", "0"]),
                 ("xdoubler", "doubler_amp", ["cs1", "cs2", "doubledp", "doubledn", "bias", "vdd", "0"]),
                 ("xconverter", "cml_to_cmos", ["doubledp", "doubledn", "cmos", "vdd", "0"])]
    for instance, cell, nodes in instances:
        if len(nodes) != len(cells[cell]["ports"]):
            raise deck.SimulationError(f"{cell} has {len(cells[cell]['ports'])} ports, the core ties {len(nodes)}")
    return instances


def core_devices(cells, extra=()):
    """The ring and doubler tails, then extra (instance, device) pairs of the core."""
    where = {instance: (cell, nodes) for instance, cell, nodes in core_instances(cells)}
    found = []
    for label, instance, cell, name in CORE_TAILS:
        device = cell_devices(cells, cell, instance, where[instance][1], [name])[0]
        found.append(Device(label, device.path, device.drain, device.source))
    for instance, name in extra:
        cell, nodes = where[instance]
        found += cell_devices(cells, cell, instance, nodes, [name])
    return found


def core_deck(cells, code, devices, name):
    """The analog core from rest at one static code, saving every device's Vds and Vdssat."""
    band, fine = code
    lines = [f"analog core headroom at band {band} fine {fine}",
             "Vsupply vdd 0 {vdd}", "Venable enable 0 {vdd}"]
    for bit_name, bit in zip(mismatch.CODE_NAMES, mismatch.code_bits(band, fine)):
        lines.append(f"V{bit_name} {bit_name} 0 {'{vdd}' if bit else '0'}")
    for instance, cell, nodes in core_instances(cells):
        lines.append(f"{instance} {' '.join(nodes)} {cell}")

    # Start with the reference filter charged and the ring off balance
    lines.append(deck.FILTER_START.format(prefix=""))
    lines.append(".ic v(ring1p)={vdd} v(ring1n)={0.6*vdd}")
    lines.append(deck.UIC_OPTIONS)
    saved = vectors(devices)
    lines.append(f".save {' '.join(saved)}")
    lines.append(f".tran 1p {STOP:.4e} {STOP - WINDOW:.4e} {MAX_STEP:.3e} uic")
    lines += [".control", "run", f"wrdata {name}.txt {' '.join(saved)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", saved


def dco_readings(head, folder, extra=()):
    """Readings where each device's margin is least over the last cycles, at each end code,
    and the ngspice CPU seconds. See dco_margins()."""
    temp = float(re.search(r"^\.temp\s+(\S+)", head, re.MULTILINE | re.IGNORECASE).group(1))
    cells = leaves()
    devices = core_devices(cells, extra)
    if deck.FILTER_PARAM not in head:
        head += f".param {deck.FILTER_PARAM}={deck.filter_vsg(head):.6f}\n"
    results, cpu = {}, 0.0
    for code in END_CODES:
        name = f"b{code[0]}f{code[1]}"
        print(f"headroom: band {code[0]} fine {code[1]}", flush=True)
        body, saved = core_deck(cells, code, devices, name)
        lines = body.splitlines(keepends=True)
        text = lines[0] + head + deck.netlist(CORE_CELLS) + "".join(lines[1:])
        _, seconds = deck.run(text, Path(folder) / name, name)
        cpu += seconds
        t, columns = deck.read_wrdata(Path(folder) / name / f"{name}.txt", len(saved))
        t, keep = np.unique(t, return_index=True)
        named = {vector.lower(): column[keep] for vector, column in zip(saved, columns)}
        readings = device_readings(named, devices, temp)
        results[code] = {label: worst(reading, t, temp) for label, reading in readings.items()}
    return results, cpu


def dco_margins(head, folder, extra=()):
    """Worst margin in volts over the last cycles, by device label, at each end code.

    head is the corner's header (deck.header()); the core runs from rest at band 15 fine 127
    and at band 0 fine 0. extra names more (instance, device) pairs of the core to read.
    Returns {(band, fine): {label: margin}} and the ngspice CPU seconds.
    """
    results, cpu = dco_readings(head, folder, extra)
    return {code: {label: reading["margin"] for label, reading in found.items()}
            for code, found in results.items()}, cpu


def margin_lines(results):
    """One "margin" line a code and device, in mV, with its verdict on the least margin and,
    where read, the margin on the mean; a device that carries less than OFF_CURRENT is off at
    that code and is left out."""
    lines = []
    for (band, fine), readings in results.items():
        for label, reading in readings.items():
            if abs(reading["mean_ids"]) < OFF_CURRENT:
                continue
            verdict = "met" if reading["margin"] >= LEAST_MARGIN else "MISSED"
            mean = f", {reading['mean_margin'] * 1e3:.1f} mV on the mean" if "mean_margin" in reading else ""
            lines.append(f"margin b{band}f{fine} {label.replace(' ', '_')} {reading['margin'] * 1e3:.1f} {verdict} "
                         f"(Vds {abs(reading['vds']) * 1e3:.1f} mV, Vdssat {abs(reading['vdssat']) * 1e3:.1f} mV, "
                         f"{abs(reading['ids']) * 1e6:.2f} uA there, {abs(reading['mean_ids']) * 1e6:.2f} uA on average"
                         f"{mean})")
    return lines


def read_margin_lines(text):
    """Margins in volts by (code, label) from the lines of margin_lines()."""
    found = {}
    for code, label, value, verdict in MARGIN_LINE.findall(text):
        if verdict not in ("met", "MISSED"):
            raise ValueError(f"margin line with verdict {verdict}")
        found[(code, label)] = float(value) * 1e-3
    if not found:
        raise ValueError("no margin line")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="tail and mirror margins beyond saturation of the DCO's analog core")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=None, help="temperature in C in place of the corner's")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--device", action="append", default=[],
                        help="more devices as instance.device, for example xbias.N6")
    args = parser.parse_args(argv)
    overrides = {key: value for key, value in (("temp", args.temp), ("vdd", args.vdd)) if value is not None}
    head = deck.header(args.corner, overrides or None)
    extra = [tuple(item.split(".", 1)) for item in args.device]
    folder = deck.ROOT / "build" / "run" / args.corner / "headroom"
    print(f"headroom at {args.corner} {overrides or ''}, at least {LEAST_MARGIN * 1e3:.0f} mV beyond "
          f"saturation (Vds less the larger of Vdssat and 4 kT/q)", flush=True)
    try:
        results, cpu = dco_readings(head, folder, extra)
    except (deck.SimulationError, ValueError) as error:
        print(f"headroom failed: {error}", flush=True)
        return 1
    lines = margin_lines(results)
    for line in lines:
        print(line, flush=True)
    print(f"headroom: ngspice CPU {cpu:.1f} s", flush=True)
    return 1 if any(" MISSED " in line for line in lines) else 0


if __name__ == "__main__":
    sys.exit(main())
