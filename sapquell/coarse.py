"""Coarse-to-main threshold ratio, from the table that the coarse-threshold deck writes.

Each conversion samples one input near a threshold. The coarse top-plate difference is read where the coarse
comparator decides on that threshold, and the main top-plate difference in c10, before any fine bit moves, with
the MSB units set so that its zero crossing is that threshold. The read times follow from trk, which is high for
the four track cycles. A line fit over the inputs of one threshold gives each array's zero crossing, and the ratio
error is the coarse crossing over the main one, less one. The coarse difference is read once more in c10, when the
reservoir is back on the reference, which leaves out the reservoir's drop during the coarse search
(ratio_error_ref_pct).
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import measure

NOMINAL_LSB = 2.4 / 1024
# each threshold in LSB with the coarse step that decides on it; step s decides in the low half of c(4 + s)
THRESHOLDS = ((-448, 3), (256, 1), (448, 3))
INPUTS = 3
TRACK_CYCLES = 4
# the first fine decision falls in the low half of c10, six cycles after the sample at the start of c4
MAIN_READ_CYCLES = 6.5
# an input this far from its nominal threshold means that the deck and this list disagree
NEAR_LSB = 32
COLUMNS = ("time", "v(trk)", "v(inp)", "v(inn)", "v(topp)", "v(topn)", "v(ctopp)", "v(ctopn)")


def conversions(table):
    """Start of track, sample and cycle length of every conversion, from trk, which is high for four cycles."""
    time = measure.column(table, "time")
    trk = measure.column(table, "v(trk)")
    vdd = float(np.max(trk))
    if vdd < 1.0:
        raise measure.MeasureError("trk never rises")
    starts = measure.crossings(time, trk, vdd / 2, rising=True)
    samples = measure.crossings(time, trk, vdd / 2, rising=False)
    if samples.size == 0 or starts.size < samples.size or not np.all(starts[:samples.size] < samples):
        raise measure.MeasureError("trk does not rise before each fall, so a track phase is missing")
    cycles = (samples - starts[:samples.size]) / TRACK_CYCLES
    if np.ptp(cycles) > 0.01 * np.median(cycles):
        raise measure.MeasureError("the track phases differ in length")
    return starts, samples, float(np.median(cycles))


def reads(table, steps):
    """Per conversion: sampled differential input, coarse difference at its decision, main and coarse differences in c10.

    steps holds the coarse step of each conversion, and so says where its coarse difference is read."""
    for name in COLUMNS:
        measure.column(table, name)
    starts, samples, cycle = conversions(table)
    if samples.size != len(steps):
        raise measure.MeasureError(f"{samples.size} conversions, {len(steps)} wanted")
    time = measure.column(table, "time")
    vin = measure.column(table, "v(inp)") - measure.column(table, "v(inn)")
    main = measure.column(table, "v(topp)") - measure.column(table, "v(topn)")
    coarse = measure.column(table, "v(ctopp)") - measure.column(table, "v(ctopn)")
    ends = np.append(starts[1:], time[-1])
    rows = []
    for sample, end, step in zip(samples, ends, steps):
        coarse_read = sample + (step + 0.5) * cycle
        main_read = sample + MAIN_READ_CYCLES * cycle
        if not main_read < end:
            raise measure.MeasureError(f"the conversion sampled at {sample:.4g} s ends before its main read")
        rows.append({
            "vin": float(measure.value_at(time, vin, sample)[0]),
            "coarse": float(measure.value_at(time, coarse, coarse_read)[0]),
            "main": float(measure.value_at(time, main, main_read)[0]),
            "coarse_ref": float(measure.value_at(time, coarse, main_read)[0]),
        })
    return rows


def zero_crossing(volts, differences):
    """Input at which a fitted line through the top-plate differences crosses zero, and the largest fit residual.

    The inputs must straddle the crossing, because the line is never extended past them."""
    offset, slope = measure.line_fit(volts, differences)
    if not slope > 0:
        raise measure.MeasureError("the top-plate difference does not rise with the input")
    volts = np.asarray(volts, float)
    crossing = -offset / slope
    if not volts.min() <= crossing <= volts.max():
        raise measure.MeasureError(f"the zero crossing at {crossing * 1e3:.1f} mV lies outside the inputs")
    residual = np.asarray(differences, float) - (offset + slope * volts)
    return float(crossing), float(np.max(np.abs(residual)))


def label(threshold):
    return f"{'m' if threshold < 0 else 'p'}{abs(threshold)}"


def thresholds(rows):
    """Zero crossings of both arrays for each threshold, in the order of THRESHOLDS, INPUTS conversions each."""
    if len(rows) != len(THRESHOLDS) * INPUTS:
        raise measure.MeasureError(f"{len(rows)} conversions, {len(THRESHOLDS) * INPUTS} wanted")
    found = []
    for index, (threshold, _) in enumerate(THRESHOLDS):
        group = rows[index * INPUTS:(index + 1) * INPUTS]
        volts = np.array([row["vin"] for row in group])
        far = np.abs(volts / NOMINAL_LSB - threshold)
        if np.any(far > NEAR_LSB):
            raise measure.MeasureError(f"an input of {volts[np.argmax(far)] * 1e3:.1f} mV is not near the threshold at {threshold} LSB")
        main, main_residual = zero_crossing(volts, [row["main"] for row in group])
        coarse, coarse_residual = zero_crossing(volts, [row["coarse"] for row in group])
        coarse_ref, ref_residual = zero_crossing(volts, [row["coarse_ref"] for row in group])
        found.append({
            "threshold": threshold,
            "main": main,
            "coarse": coarse,
            "coarse_ref": coarse_ref,
            "residual": max(main_residual, coarse_residual, ref_residual),
        })
    return found


def figures(found):
    """Ratio errors in percent and offsets in LSB of coarse against main; the worst of each over the thresholds."""
    ratio = [100 * (each["coarse"] / each["main"] - 1) for each in found]
    ratio_ref = [100 * (each["coarse_ref"] / each["main"] - 1) for each in found]
    offset = [(each["coarse"] - each["main"]) / NOMINAL_LSB for each in found]
    worst, _ = measure.worst_magnitude(ratio)
    worst_ref, _ = measure.worst_magnitude(ratio_ref)
    worst_offset, _ = measure.worst_magnitude(offset)
    result = {
        "ratio_error_pct": abs(worst),
        "ratio_error_ref_pct": worst_ref,
        "offset_lsb": worst_offset,
        "fit_residual_mv": max(each["residual"] for each in found) * 1e3,
    }
    for each, error, shift in zip(found, ratio, offset):
        name = label(each["threshold"])
        result |= {
            f"main_{name}_mv": each["main"] * 1e3,
            f"coarse_{name}_mv": each["coarse"] * 1e3,
            f"ratio_error_{name}_pct": error,
            f"offset_{name}_lsb": shift,
        }
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--table", default="coarse.txt")
    options = parser.parse_args(argv)
    steps = [step for _, step in THRESHOLDS for _ in range(INPUTS)]
    return measure.report(lambda: figures(thresholds(reads(measure.read_table(options.folder / options.table), steps))))


if __name__ == "__main__":
    sys.exit(main())
