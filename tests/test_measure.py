import numpy as np
import pytest

from sapquell import measure


def test_crossings_of_a_ramp():
    time = np.linspace(0, 10, 11)
    wave = np.array([0, 0, 0, 1, 2, 2, 2, 1, 0, 0, 0], float)
    assert measure.crossings(time, wave, 0.5) == pytest.approx([2.5])
    assert measure.crossings(time, wave, 0.5, rising=False) == pytest.approx([7.5])


def test_codes_read_in_the_middle_of_the_strobe():
    time = np.linspace(0, 100, 1001)
    strobe = np.where((time > 20) & (time < 30) | (time > 60) & (time < 70), 1.8, 0.0)
    bit0 = np.where(time < 50, 1.8, 0.0)
    bit1 = np.where(time < 50, 0.0, 1.8)
    words, middles = measure.codes(time, [bit0, bit1], strobe, 0.9)
    assert list(words) == [1, 2]
    assert middles == pytest.approx([25, 65], abs=0.2)


def test_codes_refuse_a_bit_between_levels():
    time = np.linspace(0, 10, 101)
    strobe = np.where((time > 2) & (time < 4), 1.8, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.codes(time, [np.full_like(time, 0.9)], strobe, 0.9)


def test_static_errors_find_gain_offset_and_worst_point():
    volts = np.linspace(-1, 1, 8)
    words = 512 + 400 * volts
    words[5] += 1.5
    found = measure.static_errors(volts, words)
    assert found["lsb_mv"] == pytest.approx(2.5, rel=0.01)
    assert found["full_scale_v"] == pytest.approx(1.28, rel=0.01)
    leverage = 1 / 8 + volts[5] ** 2 / np.sum(volts**2)
    assert found["max_error_lsb"] == pytest.approx(1.5 * (1 - leverage), rel=1e-6)
    assert found["worst_input_v"] == pytest.approx(volts[5])


def test_static_errors_refuse_a_falling_transfer():
    volts = np.linspace(-1, 1, 8)
    with pytest.raises(measure.MeasureError):
        measure.static_errors(volts, 512 - 400 * volts)


def test_charge_of_a_known_pulse():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where((time >= 2e-9) & (time <= 4e-9), 1e-3, 0.0)
    assert measure.charge(time, current, 0, 10e-9) == pytest.approx(2e-12, rel=0.01)
    assert measure.charge(time, -current, 0, 10e-9) == pytest.approx(-2e-12, rel=0.01)
    assert measure.charge(time, current, 3e-9, 10e-9) == pytest.approx(1e-12, rel=0.01)


def test_spread_in_both_orders():
    assert measure.spread([1.0, 4.0, 2.0]) == (3.0, 1, 0)
    assert measure.spread([4.0, 1.0, 2.0]) == (3.0, 0, 1)


def test_worst_magnitude_in_both_orders():
    assert measure.worst_magnitude([0.1, -0.3, 0.2]) == (-0.3, 1)
    assert measure.worst_magnitude([-0.3, 0.1, 0.2]) == (-0.3, 0)
    assert measure.worst_magnitude([0.3, -0.1]) == (0.3, 0)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_spread_refuses_empty_or_nan(values):
    with pytest.raises(measure.MeasureError):
        measure.spread(values)


def test_read_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time v(a) i(b)\n0 1 2\n1e-9 1.5 -2\n")
    table = measure.read_table(path)
    assert list(table["v(a)"]) == [1, 1.5]
    assert list(table["i(b)"]) == [2, -2]


@pytest.mark.parametrize("text", ["", "time v(a)\n0 1\n", "time v(a)\n0 1\n1 x\n", "time v(a)\n0 1\n1\n", "time v(a)\n1 1\n0 2\n"])
def test_read_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt")


def test_figure_lines_refuse_nan():
    assert measure.figure_lines({"a": 1.5}) == ["a = 1.5"]
    with pytest.raises(measure.MeasureError):
        measure.figure_lines({"a": float("nan")})


def test_report_prints_figures_and_fails_on_errors(capsys):
    assert measure.report(lambda: {"spread_lsb": 0.25}) == 0
    assert capsys.readouterr().out == "spread_lsb = 0.25\n"

    def broken():
        raise measure.MeasureError("no table")

    assert measure.report(broken) == 1
    assert measure.report(lambda: {"spread_lsb": float("inf")}) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.count("Error:") == 2


def test_signoff_files_come_from_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")
    assert measure.signoff_files() == ("/corner/header.spice", "/corner/cells.spice")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(measure.MeasureError, match="SIGNOFF_NETLIST"):
        measure.signoff_files()
