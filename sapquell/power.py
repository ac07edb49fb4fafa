"""Supply and reference power of the whole converter over back-to-back conversions."""

import sys

import numpy as np

from . import measure

BITS = [f"v(dout{bit})" for bit in range(10)]
SOURCES = {"vdd": ("v(vdd)", "i(vdd)"), "vref": ("v(vref_far)", "i(vref_source)")}
CYCLES = 18
NOMINAL_LSB = 2.4e-3
TOLERANCE = 30


def edges(table, skip, count):
    """Clock edges that start the measured conversions and the one after them, with the sampling times."""
    time = measure.column(table, "time")
    clock = measure.column(table, "v(clk)")
    half = float(np.max(clock)) / 2
    if half < 0.5:
        raise measure.MeasureError("the clock never rises")
    rising = measure.crossings(time, clock, half, rising=True)
    if rising.size < 3:
        raise measure.MeasureError("the clock has fewer than three rising edges")
    period = float(np.median(np.diff(rising)))

    # the first conversion leaves idle with trk already high, so its start shows no trk edge
    trk = measure.column(table, "v(xdut.trk)")
    samples = measure.crossings(time, trk, half, rising=False)
    if samples.size < skip + count:
        raise measure.MeasureError(f"only {samples.size} conversions sampled, {skip + count} wanted")
    starts = measure.crossings(time, trk, half, rising=True)
    starts = starts[starts > samples[0]]
    spacing = np.diff(starts) / period
    if spacing.size:
        worst = spacing[np.argmax(np.abs(spacing - CYCLES))]
        if abs(worst - CYCLES) > 0.5:
            raise measure.MeasureError(f"conversions start {worst:.1f} clock cycles apart, not {CYCLES}")
    if skip < 1 or starts.size < skip + count:
        raise measure.MeasureError("the window needs a warm-up conversion and a start after the last one")

    found = []
    for start in starts[skip - 1:skip + count]:
        before = rising[rising <= start]
        if before.size == 0 or start - before[-1] > period / 2:
            raise measure.MeasureError(f"no clock edge shortly before the start at {start:.4g} s")
        found.append(float(before[-1]))
    return np.array(found), samples[skip:skip + count], period


def conversions(table, skip, count):
    """Window, sampled differential input and code of every measured conversion."""
    starts, samples, _ = edges(table, skip, count)
    first, last = starts[0], starts[-1]

    time = measure.column(table, "time")
    strobe = measure.column(table, "v(dvalid)")
    half = float(np.max(measure.column(table, "v(clk)"))) / 2
    words, strobes = measure.codes(time, [measure.column(table, name) for name in BITS], strobe, half)
    inside = (strobes > first) & (strobes < last)
    words, strobes = words[inside], strobes[inside]
    if words.size != count:
        raise measure.MeasureError(f"{words.size} codes in the window, {count} wanted")

    vin = measure.column(table, "v(inp)") - measure.column(table, "v(inn)")
    rows = []
    for index, (sample, word, strobe) in enumerate(zip(samples, words, strobes)):
        if not starts[index] < sample < strobe < starts[index + 1]:
            raise measure.MeasureError(f"conversion {index} does not sample and deliver inside its own cycles")
        rows.append({"code": int(word), "vin": float(measure.value_at(time, vin, sample)[0])})
    return first, last, rows


def check_codes(rows):
    """Refuse a power figure when a code is far from what its input asks for."""
    for index, row in enumerate(rows):
        expected = 512 + row["vin"] / NOMINAL_LSB
        if abs(row["code"] - expected) > TOLERANCE:
            raise measure.MeasureError(
                f"conversion {index} gave code {row['code']} for {row['vin'] * 1e3:.1f} mV, expected about {expected:.0f}")


def power(table, name, first, last):
    """Average power that a source delivers between two times, in watts."""
    voltage, current = SOURCES[name]
    delivered = -measure.column(table, voltage) * measure.column(table, current)
    energy = measure.charge(measure.column(table, "time"), delivered, first, last)
    return energy / (last - first)


def figures(table, skip=1, count=4):
    first, last, rows = conversions(table, skip, count)
    check_codes(rows)
    found = {f"{name}_uw": power(table, name, first, last) * 1e6 for name in SOURCES}
    found = {"total_uw": sum(found.values())} | found
    found["window_ns"] = (last - first) * 1e9
    return found | measure.code_figures(rows)


def main(argv=None):
    options = measure.table_parser(__doc__, "power.txt", 4).parse_args(argv)
    return measure.report(lambda: figures(measure.read_table(options.folder / options.table), options.skip, options.count))


if __name__ == "__main__":
    sys.exit(main())
