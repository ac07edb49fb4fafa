"""Comparator offsets on their top plates, from the trials that the offset deck writes.

Each trial holds one input on the main and one on the coarse top plates and reads both decisions. A threshold
lies between the highest input decided low and the lowest decided high and is taken as their midpoint, which
needs every high decision above every low one and the two no further apart than RESOLUTION_MV. The figure of
the redundancy budget is the coarse threshold less the main one.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import measure

COLUMNS = ("trial", "supply", "main_mv", "main_q", "coarse_mv", "coarse_q")
RESOLUTION_MV = 1.0


def read_trials(path):
    """Columns of the trial table by name."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(name.lower() for name in lines[0]) != COLUMNS:
        raise measure.MeasureError(f"{path}: the header is not {' '.join(COLUMNS)}")
    if len(lines) < 3 or any(len(line) != len(COLUMNS) for line in lines[1:]):
        raise measure.MeasureError(f"{path}: fewer than two complete trials")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def threshold(inputs, levels, supply, name):
    """Midpoint between the highest input decided low and the lowest decided high."""
    inputs, levels = np.asarray(inputs, float), np.asarray(levels, float)
    high = levels > 0.9 * supply
    low = levels < 0.1 * supply
    if not np.all(high | low):
        raise measure.MeasureError(f"the {name} comparator left a decision between the rails")
    if not high.any() or not low.any():
        raise measure.MeasureError(f"the {name} threshold lies outside the inputs tried")
    below, above = inputs[low].max(), inputs[high].min()
    if not below < above:
        raise measure.MeasureError(f"the {name} comparator decided high at {above:.4g} mV and low at {below:.4g} mV")
    if above - below > RESOLUTION_MV:
        raise measure.MeasureError(f"the {name} threshold is only known within {above - below:.3g} mV")
    return float((below + above) / 2)


def figures(trials):
    supply = float(np.median(trials["supply"]))
    if not supply > 1.0:
        raise measure.MeasureError("the supply is missing")
    main = threshold(trials["main_mv"], trials["main_q"], supply, "main")
    coarse = threshold(trials["coarse_mv"], trials["coarse_q"], supply, "coarse")
    return {"offset_main_mv": main, "offset_coarse_mv": coarse, "offset_difference_mv": coarse - main}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--table", default="offset.txt")
    options = parser.parse_args(argv)
    return measure.report(lambda: figures(read_trials(options.folder / options.table)))


if __name__ == "__main__":
    sys.exit(main())
