import numpy as np
import pytest

from sapquell import join, measure

VDD = 1.8
STEP = 1e-11
STOP = 40e-9


def ramp(time, start, width, low, high):
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def columns(series_on=12e-9, series_off=30e-9, grounded=11e-9, pulses=((13e-9, 2e-9, 1e-6), (31e-9, 1e-9, -10e-6))):
    """Series gates switch on at series_on (pfet first) and off at series_off (nfet last); the follow halves fall
    from 1.0 V and 35 mV with a 50 ps time constant from grounded; each pulse is (start, length, current)."""
    time = np.arange(0, STOP + STEP / 2, STEP)
    seriesb = ramp(time, series_on, 1e-10, VDD, 0) + ramp(time, series_off, 1e-10, 0, VDD)
    series = ramp(time, series_on + 5e-11, 1e-10, 0, VDD) - ramp(time, series_off + 5e-11, 1e-10, 0, VDD)
    decay = np.where(time < grounded, 1.0, np.exp(-(time - grounded) / 5e-11))
    track = (time > 2e-9).astype(float)
    equaliser = np.zeros_like(time)
    for start, length, current in pulses:
        equaliser += np.where((time >= start) & (time < start + length), current, 0.0)
    return {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(ceval)": ramp(time, 10e-9, 1e-10, 0, VDD) - ramp(time, series_off - 3e-10, 1e-10, 0, VDD),
        "v(xjoin.series)": series,
        "v(xjoin.seriesb)": seriesb,
        "v(xcoarse.pb2)": track * decay,
        "v(xcoarse.nb2)": 0.035 * track * decay,
        "equaliser": equaliser,
    }


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows) + "\n")
    return path


def test_known_charge_wait_and_delay():
    figures = join.figures(columns())
    # 1 uA for 2 ns inside the window; the 10 uA pulse after the series switches open is left out
    assert figures["join_overlap_charge_fc"] == pytest.approx(2.0, rel=1e-2)
    # pfet gate 0.3 V below the supply at 12.0167 ns, the 1 V plate within 10 mV at 11 + 0.05 ln 100 ns
    assert figures["join_wait_ns"] == pytest.approx(12.0 + 0.1 / 6 - 11.0 - 0.05 * np.log(100), abs=2e-3)
    # both gates within 0.18 V of their on rail at 12.14 ns, join at half the supply at 10.05 ns
    assert figures["join_delay_ns"] == pytest.approx(2.09, abs=2e-3)


@pytest.mark.parametrize("current", [3e-6, -3e-6])
def test_charge_counts_either_direction(current):
    figures = join.figures(columns(pulses=((20e-9, 1e-9, current),)))
    assert figures["join_overlap_charge_fc"] == pytest.approx(3.0, rel=1e-2)


def test_charge_before_the_window_is_left_out():
    figures = join.figures(columns(pulses=((5e-9, 1e-9, 5e-6), (20e-9, 1e-9, 1e-6))))
    assert figures["join_overlap_charge_fc"] == pytest.approx(1.0, rel=1e-2)


def test_join_before_the_follow_halves_are_grounded_gives_a_negative_wait():
    figures = join.figures(columns(grounded=12.5e-9))
    assert figures["join_wait_ns"] == pytest.approx(-(12.5 + 0.05 * np.log(100) - 12.0 - 0.1 / 6), abs=2e-3)


def test_kick_after_the_join_does_not_count():
    table = columns()
    table["v(xcoarse.nb2)"] += np.where((table["time"] > 12.5e-9) & (table["time"] < 12.6e-9), 0.02, 0.0)
    assert join.figures(table)["join_wait_ns"] == pytest.approx(0.786, abs=2e-3)


def test_series_never_conducting_fails():
    table = columns()
    table["v(xjoin.series)"][:] = 0
    table["v(xjoin.seriesb)"][:] = VDD
    with pytest.raises(measure.MeasureError, match="never conduct"):
        join.figures(table)


def test_follow_halves_never_grounded_fail():
    table = columns()
    table["v(xcoarse.pb2)"] = np.where(table["time"] > 2e-9, 1.0, 0.0)
    with pytest.raises(measure.MeasureError, match="never settles"):
        join.figures(table)


def test_missing_column_fails():
    table = columns()
    del table["equaliser"]
    with pytest.raises(measure.MeasureError, match="equaliser"):
        join.figures(table)


def test_main_prints_figures(tmp_path, capsys):
    write(tmp_path / "join.txt", columns())
    assert join.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[0].startswith("join_overlap_charge_fc = 2")


def test_missing_table_fails(tmp_path, capsys):
    assert join.main([str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("Error:")


def test_garbled_table_fails(tmp_path, capsys):
    path = write(tmp_path / "join.txt", columns())
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(lines[40].split()[2], "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert join.main([str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("Error:")
