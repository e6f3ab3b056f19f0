"""Datasheet results from a sign-off run"""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

from knitclock import area, results

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "knitclock.toml"
PENDING = ROOT / "signoff" / "pending"
DATASHEET = ROOT / "doc" / "datasheet.rst"
START = ".. results: written by python3 -m knitclock.datasheet"
END = ".. end of the written results"
CORNERS = results.CORNERS
UNITS = {"us": "µs", "um2": "µm²"}

# where each bench's figures come from
SOURCES = {
    "oscillator": "schematic transistors",
    "mismatch": "schematic transistors, 30 mismatch seeds",
    "model": "model",
    "lock": "schematic transistors, tt whole loop, ss and ff ten-cycle run",
    "logic": "logic RTL in Icarus",
    "bias_start": "schematic transistors, from enable",
    "flow": "routed logic",
}
# sources of single figures where they differ from their bench's
SETTLING = ("schematic transistors at tt, whole loop; at ss and ff the settling run, behavioural "
            "oscillator and dividers with the detector on transistors")
FIGURE_SOURCES = {
    "model.top_count_ok": "schematic transistors, the model bench's block fits",
    "model.restart_offset_ps": "schematic transistors, the model bench's block fits",
    "model.jitter_ps": "model estimate",
    "lock.step_ps": SETTLING,
    "lock.error_ps": SETTLING,
    "lock.agreement_pct": "model against schematic transistors",
    "lock.power_mw": "schematic transistors plus routed logic",
}
FIGURE_FORMS = {
    "lock.power_mw": "{:.2f}",
    "model.jitter_ps": "{:.2f}",
    "logic.failures": "{:.0f}",
    "logic.cases": "{:.0f}",
    "logic.unknown_outputs": "{:.0f}",
    "flow.violations": "{:.0f}",
    "flow.logic_area_um2": "{:.0f}",
    "flow.logic_power_mw": "{:.2f}",
}
# words for the rows that carry no about text
LABELS = {
    "period_step_stretch": "stretch goal of period_step",
    "jitter_stretch": "stretch goal of jitter",
    "logic_failures": "failed checks of the logic bench",
    "logic_cases": "cases of the logic bench",
    "logic_reset": "unknown logic outputs after reset",
    "flow_period": "clock period of the routed logic",
    "flow_derate": "timing derate of the routed logic",
    "setup_slow": "setup slack at the flow's slow corner",
    "hold_slow": "hold slack at the flow's slow corner",
    "setup_fast": "setup slack at the flow's fast corner",
    "hold_fast": "hold slack at the flow's fast corner",
    "route_violations": "routing violations",
    "logic_area": "area of the routed logic",
}


class DatasheetError(ValueError):
    pass


def spec_rows(config=CONFIG):
    """Specification rows of the configuration and the files it includes, included rows first.

    Included paths are taken from the project's root, as the sign-off tool takes them.
    """
    path = Path(config)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    rows = []
    included = table.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += spec_rows(ROOT / name)
    for row in table.get("spec", []):
        if "." not in row.get("figure", ""):
            raise DatasheetError(f"row {row.get('name')} in {path} has no BENCH.FIGURE")
        rows.append(row)
    return rows


def report(folder):
    """The run's verdict sentence and its spec check, from report.json; a missing or garbled report raises."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"no sign-off run folder {folder}")
    path = folder / "report.json"
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    check = data.get("checks", {}).get("spec") if isinstance(data, dict) else None
    if not isinstance(check, dict) or not isinstance(check.get("items"), list):
        raise DatasheetError(f"{path} holds no spec check, so it is not a sign-off run of the benches")
    items = {item["name"]: item for item in check["items"] if isinstance(item, dict) and "name" in item}
    return results.verdict(folder), items, check.get("notes", [])


def pending_rows(path=PENDING):
    """Open items of the pending list, key and reason."""
    rows = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        rows[key] = reason.strip()
    return rows


def unit_text(row):
    return UNITS.get(row.get("unit", ""), row.get("unit", ""))


def number_text(figure, value):
    form = FIGURE_FORMS.get(figure)
    if form is None:
        bench, name = figure.split(".", 1)
        form = next((r[3] for r in results.ROWS if r[1] == bench and r[2] == name), "{:.3g}")
    return form.format(value)


def limit_text(row):
    unit = unit_text(row)
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    if not parts:
        return "no limit"
    return " and ".join(parts) + (f" {unit}" if unit else "")


def margin(row, value):
    """Distance inside the row's limits, positive where the row holds; None for a row with no limit."""
    found = []
    if "max" in row:
        found.append(row["max"] - value)
    if "min" in row:
        found.append(value - row["min"])
    return min(found) if found else None


def source(row):
    figure = row["figure"]
    return FIGURE_SOURCES.get(figure, SOURCES.get(figure.split(".", 1)[0], "bench of the project"))


def not_run_reason(row, bench_ran, items, notes, pending):
    """Why a row has no figure at a corner its bench should have run."""
    key = f"knitclock:spec:{row['name']}"
    if key in pending:
        return pending[key]
    item = items.get(row["name"])
    if item and item.get("text"):
        return item["text"]
    for note in notes:
        match = re.match(rf"stretch row {re.escape(row['name'])}, not measured: (.*)", note)
        if match:
            return match.group(1)
    if not bench_ran:
        return "the run holds no log of this bench"
    return "the bench printed no such figure"


def row_figures(folder, row, items, notes, pending):
    """Cells at tt, ss and ff, the least margin and its corner, and the notes of the cells not run."""
    bench, name = row["figure"].split(".", 1)
    corners = row.get("corners", list(CORNERS))
    unit = unit_text(row)
    cells, worst, missing = [], None, {}
    for corner in CORNERS:
        if corner not in corners:
            cells.append("not run")
            continue
        log = Path(folder) / "spec" / bench / corner / "command.log"
        found = results.figures(folder, bench, corner)
        if name not in found:
            cells.append("not run" if not log.is_file() else "not printed")
            reason = not_run_reason(row, log.is_file(), items, notes, pending)
            missing.setdefault(reason, []).append(corner)
            continue
        try:
            value = float(found[name])
        except ValueError as error:
            raise DatasheetError(f"{log}: {name} = {found[name]} is not a number") from error
        if value != value:
            raise DatasheetError(f"{log}: {name} is not a number")
        cells.append(number_text(row["figure"], value) + (f" {unit}" if unit else ""))
        distance = margin(row, value)
        if distance is not None and (worst is None or distance < worst[0]):
            worst = (distance, corner)
    reasons = [f"{', '.join(found)}: {reason}" for reason, found in missing.items()]
    skipped = [c for c in CORNERS if c not in corners]
    if skipped:
        reasons.insert(0, f"{', '.join(skipped)}: {row.get('reason', 'the row names fewer corners')}")
    return cells, worst, reasons


def status(row, items, pending):
    if row.get("stretch"):
        return "stretch"
    item = items.get(row["name"])
    if item is None:
        raise DatasheetError(f"the run's report has no item for row {row['name']}, so it is not a run of this "
                             f"configuration")
    word = item.get("status")
    if word == "pass":
        return "met"
    if f"knitclock:spec:{row['name']}" in pending:
        return "open"
    return "not met" if word == "fail" else str(word)


def runs(row):
    bench = row["figure"].split(".", 1)[0]
    corners = row.get("corners", list(CORNERS))
    return f"spec/{bench}/" + (corners[0] if len(corners) == 1 else "{" + ",".join(corners) + "}")


def list_table(title, header, widths, lines):
    text = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" if cell != "" else "     -" for cell in line[1:]]
    return text + [""]


def results_table(folder, rows, items, notes, pending, stretch):
    """The table of binding rows (stretch False) or of stretch rows (stretch True)."""
    lines, reasons = [], []
    for row in rows:
        if bool(row.get("stretch")) != stretch:
            continue
        cells, worst, missing = row_figures(folder, row, items, notes, pending)
        unit = unit_text(row)
        if worst is None:
            distance = "none" if "min" not in row and "max" not in row else "not run"
        else:
            distance = f"{number_text(row['figure'], worst[0])}{' ' + unit if unit else ''} ({worst[1]})"
            if not distance.startswith("-"):
                distance = "+" + distance
        text = row.get("about", LABELS.get(row["name"], row["name"].replace("_", " ")))
        lines.append([f"{row['name']}: {text}", *cells, limit_text(row), distance,
                      "" if stretch else status(row, items, pending), source(row), runs(row)])
        reasons += [f"{row['name']}, {reason}" for reason in missing]
    header = ["Row", "tt", "ss", "ff", "Limit", "Least margin", "Status", "Source", "Run folder"]
    if stretch:
        header.pop(6)
        lines = [line[:6] + line[7:] for line in lines]
    widths = [30, 9, 9, 9, 11, 11, 7, 14, 12] if not stretch else [30, 9, 9, 9, 11, 11, 16, 12]
    title = "Stretch rows" if stretch else "Specification and project rows"
    return list_table(title, header, widths, lines), reasons


def first_figure(folder, bench, name, corner="tt"):
    found = results.figures(folder, bench, corner)
    if name not in found:
        return None
    try:
        return float(found[name])
    except ValueError as error:
        raise DatasheetError(f"{bench} at {corner}: {name} = {found[name]} is not a number") from error


def power_and_area(folder, netlists=None, lef=area.LEF):
    """Power and area figures of the run, with the analog area estimate of the tree's netlists."""
    lines = []
    total = first_figure(folder, "lock", "power_mw")
    analog = first_figure(folder, "lock", "analog_power_mw")
    logic = first_figure(folder, "flow", "logic_power_mw")
    missing = "not run (no figure in the run)"
    lines.append(list_table("Power at 8.0 GHz, tt", ["Figure", "Value", "Source"], [30, 14, 40], [
        ["analog supply power, locked run", f"{analog:.2f} mW" if analog is not None else missing,
         "lock bench at tt, schematic transistors"],
        ["logic power", f"{logic:.2f} mW" if logic is not None else missing, "flow bench, routed logic"],
        ["total (row power, at most 32 mW)", f"{total:.2f} mW" if total is not None else missing,
         "lock bench at tt, transistors plus routed logic"],
    ]))
    _, whole = area.estimate(netlists, lef)
    analog_area = whole["estimate_um2"]
    logic_area = first_figure(folder, "flow", "logic_area_um2")
    both = f"{analog_area + logic_area:,.0f} µm²" if logic_area is not None else "not run (no logic area in the run)"
    lines.append(list_table("Area", ["Part", "Area", "Source"], [30, 18, 40], [
        ["analog blocks and kit buffers", f"{analog_area:,.0f} µm²",
         "estimate from device counts (knitclock.area on the netlists of this tree)"],
        ["logic", f"{logic_area:,.0f} µm²" if logic_area is not None else missing, "flow bench, routed logic"],
        ["in all", both, "estimate plus routed logic"],
    ]))
    return [line for block in lines for line in block]


def section(folder, commit, config=CONFIG, pending_path=PENDING, netlists=None, lef=area.LEF):
    """The datasheet's written part, from the start marker to the line before the end marker."""
    verdict, items, notes = report(folder)
    pending = pending_rows(pending_path)
    rows = spec_rows(config)
    binding, binding_notes = results_table(folder, rows, items, notes, pending, stretch=False)
    stretch, stretch_notes = results_table(folder, rows, items, notes, pending, stretch=True)
    text = [START, "",
            f"The tables of this part are written by ``python3 -m knitclock.datasheet`` from the folder of "
            f"the sign-off run (``signoff run signoff/knitclock.toml``) of commit {commit}. {verdict} "
            f"Each figure is the one its bench printed in that run, in the run folder named in the row. "
            f"The margin is the distance inside the limit at the corner where it is least, positive where "
            f"the row holds.", "", *binding]
    if binding_notes:
        text += ["Cells marked not run or not printed:", ""]
        text += [f"- {note}" for note in binding_notes] + [""]
    text += ["Stretch rows gate nothing. They are printed beside the binding rows that share their figure.", "",
             *stretch]
    if stretch_notes:
        text += [f"- {note}" for note in stretch_notes] + [""]
    text += ["Open items of the pending list of that commit, with their reasons:", ""]
    text += list_table("Open items", ["Item", "Reason"], [26, 74],
                       [[f"``{key}``", reason] for key, reason in pending.items()])
    text += power_and_area(folder, netlists, lef)
    return text


def write(lines, path):
    path = Path(path)
    text = path.read_text()
    if START not in text or END not in text:
        raise DatasheetError(f"{path} has no written results section to replace")
    path.write_text(text[:text.index(START)] + "\n".join(lines) + "\n" + text[text.index(END):])


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet's results from a sign-off run folder")
    parser.add_argument("folder", help="sign-off run folder, for example build/signoff/knitclock")
    parser.add_argument("--commit", required=True, help="the commit that the run was made on")
    parser.add_argument("--datasheet", default=str(DATASHEET))
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--pending", default=str(PENDING))
    args = parser.parse_args(argv)
    try:
        lines = section(args.folder, args.commit, args.config, args.pending)
        write(lines, args.datasheet)
    except (OSError, ValueError) as error:
        print(f"datasheet: {error}")
        return 1
    print(f"datasheet: {args.datasheet} written from {args.folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
