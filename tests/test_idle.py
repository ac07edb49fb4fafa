import numpy as np
import pytest

from sapquell import idle, measure

VDD = 1.8


def trace_text(lines, ended=True):
    return "\n".join(lines + (["end 100.000"] if ended else [])) + "\n"


def test_changes_keep_the_last_level_at_each_time():
    text = trace_text(["13.889 x 0", "13.889 1 0", "236.113 0 0", "625.005 1 1"])
    assert idle.changes(text) == [(pytest.approx(13.889e-9), 1, 0), (pytest.approx(236.113e-9), 0, 0),
                                  (pytest.approx(625.005e-9), 1, 1)]


def test_changes_refuse_an_unknown_level_a_garbled_line_and_a_cut_trace():
    with pytest.raises(measure.MeasureError, match="unknown"):
        idle.changes(trace_text(["13.889 1 0", "236.113 x 0"]))
    with pytest.raises(measure.MeasureError, match="unreadable"):
        idle.changes(trace_text(["13.889 1"]))
    with pytest.raises(measure.MeasureError, match="unreadable"):
        idle.changes(trace_text(["soon 1 0"]))
    with pytest.raises(measure.MeasureError, match="ends"):
        idle.changes(trace_text(["13.889 1 0"], ended=False))
    with pytest.raises(measure.MeasureError, match="no levels"):
        idle.changes(trace_text([]))


def test_pwl_edges_follow_the_trace():
    points = [(1e-8, 1, 0), (2e-7, 0, 0), (5e-7, 1, 0)]
    assert idle.pwl(points, 1) == "pwl(0 {vdd} 2e-07 {vdd} 2.001e-07 0 5e-07 0 5.001e-07 {vdd})"
    assert idle.pwl(points, 2) == "pwl(0 0)"
    late = idle.pwl([(0.0, 0, 0), (1.001716347e-3, 1, 0)], 1)
    assert late == "pwl(0 0 0.001001716347 0 0.001001716447 {vdd})"


def test_trace_refuses_a_missing_model(tmp_path):
    with pytest.raises(measure.MeasureError, match="not built"):
        idle.trace(tmp_path, [(0, 0, 0, 0)], 10, compiled=tmp_path / "missing.vvp")


def test_stimulus_idles_for_the_asked_time():
    lines, stop = idle.stimulus(1e-3)
    starts = [time for time, _, start, _ in lines if start]
    falls = [time for (time, _, start, _), (_, _, before, _) in zip(lines[1:], lines) if before and not start]
    assert len(falls) == 1
    assert (starts[-1] - falls[0]) * idle.CLOCK == pytest.approx(1e-3, abs=idle.CLOCK)
    assert stop > starts[-1] + 4


def table(settled, after, falls=(1e-6, 2e-6, 3e-6, 10e-6), step=2e-7):
    """trk high for 100 ns before each fall, with the gate over a 1.2 V input at settled before the idle and after
    at the last fall; long steps in track, and a gate that collapses after each fall."""
    time = np.arange(0, falls[-1] + 1e-6, step)
    edges = []
    for fall in falls:
        edges += [fall - 1e-7, fall - 1e-7 + 1e-10, fall - 1e-10, fall + 1e-10]
    time = np.unique(np.concatenate([time, edges]))
    trk = np.zeros_like(time)
    gate = np.zeros_like(time)
    for index, fall in enumerate(falls):
        inside = (time >= fall - 1e-7 + 1e-10) & (time <= fall - 1e-10)
        trk[inside] = VDD
        gate[inside] = after if index == len(falls) - 1 else settled
    vinp = np.full_like(time, 1.2)
    return {"time": time, "v(trk)": trk, "v(vinp)": vinp, "v(xsampler.xsidep.gate)": vinp + gate}


def test_known_boost_after_an_idle():
    found = idle.figures(table(1.56, 0.78))
    assert found["boost_settled_v"] == pytest.approx(1.56)
    assert found["boost_idle_v"] == pytest.approx(0.78)
    assert found["boost_idle_pct"] == pytest.approx(50.0)
    assert found["idle_ms"] == pytest.approx(7e-3)


def test_boost_above_the_settled_level_reads_above_100():
    assert idle.figures(table(1.5, 1.53))["boost_idle_pct"] == pytest.approx(102.0)


def test_refuses_a_missing_conversion_and_a_missing_column():
    with pytest.raises(measure.MeasureError, match="falls 3 times"):
        idle.figures(table(1.5, 1.5, falls=(1e-6, 2e-6, 10e-6)))
    broken = table(1.5, 1.5)
    del broken["v(vinp)"]
    with pytest.raises(measure.MeasureError):
        idle.figures(broken)
