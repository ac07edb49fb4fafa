import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SLACK_LINE = re.compile(r"(\S+)\s+(setup|hold)\s+(\S+)")

# OpenSTA gives a huge slack where nothing is constrained
UNCONSTRAINED_NS = 1e6


class ReportError(Exception):
    pass


def count_violations(text):
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif line[0] not in " \t" or count == 0:
            raise ReportError(f"line {number} of the DRC report is not part of a violation: {line.strip()!r}")
    return count


def read_slacks(text):
    slacks = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if match is None:
            raise ReportError(f"line {number} of the slack report is unreadable: {line.strip()!r}")
        corner, check, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"line {number} of the slack report has no number: {value!r}") from None
        if not math.isfinite(slack) or abs(slack) >= UNCONSTRAINED_NS:
            raise ReportError(f"{corner} {check} has no constrained path")
        if (corner, check) in slacks:
            raise ReportError(f"{corner} {check} is reported twice")
        slacks[corner, check] = slack
    return slacks


def worst_slack(slacks, check, corners=CORNERS):
    missing = [corner for corner in corners if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"no {check} slack at {', '.join(missing)}")
    return min(slacks[corner, check] for corner in corners)


def figures(drc_text, slack_text, corners=CORNERS):
    slacks = read_slacks(slack_text)
    return {
        "route_violations": count_violations(drc_text),
        "setup_slack_ns": worst_slack(slacks, "setup", corners),
        "hold_slack_ns": worst_slack(slacks, "hold", corners),
    }


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="routing violations and worst slack of a finished flow run")
    parser.add_argument("--drc", required=True, help="detailed routing report (5_route_drc.rpt)")
    parser.add_argument("--slack", required=True, help="lines of corner, check and worst slack in ns")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="corners that must be reported")
    args = parser.parse_args(argv)
    try:
        result = figures(read_text(args.drc), read_text(args.slack), args.corners)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
