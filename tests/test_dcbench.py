import numpy as np
import pytest

from sapquell import dcbench, measure

PERIOD = 1e-8
VDD = 1.8


def table(codes, volts, residues, charges, path, refills=None):
    """A bench table of back-to-back conversions with known codes, inputs, hand-over residues and charges.

    refills, where given, is the charge of each conversion's reset, drawn in c1 of the conversion after it."""
    steps = 40
    count = len(codes) + 1
    cycle = np.arange(count * 18 * steps + steps) / steps
    time = cycle * PERIOD
    within = np.floor(cycle) % 18
    index = np.minimum((cycle // 18).astype(int), count - 1)
    clock = np.where(cycle % 1 < 0.5, VDD, 0.0)
    columns = {
        "time": time,
        "v(clk)": clock,
        "v(xdut.trk)": np.where(within < 4, VDD, 0.0),
        "v(xdut.meval)": np.where((within >= 10) & (within < 17), VDD, 0.0),
        "v(dvalid)": np.where((within == 17) & (index < len(codes)), VDD, 0.0),
    }
    word = np.array([codes[i] if i < len(codes) else 0 for i in index])
    for bit in range(10):
        columns[f"v(dout{bit})"] = np.where((word >> bit) & 1, VDD, 0.0)
    held = np.array([volts[i] if i < len(volts) else 0.0 for i in index])
    columns["v(inp)"] = 0.6 + held / 2
    columns["v(inn)"] = 0.6 - held / 2
    columns["v(vref)"] = np.full_like(time, 1.2)
    residue = np.array([residues[i] if i < len(residues) else 0.0 for i in index])
    columns["v(xdut.vres)"] = 1.2 + residue
    # vref source current: one pulse a conversion in c9, negative as the source delivers it
    pulse = np.array([charges[i] if i < len(charges) else 0.0 for i in index]) / PERIOD
    columns["i(vref_source)"] = np.where(within == 9, -pulse, 0.0)
    if refills is not None:
        before = np.array([refills[i - 1] if 0 < i <= len(refills) else 0.0 for i in index]) / PERIOD
        columns["i(vref_source)"] -= np.where(within == 1, before, 0.0)
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows) + "\n")
    return path


def test_known_conversions(tmp_path):
    volts = np.linspace(-1.0, 1.0, 6)
    codes = [int(round(512 + v / 2.4e-3)) for v in volts]
    codes[4] += 2
    residues = [0.0, 1e-4, -3e-4, 2e-4, 0.0, 1e-4]
    charges = [0.0, 2.0e-12, 2.1e-12, 2.05e-12, 2.0e-12, 2.02e-12]
    rows = dcbench.conversions(measure.read_table(table(codes, volts, residues, charges, tmp_path / "dc.txt")), skip=1)
    volts, codes, residues, charges = volts[1:], codes[1:], residues[1:], charges[1:]
    assert [row["code"] for row in rows] == codes
    assert [row["vin"] for row in rows] == pytest.approx(volts, abs=1e-9)
    assert [row["residue"] for row in rows] == pytest.approx(residues, abs=1e-9)
    assert [row["charge"] for row in rows] == pytest.approx(charges, rel=0.02)
    found = dcbench.figures(rows)
    assert found["lsb_mv"] == pytest.approx(2.4, rel=0.02)
    assert found["handover_residue_mv"] == pytest.approx(0.3, rel=1e-6)
    assert found["vref_charge_spread_fc"] == pytest.approx(100, rel=0.05)
    assert 1.0 < found["max_error_lsb"] < 2.0


def test_skip_drops_the_warm_up(tmp_path):
    volts = [0.0, -0.5, 0.0, 0.5]
    codes = [512, 304, 512, 720]
    path = table(codes, volts, [0.0] * 4, [1e-12] * 4, tmp_path / "dc.txt")
    rows = dcbench.conversions(measure.read_table(path), skip=1)
    assert [row["code"] for row in rows] == codes[1:]


def test_missing_column_fails(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text("time v(clk)\n0 0\n1 1.8\n2 0\n")
    with pytest.raises(measure.MeasureError):
        dcbench.conversions(measure.read_table(path), skip=0)


def test_main_fails_on_a_missing_table(tmp_path, capsys):
    assert dcbench.main([str(tmp_path)]) == 1
    assert "Error" in capsys.readouterr().err


def test_reset_refill_counts_with_its_own_conversion(tmp_path):
    volts = [0.0, -0.5, 0.0, 0.5]
    codes = [512, 304, 512, 720]
    refills = [0.0, 30e-15, 0.0, 10e-15]
    path = table(codes, volts, [0.0] * 4, [1e-12] * 4, tmp_path / "dc.txt", refills)
    rows = dcbench.conversions(measure.read_table(path), skip=1)
    assert [row["charge"] for row in rows] == pytest.approx([1.03e-12, 1e-12, 1.01e-12], rel=1e-3)


def test_extra_conversions_count_for_the_charge_alone(tmp_path):
    volts = [0.0, -0.9, -0.3, 0.3, 0.9, -1.0, -0.8]
    codes = [512, 137, 387, 637, 887, 95, 179]
    charges = [1e-12, 1e-12, 1e-12, 1e-12, 1e-12, 1.04e-12, 0.99e-12]
    rows = dcbench.conversions(measure.read_table(table(codes, volts, [0.0] * 7, charges, tmp_path / "dc.txt")), skip=1)
    found = dcbench.figures(rows[:4], rows[4:])
    assert found["conversions"] == 4
    assert found["vref_charge_spread_fc"] == pytest.approx(50, rel=0.02)
    assert found["max_error_lsb"] < 0.2
    assert found["code5"] == 179
    alone = dcbench.figures(rows[:4])
    assert alone["vref_charge_spread_fc"] < 1
