"""C_aux bank values and the trim code that flattens the reservoir voltage over the coarse codes."""

import numpy as np

from .measure import MeasureError

TRIMS = range(8)
NOMINAL_TRIM = 4


def gain(trim):
    """Bank gain of a trim code: 2% steps, trim 4 nominal."""
    if trim not in TRIMS:
        raise MeasureError(f"trim {trim} is not a 3-bit code")
    return (46 + trim) / 50


def bank(entry, trim):
    """Units of C_aux that the logic switches for one table entry, rounded half up as the logic does."""
    gain(trim)
    return (int(entry) * (46 + trim) + 25) // 50


def solve(table, first, second, margin=0.0):
    """Best trim from the reservoir voltages of every code at one trim and of some codes at another.

    first and second are (trim, voltages); second may hold nan for codes that were not simulated. The voltage of
    each code is taken as linear in the bank's unit count, with one drop a unit for every code, fitted from the
    codes whose bank differs between the two trims. The nominal trim stands unless another is predicted to lower
    the spread by more than margin (volts). Returns the chosen trim and the predicted spread of each trim.
    """
    (trim_a, volts_a), (trim_b, volts_b) = first, second
    volts_a, volts_b = np.asarray(volts_a, float), np.asarray(volts_b, float)
    if trim_a == trim_b:
        raise MeasureError("the two runs need different trims")
    if not (len(table) == volts_a.size == volts_b.size) or volts_a.size < 2:
        raise MeasureError("table and voltages must cover the same codes")
    if not np.all(np.isfinite(volts_a)):
        raise MeasureError("a reservoir voltage of the full run is not finite")
    units_a = np.array([bank(entry, trim_a) for entry in table])
    units_b = np.array([bank(entry, trim_b) for entry in table])
    moved = (units_a != units_b) & np.isfinite(volts_b)
    if not np.any(moved):
        raise MeasureError("no simulated code's bank differs between the two trims")
    drop = np.sum((volts_a - volts_b)[moved] * (units_a - units_b)[moved]) / np.sum((units_a - units_b)[moved] ** 2)
    base = volts_a - drop * units_a
    spreads = {trim: float(np.ptp(base + drop * np.array([bank(entry, trim) for entry in table]))) for trim in TRIMS}
    if margin < 0:
        raise MeasureError("the margin can't be negative")
    best = min(TRIMS, key=lambda trim: (round(spreads[trim], 12), abs(trim - NOMINAL_TRIM)))
    if spreads[NOMINAL_TRIM] - spreads[best] <= margin:
        best = NOMINAL_TRIM
    return best, spreads


def fill(table, trim, measured):
    """Voltages of every code at one trim from those of some codes.

    measured maps codes to voltages. A code that was not simulated takes the line through the measured ones against
    the bank's unit count, which is how a bank whose gain is off by a factor moves the reservoir voltage; the
    measured codes keep their own.
    """
    if not measured or any(code not in range(len(table)) for code in measured):
        raise MeasureError("the measured codes are not codes of the table")
    codes = sorted(measured)
    units = np.array([bank(table[code], trim) for code in codes], float)
    volts = np.array([measured[code] for code in codes], float)
    if not np.all(np.isfinite(volts)):
        raise MeasureError("a measured reservoir voltage is not finite")
    if np.unique(units).size < 2:
        raise MeasureError("the measured codes need at least two bank settings")
    slope, offset = np.polyfit(units, volts, 1)
    found = offset + slope * np.array([bank(entry, trim) for entry in table], float)
    found[codes] = volts
    return found
