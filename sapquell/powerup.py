"""First conversions on the whole converter: after vdd and vref ramp up from zero, after an idle and after a reset,
each against the code of back-to-back conversions of the same input."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import dcbench, measure, ngspice, reservoir, trim

ROOT = Path(__file__).resolve().parent.parent
CLOCK = reservoir.CLOCK
INPUT = 0.3
RAMP = 10e-9
RELEASE_AFTER = 100e-9
SETTLING = 3
IDLE_CYCLES = 36
RESET_CYCLES = 2
# the reset falls this many cycles into the conversion after the idle's
RESET_INTO = 9.25
# The idle and the reset follow the shorter ramps only. After a ramp of a microsecond they would repeat the same
# states for a microsecond more of simulation.
RESTARTS_UP_TO = 100e-9
SAVED = ["v(clk)", "v(xdut.trk)", "v(dvalid)", *(f"v(dout{bit})" for bit in range(10)), "v(xdut.topp)", "v(xdut.topn)"]
# The held value is read half a cycle after trk falls, in c4, where the main top plates have taken the grounding of
# the following halves and nothing else.
HELD_AFTER = 0.5


def schedule(ramp=RAMP):
    """Pin edges and the times of the events that each lead to a first conversion.

    The clock rises half a period into each period. rst_n is released RELEASE_AFTER the ramp, and start is high
    from the first instant, so conversions run back to back from the third rising edge. After a short ramp start
    falls inside the last of SETTLING conversions and rises again after IDLE_CYCLES, and the conversion after the
    idle's is cut by a reset of RESET_CYCLES, after which start is still high.
    """
    release = ramp + RELEASE_AFTER
    first = np.ceil(release / CLOCK - 0.5) + 0.5 + 2
    pins = {"rst_n": [(0.0, 0), (release, "{vdd}")], "start": [(0.0, "{vdd}")]}
    events = {"power-up": release}
    if ramp > RESTARTS_UP_TO:
        return pins, events, (first + 18 * SETTLING + 1) * CLOCK
    idle_from = first + 18 * SETTLING - 0.5
    idle_to = idle_from + IDLE_CYCLES
    reset = idle_to + 0.5 + 18 + RESET_INTO
    back = reset + RESET_CYCLES
    pins["rst_n"] += [(reset * CLOCK, 0), (back * CLOCK, "{vdd}")]
    pins["start"] += [(idle_from * CLOCK, 0), (idle_to * CLOCK, "{vdd}")]
    events |= {"idle": idle_to * CLOCK, "reset": back * CLOCK}
    return pins, events, (back + 22) * CLOCK


def pin_text(points):
    out = [points[0]]
    for time, level in points[1:]:
        out += [(time, out[-1][1]), (time + 1e-10, level)]
    return reservoir.pwl(out)


def supplies(fixture, ramp):
    """The fixture's vdd and vref sources as ramps from zero."""
    text = fixture
    for line, name, level in (("vdd vdd 0 {vdd}", "vdd", "{vdd}"), ("vref_source vref_far 0 {vref}", "vref_source", "{vref}")):
        if text.count(line + "\n") != 1:
            raise measure.MeasureError(f"the fixture holds its {name} source other than once as '{line}'")
        text = text.replace(line + "\n", f"{line.rsplit(' ', 1)[0]} pwl(0 0 {ramp:.6g} {level})\n")
    return text


def deck(run, sources, ramp=RAMP):
    header, netlist, compiled = sources
    cosim = reservoir.link_cosim(run, Path(compiled))
    pins, _, stop = schedule(ramp)
    fixture = supplies((ROOT / "benches" / "include" / "fixture.sp").read_text(), ramp)
    (run / "fixture.sp").write_text(fixture)
    columns = " ".join(SAVED)
    lines = [
        "* first conversions after power-up, idle and reset",
        *ngspice.converter_includes(header, netlist, cosim),
        f".param tclk={CLOCK:.8g} vcm=0.6",
        "* supplies ramp up from zero, and the logic's outputs hold their reset levels through the ramp",
        f".include {run / 'fixture.sp'}",
        *[f"v{name} {name} 0 {pin_text(points)}" for name, points in pins.items()],
        *[f"vtrim{bit} trim{bit} 0 {'{vdd}' if trim.NOMINAL_TRIM >> bit & 1 else 0}" for bit in range(3)],
        "vtest test_en 0 0",
        *[f"vtc{bit} tc{bit} 0 0" for bit in range(4)],
        f"vinp inp 0 {{vcm+{INPUT / 2:.6g}}}",
        f"vinn inn 0 {{vcm-{INPUT / 2:.6g}}}",
        "xdut vinp vinn vref clk rst_n start trim0 trim1 trim2 test_en tc0 tc1 tc2 tc3",
        "+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid vres_test vdd vss sapquell",
        f".save {columns}",
        "* every node starts at zero",
        f".tran 1n {stop:.7g} 0 4n uic",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata powerup.txt {columns}",
        ngspice.CPU_LINE,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def conversions(table):
    """Code, sampling time and held top-plate difference of every completed conversion."""
    time = measure.column(table, "time")
    dvalid = measure.column(table, "v(dvalid)")
    vdd = float(np.max(dvalid))
    if vdd < 1.0:
        raise measure.MeasureError("dvalid never rises")
    words, strobes = measure.codes(time, [measure.column(table, name) for name in dcbench.BITS], dvalid, vdd / 2)
    samples = measure.crossings(time, measure.column(table, "v(xdut.trk)"), vdd / 2, rising=False)
    top = measure.column(table, "v(xdut.topp)") - measure.column(table, "v(xdut.topn)")
    rows = []
    for word, strobe in zip(words, strobes):
        before = samples[samples < strobe]
        if before.size:
            held = measure.value_at(time, top, before[-1] + HELD_AFTER * CLOCK)[0]
            rows.append({"code": int(word), "sample": float(before[-1]), "held": float(held)})
    return rows


def figures(rows, events):
    """Code error of the first conversion after each event against the last of the back-to-back conversions that
    follow power-up, and the error of its held top-plate difference."""
    following = [when for name, when in events.items() if name != "power-up"]
    settled = [row for row in rows if row["sample"] > events["power-up"] and row["sample"] < min(following, default=np.inf)]
    if len(settled) < SETTLING:
        raise measure.MeasureError(f"{len(settled)} conversions after power-up, {SETTLING} scheduled")
    reference = settled[-1]
    found = {"settled_code": reference["code"]}
    errors, held = [], []
    for name, when in events.items():
        after = [row for row in rows if row["sample"] > when]
        if not after:
            raise measure.MeasureError(f"no conversion after the {name}")
        found[f"{name.replace('-', '')}_code"] = after[0]["code"]
        errors.append(after[0]["code"] - reference["code"])
        held.append((after[0]["held"] - reference["held"]) * 1e3)
    worst, _ = measure.worst_magnitude(errors)
    worst_held, _ = measure.worst_magnitude(held)
    return found | {"first_code_error_lsb": abs(worst), "first_code_error_signed_lsb": worst,
                    "first_held_error_mv": worst_held}


def ramp_of(text):
    """The ramp time in seconds from the bench's ramp_ns parameter, or the default."""
    if text is None:
        return RAMP
    try:
        ramp = float(text) * 1e-9
    except ValueError:
        raise measure.MeasureError(f"ramp_ns {text!r} is not a number") from None
    if not 0 < ramp <= 10e-6:
        raise measure.MeasureError(f"a ramp of {text} ns is outside 0 to 10 us")
    return ramp


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    options = parser.parse_args(argv)

    def measured():
        header, netlist = measure.signoff_files()
        sources = (header, netlist, ROOT / "build" / "cosim" / "sar_control.vvp")
        ramp = ramp_of(os.environ.get("SIGNOFF_RAMP_NS"))
        folder = options.folder.resolve()
        seconds = ngspice.run(folder, deck(folder, sources, ramp))
        _, events, _ = schedule(ramp)
        return figures(conversions(measure.read_table(folder / "powerup.txt")), events) | {"cpu_seconds": seconds}

    return measure.report(measured)


if __name__ == "__main__":
    sys.exit(main())
