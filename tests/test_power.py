import numpy as np
import pytest

from sapquell import measure, power

PERIOD = 1e-8
VDD = 1.8
STEPS = 40
LEAD = 2
DELAY = 0.1


def table(path, codes, volts, charges, conversions=6, length=18):
    """Back-to-back conversions, each length cycles long, from cycle LEAD on, with logic outputs DELAY cycles after the clock.

    vdd draws 50 uA from the first measured conversion to the start of the sixth and 1 mA elsewhere.
    """
    time = np.arange((LEAD + length * conversions) * STEPS + 1) * PERIOD / STEPS
    cycle = np.round(time / PERIOD, 9)
    phase = cycle % 1
    clock = np.where(phase < 0.5, VDD, 0.0)
    clock[(phase == 0) | (phase == 0.5)] = VDD / 2

    late = cycle - DELAY - LEAD
    index = np.clip(np.floor(late / length).astype(int), -1, conversions - 1)
    within = np.where(late >= 0, np.floor(late) % length, -1)

    def each(values, fill):
        return np.array([values[i] if 0 <= i < len(values) else fill for i in index])

    columns = {
        "time": time,
        "v(clk)": clock,
        "v(xdut.trk)": np.where(within < 4, VDD, 0.0),
        "v(dvalid)": np.where((within == length - 1) & (index < len(codes)), VDD, 0.0),
    }
    word = each(codes, 0)
    for bit in range(10):
        columns[f"v(dout{bit})"] = np.where((word >> bit) & 1, VDD, 0.0)
    held = each(volts, 0.0)
    columns["v(inp)"] = 0.6 + held / 2
    columns["v(inn)"] = 0.6 - held / 2
    window = (cycle >= LEAD + 18) & (cycle <= LEAD + 90)
    columns["v(vdd)"] = np.full_like(time, VDD)
    columns["i(vdd)"] = np.where(window, -50e-6, -1e-3)
    columns["v(vref_far)"] = np.full_like(time, 1.2)
    columns["i(vref_source)"] = np.where(within == 9, -each(charges, 0.0) / PERIOD, 0.0)

    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows) + "\n")
    return path


VOLTS = [0.0, -0.9, -0.3, 0.3, 0.9]
CODES = [512, 137, 387, 637, 887]
CHARGES = [9e-12, 2e-12, 2.2e-12, 2.4e-12, 2.6e-12]


def test_known_answer(tmp_path):
    found = power.figures(measure.read_table(table(tmp_path / "power.txt", CODES, VOLTS, CHARGES)))
    assert found["window_ns"] == pytest.approx(72 * PERIOD * 1e9, rel=1e-9)
    assert found["vdd_uw"] == pytest.approx(90, rel=1e-6)
    assert found["vref_uw"] == pytest.approx(1.2 * 9.2e-12 / (72 * PERIOD) * 1e6, rel=1e-6)
    assert found["total_uw"] == pytest.approx(found["vdd_uw"] + found["vref_uw"])
    assert [found[f"code{index}"] for index in range(4)] == CODES[1:]
    assert [found[f"vin{index}_mv"] for index in range(4)] == pytest.approx([v * 1e3 for v in VOLTS[1:]])


def test_main_prints_figures(tmp_path, capsys):
    table(tmp_path / "power.txt", CODES, VOLTS, CHARGES)
    assert power.main([str(tmp_path)]) == 0
    assert "total_uw = " in capsys.readouterr().out


def test_implausible_code_prints_no_power(tmp_path, capsys):
    codes = CODES[:3] + [CODES[3] + 31] + CODES[4:]
    table(tmp_path / "power.txt", codes, VOLTS, CHARGES)
    assert power.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "code 668" in captured.err


def test_slow_conversions_fail(tmp_path):
    path = table(tmp_path / "power.txt", CODES, VOLTS, CHARGES, length=22)
    with pytest.raises(measure.MeasureError, match="22.0 clock cycles apart"):
        power.figures(measure.read_table(path))


def test_run_cut_short_fails(tmp_path):
    path = table(tmp_path / "power.txt", CODES, VOLTS, CHARGES, conversions=5)
    with pytest.raises(measure.MeasureError):
        power.figures(measure.read_table(path))


def test_missing_column_fails(tmp_path):
    path = table(tmp_path / "power.txt", CODES, VOLTS, CHARGES)
    lines = path.read_text().splitlines()
    names = lines[0].split()
    keep = [index for index, name in enumerate(names) if name != "i(vdd)"]
    path.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines) + "\n")
    with pytest.raises(measure.MeasureError, match="i\\(vdd\\)"):
        power.figures(measure.read_table(path))


def test_garbled_or_missing_table_fails(tmp_path, capsys):
    assert power.main([str(tmp_path)]) == 1
    (tmp_path / "power.txt").write_text("time v(clk)\n0 0\n1e-9 nan\n2e-9 x\n")
    assert power.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
