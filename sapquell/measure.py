"""Measurements on simulated waveforms: edges, codes, line fits, charge and spreads."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that cannot give the figure asked for."""


def signoff_files():
    """The corner's header and netlist that the sign-off tool hands a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in os.environ]
    if missing:
        raise MeasureError(f"{' and '.join(missing)} not set; the bench runs under signoff")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names, rows = lines[0], lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: rows and header differ in length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"the table has no column {name}") from None


def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level in one direction, interpolated between samples."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.shape != wave.shape or time.size < 2:
        raise MeasureError("time and wave must be equal arrays of two or more samples")
    above = wave > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    low, high = wave[index], wave[index + 1]
    share = (level - low) / (high - low)
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, wave, when):
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    when = np.atleast_1d(np.asarray(when, float))
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise MeasureError("a sampling time lies outside the waveform")
    return np.interp(when, time, wave)


def codes(time, bits, strobe, threshold):
    """The word on bits (least significant first) in the middle of every strobe pulse, and those times."""
    starts = crossings(time, strobe, threshold, rising=True)
    ends = crossings(time, strobe, threshold, rising=False)
    middles = [start + (ends[ends > start][0] - start) / 2 for start in starts if np.any(ends > start)]
    if not middles:
        raise MeasureError("the strobe never completes a pulse")
    words = np.zeros(len(middles), dtype=int)
    for weight, bit in enumerate(bits):
        level = value_at(time, bit, middles)
        if np.any(np.abs(level - threshold) < 0.3 * threshold):
            raise MeasureError(f"bit {weight} is between levels at a strobe")
        words += (level > threshold).astype(int) << weight
    return words, np.array(middles)


def line_fit(x, y):
    """Least-squares offset and slope of y against x."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size != y.size or x.size < 3:
        raise MeasureError("a line fit needs three or more pairs")
    if np.ptp(x) == 0:
        raise MeasureError("a line fit needs more than one x value")
    slope, offset = np.polyfit(x, y, 1)
    return offset, slope


def static_errors(volts, words, half_codes=512):
    """Gain and offset fitted to the codes of DC inputs, and the largest error left, in the converter's own LSB."""
    offset, slope = line_fit(volts, words)
    if slope <= 0:
        raise MeasureError("the codes fall as the input rises")
    residual = np.asarray(words, float) - (offset + slope * np.asarray(volts, float))
    worst = int(np.argmax(np.abs(residual)))
    return {
        "max_error_lsb": float(abs(residual[worst])),
        "worst_input_v": float(volts[worst]),
        "lsb_mv": 1e3 / slope,
        "full_scale_v": half_codes / slope,
        "offset_lsb": float(offset - half_codes),
    }


def charge(time, current, start, stop):
    """Integral of current from start to stop, by the trapezoid rule on the samples and the interpolated ends."""
    if not stop > start:
        raise MeasureError("a charge window must have stop after start")
    time, current = np.asarray(time, float), np.asarray(current, float)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate((value_at(time, current, start), current[inside], value_at(time, current, stop)))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def spread(values):
    """Largest minus smallest, with the positions of both."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("a spread needs finite values")
    return float(values.max() - values.min()), int(values.argmax()), int(values.argmin())


def worst_magnitude(values):
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to take the worst of")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def figure_lines(figures):
    """Lines of 'name = number' for the sign-off tool, refusing anything that is not a finite number."""
    lines = []
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"figure {name} is not a finite number: {value!r}")
        lines.append(f"{name} = {value:.6g}")
    return lines


def exit_status(work):
    """Run work and give the exit status, printing the error that stops it."""
    try:
        work()
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


def report(make_figures):
    """Print the figures that make_figures returns, or the error that stops it, and give the exit status."""
    return exit_status(lambda: print("\n".join(figure_lines(make_figures()))))


def table_parser(description, table, count):
    """Command line of a deck's post-processing: the run folder, its table, and the conversions to measure."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--table", default=table)
    parser.add_argument("--skip", type=int, default=1, help="warm-up conversions left out")
    parser.add_argument("--count", type=int, default=count, help="conversions measured after the warm-up")
    return parser


def code_figures(rows):
    """The code and sampled input of each conversion, as figures."""
    found = {}
    for index, row in enumerate(rows):
        found[f"code{index}"] = row["code"]
        found[f"vin{index}_mv"] = row["vin"] * 1e3
    return found
