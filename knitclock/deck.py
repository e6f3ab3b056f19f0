"""Deck assembly and ngspice runs"""

import argparse
import hashlib
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "knitclock.limits.toml"
NETLISTS = ROOT / "build" / "netlists"
LOGIC = ROOT / "build" / "logic"
MODEL = ROOT / "build" / "model"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "asap7"
KIT_CELLS = KIT / "netlist" / "asap7sc7p5t_28_L.sp"
OSDI = KIT / "models" / "osdi" / "bsimcmg.osdi"
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# Transient options of every deck. abstol of 100 pA keeps the kit cells' parasitic
# networks from taking twenty Newton iterations a time point at the default 1 pA. At 1 nA
# the TDC samplers' floating dynamic nodes stopped the loop with a time step too small once
# the largest step passed 1 ps.
OPTIONS = ".options method=trap noopiter abstol=1e-10"

# Options of decks that start from initial conditions (uic). ngspice solves with Sparse 1.3
# unless KLU is asked for. KLU gave the same waveforms to a few parts in a million in the lock
# bench's open run and the TDC sweep, for 12 % and 29 % less CPU. Decks that solve an operating
# point keep Sparse, because with KLU the oscillator deck at ff found none (a singular matrix
# at the initial time point).
UIC_OPTIONS = OPTIONS + " klu"

# Files that a deck's control lines write
OUTPUT = re.compile(r"^\s*(?:write|wrdata)\s+(\S+)", re.IGNORECASE | re.MULTILINE)

# Lines that mean ngspice gave up, even where it exits 0
FATAL = re.compile(r"(^error|fatal|timestep too small|singular matrix|no such vector"
                   r"|simulation\(s\) aborted|doAnalyses: |could not find a valid|unknown subckt"
                   r"|unknown model|measure.*failed)", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def corners():
    """Corner table of the locked limits, by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {c["name"]: c for c in table["corner"]}


_selected = None


def select_corner(name):
    """Corner of local runs when the sign-off tool has set none."""
    global _selected
    if name not in corners():
        raise SimulationError(f"no corner {name} in {LIMITS}")
    _selected = name


def signoff_sets_corner():
    return all(key in os.environ for key in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD",
                                             "SIGNOFF_TEMP"))


def corner_name():
    if signoff_sets_corner():
        return os.environ["SIGNOFF_CORNER"]
    return _selected or "tt"


def corner_params(name=None):
    """Supply, temperature and scale parameters of a corner."""
    if signoff_sets_corner() and name in (None, os.environ["SIGNOFF_CORNER"]):
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "process": os.environ["SIGNOFF_PROCESS"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "res_scale": float(os.environ.get("SIGNOFF_RES_SCALE", 1.0)),
            "cap_scale": float(os.environ.get("SIGNOFF_CAP_SCALE", 1.0)),
            "wire_scale": float(os.environ.get("SIGNOFF_WIRE_SCALE", 1.0)),
        }
    entry = corners()[name or corner_name()]
    params = {"name": entry["name"], "process": entry["process"], "vdd": entry["vdd"],
              "temp": entry["temp"]}
    params.update({k: float(v) for k, v in entry.get("params", {}).items()})
    return params


def header(name=None, overrides=None):
    """Models, temperature and parameters, as signoff gives them or built from the limits."""
    if ("SIGNOFF_HEADER" in os.environ and signoff_sets_corner() and not overrides
            and name in (None, os.environ["SIGNOFF_CORNER"])):
        return Path(os.environ["SIGNOFF_HEADER"]).read_text()
    params = corner_params(name)
    params.update(overrides or {})
    lines = [f"* {params['name']}",
             f".include {KIT / 'models' / 'ngspice' / MODEL_FILES[params['process']]}",
             f".temp {params['temp']}",
             f".param vdd={params['vdd']}"]
    for key in ("res_scale", "cap_scale", "wire_scale"):
        lines.append(f".param {key}={params[key]}")
    return "\n".join(lines) + "\n"


def joined_lines(text):
    """Lines of a netlist with continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def kit_cell_text(names):
    """Subcircuits of the named kit cells with their parasitic subcircuits, M lines as N."""
    blocks = {}
    current = None
    with open(KIT_CELLS) as handle:
        for line in handle:
            if line.startswith(".subckt"):
                current = line.split()[1]
                blocks[current] = [line]
                continue
            if current is not None:
                blocks[current].append(line)
                if line.startswith(".ends"):
                    current = None
    order = []
    stack = list(names)
    while stack:
        name = stack.pop()
        if name in order:
            continue
        if name not in blocks:
            raise SimulationError(f"no kit cell {name} in {KIT_CELLS}")
        order.append(name)
        text = "".join(blocks[name])
        for ref in re.findall(r"(PM_\S+)\s*$", text, re.MULTILINE):
            if ref in blocks and ref not in order:
                stack.append(ref)
    out = []
    for name in reversed(order):
        for line in blocks[name]:
            if line[:1] in "Mm":
                line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
            out.append(line)
    return "".join(out)


def netlist(cells, kit_cells=()):
    """Leaf cells and kit cells, as signoff gives them or from build/netlists."""
    # End the netlist with a line break, since signoff's may end without one
    if "SIGNOFF_NETLIST" in os.environ:
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        return text if text.endswith("\n") else text + "\n"
    parts = []
    for cell in cells:
        path = NETLISTS / f"{cell}.sp"
        if not path.exists():
            raise SimulationError(f"{path} is missing: run make netlists")
        parts.append(f'.include "{path}"\n')
    if kit_cells:
        parts.append(kit_cell_text(kit_cells))
    return "".join(parts)


def netlist_text(cells, kit_cells=()):
    """The netlist of netlist() with its includes read in."""
    text = netlist(cells, kit_cells)
    def expand(match):
        return Path(match.group(1)).read_text()
    return re.sub(r'^\.include "([^"]+)"$', expand, text, flags=re.MULTILINE)


# The tail DAC's reference filter (Rfilter and Cfilter, 20 kOhm and 100 pF) settles in about
# 2 us. The loop starts from reset with the bias settled (rst_n low for a reset pulse leaves the
# filter capacitor charged), so a deck that starts by uic holds the capacitor at the voltage
# that the bias settles it to: FILTER_START names the parameter filter_vsg, the source-to-gate
# voltage of the first band mirror, and assemble() finds it under the deck's own header. The
# .ic sets the filter node below the still unset supply, so the capacitor holds vdd less the
# gate from time zero. The gate is read on the gain diode, ahead of the filter, after 20 ns of
# the bias generator and the tail DAC from rest: an operating point of the two was not found at
# tt and -40 C, while the gain diode settles within nanoseconds.
FILTER_PARAM = "filter_vsg"
FILTER_START = ".ic v({prefix}xdac.pfilter)={{0-filter_vsg}}"
FILTER_SETTLE = (15e-9, 20e-9)
FILTER_RUNS = 5
_filter_points = {}


def filter_start_run(head, guess, folder):
    """Gain diode gate below vdd after a short transient from rest, with the filter capacitor
    starting at vdd less guess (or empty where guess is None), and its move over the last 5 ns."""
    early, late = FILTER_SETTLE
    body = [
        "tail dac reference filter gate",
        "Vsupply vdd 0 {vdd}",
        "Venable enable 0 {vdd}",
        "Xbias enable iref bias vdd 0 bias_generator",
        "Xdac 0 0 0 0 0 0 0 0 0 0 0 0 0 iref tail vdd 0 tail_dac",
        "Rtail tail 0 1meg",
        OPTIONS]
    if guess is not None:
        body.append(f".ic v(xdac.pfilter)={-guess:.6f}")
    body += [".control", "set numdgt=8", f"tran 10p {late:.3e} 0 20p uic",
             f"meas tran gate_early find v(xdac.pgain) at={early:.3e}",
             f"meas tran gate_late find v(xdac.pgain) at={late:.3e}",
             f"meas tran supply_late find v(vdd) at={late:.3e}",
             ".endc", ".end"]
    text = body[0] + "\n" + head + netlist(["bias_generator", "tail_dac"]) + "\n".join(body[1:]) + "\n"
    log, _ = run(text, folder, "filter_start")
    values = dict(re.findall(r"^(gate_early|gate_late|supply_late)\s*=\s*(\S+)", log, re.MULTILINE))
    if len(values) != 3:
        raise SimulationError("the filter start run measured no gain diode gate")
    early_v, late_v, supply = (float(values[k]) for k in ("gate_early", "gate_late", "supply_late"))
    return supply - late_v, late_v - early_v


def filter_vsg(head):
    """vdd less the settled gain diode gate of the tail DAC under head.

    While the filter capacitor charges, its current through Rfilter moves the gain diode, so
    the run is repeated with the capacitor started at the last reading until two readings
    agree within 0.2 mV; each repeat cuts the error by about the diode's own resistance over
    Rfilter.
    """
    if head in _filter_points:
        return _filter_points[head]
    folder = workdir("filter_start") / hashlib.sha1(head.encode()).hexdigest()[:10]
    guess, readings = None, []
    for _ in range(FILTER_RUNS):
        vsg, move = filter_start_run(head, guess, folder)
        readings.append(vsg)
        if guess is not None and abs(vsg - guess) < 2e-4 and abs(move) < 1e-3:
            break
        guess = vsg
    else:
        raise SimulationError("the gain diode gate did not settle: readings "
                              + ", ".join(f"{v * 1e3:.2f}" for v in readings) + " mV below vdd")
    if not 0.05 < vsg < 0.7:
        raise SimulationError(f"the gain diode gate sits {vsg:.4f} V below vdd: no settled bias")
    _filter_points[head] = vsg
    return vsg


def assemble(body, cells=(), kit_cells=(), corner=None, overrides=None):
    """Put header and cells under the title line of a deck body, with filter_vsg where the body
    names it."""
    lines = body.splitlines(keepends=True)
    title, rest = lines[0], "".join(lines[1:])
    head = header(corner, overrides)
    if FILTER_PARAM in rest:
        head += f".param {FILTER_PARAM}={filter_vsg(head):.6f}\n"
    return title + head + netlist(cells, kit_cells) + rest


def workdir(name):
    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run" / corner_name()))
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(deck_text, folder, name="deck"):
    """Run one ngspice batch job on one thread; return its log and CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = f"set num_threads=1\nosdi {OSDI}\n"
    (folder / ".spiceinit").write_text(init)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)

    # give d_cosim its Icarus image in the run folder
    text = deck_text
    for include in re.findall(r'^\.include\s+"?([^"\s]+)', deck_text, re.MULTILINE | re.IGNORECASE):
        path = (folder / include).resolve()
        if path.exists() and path.stat().st_size < 1_000_000:
            text += path.read_text(errors="replace")
    for image in set(re.findall(r'sim_args=\["([^"]+\.vvp)"\]', text)):
        for source in (LOGIC / image, MODEL / image):
            if source.exists():
                shutil.copy(source, folder / image)
                break
        else:
            raise SimulationError(f"{image} is not built: run make logic-vvp model")
    # Remove the outputs of an earlier run in this folder, so that none is read as this run's
    outputs = [folder / output for output in OUTPUT.findall(deck_text)]
    for path in outputs:
        path.unlink(missing_ok=True)

    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    bad = FATAL.search(text)
    if result.returncode != 0 or bad:
        reason = bad.group(0) if bad else f"exit {result.returncode}"
        raise SimulationError(f"ngspice failed on {deck} ({reason}); see {log}")
    missing = [path.name for path in outputs if not path.exists()]
    if missing:
        raise SimulationError(f"ngspice wrote no {', '.join(missing)} for {deck}; see {log}")
    print(f"{name}: ngspice CPU {cpu:.1f} s, wall {time.time() - start:.1f} s", flush=True)
    return text, cpu


def read_wrdata(path, count):
    """Columns of an ngspice wrdata file with `count` vectors: time and each value."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * count}")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(count)]


def read_raw(path):
    """Vectors of a binary ngspice raw file of one real analysis, by lower-case name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} is missing")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} is not a binary raw file")
    head = blob[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    for index, line in enumerate(head):
        if ":" in line and not line.startswith("\t"):
            key, _, value = line.partition(":")
            fields[key.strip().lower()] = value.strip()
        if line.startswith("Variables:"):
            names = [row.split()[1].lower() for row in head[index + 1:] if row.startswith("\t")]
    if "complex" in fields.get("flags", ""):
        raise SimulationError(f"{path} holds complex data")
    count, points = int(fields["no. variables"]), int(fields["no. points"])
    if len(names) != count:
        raise SimulationError(f"{path}: {len(names)} names for {count} variables")
    body = blob[marker + 8:]
    data = np.frombuffer(body[:len(body) - len(body) % 8], dtype="<f8")
    if data.size < count * points:
        raise SimulationError(f"{path} is cut short: {data.size} of {count * points} values")
    data = data[:count * points].reshape(points, count)
    return {name: data[:, i].copy() for i, name in enumerate(names)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a block deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", default="", help="leaf cells, comma separated")
    parser.add_argument("--kit", default="", help="kit cells, comma separated")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    body = Path(args.deck).read_text()
    cells = [c for c in args.cells.split(",") if c]
    kit = [c for c in args.kit.split(",") if c]
    text = assemble(body, cells, kit, args.corner)
    folder = Path(args.out or ROOT / "build" / "run" / args.corner / Path(args.deck).stem)
    try:
        log, _ = run(text, folder, Path(args.deck).stem)
    except SimulationError as error:
        sys.exit(str(error))
    sys.stdout.write(log)


if __name__ == "__main__":
    main()
