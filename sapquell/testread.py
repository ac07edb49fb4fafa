"""Test-mode reading of the reservoir drop through the follower into the tester load, on the whole converter."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, ngspice, reservoir, trim

ROOT = Path(__file__).resolve().parent.parent
CLOCK = reservoir.CLOCK
SAVED = "v(clk) v(xdut.trk) v(xdut.ref_on) v(xdut.vres) v(vres_test)"
SINK = 20e-6
PIN_LOAD = 50e-12
# The follower drives 50 pF from about 4.6 kohm at 20 uA (230 ns), so a park of 60 cycles leaves about
# 0.05 mV of the drop unsettled at its reading, and the 80 idle cycles at the end settle the level of vref.
START_CYCLES = 36
PARK_CYCLES = 60
END_CYCLES = 80
LEAD = 4
READ_BEFORE = 0.25
PARTS = 4
MIN_DROP = 5e-3


def schedule(codes, trim_code=trim.NOMINAL_TRIM):
    """Pins for a run of test-mode conversions that each park after c8, and the reading times.

    start rises before the first conversion and stays high, so each conversion follows the last with no idle
    cycle. It falls for one edge to end each park. The pin is read in each park just before start falls, and once
    in the idle after the last conversion, where vres is on vref.
    """
    def level(word, bit):
        return "{vdd}" if word >> bit & 1 else 0

    pins = {"rst_n": reservoir.Pin(), "start": reservoir.Pin(), "test_en": reservoir.Pin("{vdd}")}
    pins |= {f"tc{bit}": reservoir.Pin(level(codes[0], bit)) for bit in range(4)}
    pins |= {f"trim{bit}": reservoir.Pin(level(trim_code, bit)) for bit in range(3)}
    pins["rst_n"].set(2 * CLOCK, "{vdd}")

    begin = LEAD + 0.5 + START_CYCLES
    pins["start"].set((begin - 0.5) * CLOCK, "{vdd}")
    reads = {"park": []}
    for index in range(len(codes)):
        release = begin + 9 + PARK_CYCLES
        reads["park"].append((release - 0.5 - READ_BEFORE) * CLOCK)
        pins["start"].set((release - 0.5) * CLOCK, 0)
        if index + 1 < len(codes):
            for bit in range(4):
                pins[f"tc{bit}"].set((begin + 9.5) * CLOCK, level(codes[index + 1], bit))
            pins["start"].set((release + 0.5) * CLOCK, "{vdd}")
        begin = release + 9
    stop = begin + END_CYCLES
    reads["idle"] = [(stop - READ_BEFORE) * CLOCK]
    return pins, reads, (stop + 0.5) * CLOCK


def deck(run, codes, sources):
    header, netlist, compiled = sources
    pins, _, stop = schedule(codes)
    cosim = reservoir.link_cosim(run, Path(compiled))
    # Device bypass stays on, unlike in the block bench's droop deck. It moves vres and the pin alike, and changed
    # the reading error of a two-code trial at tt by 4 uV.
    lines = [
        "* test-mode reading through the follower",
        *ngspice.converter_includes(header, netlist, cosim),
        f".param tclk={CLOCK:.8g} vcm=0.6",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vref_source vref_far 0 {vref}",
        "rref vref_far vref_mid 100",
        "lref vref_mid vref 1n",
        "vclock clock_in 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})",
        "xclock clock_in vss vss vdd vdd clk sky130_fd_sc_hd__inv_2",
        f"isink vres_test 0 {SINK:g}",
        f"cpin vres_test 0 {PIN_LOAD:g}",
        "vinp inp 0 {vcm}",
        "vinn inn 0 {vcm}",
        "rinp inp vinp 100",
        "rinn inn vinn 100",
        *[f"v{name} {name} 0 {pin.text()}" for name, pin in pins.items()],
        "xdut vinp vinn vref clk rst_n start trim0 trim1 trim2 test_en tc0 tc1 tc2 tc3",
        "+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid vres_test vdd vss sapquell",
        ".save " + SAVED,
        f".tran 1n {stop:.7g} 0 4n",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata test_read.txt " + SAVED,
        ngspice.CPU_LINE,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def readings(table, reads, codes):
    """Pin and vres at each reading, with checks that vres is on vref in the idle and isolated in the park."""
    time = measure.column(table, "time")
    vdd = float(np.max(measure.column(table, "v(clk)")))
    if vdd < 1.0:
        raise measure.MeasureError("the clock never rises")
    if len(reads["park"]) != len(codes):
        raise measure.MeasureError(f"{len(reads['park'])} park readings for {len(codes)} codes")
    pin = measure.column(table, "v(vres_test)")
    vres = measure.column(table, "v(xdut.vres)")
    trk = measure.column(table, "v(xdut.trk)")
    on = measure.column(table, "v(xdut.ref_on)")
    found = {}
    for phase, checks in (("idle", (("ref_on", on, True),)), ("park", (("trk", trk, False), ("ref_on", on, False)))):
        when = np.array(reads[phase])
        for name, wave, want in checks:
            high = measure.value_at(time, wave, when) > vdd / 2
            if np.any(high != want):
                wrong = when[high != want][0]
                raise measure.MeasureError(f"{name} is {'low' if want else 'high'} at the {phase} reading at {wrong:.4g} s")
        found[phase] = {"pin": measure.value_at(time, pin, when), "vres": measure.value_at(time, vres, when)}
    return found


def figures(found):
    """Largest difference between the drop that the pin shows and the drop on vres, over the codes."""
    idle, park = found["idle"], found["park"]
    drops = idle["vres"][0] - park["vres"]
    if np.any(drops < MIN_DROP):
        raise measure.MeasureError(f"vres dropped only {drops.min() * 1e3:.3g} mV in a park")
    errors = (idle["pin"][0] - park["pin"]) - drops
    worst, _ = measure.worst_magnitude(errors)
    return {
        "read_error_mv": abs(worst) * 1e3,
        "read_error_signed_mv": worst * 1e3,
        "drop_min_mv": float(drops.min()) * 1e3,
        "drop_max_mv": float(drops.max()) * 1e3,
        "codes": float(drops.size),
    }


def simulate(run, codes, sources):
    seconds = ngspice.run(run, deck(run, codes, sources), timeout=7200)
    _, reads, _ = schedule(codes)
    return readings(measure.read_table(run / "test_read.txt"), reads, codes), seconds


def codes_of(part):
    """Every code, or one of PARTS equal parts of them, which run side by side to shorten CI."""
    if part is None:
        return list(reservoir.CODES)
    try:
        index = int(float(part))
    except ValueError:
        raise measure.MeasureError(f"part {part!r} is not a number") from None
    if index not in range(PARTS):
        raise measure.MeasureError(f"part {part!r} is not one of 0 to {PARTS - 1}")
    size = len(reservoir.CODES) // PARTS
    return list(reservoir.CODES[index * size:(index + 1) * size])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    parser.add_argument("--codes", type=int, nargs="+", help="codes to read (default: every code, or the half that SIGNOFF_PART names)")
    options = parser.parse_args(argv)

    def measured():
        header, netlist = measure.signoff_files()
        sources = (header, netlist, ROOT / "build" / "cosim" / "sar_control.vvp")
        found, seconds = simulate(options.folder.resolve() / "read", options.codes or codes_of(os.environ.get("SIGNOFF_PART")), sources)
        return figures(found) | {"cpu_seconds": seconds}

    return measure.report(measured)


if __name__ == "__main__":
    sys.exit(main())
