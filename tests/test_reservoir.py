import numpy as np
import pytest

from sapquell import measure, reservoir

PERIOD = reservoir.CLOCK


def test_converter_lsb_from_a_known_array():
    # C_T of 538 units: each code moves the top plates by 64 / 538 of V_ref1, and the input LSB is vref / (538 - 32)
    held, units = 1.17, 538
    rows = [{"c8": held, "top": 32 * (15 - 2 * code) * held / units} for code in range(16)]
    assert reservoir.converter_lsb(rows, 1.2) == pytest.approx(1.2 / (units - 32), rel=1e-9)
    assert reservoir.converter_lsb(rows, 1.2) * 1e3 == pytest.approx(2.3715, abs=1e-4)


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


TABLE = [round(1.2 * ((2 * n - 15) ** 2 - 1)) for n in range(16)]
UNITS = 538
UNIT_DROP = -80e-6


def fake_runs(monkeypatch, excess, bend=None):
    """simulate replaced by a reservoir that needs excess times the table's charge, plus a bend the line can't see."""
    runs = []
    bend = bend or {}

    def simulate(run, slots, sources):
        runs.append((run.name, list(slots)))
        rows = []
        for slot in slots:
            code = reservoir.WINDOW if slot.code is None else slot.code
            units = reservoir.trim.bank(TABLE[code], slot.trim)
            held = 1.17 + UNIT_DROP * (units - excess * TABLE[code]) + bend.get((slot.trim, code), 0.0)
            row = {"c8": held, "top": 32 * (15 - 2 * code) * held / UNITS}
            rows.append(row)
        return rows, 100.0

    monkeypatch.setattr(reservoir, "simulate", simulate)
    return runs


def test_sample_solves_from_few_codes_and_measures_every_code_at_the_solved_trim(monkeypatch, tmp_path):
    runs = fake_runs(monkeypatch, 1.04)
    figures, found = reservoir.search(tmp_path, None, TABLE, 1.2, corner=False)
    assert [name for name, _ in runs] == ["solve", "trim6"]
    assert [(slot.code, slot.trim) for slot in runs[0][1]] == [(7, 4), *[(code, 4) for code in reservoir.SOLVE_CODES], (0, 0), (15, 0)]
    assert [slot.code for slot in runs[1][1]] == [7, *range(16)]
    assert {slot.trim for slot in runs[1][1]} == {6} and not any(slot.full for run in runs for slot in run[1])
    lsb = reservoir.LSB_LIMIT
    measured = np.ptp([row["c8"] for row in found["measured"][6]])
    assert figures["trim"] == 6 and figures["solved_trim"] == 6
    assert figures["spread_lsb"] == pytest.approx(measured / lsb)
    assert figures["cpu_seconds"] == 200.0
    assert "spread_untrimmed_lsb" not in figures


def test_sample_at_the_middle_trim_measures_it(monkeypatch, tmp_path):
    runs = fake_runs(monkeypatch, 1.0)
    figures, found = reservoir.search(tmp_path, None, TABLE, 1.2, corner=False)
    assert [name for name, _ in runs] == ["solve", "trim4"]
    assert figures["trim"] == 4 and len(found["measured"][4]) == 16


def test_corner_runs_once_at_the_middle_trim(monkeypatch, tmp_path):
    runs = fake_runs(monkeypatch, 1.0)
    figures, _ = reservoir.search(tmp_path, None, TABLE, 1.2, corner=True)
    assert [name for name, _ in runs] == ["nominal"]
    assert figures["trim"] == 4 and figures["spread_lsb"] == figures["spread_untrimmed_lsb"]


def test_corner_measures_the_solved_trim(monkeypatch, tmp_path):
    runs = fake_runs(monkeypatch, 1.04)
    figures, _ = reservoir.search(tmp_path, None, TABLE, 1.2, corner=True)
    assert [name for name, _ in runs] == ["nominal", "trim6"]
    assert not any(slot.full for slot in runs[1][1])
    assert [slot.full for slot in runs[0][1]] == [False] * 19 + [True]
    assert figures["trim"] == 6 and figures["spread_untrimmed_lsb"] > 2 * figures["spread_lsb"]


def test_search_keeps_the_measured_spread_not_the_prediction(monkeypatch, tmp_path):
    # a bend at the solved trim that the two-setting line cannot predict
    fake_runs(monkeypatch, 1.04, bend={(6, 3): 0.4e-3})
    figures, _ = reservoir.search(tmp_path, None, TABLE, 1.2, corner=False)
    lsb = reservoir.LSB_LIMIT
    assert figures["spread_lsb"] > figures["predicted_spread_lsb"] + 0.3e-3 / lsb


def test_corner_chooses_the_smaller_measured_spread(monkeypatch, tmp_path):
    fake_runs(monkeypatch, 1.04, bend={(6, 3): 2e-3})
    worse, _ = reservoir.search(tmp_path, None, TABLE, 1.2, corner=True)
    assert worse["solved_trim"] == 6 and worse["trim"] == 4
    assert worse["spread_lsb"] == worse["spread_untrimmed_lsb"]
    fake_runs(monkeypatch, 1.04, bend={(4, 3): 2e-3})
    better, _ = reservoir.search(tmp_path, None, TABLE, 1.2, corner=True)
    assert better["trim"] == 6 and better["spread_lsb"] < better["spread_untrimmed_lsb"]


def test_spread_refuses_a_missing_level():
    assert reservoir.spread([{"c8": 1.171}, {"c8": 1.17}]) == pytest.approx(1e-3)
    with pytest.raises(KeyError):
        reservoir.spread([{"c8": 1.17}, {"top": 1.171}])
    with pytest.raises(measure.MeasureError):
        reservoir.spread([{"c8": float("nan")}, {"c8": 1.171}])


def test_logic_is_linked_into_a_new_run_folder(tmp_path):
    compiled = tmp_path / "built" / "sar_control.vvp"
    compiled.parent.mkdir()
    compiled.write_text("")
    path = reservoir.link_cosim(tmp_path / "runs" / "nominal", compiled)
    assert (tmp_path / "runs" / "nominal" / "sar_control.vvp").resolve() == compiled.resolve()
    assert "./sar_control.vvp" in path.read_text()
    with pytest.raises(measure.MeasureError, match="make cosim"):
        reservoir.link_cosim(tmp_path / "other", tmp_path / "absent.vvp")
