"""Convert a ramp of DC inputs at tt with the whole converter (transistors, logic in d_cosim) and plot codes against input."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import conversions, dcbench, local, measure

ROOT = Path(__file__).resolve().parent.parent


def convert(folder, inputs, jobs):
    """Convert the inputs in runs of a few each, side by side, and report each run as it ends."""
    compiled = ROOT / "build" / "cosim" / "sar_control.vvp"
    batches = [list(inputs[first::jobs]) for first in range(jobs)]
    batches = [batch for batch in batches if batch]
    header, netlist, _ = local.sources(folder, compiled)
    started = []
    for index, batch in enumerate(batches):
        run = folder / f"run{index}"
        started.append((run, conversions.start(run, [batch[0]] + batch, (header, netlist, compiled))))
    print(f"{len(inputs)} conversions in {len(started)} simulations at tt", flush=True)
    rows = []
    for run, process in started:
        table, seconds = conversions.finish(run, process)
        rows += dcbench.conversions(table, skip=1)
        print(f"{run.name}: done, {seconds:.0f} s of CPU", flush=True)
    return sorted(rows, key=lambda row: row["vin"])


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    volts = np.array([row["vin"] for row in rows])
    words = np.array([row["code"] for row in rows])
    offset, slope = measure.line_fit(volts, words)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(volts, words, "o", label="transistors, tt")
    upper.plot(volts, offset + slope * volts, "-", lw=0.8, label="fitted line")
    upper.set_ylabel("code")
    upper.legend()
    upper.grid(True, alpha=0.3)
    lower.plot(volts, words - (offset + slope * volts), "o")
    lower.set_xlabel("differential input (V)")
    lower.set_ylabel("error (LSB)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--conversions", type=int, default=16)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "demo")
    parser.add_argument("--plot", type=Path, default=ROOT / "build" / "demo" / "ramp_tt.png")
    parser.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1), help="simulations at once")
    options = parser.parse_args(argv)
    run = options.folder.resolve()
    run.mkdir(parents=True, exist_ok=True)

    def ramp():
        rows = convert(run, np.linspace(-1.15, 1.15, options.conversions), max(1, options.jobs))
        plot(rows, options.plot)
        found = measure.static_errors([row["vin"] for row in rows], [row["code"] for row in rows])
        print(f"{len(rows)} conversions, LSB {found['lsb_mv']:.3f} mV, largest error {found['max_error_lsb']:.2f} LSB after an offset and gain fit")
        print(f"plot: {options.plot}")

    return measure.exit_status(ramp)


if __name__ == "__main__":
    sys.exit(main())
