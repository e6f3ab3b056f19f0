"""Analog area estimate"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "netlists"
UPPER = [ROOT / "spice" / name for name in ("dco.sp", "divider.sp", "tdc.sp", "knitclock.sp")]
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/flow"))
LEF = FLOW_HOME / "platforms" / "asap7" / "lef" / "asap7sc7p5t_28_L_1x_220121a.lef"
TOP = "knitclock"
START = ".. analog area: written by python3 -m knitclock.area"
END = ".. end of the analog area"
# the logic is placed and routed by the flow, which gives its own area
LOGIC = ("logic_cosim",)

# Device rules of the kit's design rule manual: exact fin pitch (FIN.S.1) and exact gate
# pitch (GATE.S.1), with every gate exactly 20 nm long (GATE.W.1). A longer gate is taken as
# that many 20 nm gates in series, one gate pitch each.
FIN_PITCH_UM = 0.027
GATE_PITCH_UM = 0.054
GATE_UM = 0.020
# Transistor area times this allowance gives the analog layout: diffusion breaks, dummy gates,
# contacts, local wiring, wells, guard rings and the space between blocks. It is an assumed
# factor, not a layout figure.
ALLOWANCE = 3.0
# Ideal resistors as strips of 500 ohm a square, 0.1 um wide at 0.2 um pitch, with 0.1 um2 of
# contact heads each; ideal capacitors as metal fringe capacitors of 2 fF/um2.
RESISTOR_UM2_PER_OHM = 0.1 / 500 * 0.2
RESISTOR_HEADS_UM2 = 0.1
CAPACITOR_FF_PER_UM2 = 2.0

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)
SCALED = re.compile(r"^\{\s*([^*{}\s]+)\s*\*\s*(res_scale|cap_scale)\s*\}$")


class AreaError(ValueError):
    pass


def number(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise AreaError(f"{text!r} is not a number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIX.get(suffix, 1.0)


def value(text):
    """Value of an ideal resistor or capacitor: a number, or a number times its spread parameter."""
    match = SCALED.match(text.strip())
    return number(match.group(1) if match else text)


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(paths):
    """Subcircuits of the netlists by name, each a list of its element lines split into words."""
    circuits = {}
    current = None
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise AreaError(f"no netlist {path}")
        for line in logical_lines(path.read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                if current in circuits:
                    raise AreaError(f"subcircuit {current} is defined twice")
                circuits[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None and not keyword.startswith("."):
                circuits[current].append(words)
    return circuits


def parameters(words):
    return dict(word.lower().split("=", 1) for word in words if "=" in word)


def cell_areas(lef=LEF):
    """Area of every kit cell in the LEF, from its SIZE, in um2."""
    path = Path(lef)
    if not path.is_file():
        raise AreaError(f"no kit LEF {path}")
    areas = {}
    for match in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1", path.read_text(), re.MULTILINE | re.DOTALL):
        size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", match.group(2))
        if size:
            areas[match.group(1)] = float(size.group(1)) * float(size.group(2))
    if not areas:
        raise AreaError(f"no cell size in {path}")
    return areas


def transistor_um2(nfin, length_m):
    """Drawn area of one FinFET: its fins at the fin pitch by its series gates at the gate pitch."""
    if nfin < 1 or length_m <= 0:
        raise AreaError(f"a transistor with {nfin} fins and {length_m} m of gate")
    gates = math.ceil(round(length_m * 1e6 / GATE_UM, 6))
    return nfin * FIN_PITCH_UM * gates * GATE_PITCH_UM


def empty():
    return {"transistors": 0, "fins": 0, "transistor_um2": 0.0, "resistors": 0, "resistor_um2": 0.0,
            "capacitors": 0, "capacitor_um2": 0.0, "kit_cells": 0, "kit_um2": 0.0}


def add(total, part, times=1):
    for key in total:
        total[key] += part[key] * times


def leaf_figures(name, circuits, kit):
    """Device figures of one subcircuit's own devices and kit cells, not of its subcircuits."""
    figures = empty()
    for words in circuits[name]:
        kind = words[0][0].upper()
        given = parameters(words)
        times = int(number(given.get("m", "1")))
        if kind in "NM":
            if "nfin" not in given or "l" not in given:
                raise AreaError(f"{name}: {words[0]} has no nfin or l")
            nfin = int(number(given["nfin"]))
            figures["transistors"] += times
            figures["fins"] += times * nfin
            figures["transistor_um2"] += times * transistor_um2(nfin, number(given["l"]))
        elif kind == "R":
            figures["resistors"] += times
            figures["resistor_um2"] += times * (value(words[3]) * RESISTOR_UM2_PER_OHM + RESISTOR_HEADS_UM2)
        elif kind == "C":
            # leave out the wire load estimates, which stand for wiring, not devices
            if "wire_scale" in words[3]:
                continue
            figures["capacitors"] += times
            figures["capacitor_um2"] += times * value(words[3]) * 1e15 / CAPACITOR_FF_PER_UM2
        elif kind == "X":
            cell = words[-1] if "=" not in words[-1] else next(w for w in reversed(words) if "=" not in w)
            if cell in kit:
                figures["kit_cells"] += times
                figures["kit_um2"] += times * kit[cell]
        else:
            raise AreaError(f"{name}: element {words[0]} is not counted by the estimate")
    return figures


def instances(name, circuits, kit, skip=()):
    """Subcircuit instances of one subcircuit, by cell name and count; an unknown cell raises."""
    found = {}
    for words in circuits[name]:
        if words[0][0].upper() != "X":
            continue
        cell = [w for w in words if "=" not in w][-1]
        if cell in kit or cell in skip:
            continue
        if cell not in circuits:
            raise AreaError(f"{name}: {words[0]} calls {cell}, which no netlist defines")
        found[cell] = found.get(cell, 0) + 1
    return found


def by_cell(circuits, kit, top=TOP, skip=LOGIC):
    """Device figures of every subcircuit under top, times its count there, by subcircuit name."""
    if top not in circuits:
        raise AreaError(f"no subcircuit {top}")
    counts = {}

    def walk(name, times, path):
        if name in path:
            raise AreaError(f"subcircuit {name} calls itself")
        counts[name] = counts.get(name, 0) + times
        for cell, count in instances(name, circuits, kit, skip).items():
            walk(cell, times * count, path + (name,))

    walk(top, 1, ())
    table = {}
    for name, count in counts.items():
        own = leaf_figures(name, circuits, kit)
        figures = empty()
        add(figures, own, count)
        figures["instances"] = count
        table[name] = figures
    return table


def estimate_um2(figures):
    """Layout estimate of a set of devices, in um2."""
    return (figures["transistor_um2"] * ALLOWANCE + figures["resistor_um2"] + figures["capacitor_um2"]
            + figures["kit_um2"])


def estimate(paths=None, lef=LEF, top=TOP):
    """Figures by subcircuit and the total, with every part's layout estimate."""
    paths = list(paths) if paths else sorted(NETLISTS.glob("*.sp")) + UPPER
    if not paths:
        raise AreaError("no netlist to read")
    table = by_cell(parse(paths), cell_areas(lef), top)
    total = empty()
    for figures in table.values():
        add(total, figures)
        figures["estimate_um2"] = estimate_um2(figures)
    total["estimate_um2"] = estimate_um2(total)
    return table, total


def rule_text():
    return (f"estimate: transistors at {FIN_PITCH_UM * 1e3:.0f} nm a fin by {GATE_PITCH_UM * 1e3:.0f} nm a "
            f"{GATE_UM * 1e3:.0f} nm gate, times {ALLOWANCE:g} for layout; ideal resistors at "
            f"{1 / RESISTOR_UM2_PER_OHM / 1e3:.0f} kohm/um2 plus {RESISTOR_HEADS_UM2:g} um2 each; ideal "
            f"capacitors at {CAPACITOR_FF_PER_UM2:g} fF/um2; kit cells at their LEF size")


def datasheet_lines(table, total, made):
    """RST text of the estimate by subcircuit, for the datasheet."""
    lines = [START, "", f"This table is written by ``python3 -m knitclock.area`` ({made}). Every figure in it "
             "is an estimate from device counts, not a layout figure.", "",
             ".. list-table:: Analog area estimate by subcircuit", "   :header-rows: 1",
             "   :widths: 26 10 10 10 14 14 16", "",
             "   * - Subcircuit", "     - Copies", "     - Devices", "     - Fins", "     - Transistors, drawn",
             "     - Resistors and capacitors", "     - Estimate"]
    for name, f in sorted(table.items(), key=lambda item: -item[1]["estimate_um2"]):
        devices = f["transistors"] + f["resistors"] + f["capacitors"] + f["kit_cells"]
        if devices == 0:
            continue
        passives = f["resistor_um2"] + f["capacitor_um2"]
        lines += [f"   * - {name}", f"     - {f['instances']}", f"     - {devices:,}", f"     - {f['fins']:,}",
                  f"     - {f['transistor_um2']:,.2f} µm²", f"     - {passives:,.2f} µm²",
                  f"     - {f['estimate_um2']:,.1f} µm²"]
    devices = total["transistors"] + total["resistors"] + total["capacitors"] + total["kit_cells"]
    lines += ["   * - analog, in all", "     -", f"     - {devices:,}", f"     - {total['fins']:,}",
              f"     - {total['transistor_um2']:,.1f} µm²",
              f"     - {total['resistor_um2'] + total['capacitor_um2']:,.1f} µm²",
              f"     - {total['estimate_um2']:,.0f} µm²", "", END]
    return lines


def write(lines, path):
    path = Path(path)
    text = path.read_text()
    if START not in text or END not in text:
        raise AreaError(f"{path} has no area section to replace")
    path.write_text(text[:text.index(START)] + "\n".join(lines) + text[text.index(END) + len(END):])


def main(argv=None):
    parser = argparse.ArgumentParser(description="analog area estimate from device counts")
    parser.add_argument("netlists", nargs="*", help="netlists (default build/netlists/*.sp and the upper levels)")
    parser.add_argument("--lef", default=str(LEF))
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--datasheet", default=None, help="write the table into this datasheet")
    args = parser.parse_args(argv)
    try:
        table, total = estimate(args.netlists, args.lef, args.top)
    except (AreaError, OSError) as error:
        print(f"area: {error}")
        return 1
    print(rule_text())
    print(f"{'subcircuit':20s} {'count':>5s} {'devices':>7s} {'fins':>7s} {'FinFET um2':>10s} "
          f"{'R um2':>7s} {'C um2':>7s} {'kit um2':>7s} {'estimate um2':>12s}")
    for name, f in sorted(table.items(), key=lambda item: -item[1]["estimate_um2"]):
        print(f"{name:20s} {f['instances']:5d} {f['transistors']:7d} {f['fins']:7d} {f['transistor_um2']:10.2f} "
              f"{f['resistor_um2']:7.2f} {f['capacitor_um2']:7.2f} {f['kit_um2']:7.2f} {f['estimate_um2']:12.1f}")
    print(f"analog_area_um2 = {total['estimate_um2']:.1f}  (estimate, pre-layout, logic left out)")
    if args.datasheet:
        from knitclock.power_split import commit
        sources = "the netlists named on its command line" if args.netlists else "build/netlists and spice/"
        try:
            write(datasheet_lines(table, total, f"from {sources} of commit {commit()}"), args.datasheet)
        except (AreaError, OSError, RuntimeError) as error:
            print(f"area: {error}")
            return 1
        print(f"area: {args.datasheet} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
