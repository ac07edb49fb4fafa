import numpy as np
import pytest

from sapquell import decision, measure

VDD = 1.8
PERIOD = 20e-9
STEP = 1e-11
SMALL = 1e-3
LARGE = 0.3
INPUTS = [-SMALL, SMALL, -SMALL, SMALL, -SMALL, LARGE, -LARGE]


def table(main_delays, coarse_delays, inputs=INPUTS, width=1e-9, main_current=-2e-6, coarse_current=-1e-6, initial=0.0):
    """Clock rising at every multiple of PERIOD and falling halfway; after the falling edge of cycle k, q ramps
    linearly over width from its old level to the input's sign, starting delays[k] after the edge."""
    time = np.arange(0, (len(inputs) + 0.25) * PERIOD, STEP)
    cycle = np.floor(time / PERIOD).astype(int)
    clock = np.where(time - cycle * PERIOD < PERIOD / 2, VDD, 0.0)
    vin = np.array(inputs)[np.clip(cycle, 0, len(inputs) - 1)]
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(clk)": clock, "v(input)": vin}
    for name, delays in (("v(qm)", main_delays), ("v(qc)", coarse_delays)):
        level = initial
        q = np.full_like(time, initial)
        for k, value in enumerate(inputs):
            fall = k * PERIOD + PERIOD / 2
            target = VDD if value > 0 else 0.0
            share = np.clip((time - fall - delays[k]) / width, 0, 1)
            inside = time >= fall
            q = np.where(inside, level + (target - level) * share, q)
            level = target
        columns[name] = q
    columns["i(vsupplym)"] = np.full_like(time, main_current)
    columns["i(vsupplyc)"] = np.full_like(time, coarse_current)
    return columns


MAIN = [0.5e-9, 2.0e-9, 2.5e-9, 2.2e-9, 2.1e-9, 0.6e-9, 0.7e-9]
COARSE = [0.5e-9, 2.4e-9, 2.3e-9, 3.0e-9, 2.2e-9, 0.9e-9, 0.4e-9]


def test_known_times_and_energy():
    figures = decision.figures(table(MAIN, COARSE))
    # settling at 90% of a 1 ns ramp, starting at 10%
    assert figures["decision_main_ns"] == pytest.approx(2.5 + 0.9, abs=0.02)
    assert figures["decision_coarse_ns"] == pytest.approx(3.0 + 0.9, abs=0.02)
    assert figures["decision_slowest_ns"] == pytest.approx(3.9, abs=0.02)
    assert figures["decision_main_fastest_ns"] == pytest.approx(0.6 + 0.1, abs=0.02)
    assert figures["decision_fastest_ns"] == pytest.approx(0.4 + 0.1, abs=0.02)
    assert figures["decision_errors"] == 0
    # 2 uA from 1.8 V over one cycle a decision is 72 fJ, seven decisions at 2 MS/s
    assert figures["power_main_uw"] == pytest.approx(2e-6 * 1.8 * PERIOD * 7 * 2e6 * 1e6, rel=1e-3)
    assert figures["power_coarse_uw"] == pytest.approx(1e-6 * 1.8 * PERIOD * 4 * 2e6 * 1e6, rel=1e-3)


def test_slowest_and_fastest_in_either_order():
    first = decision.figures(table(MAIN, COARSE))
    second = decision.figures(table(COARSE, MAIN))
    assert first["decision_slowest_ns"] == pytest.approx(second["decision_slowest_ns"])
    assert first["decision_fastest_ns"] == pytest.approx(second["decision_fastest_ns"])
    assert second["decision_main_ns"] == pytest.approx(3.9, abs=0.02)


def test_priming_edge_is_not_timed():
    delays = list(MAIN)
    delays[0] = 8e-9
    assert decision.figures(table(delays, COARSE, initial=VDD))["decision_main_ns"] == pytest.approx(3.4, abs=0.02)


def test_large_inputs_do_not_set_the_slowest():
    delays = list(MAIN)
    delays[5] = 6e-9
    assert decision.figures(table(delays, COARSE))["decision_main_ns"] == pytest.approx(3.4, abs=0.02)


def test_wrong_decision_is_counted():
    columns = table(MAIN, COARSE)
    late = (columns["time"] > 3 * PERIOD + PERIOD / 2) & (columns["time"] < 4 * PERIOD)
    columns["v(qc)"] = np.where(late, 0.0, columns["v(qc)"])
    assert decision.figures(columns)["decision_errors"] == 1


def test_decision_too_late_for_the_next_edge_is_wrong():
    delays = list(MAIN)
    delays[2] = 9.5e-9
    assert decision.figures(table(delays, COARSE))["decision_errors"] == 1


def test_supply_delivering_nothing_fails():
    with pytest.raises(measure.MeasureError, match="no charge"):
        decision.figures(table(MAIN, COARSE, main_current=1e-6))


def test_missing_column_fails():
    columns = table(MAIN, COARSE)
    del columns["v(qc)"]
    with pytest.raises(measure.MeasureError, match="qc"):
        decision.figures(columns)


def test_too_few_edges_fail():
    with pytest.raises(measure.MeasureError, match="evaluations"):
        decision.figures(table(MAIN[:2], COARSE[:2], inputs=INPUTS[:2]))


def test_missing_table_fails(tmp_path, capsys):
    assert decision.main([str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("Error:")


def test_garbled_table_fails(tmp_path, capsys):
    columns = table(MAIN, COARSE)
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = [" ".join(names)] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    text[100] = text[100].rsplit(" ", 1)[0]
    (tmp_path / "decision.txt").write_text("\n".join(text) + "\n")
    assert decision.main([str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("Error:")
