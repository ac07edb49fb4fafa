"""Spectral figures of a sampled sine: SNDR, SFDR and THD."""

import math
import sys

import numpy as np

HARMONICS = 7
WINDOW_HALF_WIDTH = 4


def _as_samples(samples):
    if samples is None:
        raise ValueError("no samples given")
    try:
        data = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"samples are not numeric: {error}") from None
    if data.ndim != 1:
        raise ValueError("samples must be a one-dimensional sequence")
    if data.size < 8:
        raise ValueError(f"at least 8 samples are needed, got {data.size}")
    if not np.all(np.isfinite(data)):
        raise ValueError("samples contain NaN or infinity")
    return data


def _blackman_harris(count):
    phase = 2 * np.pi * np.arange(count) / count
    return (0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase)
            - 0.01168 * np.cos(3 * phase))


def _alias(bin_index, count):
    folded = bin_index % count
    return min(folded, count - folded)


def _band(center, half_width, last):
    return range(max(center - half_width, 1), min(center + half_width, last) + 1)


def analyze(samples, signal_bin=None, harmonics=HARMONICS, window="coherent"):
    """Return sndr_db, sfdr_db and thd_db (dBc) with the bins used.

    window is "coherent" for a record that holds a whole number of input
    periods (rectangular window, one bin a tone) or "blackmanharris" for
    any other record.
    """
    data = _as_samples(samples)
    count = data.size
    last = count // 2

    if window == "coherent":
        weights = np.ones(count)
        half_width = 0
    elif window == "blackmanharris":
        weights = _blackman_harris(count)
        half_width = WINDOW_HALF_WIDTH
    else:
        raise ValueError(f"unknown window {window!r}")

    spectrum = np.fft.rfft((data - data.mean()) * weights)
    power = np.abs(spectrum) ** 2
    power[0] = 0.0
    if count % 2 == 0:
        power[last] /= 2

    if signal_bin is None:
        signal_bin = int(np.argmax(power[1:]) + 1)
    if not 1 <= signal_bin < last:
        raise ValueError(f"signal bin {signal_bin} is outside 1..{last - 1}")

    # dc leakage of the window would count as noise, so its bins are dropped
    taken = np.zeros(power.size, dtype=bool)
    taken[: half_width + 1] = True

    signal_bins = list(_band(signal_bin, half_width, last))
    signal_power = power[signal_bins].sum()
    taken[signal_bins] = True
    if signal_power <= 0:
        raise ValueError("the record holds no signal")

    harmonic_power = 0.0
    for order in range(2, harmonics + 1):
        center = _alias(order * signal_bin, count)
        if center == 0 or center == signal_bin:
            continue
        bins = [b for b in _band(center, half_width, last) if not taken[b]]
        harmonic_power += power[bins].sum()
        taken[bins] = True

    rest = power[~taken]
    noise_and_distortion = rest.sum() + harmonic_power
    spur = 0.0
    for center in range(1, last + 1):
        if abs(center - signal_bin) <= half_width:
            continue
        spur = max(spur, power[list(_band(center, half_width, last))].sum())

    floor = np.finfo(float).tiny
    return {
        "signal_bin": signal_bin,
        "sndr_db": 10 * math.log10(signal_power / max(noise_and_distortion, floor)),
        "sfdr_db": 10 * math.log10(signal_power / max(spur, floor)),
        "thd_db": 10 * math.log10(max(harmonic_power, floor) / signal_power),
    }


def read_samples(path, column=-1):
    """Read one column of a whitespace-separated table such as ngspice's wrdata output."""
    values = []
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith(("#", "*")):
                continue
            try:
                values.append(float(fields[column]))
            except ValueError:
                if values:
                    raise ValueError(f"{path}: non-numeric entry {fields[column]!r}") from None
    if not values:
        raise ValueError(f"{path}: no samples")
    return values


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if not args:
        print("usage: python3 -m sapquell.spectrum FILE [COLUMN] [coherent|blackmanharris]", file=sys.stderr)
        return 2
    column = int(args[1]) if len(args) > 1 else -1
    window = args[2] if len(args) > 2 else "coherent"
    result = analyze(read_samples(args[0], column), window=window)
    for name in ("sndr_db", "sfdr_db", "thd_db"):
        print(f"{name} = {result[name]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
