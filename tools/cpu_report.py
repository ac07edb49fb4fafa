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


def timeline(folder):
    """(bench, point, start, end) in seconds from the first start, from the times at which signoff wrote each run's
    command line and its log."""
    found = []
    for run in sorted(path for path in (Path(folder) / "spec").glob("*/*") if path.is_dir()):
        for log in ("run.log", "command.log"):
            if (run / log).is_file() and (run / f"{log}.cmd").is_file():
                found.append((run.parent.name, run.name, (run / f"{log}.cmd").stat().st_mtime, (run / log).stat().st_mtime))
                break
    if not found:
        return []
    first = min(start for _, _, start, _ in found)
    return sorted(((bench, point, start - first, end - first) for bench, point, start, end in found), key=lambda run: run[2])


def wall(spans):
    """Lines on the wall time of the runs: their span and the runs that ended last."""
    if not spans:
        return ["wall: no run logs with start times"]
    end = max(stop for _, _, _, stop in spans)
    last = sorted(spans, key=lambda run: run[3])[-3:]
    lines = [f"wall: {end / 60:.1f} minutes from the first start to the last end, {len(spans)} runs"]
    lines += [f"  ended last: {bench} {point}, {start / 60:.1f} to {stop / 60:.1f} min" for bench, point, start, stop in reversed(last)]
    return lines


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
    print("\n".join(report(runs(options.folder)) + wall(timeline(options.folder))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
