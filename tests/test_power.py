from pathlib import Path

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

    vdd draws 50 uA from the first measured conversion to the start of the last and 1 mA elsewhere.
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
    window = (cycle >= LEAD + length) & (cycle <= LEAD + length * (conversions - 1))
    columns["v(vdd)"] = np.full_like(time, VDD)
    columns["i(vdd)"] = np.where(window, -50e-6, -1e-3)
    columns["v(vref_far)"] = np.full_like(time, 1.2)
    columns["i(vref_source)"] = np.where(within == 9, -each(charges, 0.0) / PERIOD, 0.0)

    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows) + "\n")
    return path


HALVES = ([0.0, -0.9, -0.3], [0.0, 0.3, 0.9])
CODES = ([512, 137, 387], [512, 637, 887])
CHARGES = ([9e-12, 2e-12, 2.2e-12], [9e-12, 2.4e-12, 2.6e-12])


def runs(folder, codes=CODES, length=18, conversions=4):
    tables = []
    for index in range(2):
        path = table(folder / f"power{index}.txt", codes[index], HALVES[index], CHARGES[index], conversions, length)
        tables.append(measure.read_table(path))
    return tables


def test_known_answer_in_both_orders(tmp_path):
    tables = runs(tmp_path)
    for order in (tables, tables[::-1]):
        found = power.figures(order)
        assert found["window_ns"] == pytest.approx(72 * PERIOD * 1e9, rel=1e-9)
        assert found["vdd_uw"] == pytest.approx(90, rel=1e-6)
        assert found["vref_uw"] == pytest.approx(1.2 * 9.2e-12 / (72 * PERIOD) * 1e6, rel=1e-6)
        assert found["total_uw"] == pytest.approx(found["vdd_uw"] + found["vref_uw"])
    found = power.figures(tables)
    assert [found[f"code{index}"] for index in range(4)] == [137, 387, 637, 887]
    assert [found[f"vin{index}_mv"] for index in range(4)] == pytest.approx([-900, -300, 300, 900])


def test_unequal_runs_weigh_by_time(tmp_path):
    # a run twice as long at the same current gives the same power, and vref counts every charge once
    short = runs(tmp_path)[0]
    found = power.figures([short, short])
    assert found["vdd_uw"] == pytest.approx(90, rel=1e-6)
    assert found["vref_uw"] == pytest.approx(1.2 * 2 * 4.2e-12 / (72 * PERIOD) * 1e6, rel=1e-6)


def test_implausible_code_prints_no_power(tmp_path):
    codes = (CODES[0], [512, 637 + 31, 887])
    with pytest.raises(measure.MeasureError, match="code 668"):
        power.figures(runs(tmp_path, codes))


def test_slow_conversions_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="22.0 clock cycles apart"):
        power.figures(runs(tmp_path, length=22))


def test_run_cut_short_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        power.figures(runs(tmp_path, conversions=3))
    with pytest.raises(measure.MeasureError):
        power.figures([])


def test_missing_column_fails(tmp_path):
    path = table(tmp_path / "power.txt", CODES[0], HALVES[0], CHARGES[0], 4)
    lines = path.read_text().splitlines()
    names = lines[0].split()
    keep = [index for index, name in enumerate(names) if name != "i(vdd)"]
    path.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines) + "\n")
    with pytest.raises(measure.MeasureError, match="i\\(vdd\\)"):
        power.figures([measure.read_table(path)])


def test_deck_steps_each_input_as_its_conversion_starts():
    text = power.deck((-0.9, -0.3), ("header.spice", "cells.spice"))
    period = 1 / 36e6
    assert ".include header.spice" in text and ".include cells.spice" in text and ".option method=gear" in text
    source = next(line for line in text.splitlines() if line.startswith("vinp "))
    assert f"{21.5 * period:.7g} {{vcm+0}} {21.5 * period + 1e-9:.7g} {{vcm-0.45}}" in source
    assert f"{39.5 * period + 1e-9:.7g} {{vcm-0.15}}" in source
    assert f".tran 1n {58 * period:.7g} 0 4n" in text


def test_main_fails_outside_signoff(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert power.main(["--folder", str(tmp_path)]) == 1


def fake_runs(table_text, error=None):
    """ngspice.run_all stood in by one that writes a given table into every run folder, or fails."""

    def run_all(decks, timeout=3600):
        if error:
            raise measure.MeasureError(error)
        for folder in decks:
            folder.mkdir(parents=True, exist_ok=True)
            if table_text is not None:
                (folder / "power.txt").write_text(table_text)
        return 3.0 * len(decks)

    return run_all


def test_simulate_fails_on_an_error_or_a_garbled_table(monkeypatch, tmp_path):
    logic, views = tmp_path / "sar_control.sp", tmp_path / "cell_views.spice"
    logic.write_text("* logic\n")
    monkeypatch.setattr(power, "LOGIC", logic)
    monkeypatch.setattr(power, "VIEWS", views)
    with pytest.raises(measure.MeasureError, match="not built"):
        power.simulate(tmp_path / "unbuilt", ("h", "n"))
    views.write_text("* views\n")
    monkeypatch.setattr(power.ngspice, "run_all", fake_runs("time v(clk)\n0 0\n", "ngspice failed in run0"))
    with pytest.raises(measure.MeasureError, match="ngspice failed"):
        power.simulate(tmp_path / "error", ("h", "n"))
    monkeypatch.setattr(power.ngspice, "run_all", fake_runs("time v(clk)\n0 0\n1e-9 x\n"))
    with pytest.raises(measure.MeasureError):
        power.simulate(tmp_path / "garbled", ("h", "n"))
    monkeypatch.setattr(power.ngspice, "run_all", fake_runs(None))
    with pytest.raises(measure.MeasureError, match="no such file"):
        power.simulate(tmp_path / "missing", ("h", "n"))
    monkeypatch.setattr(power.ngspice, "run_all", fake_runs("time v(clk)\n0 0\n1e-9 1.8\n"))
    tables, seconds = power.simulate(tmp_path / "clean", ("h", "n"))
    assert len(tables) == len(power.RUNS) and seconds == 3.0 * len(power.RUNS)


def test_simulate_needs_the_synthesised_logic(monkeypatch, tmp_path):
    monkeypatch.setattr(power, "LOGIC", tmp_path / "absent.sp")
    with pytest.raises(measure.MeasureError, match="make synth"):
        power.simulate(tmp_path, ("h", "n"))


def test_runs_of_one_input_each(tmp_path):
    volts = (-0.9, 0.0, 0.9)
    codes = (137, 512, 887)
    tables = [measure.read_table(table(tmp_path / f"run{index}.txt", [512, code], [0.0, vin], [9e-12, 2e-12 + index * 1e-13], 3))
              for index, (code, vin) in enumerate(zip(codes, volts))]
    assert sorted(vin for inputs in power.RUNS for vin in inputs) == list(volts)
    for order in (tables, tables[::-1]):
        found = power.figures(order, count=1)
        assert found["window_ns"] == pytest.approx(3 * 18 * PERIOD * 1e9, rel=1e-9)
        assert found["vdd_uw"] == pytest.approx(90, rel=1e-6)
        assert found["vref_uw"] == pytest.approx(1.2 * (6e-12 + 3e-13) / (54 * PERIOD) * 1e6, rel=1e-6)
    assert [power.figures(tables, count=1)[f"code{index}"] for index in range(3)] == list(codes)


VIEWS = """\
* views
.subckt inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 A Y 0.1f
.ends inv
.subckt tie VGND VNB VPB VPWR HI LO
X0 VPWR HI sky130_fd_pr__res_generic_po w=0.48 l=0.045
.ends tie
"""

LOGIC = """\
* logic
.subckt ring a y vdd vss
x1 a vss vss vdd vdd b inv
x2 b vss vss vdd vdd c inv
x3 c vss vss vdd vdd y inv
x4 vss vss vdd vdd x4_HI_open t tie
cwire0 a vss 1f
cwire1 b vss 1f
cwire2 y vss 1f
.ends ring
"""


def test_parasitics_counted():
    # three inverters with one bare transistor each, and net c without a wire load
    assert power.parasitics(LOGIC, [VIEWS]) == {"logic_bare_transistors": 3, "logic_bare_nets": 2}
    loaded = LOGIC.replace("cwire2", "cwire3 c vss 1f\ncwire4 t vss 1f\ncwire2")
    whole = VIEWS.replace("w=1 l=0.15", "ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15")
    assert power.parasitics(loaded, [whole]) == {"logic_bare_transistors": 0, "logic_bare_nets": 0}
    # ngspice keeps the first definition: a plain inverter ahead of the view makes all three bare again
    assert power.parasitics(loaded, [VIEWS, whole]) == {"logic_bare_transistors": 3, "logic_bare_nets": 0}
    assert power.parasitics(loaded, [whole, VIEWS]) == {"logic_bare_transistors": 0, "logic_bare_nets": 0}


@pytest.mark.parametrize("logic, views", [
    (LOGIC.replace(" inv\n", " nand\n", 1), [VIEWS]),
    ("* empty\n.subckt ring a vdd vss\n.ends ring\n", [VIEWS]),
    (LOGIC, [""]),
    (LOGIC, []),
])
def test_parasitics_garbled(logic, views):
    with pytest.raises(measure.MeasureError):
        power.parasitics(logic, views)
