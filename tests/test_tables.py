import numpy as np
import pytest

from sapquell import tables
from sapquell.measure import MeasureError


def test_tables_round_trip(tmp_path):
    caux = [3 * code for code in range(16)]
    creset = [(5 * address) % 64 for address in range(128)]
    tables.write("caux", caux, "a test", tmp_path)
    tables.write("creset", creset, "a test", tmp_path)
    assert tables.caux(tmp_path) == caux
    assert tables.creset(tmp_path) == creset


def test_shipped_tables_read():
    assert len(tables.caux()) == 16
    assert len(tables.creset()) == 128


def test_read_refuses_a_missing_or_short_table(tmp_path):
    with pytest.raises(MeasureError):
        tables.creset(tmp_path)
    tables.write("creset", [1] * 128, "a test", tmp_path)
    path = tmp_path / "creset_table.svh"
    path.write_text(path.read_text().replace("7'd127: creset_entry = 6'd1;\n", ""))
    with pytest.raises(MeasureError):
        tables.creset(tmp_path)


def test_read_refuses_a_wrong_width(tmp_path):
    tables.write("caux", [1] * 16, "a test", tmp_path)
    path = tmp_path / "caux_table.svh"
    path.write_text(path.read_text().replace("4'd3: caux_entry = 9'd1", "4'd3: caux_entry = 6'd1"))
    with pytest.raises(MeasureError):
        tables.caux(tmp_path)


def test_write_refuses_a_value_too_wide(tmp_path):
    with pytest.raises(MeasureError):
        tables.write("creset", [64] + [0] * 127, "a test", tmp_path)


def test_address_puts_b1_above_the_decisions_in_order():
    assert tables.creset_address(0, (-1, -1, -1)) == 0
    assert tables.creset_address(5, (1, -1, -1)) == 5 * 8 + 4
    assert tables.creset_address(5, (-1, -1, 1)) == 5 * 8 + 1
    with pytest.raises(MeasureError):
        tables.creset_address(16, (1, 1, 1))
    with pytest.raises(MeasureError):
        tables.creset_address(3, (1, 0, 1))


def charge_rows(offsets, slopes):
    return [{"coarse": window, "residue": residue, "charge": offsets[window] + slopes[window] * residue}
            for window in range(16) for residue in (-20, 0, 20)]


def test_decoder_takes_up_a_known_residue_charge():
    unit = 3e-15
    slopes = [0.05e-15 * (15 - 2 * window) for window in range(16)]
    offsets = [2e-12 + 0.3e-15 * (window - 7.5) ** 2 for window in range(16)]
    entries, fits = tables.reset_decoder(charge_rows(offsets, slopes), [unit * 2 ** bit for bit in range(6)])
    totals = []
    for address in range(128):
        window, decisions = address >> 3, [1 if address >> bit & 1 else -1 for bit in (2, 1, 0)]
        middle = 16 * decisions[0] + 16 * decisions[1] + 8 * decisions[2] - 0.5
        totals.append(offsets[window] + slopes[window] * middle + entries[address] * unit)
    assert np.ptp(totals) <= unit
    assert fits[0][1] == pytest.approx(slopes[0])
    # window 0 draws more as the residue rises, so its top address needs the fewest units and its bottom the most
    low, high = tables.creset_address(0, (-1, -1, -1)), tables.creset_address(0, (1, 1, 1))
    assert entries[high] < entries[low]
    assert entries[low] - entries[high] == round(slopes[0] * 80 / unit)


def test_decoder_follows_the_sign_of_the_slope():
    unit = 3e-15
    slopes = [-0.2e-15 * (15 - 2 * window) for window in range(16)]
    entries, _ = tables.reset_decoder(charge_rows([2e-12] * 16, slopes), [unit * 2 ** bit for bit in range(6)])
    assert entries[tables.creset_address(0, (1, 1, 1))] > entries[tables.creset_address(0, (-1, -1, -1))]


def test_decoder_refuses_a_window_with_one_residue():
    rows = [row for row in charge_rows([2e-12] * 16, [0.0] * 16) if not (row["coarse"] == 9 and row["residue"] != 0)]
    with pytest.raises(MeasureError):
        tables.reset_decoder(rows, [3e-15 * 2 ** bit for bit in range(6)])


def test_nearest_entry_uses_each_bit_weight():
    binary = [1.0, 2.0, 4.0, 8.0]
    assert tables.nearest_entry(5.2, binary) == 5
    assert tables.nearest_entry(100.0, binary) == 15
    # a heavy least significant bit makes 3 units come from bit 1 and bit 0 rather than bits 0 and 1 of 2 + 1
    heavy = [1.9, 2.3, 4.5, 8.4]
    assert tables.nearest_entry(1.9, heavy) == 1
    assert tables.nearest_entry(2.2, heavy) == 2
    assert tables.nearest_entry(4.3, heavy) == 3
    assert tables.nearest_entry(-1.0, heavy) == 0


def test_nearest_entry_refuses_a_bad_weight():
    with pytest.raises(MeasureError):
        tables.nearest_entry(1.0, [1.0, 0.0])
    with pytest.raises(MeasureError):
        tables.nearest_entry(1.0, [])
