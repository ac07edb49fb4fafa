#!/usr/bin/env python3
"""CPU seconds of every bench run of a sign-off run, and their sum."""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"(?m)^cpu_seconds\s*=\s*([0-9.eE+-]+)\s*$")


def runs(folder):
    """(bench, point, seconds or None) for each run folder under spec/."""
    found = []
    for run in sorted(path for path in (Path(folder) / "spec").glob("*/*") if path.is_dir()):
        seconds = None
        for log in ("run.log", "command.log"):
            if (run / log).is_file():
                values = FIGURE.findall((run / log).read_text(errors="replace"))
                if values:
                    seconds = float(values[-1])
        found.append((run.parent.name, run.name, seconds))
    return found


def report(found):
    lines = [f"{bench:12s} {point:24s} {'not reported' if seconds is None else f'{seconds:9.1f} s'}" for bench, point, seconds in found]
    total = sum(seconds for _, _, seconds in found if seconds is not None)
    missing = sum(seconds is None for _, _, seconds in found)
    lines.append(f"{'total':37s} {total:9.1f} s ({total / 60:.1f} CPU-minutes, {missing} runs not reported)")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="build/signoff/NAME")
    options = parser.parse_args(argv)
    if not (options.folder / "spec").is_dir():
        print(f"Error: {options.folder}/spec does not exist", file=sys.stderr)
        return 1
    print("\n".join(report(runs(options.folder))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
