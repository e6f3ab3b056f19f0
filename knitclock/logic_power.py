"""Routed logic power"""

import math
import re
import subprocess
from pathlib import Path

from knitclock import deck

REPORT = deck.ROOT / "build" / "flow" / "logic_power.txt"
LINE = re.compile(r"^([a-z_]+)\s*=\s*(\S.*?)\s*$")
NEEDED = ("logic_power_mw", "activity", "report")


def read(path=REPORT):
    """Routed logic power in mW, the toggle rate it assumed and the report it came from.

    A missing file, an unparsed line, a missing field or a power that is not a positive
    finite number raises ValueError or OSError.
    """
    path = Path(path)
    fields = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"{path}: unparsed line {line!r}")
        if match[1] in fields:
            raise ValueError(f"{path}: {match[1]} given twice")
        fields[match[1]] = match[2]
    missing = [name for name in NEEDED if name not in fields]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    try:
        power, activity = float(fields["logic_power_mw"]), float(fields["activity"])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if not (math.isfinite(power) and 0 < power < 100):
        raise ValueError(f"{path}: logic power {power} mW is not a routed block's power")
    if not (math.isfinite(activity) and 0 < activity <= 1):
        raise ValueError(f"{path}: toggle rate {activity} is outside 0 to 1")
    return {"logic_power_mw": power, "activity": activity, "report": fields["report"]}


def check_fresh(root=deck.ROOT):
    """Fail unless make finds the routed logic up to date with its sources."""
    result = subprocess.run(["make", "-q", "flow"], cwd=root, capture_output=True, text=True)
    if result.returncode == 1:
        raise ValueError("the routed logic is older than its sources: run make flow")
    if result.returncode != 0:
        raise ValueError(f"make -q flow failed: {result.stderr.strip() or result.returncode}")


def total(analog_mw, logic):
    """Analog supply power plus the routed logic power, mW."""
    if not (math.isfinite(analog_mw) and analog_mw > 0):
        raise ValueError(f"analog power {analog_mw} mW is not a measured power")
    return analog_mw + logic["logic_power_mw"]
