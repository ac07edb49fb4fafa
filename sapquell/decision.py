"""Comparator decision times and energy, from the table that the decision deck writes.

Every falling clock edge starts a decision of both comparators on the input of that moment. A decision is right
when q lies within a tenth of the supply of the input's sign just before the next rising edge. Where q has to
change, it starts when it has moved a tenth of its swing and settles when it last crosses nine tenths of it. The
first edge only sets the latches, because q before it comes from the operating point, and it is left out of the
times. Energy is taken over the cycles of the small decisions and scaled to the decisions of one conversion.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import measure

SMALL = 10e-3
COMPARATORS = {"main": ("v(qm)", "i(vsupplym)", 7), "coarse": ("v(qc)", "i(vsupplyc)", 4)}
RATE = 2e6
COLUMNS = ("time", "v(vdd)", "v(clk)", "v(input)", "v(qm)", "v(qc)", "i(vsupplym)", "i(vsupplyc)")


def edges(table):
    """Supply, and the falling clock edges that each have a rising edge after them, with those rising edges."""
    for name in COLUMNS:
        measure.column(table, name)
    time = measure.column(table, "time")
    vdd = float(np.median(measure.column(table, "v(vdd)")))
    if not vdd > 1.0:
        raise measure.MeasureError("the supply is missing")
    clock = measure.column(table, "v(clk)")
    falls = measure.crossings(time, clock, vdd / 2, rising=False)
    rises = measure.crossings(time, clock, vdd / 2, rising=True)
    pairs = [(fall, rises[rises > fall][0]) for fall in falls if np.any(rises > fall)]
    if len(pairs) < 3:
        raise measure.MeasureError(f"{len(pairs)} complete evaluations, three or more wanted")
    return vdd, pairs


def decisions(table, name):
    """Per evaluation of one comparator: input, whether q ends right, and its start and settling times or None."""
    vdd, pairs = edges(table)
    time = measure.column(table, "time")
    q = measure.column(table, COMPARATORS[name][0])
    rows = []
    for fall, rise in pairs:
        vin = float(measure.value_at(time, measure.column(table, "v(input)"), fall)[0])
        before = float(measure.value_at(time, q, fall)[0])
        after = float(measure.value_at(time, q, rise - 0.01 * (rise - fall))[0])
        wanted = vdd if vin > 0 else 0.0
        row = {"vin": vin, "right": abs(after - wanted) < 0.1 * vdd, "start": None, "settle": None}
        if row["right"] and abs(before - wanted) > 0.5 * vdd:
            inside = (time >= fall) & (time <= rise)
            rising = wanted > before
            begun = measure.crossings(time[inside], q[inside], before + 0.1 * (wanted - before), rising)
            settled = measure.crossings(time[inside], q[inside], before + 0.9 * (wanted - before), rising)
            if begun.size == 0 or settled.size == 0:
                raise measure.MeasureError(f"q of the {name} comparator does not cross its levels after {fall:.4g} s")
            row["start"] = float(begun[0] - fall)
            row["settle"] = float(settled[-1] - fall)
        rows.append(row)
    return rows


def energy(table, name, pairs):
    """Energy a small decision from the comparator's own supply, over the cycles of the small decisions."""
    time = measure.column(table, "time")
    vdd = float(np.median(measure.column(table, "v(vdd)")))
    vin = measure.column(table, "v(input)")
    small = [index for index, (fall, _) in enumerate(pairs[1:], 1) if abs(measure.value_at(time, vin, fall)[0]) < SMALL]
    if len(small) < 2 or small != list(range(small[0], small[-1] + 1)):
        raise measure.MeasureError("the small decisions are not two or more in a row")
    first, last = pairs[small[0]], pairs[small[-1]]
    start = first[0] - (first[1] - first[0])
    charge = measure.charge(time, measure.column(table, COMPARATORS[name][1]), start, last[1])
    if not charge < 0:
        raise measure.MeasureError(f"the {name} comparator's supply delivers no charge")
    return -charge * vdd / len(small)


def figures(table):
    _, pairs = edges(table)
    result = {}
    slowest, fastest, errors = [], [], 0
    for name, (_, _, count) in COMPARATORS.items():
        rows = decisions(table, name)
        errors += sum(not row["right"] for row in rows)
        timed = rows[1:]
        settles = [row["settle"] for row in timed if row["settle"] is not None and abs(row["vin"]) < SMALL]
        starts = [row["start"] for row in timed if row["start"] is not None]
        if len(settles) < 2 or not starts:
            raise measure.MeasureError(f"the {name} comparator changed its decision too seldom to be timed")
        result[f"decision_{name}_ns"] = max(settles) * 1e9
        result[f"decision_{name}_fastest_ns"] = min(starts) * 1e9
        result[f"power_{name}_uw"] = energy(table, name, pairs) * count * RATE * 1e6
        slowest.append(max(settles))
        fastest.append(min(starts))
    result["decision_slowest_ns"] = max(slowest) * 1e9
    result["decision_fastest_ns"] = min(fastest) * 1e9
    result["decision_errors"] = errors
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--table", default="decision.txt")
    options = parser.parse_args(argv)
    return measure.report(lambda: figures(measure.read_table(options.folder / options.table)))


if __name__ == "__main__":
    sys.exit(main())
