import numpy as np
import pytest

from sapquell import trim
from sapquell.measure import MeasureError

TABLE = [round(1.2 * ((2 * n - 15) ** 2 - 1)) for n in range(16)]


def voltages(table, chosen, drop=-80e-6, excess=1.04):
    """Reservoir voltages of a bank that takes excess times too much charge a unit."""
    charge_need = np.array(table) * excess
    return 1.17 + drop * (np.array([trim.bank(entry, chosen) for entry in table]) - charge_need)


def test_bank_rounds_like_the_logic():
    assert trim.bank(100, 4) == 100
    assert trim.bank(100, 0) == 92
    assert trim.bank(100, 7) == 106
    assert trim.bank(25, 5) == 26


def test_bank_refuses_a_wide_trim():
    with pytest.raises(MeasureError):
        trim.bank(10, 8)


def test_solve_finds_the_known_trim_in_both_orders():
    first = (4, voltages(TABLE, 4))
    second = (0, voltages(TABLE, 0))
    best, spreads = trim.solve(TABLE, first, second)
    assert best == 6
    assert trim.solve(TABLE, second, first)[0] == 6
    assert spreads[6] < spreads[4] < spreads[0]


def test_solve_follows_the_sign_of_the_error():
    best, _ = trim.solve(TABLE, (4, voltages(TABLE, 4, excess=0.96)), (7, voltages(TABLE, 7, excess=0.96)))
    assert best == 2


def test_solve_from_two_codes_of_the_second_trim():
    partial = voltages(TABLE, 0)
    partial[1:15] = np.nan
    assert trim.solve(TABLE, (4, voltages(TABLE, 4)), (0, partial))[0] == 6


def test_solve_refuses_a_second_run_that_moved_nothing():
    partial = np.full(16, np.nan)
    partial[7] = voltages(TABLE, 0)[7]
    with pytest.raises(MeasureError):
        trim.solve(TABLE, (4, voltages(TABLE, 4)), (0, partial))


def test_solve_refuses_equal_trims_and_short_inputs():
    with pytest.raises(MeasureError):
        trim.solve(TABLE, (4, voltages(TABLE, 4)), (4, voltages(TABLE, 4)))
    with pytest.raises(MeasureError):
        trim.solve(TABLE, (4, voltages(TABLE, 4)[:5]), (0, voltages(TABLE, 0)))
    with pytest.raises(MeasureError):
        trim.solve(TABLE, (4, [float("nan")] * 16), (0, voltages(TABLE, 0)))


def test_solve_keeps_the_nominal_trim_within_the_margin():
    first, second = (4, voltages(TABLE, 4, excess=1.02)), (0, voltages(TABLE, 0, excess=1.02))
    best, spreads = trim.solve(TABLE, first, second)
    assert best == 5
    gain = spreads[4] - spreads[5]
    assert trim.solve(TABLE, first, second, margin=gain * 1.01)[0] == 4
    assert trim.solve(TABLE, second, first, margin=gain * 1.01)[0] == 4
    assert trim.solve(TABLE, first, second, margin=gain * 0.99)[0] == 5
    with pytest.raises(MeasureError):
        trim.solve(TABLE, first, second, margin=-1e-6)


def test_fill_puts_the_missing_codes_on_the_line_of_the_measured_ones():
    full = voltages(TABLE, 4)
    measured = {code: full[code] for code in (0, 3, 7, 12, 15)}
    filled = trim.fill(TABLE, 4, measured)
    assert filled == pytest.approx(full, abs=1e-9)
    assert [filled[code] for code in measured] == [measured[code] for code in measured]
    # a measured code off the line keeps its own voltage
    measured[3] += 1e-3
    assert trim.fill(TABLE, 4, measured)[3] == measured[3]


def test_fill_then_solve_finds_the_known_trim():
    full, second = voltages(TABLE, 4), voltages(TABLE, 0)
    partial = [np.nan] * 16
    partial[0], partial[15] = second[0], second[15]
    filled = trim.fill(TABLE, 4, {code: full[code] for code in (0, 7, 15)})
    assert trim.solve(TABLE, (4, filled), (0, partial))[0] == 6
    filled = trim.fill(TABLE, 4, {code: voltages(TABLE, 4, excess=0.96)[code] for code in (0, 7, 15)})
    partial[0], partial[15] = voltages(TABLE, 0, excess=0.96)[0], voltages(TABLE, 0, excess=0.96)[15]
    assert trim.solve(TABLE, (4, filled), (0, partial))[0] == 2


def test_fill_refuses_too_little():
    with pytest.raises(MeasureError):
        trim.fill(TABLE, 4, {7: 1.17, 8: 1.171})
    with pytest.raises(MeasureError):
        trim.fill(TABLE, 4, {})
    with pytest.raises(MeasureError):
        trim.fill(TABLE, 4, {0: 1.17, 16: 1.171})
    with pytest.raises(MeasureError):
        trim.fill(TABLE, 4, {0: float("nan"), 7: 1.171})
