"""Sign-off configuration against the design files"""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT_NAME = re.compile(r"\b([A-Za-z0-9]+_ASAP7_75t_L)\b")


def bench(name):
    with open(ROOT / "signoff" / "knitclock.toml", "rb") as handle:
        table = tomllib.load(handle)
    found = [entry for entry in table["bench"] if entry["name"] == name]
    assert len(found) == 1, f"one [[bench]] named {name} expected"
    return found[0]


def kit_cells(paths):
    names = set()
    for path in paths:
        names.update(KIT_NAME.findall(path.read_text()))
    return names


@pytest.mark.parametrize("name", ["lock", "model"])
def test_loop_benches_name_every_leaf(name):
    leaves = {path.stem for path in (ROOT / "cells").glob("*.sch")}
    assert leaves, "no leaf schematics found"
    missing = leaves - set(bench(name)["cell"])
    assert not missing, f"{name} bench cell list lacks {sorted(missing)}"


@pytest.mark.parametrize("name", ["lock", "model"])
def test_loop_benches_name_every_kit_cell_of_the_loop(name):
    # the sign-off netlist brings a kit cell only when the bench names it
    paths = list((ROOT / "cells").glob("*.sch")) + list((ROOT / "spice").glob("*.sp"))
    used = kit_cells(paths)
    assert used, "no kit cells found in the design files"
    missing = used - set(bench(name)["cell"])
    assert not missing, f"{name} bench cell list lacks {sorted(missing)}"


@pytest.mark.parametrize("name", ["lock", "model"])
def test_loop_benches_name_the_kit_cells_of_the_block_fits(name):
    from knitclock import fits
    missing = set(fits.DIVIDER_KIT + fits.DETECTOR_KIT) - set(bench(name)["cell"])
    assert not missing, f"{name} bench cell list lacks {sorted(missing)}"


def test_oscillator_bench_names_the_kit_cells_it_uses():
    used = kit_cells([ROOT / "benches" / "oscillator.py", ROOT / "spice" / "dco.sp"])
    missing = used - set(bench("oscillator")["cell"])
    assert not missing, f"oscillator bench cell list lacks {sorted(missing)}"


def test_mismatch_bench_names_every_leaf_it_varies():
    text = (ROOT / "benches" / "mismatch.py").read_text()
    found = re.search(r"^CELLS = \[(.*?)\]", text, re.MULTILINE)
    assert found, "benches/mismatch.py has no CELLS list"
    cells = set(re.findall(r'"(\w+)"', found.group(1)))
    missing = cells - set(bench("mismatch")["cell"])
    assert not missing, f"mismatch bench cell list lacks {sorted(missing)}"
