#!/usr/bin/env python3
"""Wiring capacitance on each net of an extracted netlist, summed over its Cw elements."""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BITS = [f"aux{n}" for n in range(9)] + [f"rst{n}" for n in range(6)]


class NetlistError(ValueError):
    pass


def wiring(text):
    """{net: farads} from the Cw lines of signoff's extraction. Any other capacitor line is an error."""
    totals, found = Counter(), False
    for number, line in enumerate(text.splitlines(), 1):
        if not re.match(r"(?i)c", line):
            continue
        words = line.split()
        if not re.fullmatch(r"(?i)cw\d+", words[0]) or len(words) != 4:
            raise NetlistError(f"line {number} is no wiring capacitor: {line.strip()[:80]}")
        try:
            farads = float(words[3])
        except ValueError:
            raise NetlistError(f"line {number} has no value: {line.strip()[:80]}") from None
        if farads < 0:
            raise NetlistError(f"line {number} is negative: {line.strip()[:80]}")
        for net in set(words[1:3]):
            totals[net] += farads
        found = True
    if not found:
        raise NetlistError("the netlist holds no wiring capacitor")
    return totals


def figures(totals):
    """The figures that the layout notes quote: vres, vref and the switched plate of each bank bit, in fF."""
    wanted = {"vres": "vres", "vref": "vref"} | {f"{bit}_top": f"x{bit}_top" for bit in BITS}
    missing = [net for net in wanted.values() if net not in totals]
    if missing:
        raise NetlistError(f"no wiring on {', '.join(missing)}")
    return {name: totals[net] * 1e15 for name, net in wanted.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, nargs="?", default=ROOT / "build/extracted/reservoir.spice")
    options = parser.parse_args(argv)
    try:
        found = figures(wiring(options.netlist.read_text()))
    except (OSError, NetlistError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name}_ff = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
