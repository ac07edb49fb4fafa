import numpy as np
import pytest

from sapquell import measure, reservoir

PERIOD = reservoir.CLOCK


def test_converter_lsb_from_a_known_array():
    # C_T of 560 units: each code moves the top plates by 64 / 560 of V_ref1, and the input LSB is vref / (560 - 64)
    held, units = 1.17, 560
    rows = [{"c8": held, "top": 32 * (15 - 2 * code) * held / units} for code in range(16)]
    assert reservoir.converter_lsb(rows, 1.2) == pytest.approx(1.2 / (units - 64), rel=1e-9)


def test_converter_lsb_refuses_a_rising_top():
    rows = [{"c8": 1.17, "top": -32 * (15 - 2 * code) * 1.17 / 560} for code in range(16)]
    with pytest.raises(measure.MeasureError):
        reservoir.converter_lsb(rows, 1.2)


def test_schedule_places_slots_and_pins():
    slots = [reservoir.Slot(3, 4, True), reservoir.Slot(12, 0, False), reservoir.Slot(None, 4, True, 0.5)]
    pins, inputs, starts, stop = reservoir.schedule(slots)
    lead = reservoir.LEAD + 0.5
    # a reset slot takes two cycles more, because the logic takes start from the third edge after a reset
    assert starts == pytest.approx([lead * PERIOD, (lead + 18) * PERIOD, (lead + 30) * PERIOD])
    assert stop == pytest.approx((lead + 48 + 1) * PERIOD)
    levels = dict(pins["tc0"].points)
    assert levels[(lead - 0.5) * PERIOD + 1e-10] == "{vdd}"
    assert dict(pins["test_en"].points)[(lead + 29.5) * PERIOD + 1e-10] == 0
    assert inputs.points[-1][1] == 0.5
    assert dict(pins["rst_n"].points)[(lead + 27.5) * PERIOD + 1e-10] == 0


def synthetic(slots, c8, c17, top):
    """A bench table with trk, clock, vres and top plates, back to back from the schedule."""
    pins, _, starts, stop = reservoir.schedule(slots)
    time = np.linspace(0, stop, int(stop / PERIOD) * 40 + 1)
    cycle = time / PERIOD
    clock = np.where((cycle - 0.5) % 1 < 0.5, 1.8, 0.0)
    trk = np.ones_like(time) * 1.8
    vres = np.full_like(time, 1.2)
    diff = np.zeros_like(time)
    for index, (slot, begin) in enumerate(zip(slots, starts)):
        local = (time - begin) / PERIOD
        trk[(local >= 4.05) & (local < slot.cycles)] = 0.0
        vres[(local >= 8.1) & (local < 9.1)] = c8[index]
        vres[(local >= 17.1) & (local < 18.1)] = c17[index]
        diff[(local >= 8.1) & (local < 9.1)] = top[index]
    return {"time": time, "v(clk)": clock, "v(xdut.trk)": trk, "v(xdut.vres)": vres,
            "v(xdut.topp)": 0.6 + diff / 2, "v(xdut.topn)": 0.6 - diff / 2}


def test_levels_read_at_the_ends_of_c8_and_c17():
    slots = [reservoir.Slot(0, 4, True), reservoir.Slot(15, 4, True), reservoir.Slot(15, 0, False)]
    table = synthetic(slots, [1.171, 1.172, 1.173], [1.199, 1.198, 0.0], [1.0, -1.0, -0.9])
    rows = reservoir.levels(table, slots)
    assert [row["c8"] for row in rows] == pytest.approx([1.171, 1.172, 1.173])
    assert [row["c17"] for row in rows[:2]] == pytest.approx([1.199, 1.198])
    assert "c17" not in rows[2]
    assert [row["top"] for row in rows] == pytest.approx([1.0, -1.0, -0.9])


def test_levels_refuse_a_missing_conversion():
    slots = [reservoir.Slot(0, 4, True), reservoir.Slot(15, 4, True)]
    table = synthetic(slots[:1], [1.17], [1.2], [1.0])
    with pytest.raises(measure.MeasureError):
        reservoir.levels(table, slots)


def test_main_fails_outside_signoff(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert reservoir.main(["--folder", str(tmp_path)]) == 1
