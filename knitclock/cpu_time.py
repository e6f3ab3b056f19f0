"""Bench CPU time of a sign-off run"""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^cpu_s\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def collect(folder):
    """CPU seconds printed by every bench log under a sign-off run folder, by relative path.

    A log that prints no cpu_s line is listed with None, so that a bench that broke off is
    shown rather than counted as zero.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"no sign-off run folder {folder}")
    found = {}
    for log in sorted(folder.rglob("command.log")):
        values = FIGURE.findall(log.read_text(errors="replace"))
        found[str(log.parent.relative_to(folder))] = float(values[-1]) if values else None
    if not found:
        raise FileNotFoundError(f"no bench log under {folder}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="print each bench's CPU time and their sum")
    parser.add_argument("folder", nargs="?", default="build/signoff/knitclock")
    args = parser.parse_args(argv)
    try:
        found = collect(args.folder)
    except (OSError, ValueError) as error:
        print(f"bench CPU time: {error}")
        return 1
    total = 0.0
    for name, seconds in found.items():
        if seconds is None:
            print(f"{name:60s} no cpu_s line")
        else:
            total += seconds
            print(f"{name:60s} {seconds:9.1f} s")
    missing = sum(seconds is None for seconds in found.values())
    print(f"sum of bench CPU time: {total:.1f} s ({total / 60:.1f} min) over {len(found) - missing} logs"
          + (f", {missing} logs without a cpu_s line" if missing else ""))

    # Fail where a log gives no figure, because the sum then leaves out a bench's CPU
    if missing:
        print(f"bench CPU time: the sum is incomplete, {missing} logs print no cpu_s")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
