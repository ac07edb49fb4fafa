"""Datasheet curves from the run folders of a sign-off run (make plots after make signoff)."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import measure

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def record(runs, bench, corner, name):
    """A record that a bench left in the run folder of one corner."""
    path = runs / bench / corner / name
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing; run make signoff first")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from None


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def labelled(axis, xlabel=None, ylabel=None):
    if xlabel:
        axis.set_xlabel(xlabel)
    if ylabel:
        axis.set_ylabel(ylabel)
    axis.grid(True, alpha=0.3)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    pyplot().close(figure)


def codes_plot(runs, path):
    """Codes of the dc inputs against the input at every corner, with the error after an offset and gain fit."""
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    for corner in CORNERS:
        rows = record(runs, "dc", corner, "conversions.json")["dc"]
        volts = np.array([row["vin"] for row in rows])
        words = np.array([row["code"] for row in rows])
        offset, slope = measure.line_fit(volts, words)
        upper.plot(volts, words, "o", ms=4, label=corner)
        lower.plot(volts, words - (offset + slope * volts), "o-", ms=4, lw=0.6, label=corner)
    labelled(upper, ylabel="code")
    upper.legend(fontsize=8)
    labelled(lower, "differential input (V)", "error (LSB)")
    save(figure, path)


def reservoir_plot(runs, path):
    """V(vres) after the MSB switch against the coarse code, at the middle trim and at the chosen trim."""
    plt = pyplot()
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(10, 3.2), sharey=False)
    for axis, corner in zip(axes, CORNERS):
        found = record(runs, "reservoir", corner, "levels.json")
        middle = np.array(found["c8"]["4"])
        chosen = np.array(found["c8"][str(found["trim"])])
        axis.plot(range(16), (middle - middle.mean()) * 1e3, "o-", ms=3, lw=0.8, label="trim 4")
        axis.plot(range(16), (chosen - chosen.mean()) * 1e3, "s-", ms=3, lw=0.8, label=f"trim {found['trim']}")
        axis.set_title(corner, fontsize=9)
        labelled(axis, "coarse code")
        axis.legend(fontsize=7)
    axes[0].set_ylabel("V(vres) less its mean (mV)")
    save(figure, path)


def spectrum_db(codes):
    """Power of each bin of a coherent record in dB against full scale, without its mean."""
    codes = np.asarray(codes, float)
    if codes.size < 16 or not np.all(np.isfinite(codes)):
        raise measure.MeasureError("the record holds fewer than 16 finite codes")
    amplitude = np.abs(np.fft.rfft(codes - codes.mean())) * 2 / codes.size
    return 20 * np.log10(np.maximum(amplitude, 1e-12) / 512)


def model_plots(runs, linearity_path, spectrum_path, corner="tt"):
    """INL and DNL of one mismatch draw, and the spectrum of one record of the sine, from the model at a corner."""
    plt = pyplot()
    found = record(runs, "model", corner, "curves.json")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    upper.plot(np.arange(1, len(found["inl_lsb"]) + 1), found["inl_lsb"], lw=0.7)
    labelled(upper, ylabel="INL (LSB)")
    lower.plot(np.arange(1, len(found["dnl_lsb"]) + 1), found["dnl_lsb"], lw=0.7)
    labelled(lower, "code", "DNL (LSB)")
    save(figure, linearity_path)

    power = spectrum_db(found["codes"])
    frequency = np.arange(power.size) / len(found["codes"]) * 2.0
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(frequency[1:], power[1:], lw=0.6)
    labelled(axis, "frequency (MHz), sampled at 2 MS/s", "dBFS")
    save(figure, spectrum_path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "sapquell" / "spec")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args(argv)

    def draw():
        codes_plot(options.runs, options.out / "codes.png")
        reservoir_plot(options.runs, options.out / "reservoir_trim.png")
        model_plots(options.runs, options.out / "model_linearity.png", options.out / "model_spectrum.png")

    return measure.exit_status(draw)


if __name__ == "__main__":
    sys.exit(main())
