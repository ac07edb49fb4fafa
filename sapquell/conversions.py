"""Decks of ordinary conversions on the whole converter, with the logic in d_cosim and the inputs stepped between samples."""

import os
from pathlib import Path

from . import measure, ngspice, reservoir

ROOT = Path(__file__).resolve().parent.parent
CYCLES = 18
# the reset synchroniser starts the first conversion at this clock edge
FIRST_CYCLE = 3.5
SAVED = ["v(clk)", "v(xdut.trk)", "v(xdut.meval)", "v(dvalid)", *(f"v(dout{bit})" for bit in range(10)),
         "v(xdut.vres)", "v(vref)", "i(vref_source)", "v(inp)", "v(inn)"]


def input_points(inputs):
    """Differential input levels in time: each input is applied 1.5 cycles after the sample of the conversion before."""
    points = [(0.0, inputs[0])]
    for index, level in enumerate(inputs[1:], start=1):
        when = (FIRST_CYCLE + CYCLES * index - 12.5) * reservoir.CLOCK
        points += [(when, points[-1][1]), (when + 1e-9, level)]
    return points


def deck(run, inputs, sources, saved=(), trim=4, table="conversions.txt"):
    """A deck that converts every input once, the first as a warm-up, and runs two cycles into one more conversion."""
    if not inputs:
        raise measure.MeasureError("no inputs to convert")
    if trim not in range(8):
        raise measure.MeasureError(f"trim {trim} is not a 3-bit code")
    header, netlist, compiled = sources
    cosim = reservoir.link_cosim(run, Path(compiled))
    stop = (FIRST_CYCLE + CYCLES * len(inputs) + 3) * reservoir.CLOCK
    points = input_points(inputs)
    positive = reservoir.pwl([(time, f"{{vcm+{level / 2:.7g}}}") for time, level in points])
    negative = reservoir.pwl([(time, f"{{vcm-{level / 2:.7g}}}") for time, level in points])
    columns = " ".join([*SAVED, *saved])
    return "\n".join([
        "* sapquell conversions",
        *ngspice.converter_includes(header, netlist, cosim),
        f".param tclk={reservoir.CLOCK:.8g} vcm=0.6",
        f".include {ROOT / 'benches' / 'include' / 'fixture.sp'}",
        "vrst rst_n 0 pwl(0 0 40n 0 40.1n {vdd})",
        "vstart start 0 pwl(0 0 50n 0 50.1n {vdd})",
        *[f"vtrim{bit} trim{bit} 0 {'{vdd}' if trim >> bit & 1 else 0}" for bit in range(3)],
        "vtest test_en 0 0",
        *[f"vtc{bit} tc{bit} 0 0" for bit in range(4)],
        f"vinp inp 0 {positive}",
        f"vinn inn 0 {negative}",
        "xdut vinp vinn vref clk rst_n start trim0 trim1 trim2 test_en tc0 tc1 tc2 tc3",
        "+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid vres_test vdd vss sapquell",
        f".save {columns}",
        # the charge from vref is integrated, and device bypass moved its spread by 21 fC at ff, -20 C, 1.7 V
        ".option bypass=0",
        f".tran 1n {stop:.7g} 0 4n",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} {columns}",
        ngspice.CPU_LINE,
        ".endc",
        ".end",
        ""])


def start(run, inputs, sources, saved=(), trim=4, table="conversions.txt"):
    """Write the deck into its own folder and start ngspice on it; wait on the process with finish."""
    environment = os.environ | {"SPICE_USERINIT_DIR": str(Path(sources[0]).parent)}
    return ngspice.start(run, deck(run, inputs, sources, saved, trim, table), environment)


def finish(run, process, table="conversions.txt", timeout=3600):
    """The table of a started run, once ngspice has ended cleanly, and the CPU seconds it reports."""
    seconds = ngspice.finish(run, process, timeout)
    return measure.read_table(run / table), seconds
