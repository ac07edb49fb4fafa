"""Figures of the whole-converter DC bench, from the table that its deck writes."""

import sys

import numpy as np

from . import measure

BITS = [f"v(dout{bit})" for bit in range(10)]
# The arrays' return and C_reset of one conversion are refilled from vref in the track phase of the next, by
# c2. The charge window of a conversion therefore runs from its own c2 to the next one's.
CHARGE_LAG_CYCLES = 2


def conversions(table, skip):
    """Per conversion: sampled differential input, code, hand-over residue and charge from vref."""
    time = measure.column(table, "time")
    vdd = float(np.max(measure.column(table, "v(dvalid)")))
    if vdd < 1.0:
        raise measure.MeasureError("dvalid never rises")
    half = vdd / 2
    words, strobes = measure.codes(time, [measure.column(table, name) for name in BITS], measure.column(table, "v(dvalid)"), half)

    trk = measure.column(table, "v(xdut.trk)")
    samples = measure.crossings(time, trk, half, rising=False)
    starts = measure.crossings(time, trk, half, rising=True)
    clock = measure.crossings(time, measure.column(table, "v(clk)"), half, rising=True)
    if clock.size < 3:
        raise measure.MeasureError("the clock has fewer than three rising edges")
    period = float(np.median(np.diff(clock)))
    fine = measure.crossings(time, measure.column(table, "v(xdut.meval)"), half, rising=True)

    vin = measure.column(table, "v(inp)") - measure.column(table, "v(inn)")
    residue = measure.column(table, "v(xdut.vres)") - measure.column(table, "v(vref)")
    current = measure.column(table, "i(vref_source)")

    pairs = []
    for word, strobe in zip(words, strobes):
        before = samples[samples < strobe]
        if before.size:
            pairs.append((word, strobe, before[-1]))
    if len(pairs) <= skip:
        raise measure.MeasureError(f"only {len(pairs)} complete conversions, {skip} of them warm-up")

    rows = []
    for word, strobe, sample in pairs[skip:]:
        first = fine[(fine > sample) & (fine < strobe)]
        start = starts[starts < sample]
        stop = starts[starts > strobe]
        if first.size != 1 or start.size == 0 or stop.size == 0:
            raise measure.MeasureError(f"the conversion sampled at {sample:.4g} s lacks a fine phase, a start or a following start")
        rows.append({
            "code": int(word),
            "sample": float(sample),
            "vin": float(measure.value_at(time, vin, sample)[0]),
            "residue": float(measure.value_at(time, residue, first[0] + period / 2)[0]),
            "charge": -measure.charge(time, current, start[-1] + CHARGE_LAG_CYCLES * period, stop[0] + CHARGE_LAG_CYCLES * period),
        })
    return rows


def figures(rows, extra=()):
    """Static errors of the DC inputs, with the hand-over residue and the charge from vref over those and the extra conversions."""
    volts = np.array([row["vin"] for row in rows])
    words = np.array([row["code"] for row in rows])
    found = measure.static_errors(volts, words)
    lsb = min(found["lsb_mv"], 2.34)
    found["max_error_lsb"] *= found["lsb_mv"] / lsb
    every = list(rows) + list(extra)
    residue, _ = measure.worst_magnitude([row["residue"] for row in every])
    charges = np.array([row["charge"] for row in every])
    spread, _, _ = measure.spread(charges)
    found |= {
        "handover_residue_mv": abs(residue) * 1e3,
        "vref_charge_pc": float(charges.mean()) * 1e12,
        "vref_charge_spread_fc": spread * 1e15,
        "conversions": len(rows),
    }
    return found | measure.code_figures(every)


def main(argv=None):
    parser = measure.table_parser(__doc__, "dc.txt", 8)
    parser.add_argument("--extra", type=int, default=0, help="conversions after the DC inputs that count for the charge only")
    options = parser.parse_args(argv)

    def measured():
        rows = conversions(measure.read_table(options.folder / options.table), options.skip)
        wanted = options.count + options.extra
        if len(rows) < wanted:
            raise measure.MeasureError(f"only {len(rows)} conversions after the warm-up, {wanted} wanted")
        return figures(rows[:options.count], rows[options.count:wanted])

    return measure.report(measured)

if __name__ == "__main__":
    sys.exit(main())
