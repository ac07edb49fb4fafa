"""Supply and reference power of the whole converter at 2 MS/s, with the synthesised logic as the kit's extracted cells
and a wire load on every net."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, ngspice, reservoir

ROOT = Path(__file__).resolve().parent.parent
BITS = [f"v(dout{bit})" for bit in range(10)]
SOURCES = {"vdd": ("v(vdd)", "i(vdd)"), "vref": ("v(vref_far)", "i(vref_source)")}
SAVED = " ".join(["v(clk)", "v(xdut.trk)", "v(dvalid)", *BITS, "v(inp)", "v(inn)", "v(vdd)", "i(vdd)", "v(vref_far)", "i(vref_source)"])
CYCLES = 18
NOMINAL_LSB = 2.4e-3
TOLERANCE = 30
# Each run converts a warm-up input at 0 V and then one input, and the three runs go side by side, because the
# power bench starts late in CI and two conversions a run made it end CI on its own. Each run holds about 4.8 GB
# (every transistor of the logic's kit cells carries its own model parameters), and four runs side by side ran a
# 24 GB machine out of memory in CI.
RUNS = ((-0.9,), (0.0,), (0.9,))
# the reset synchroniser delays the first conversion to the clk edge at 3.5 cycles
FIRST = 3.5
# make synth: the logic with a wire load on every net, and the extracted views of every kit cell of the converter
LOGIC = ROOT / "build" / "synth" / "sar_control.sp"
VIEWS = ROOT / "build" / "synth" / "cell_views.spice"
SUPPLIES = {"vdd", "vss", "0"}


def parasitics(logic_text, library_texts):
    """Transistors of the logic's cells without junction areas and perimeters, and nets of the logic without a
    wire load. The libraries come in the deck's order, and a cell counts by its first definition, which is the
    one that ngspice keeps."""
    bodies = {}
    for text in library_texts:
        name = None
        for line in text.splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                name = words[1] if words[1] not in bodies else None
                if name:
                    bodies[name] = []
            elif words and words[0].lower().startswith(".ends"):
                name = None
            elif name and words and not line.startswith("*"):
                bodies[name].append(words)
    bare = {cell: sum(1 for words in lines if any("fet" in word for word in words)
                      and not {"ad", "as", "pd", "ps"} <= {word.split("=")[0] for word in words})
            for cell, lines in bodies.items()}

    inside, nets, loaded, transistors = False, set(), set(), 0
    for line in logic_text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = True
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0].lower() == "x":
            if words[-1] not in bare:
                raise measure.MeasureError(f"no library of the deck holds {words[-1]}")
            transistors += bare[words[-1]]
            nets.update(node for node in words[1:-1] if node.lower() not in SUPPLIES and not node.endswith("_open"))
        elif inside and words[0][0].lower() == "c":
            loaded.add(words[1])
    if not nets:
        raise measure.MeasureError("the logic netlist holds no cell")
    return {"logic_bare_transistors": transistors, "logic_bare_nets": len(nets - loaded)}


def edges(table, skip, count):
    """Clock edges that start the measured conversions and the one after them, with the sampling times."""
    time = measure.column(table, "time")
    clock = measure.column(table, "v(clk)")
    half = float(np.max(clock)) / 2
    if half < 0.5:
        raise measure.MeasureError("the clock never rises")
    rising = measure.crossings(time, clock, half, rising=True)
    if rising.size < 3:
        raise measure.MeasureError("the clock has fewer than three rising edges")
    period = float(np.median(np.diff(rising)))

    # starts are counted from the warm-up conversion's sample on
    trk = measure.column(table, "v(xdut.trk)")
    samples = measure.crossings(time, trk, half, rising=False)
    if samples.size < skip + count:
        raise measure.MeasureError(f"only {samples.size} conversions sampled, {skip + count} wanted")
    starts = measure.crossings(time, trk, half, rising=True)
    starts = starts[starts > samples[0]]
    spacing = np.diff(starts) / period
    if spacing.size:
        worst = spacing[np.argmax(np.abs(spacing - CYCLES))]
        if abs(worst - CYCLES) > 0.5:
            raise measure.MeasureError(f"conversions start {worst:.1f} clock cycles apart, not {CYCLES}")
    if skip < 1 or starts.size < skip + count:
        raise measure.MeasureError("the window needs a warm-up conversion and a start after the last one")

    found = []
    for start in starts[skip - 1:skip + count]:
        before = rising[rising <= start]
        if before.size == 0 or start - before[-1] > period / 2:
            raise measure.MeasureError(f"no clock edge shortly before the start at {start:.4g} s")
        found.append(float(before[-1]))
    return np.array(found), samples[skip:skip + count], period


def conversions(table, skip, count):
    """Window, sampled differential input and code of every measured conversion."""
    starts, samples, _ = edges(table, skip, count)
    first, last = starts[0], starts[-1]

    time = measure.column(table, "time")
    strobe = measure.column(table, "v(dvalid)")
    half = float(np.max(measure.column(table, "v(clk)"))) / 2
    words, strobes = measure.codes(time, [measure.column(table, name) for name in BITS], strobe, half)
    inside = (strobes > first) & (strobes < last)
    words, strobes = words[inside], strobes[inside]
    if words.size != count:
        raise measure.MeasureError(f"{words.size} codes in the window, {count} wanted")

    vin = measure.column(table, "v(inp)") - measure.column(table, "v(inn)")
    rows = []
    for index, (sample, word, strobe) in enumerate(zip(samples, words, strobes)):
        if not starts[index] < sample < strobe < starts[index + 1]:
            raise measure.MeasureError(f"conversion {index} does not sample and deliver inside its own cycles")
        rows.append({"code": int(word), "vin": float(measure.value_at(time, vin, sample)[0])})
    return first, last, rows


def check_codes(rows):
    """Refuse a power figure when a code is far from what its input asks for."""
    for index, row in enumerate(rows):
        expected = 512 + row["vin"] / NOMINAL_LSB
        if abs(row["code"] - expected) > TOLERANCE:
            raise measure.MeasureError(
                f"conversion {index} gave code {row['code']} for {row['vin'] * 1e3:.1f} mV, expected about {expected:.0f}")


def energy(table, name, first, last):
    """Energy that a source delivers between two times, in joules."""
    voltage, current = SOURCES[name]
    delivered = -measure.column(table, voltage) * measure.column(table, current)
    return measure.charge(measure.column(table, "time"), delivered, first, last)


def figures(tables, skip=1, count=2):
    """Average power over the measured conversions of every run, with their codes and inputs."""
    if not tables:
        raise measure.MeasureError("no run to measure")
    energies, window, rows = dict.fromkeys(SOURCES, 0.0), 0.0, []
    for table in tables:
        first, last, found = conversions(table, skip, count)
        check_codes(found)
        for name in SOURCES:
            energies[name] += energy(table, name, first, last)
        window += last - first
        rows += found
    found = {f"{name}_uw": energies[name] / window * 1e6 for name in SOURCES}
    return {"total_uw": sum(found.values())} | found | {"window_ns": window * 1e9} | measure.code_figures(rows)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.7g} {level}" for time, level in points) + ")"


def deck(inputs, sources):
    """A run that converts 0 V and then each of the inputs, stepped as its conversion starts."""
    header, netlist = sources
    period = reservoir.CLOCK
    points, level = [(0.0, 0.0)], 0.0
    for index, value in enumerate(inputs, 1):
        change = (FIRST + CYCLES * index) * period
        points += [(change, level), (change + 1e-9, value)]
        level = value
    positive = pwl([(time, f"{{vcm{value / 2:+g}}}") for time, value in points])
    negative = pwl([(time, f"{{vcm{-value / 2:+g}}}") for time, value in points])
    stop = (FIRST + CYCLES * (len(inputs) + 1) + 0.5) * period
    lines = [
        "* power bench with the synthesised logic",
        *ngspice.converter_includes(header, netlist, LOGIC, views=VIEWS),
        "* Under trapezoidal integration a flip-flop of the sequencer changed state on a falling clock edge, crossed",
        "* by time steps of 200 to 400 ps, and a conversion lost a cycle. Gear integration does not ring on such steps.",
        ".option method=gear",
        f".param tclk={period:.8g} vcm=0.6",
        f".include {ROOT / 'benches' / 'include' / 'fixture.sp'}",
        "vrst rst_n 0 pwl(0 0 40n 0 40.1n {vdd})",
        "vstart start 0 pwl(0 0 50n 0 50.1n {vdd})",
        "vtrim0 trim0 0 0",
        "vtrim1 trim1 0 0",
        "vtrim2 trim2 0 {vdd}",
        "vtest test_en 0 0",
        *[f"vtc{bit} tc{bit} 0 0" for bit in range(4)],
        f"vinp inp 0 {positive}",
        f"vinn inn 0 {negative}",
        "xdut vinp vinn vref clk rst_n start trim0 trim1 trim2 test_en tc0 tc1 tc2 tc3",
        "+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid vres_test vdd vss sapquell",
        ".save " + SAVED,
        f".tran 1n {stop:.7g} 0 4n",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata power.txt " + SAVED,
        ngspice.CPU_LINE,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, sources):
    """Every run side by side; returns their tables and the CPU seconds that ngspice reports for them all."""
    for path in (LOGIC, VIEWS):
        if not path.is_file():
            raise measure.MeasureError(f"{path} is not built; run make synth")
    decks = {folder / f"run{index}": deck(inputs, sources) for index, inputs in enumerate(RUNS)}
    seconds = ngspice.run_all(decks)
    return [measure.read_table(run / "power.txt") for run in decks], seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    options = parser.parse_args(argv)

    def measured():
        header, netlist = measure.signoff_files()
        found = parasitics(LOGIC.read_text(), [VIEWS.read_text(), Path(netlist).read_text()])
        tables, seconds = simulate(options.folder.resolve(), (header, netlist))
        return figures(tables, count=len(RUNS[0])) | found | {"cpu_seconds": seconds}

    return measure.report(measured)


if __name__ == "__main__":
    sys.exit(main())
