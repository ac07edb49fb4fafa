"""Break-before-make of the comparator join, from the table that the join deck writes.

A series switch counts as conducting while its gate is more than CONDUCTING from its off rail, which is early for
an nfet whose source sits at ground and for a pfet whose source sits at the supply, so the window is never too
short. The overlap charge is the integral of the magnitude of the equaliser current over that window.
The wait is the time from the follow halves of the coarse array reaching ground (within GROUNDED) to the first
conduction of a series switch, and the delay runs from join to both series gates within a tenth of the supply of
their on rail.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import measure

CONDUCTING = 0.3
GROUNDED = 0.01
RESOLUTION = 1e-12
COLUMNS = ("time", "v(vdd)", "v(ceval)", "v(xjoin.series)", "v(xjoin.seriesb)", "v(xcoarse.pb2)",
           "v(xcoarse.nb2)", "equaliser")


def resampled(table):
    """Every column on an even grid of RESOLUTION, so that window edges between solver points count."""
    for name in COLUMNS:
        measure.column(table, name)
    time = measure.column(table, "time")
    grid = np.arange(time[0], time[-1], RESOLUTION)
    if grid.size < 2:
        raise measure.MeasureError("the table spans no time")
    return {name: grid if name == "time" else np.interp(grid, time, measure.column(table, name)) for name in COLUMNS}


def series_conducting(table, vdd):
    return (table["v(xjoin.series)"] > CONDUCTING) | (table["v(xjoin.seriesb)"] < vdd - CONDUCTING)


def figures(table):
    grid = resampled(table)
    time = grid["time"]
    vdd = float(np.median(grid["v(vdd)"]))
    if not vdd > 1.0:
        raise measure.MeasureError("the supply is missing")
    conducting = series_conducting(grid, vdd)
    if not conducting.any():
        raise measure.MeasureError("the series switches never conduct")
    starts = measure.crossings(time, grid["v(ceval)"], vdd / 2, rising=True)
    if starts.size != 1:
        raise measure.MeasureError(f"join rises {starts.size} times, once wanted")
    join = starts[0]
    if conducting[time < join].any():
        raise measure.MeasureError("a series switch conducts before join rises")

    # the join itself kicks the follow halves, so each is judged up to the first conduction
    waits = []
    index = int(np.argmax(conducting))
    for name in ("v(xcoarse.pb2)", "v(xcoarse.nb2)"):
        away = np.abs(grid[name]) > GROUNDED
        if away[index]:
            later = np.nonzero(~away[index:])[0]
            if later.size == 0:
                raise measure.MeasureError(f"{name} never settles at ground")
            waits.append(-later[0] * RESOLUTION)
        else:
            earlier = np.nonzero(away[:index])[0]
            if earlier.size == 0:
                raise measure.MeasureError(f"{name} never leaves ground, so the track phase is missing")
            waits.append((index - earlier[-1] - 1) * RESOLUTION)

    on = (grid["v(xjoin.series)"] > 0.9 * vdd) & (grid["v(xjoin.seriesb)"] < 0.1 * vdd) & (time > join)
    if not on.any():
        raise measure.MeasureError("the series switches never turn fully on")
    charge = float(np.sum(np.abs(grid["equaliser"]) * conducting) * RESOLUTION)
    return {
        "join_overlap_charge_fc": charge * 1e15,
        "join_wait_ns": float(min(waits)) * 1e9,
        "join_delay_ns": float(time[np.argmax(on)] - join) * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--table", default="join.txt")
    options = parser.parse_args(argv)
    return measure.report(lambda: figures(measure.read_table(options.folder / options.table)))


if __name__ == "__main__":
    sys.exit(main())
