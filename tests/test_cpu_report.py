import importlib.util
import os
from pathlib import Path


spec = importlib.util.spec_from_file_location("cpu_report", Path(__file__).resolve().parent.parent / "tools" / "cpu_report.py")
cpu_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_report)


def make(folder, bench, point, log, text):
    run = folder / "spec" / bench / point
    run.mkdir(parents=True)
    (run / log).write_text(text)


def test_sums_runs_and_counts_missing(tmp_path):
    make(tmp_path, "dc", "tt", "run.log", "x = 1\ncpu_seconds = 120.5\n")
    make(tmp_path, "reservoir", "tt", "command.log", "cpu_seconds = 30\ncpu_seconds = 300\n")
    make(tmp_path, "power", "tt", "run.log", "no figure here\n")
    found = cpu_report.runs(tmp_path)
    assert sorted(found) == [("dc", "tt", 120.5), ("power", "tt", None), ("reservoir", "tt", 300.0)]
    assert "420.5 s" in cpu_report.report(found)[-1]
    assert "1 runs not reported" in cpu_report.report(found)[-1]


def test_missing_folder_fails(tmp_path):
    assert cpu_report.main([str(tmp_path / "absent")]) == 1


def test_garbled_figure_is_not_read(tmp_path):
    make(tmp_path, "dc", "tt", "run.log", "cpu_seconds = lots\n")
    assert cpu_report.runs(tmp_path) == [("dc", "tt", None)]


def started(folder, bench, point, log, start, end):
    run = folder / "spec" / bench / point
    run.mkdir(parents=True)
    for name, when in ((f"{log}.cmd", start), (log, end)):
        (run / name).write_text("cpu_seconds = 1\n")
        os.utime(run / name, (when, when))


def test_timeline_orders_runs_from_the_first_start(tmp_path):
    started(tmp_path, "power", "tt", "run.log", 1000 + 1500, 1000 + 4000)
    started(tmp_path, "reservoir", "tt", "command.log", 1000, 1000 + 600)
    started(tmp_path, "dc", "ff_hot", "run.log", 1000 + 60, 1000 + 360)
    spans = cpu_report.timeline(tmp_path)
    assert [(bench, start, end) for bench, _, start, end in spans] == [("reservoir", 0, 600), ("dc", 60, 360), ("power", 1500, 4000)]
    lines = cpu_report.wall(spans)
    assert lines[0].startswith("wall: 66.7 minutes")
    assert "power tt, 25.0 to 66.7 min" in lines[1]


def test_timeline_without_start_times(tmp_path):
    make(tmp_path, "dc", "tt", "run.log", "cpu_seconds = 1\n")
    assert cpu_report.timeline(tmp_path) == []
    assert "no run logs" in cpu_report.wall([])[0]
