"""Sampler after an idle: the boosted gate over a 1.2 V input at the end of track, back to back and after an idle.

trk and tsh come from the control's RTL, run in Icarus over the same pin sequence, so the sampler sees the state
in which the control idles.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, ngspice, reservoir

ROOT = Path(__file__).resolve().parent.parent
TRACE = ROOT / "build" / "cosim" / "sar_control_trace.vvp"
CLOCK = reservoir.CLOCK
IDLE = 1e-3
RELEASE = 2
START = 3
CONVERSIONS = 3
AFTER = 10
INPUT = 1.2
EDGE = 1e-10
SAVED = "v(trk) v(vinp) v(xsampler.xsidep.gate)"


def stimulus(idle=IDLE):
    """Pin settings in clock periods (time, rst_n, start, test_en) and the stop time: reset, CONVERSIONS back to
    back, start low for the idle, and one more conversion. The clock rises half a period into each period."""
    first = START + 1
    off = first + 18 * CONVERSIONS - 1
    back = off + max(1, round(idle / CLOCK))
    lines = [(0, 0, 0, 0), (RELEASE, 1, 0, 0), (START, 1, 1, 0), (off, 1, 0, 0), (back, 1, 1, 0)]
    return lines, back + AFTER


def trace(folder, lines, stop, compiled=TRACE):
    """Changes of trk and tsh as (seconds, trk, tsh), from a run of the RTL over the pin settings."""
    if not Path(compiled).is_file():
        raise measure.MeasureError(f"{compiled} is not built; run make cosim")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "stimulus.txt"
    path.write_text("".join(f"{time} {rst_n} {start} {test_en}\n" for time, rst_n, start, test_en in lines))
    done = subprocess.run(["vvp", "-n", str(compiled), f"+stimulus={path}", f"+stop={stop}"], capture_output=True,
                          text=True, timeout=600)
    (folder / "trace.txt").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise measure.MeasureError(f"the control's trace run failed; see {folder / 'trace.txt'}")
    return changes(done.stdout)


def changes(text):
    """The last level of trk and tsh at each time that the trace prints, with nothing unknown after the first."""
    found, ended = {}, False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "end":
            ended = True
            continue
        if len(words) != 3:
            raise measure.MeasureError(f"unreadable trace line {line!r}")
        try:
            when = float(words[0]) * 1e-9
        except ValueError:
            raise measure.MeasureError(f"unreadable trace line {line!r}") from None
        found[when] = (words[1], words[2])
    if not ended:
        raise measure.MeasureError("the trace ends before its stop time")
    points = sorted(found.items())
    if not points:
        raise measure.MeasureError("the trace holds no levels")
    result = []
    for when, levels in points:
        if any(level not in ("0", "1") for level in levels):
            raise measure.MeasureError(f"trk or tsh is unknown at {when:.4g} s")
        result.append((when, int(levels[0]), int(levels[1])))
    return result


def pwl(points, index):
    """A PWL of one traced control (index 1 for trk, 2 for tsh) at the supply level, with EDGE rise and fall, held at
    its first known level from time zero."""
    out = [(0.0, points[0][index])]
    for point in points[1:]:
        if point[index] != out[-1][1]:
            out += [(point[0], out[-1][1]), (point[0] + EDGE, point[index])]
    # twelve digits keep the 100 ps edges apart a millisecond into the run
    return "pwl(" + " ".join(f"{time:.12g} {'{vdd}' if level else 0}" for time, level in out) + ")"


def deck(header, netlist, points, stop):
    lines = [
        "* sampler after an idle",
        f".include {header}",
        f".include {netlist}",
        f".include {ngspice.CELLS}",
        "vdd vdd 0 {vdd}",
        f"vinp inp 0 {INPUT}",
        "vinn inn 0 0",
        "rsourcep inp vinp 100",
        "rsourcen inn vinn 100",
        f"vtrk trk 0 {pwl(points, 1)}",
        f"vtsh tsh 0 {pwl(points, 2)}",
        "* arrays as seen from the top plates",
        "xarrayp topp 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=563 mult=563",
        "xarrayn topn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=563 mult=563",
        "xcoarsep ctopp 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=140 mult=140",
        "xcoarsen ctopn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=140 mult=140",
        "xsampler vinp vinn topp topn ctopp ctopn trk tsh vdd 0 sampler",
        "* as the sampler bench, against ringing on the switch nodes",
        ".option method=gear",
        ".save " + SAVED,
        f".tran 10n {stop * CLOCK:.7g} 0 1u",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata idle.txt " + SAVED,
        ngspice.CPU_LINE,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def figures(table, conversions=CONVERSIONS):
    """Gate over the input at the last time point before trk starts to fall, in the last conversion before the idle
    and in the one after. The simulator's steps are long in track, so a value interpolated across the edge would
    mix in the discharge."""
    time = measure.column(table, "time")
    trk = measure.column(table, "v(trk)")
    vdd = float(np.max(trk))
    if vdd < 1.0:
        raise measure.MeasureError("trk never rises")
    falls = measure.crossings(time, trk, vdd / 2, rising=False)
    if falls.size != conversions + 1:
        raise measure.MeasureError(f"trk falls {falls.size} times, {conversions + 1} conversions scheduled")
    boost = measure.column(table, "v(xsampler.xsidep.gate)") - measure.column(table, "v(vinp)")
    high = trk > 0.99 * vdd
    ends = []
    for fall in falls[-2:]:
        before = np.nonzero(high & (time < fall))[0]
        if before.size == 0:
            raise measure.MeasureError(f"trk is never high before its fall at {fall:.4g} s")
        ends.append(boost[before[-1]])
    settled, after = ends
    if settled <= 0:
        raise measure.MeasureError(f"the gate stands {settled:.3g} V over the input back to back")
    return {
        "boost_settled_v": float(settled),
        "boost_idle_v": float(after),
        "boost_idle_pct": float(100 * after / settled),
        "idle_ms": float(falls[-1] - falls[-2]) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    parser.add_argument("--idle", type=float, default=IDLE, help="idle in seconds")
    options = parser.parse_args(argv)

    def measured():
        header, netlist = measure.signoff_files()
        folder = options.folder.resolve()
        lines, stop = stimulus(options.idle)
        points = trace(folder / "trace", lines, stop)
        seconds = ngspice.run(folder, deck(header, netlist, points, stop))
        return figures(measure.read_table(folder / "idle.txt")) | {"cpu_seconds": seconds}

    return measure.report(measured)


if __name__ == "__main__":
    sys.exit(main())
