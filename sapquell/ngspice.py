"""Batch runs of ngspice, each in its own folder, and the include lines of a whole-converter deck."""

import os
import re
import subprocess
from pathlib import Path

from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CPU_LINE = f"shell {ROOT / 'tools' / 'ngspice_cpu.sh'}"
TROUBLE = re.compile(r"(?m)^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small")


def converter_includes(header, netlist, logic, views=None):
    """The corner's header, the block netlists, the kit cells, the converter and its logic. ngspice keeps the
    first definition of a subcircuit, and the block netlists carry the kit's plain cells, so views of the kit
    cells, where given, come first and stand in for the plain library."""
    libraries = (views, netlist) if views else (netlist, CELLS)
    return [f".include {path}" for path in (header, *libraries, ROOT / "circuit" / "sapquell.sp", logic)]


def start(run, text, environment=None):
    """Write the deck as run.sp into its folder and start ngspice on it, with its output in run.log."""
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text(text)
    # Line buffering keeps the log in order. Fully buffered, ngspice wrote the CPU script's line into the middle of
    # a line it had printed before the script ran.
    with open(run / "run.log", "w") as log:
        return subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=run, env=environment, stdout=log,
                                stderr=subprocess.STDOUT)


def finish(run, process, timeout=3600):
    """The CPU seconds that a started run prints (the deck's CPU_LINE), once ngspice has ended cleanly."""
    run = Path(run)
    try:
        status = process.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise MeasureError(f"ngspice in {run} ran past {timeout} s") from None
    text = (run / "run.log").read_text()
    if status != 0 or TROUBLE.search(text):
        raise MeasureError(f"ngspice failed in {run}; see run.log")
    seconds = re.findall(r"cpu_seconds\s*=\s*(\S+)", text)
    if not seconds:
        raise MeasureError(f"ngspice in {run} reported no CPU time")
    return float(seconds[-1])


def run(folder, text, timeout=3600, environment=None):
    """Run one deck to its end; returns the CPU seconds it reports."""
    return finish(folder, start(folder, text, environment), timeout)


def run_all(decks, timeout=3600):
    """Run {folder: deck} side by side; returns the CPU seconds of them all, or raises with every failure."""
    started = [(folder, start(folder, text)) for folder, text in decks.items()]
    failed, seconds = [], 0.0
    for folder, process in started:
        try:
            seconds += finish(folder, process, timeout)
        except MeasureError as error:
            failed.append(str(error))
    if failed:
        raise MeasureError("; ".join(failed))
    return seconds
