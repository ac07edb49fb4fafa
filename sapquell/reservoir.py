"""Reservoir bench: the whole converter in test mode over the 16 coarse codes, with the trim chosen per run."""

import argparse
import dataclasses
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, ngspice, tables, trim

ROOT = Path(__file__).resolve().parent.parent
CLOCK = 1 / 36e6
LSB_LIMIT = 2.34e-3
SAVED = "v(clk) v(xdut.trk) v(xdut.vres) v(xdut.topp) v(xdut.topn)"
BEFORE_EDGE = 0.3e-9
CODES = list(range(16))
WINDOW = 12
REFERENCE_CODE = 7
SECOND_TRIM = 0
SECOND_CODES = (0, 15)
# a mismatch sample solves its trim from these codes at the middle trim and SECOND_CODES at SECOND_TRIM
SOLVE_CODES = (0, 3, 7, 12, 15)
# a trim other than the middle one is simulated only when it is predicted to gain more than this
TRIM_MARGIN_LSB = 0.05
WINDOW_MIDDLE = 64 * WINDOW + 32 - 512
LEAD = 4
FOLLOWING_UNITS = 32


@dataclasses.dataclass(frozen=True)
class Slot:
    """One conversion of a run: a test-mode code (None for an ordinary conversion), its trim, and whether it runs
    to the end of c17 or is reset after c8. A reset slot is two cycles longer than c0 to c9, because the logic takes
    start from the third rising edge after a reset."""

    code: int
    trim: int
    full: bool
    differential: float = 0.0

    @property
    def cycles(self):
        return 18 if self.full else 12


def pwl(points):
    return "pwl(" + " ".join(f"{time:.7g} {level}" for time, level in points) + ")"


class Pin:
    """A bench pin as a PWL with 100 ps edges."""

    def __init__(self, level=0):
        self.points = [(0.0, level)]

    def set(self, time, level):
        if level != self.points[-1][1]:
            self.points += [(time, self.points[-1][1]), (time + 1e-10, level)]

    def text(self):
        return pwl(self.points)


def schedule(slots):
    """PWL pins for the slots, and the time of each slot's first edge.

    The bench clock rises half a cycle into each of its cycles, and pins move half a cycle away from those edges.
    start is low across the edge that ends c8, so no test-mode conversion parks, and high again for the next slot.
    """
    pins = {name: Pin() for name in ("start", "test_en", *(f"tc{bit}" for bit in range(4)), *(f"trim{bit}" for bit in range(3)))}
    pins["rst_n"] = Pin()
    pins["rst_n"].set(2 * CLOCK, "{vdd}")
    pins["start"].set((LEAD - 0.5) * CLOCK, "{vdd}")
    inputs = Pin(0.0)
    begin, starts = LEAD + 0.5, []
    for slot in slots:
        if slot.differential != inputs.points[-1][1]:
            inputs.set((begin - 3) * CLOCK, slot.differential)
        ahead = (begin - 0.5) * CLOCK
        pins["test_en"].set(ahead, "{vdd}" if slot.code is not None else 0)
        for bit in range(4):
            pins[f"tc{bit}"].set(ahead, "{vdd}" if slot.code is not None and slot.code >> bit & 1 else 0)
        for bit in range(3):
            pins[f"trim{bit}"].set(ahead, "{vdd}" if slot.trim >> bit & 1 else 0)
        starts.append(begin * CLOCK)
        pins["start"].set((begin + 8.5) * CLOCK, 0)
        pins["start"].set((begin + 9.5) * CLOCK, "{vdd}")
        if not slot.full:
            pins["rst_n"].set((begin + 9.5) * CLOCK, 0)
            pins["rst_n"].set((begin + 9.8) * CLOCK, "{vdd}")
        begin += slot.cycles
    return pins, inputs, starts, begin * CLOCK + CLOCK


def deck(run, slots, sources):
    header, netlist, compiled = sources
    pins, inputs, _, stop = schedule(slots)
    cosim = link_cosim(run, Path(compiled))
    differential = [(time, level) for time, level in inputs.points]
    positive = pwl([(time, f"{{vcm+{level / 2:.6g}}}") for time, level in differential])
    negative = pwl([(time, f"{{vcm-{level / 2:.6g}}}") for time, level in differential])
    lines = [
        "* reservoir bench",
        *ngspice.converter_includes(header, netlist, cosim),
        f".param tclk={CLOCK:.8g} vcm=0.6",
        f".include {ROOT / 'benches' / 'include' / 'fixture.sp'}",
        *[f"v{name} {name} 0 {pin.text()}" for name, pin in pins.items()],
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
        "wrdata reservoir.txt " + SAVED,
        ngspice.CPU_LINE,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def link_cosim(run, built):
    """The logic's deck with its compiled model linked into the run folder, because ngspice lowers the case of sim_args."""
    if not built.is_file():
        raise measure.MeasureError(f"{built} is not built; run make cosim")
    run.mkdir(parents=True, exist_ok=True)
    link = run / built.name
    link.unlink(missing_ok=True)
    link.symlink_to(built.resolve())
    text = (ROOT / "benches" / "include" / "sar_control_cosim.sp").read_text()
    text, count = re.subn(r"\$ROOT/build/cosim/sar_control\.vvp", f"./{built.name}", text)
    if count != 1:
        raise measure.MeasureError("the logic's deck names its compiled model other than once")
    path = run / "sar_control_cosim.sp"
    path.write_text(text)
    return path


def simulate(run, slots, sources):
    """Run one deck in its own folder; returns the levels of each slot and the CPU seconds that ngspice reports."""
    seconds = ngspice.run(run, deck(run, slots, sources))
    return levels(measure.read_table(run / "reservoir.txt"), slots), seconds


def levels(table, slots):
    """V(vres) just before the edges that end c8 and c17, and the top-plate difference before the first, per slot."""
    time = measure.column(table, "time")
    vdd = float(np.max(measure.column(table, "v(clk)")))
    edges = measure.crossings(time, measure.column(table, "v(clk)"), vdd / 2, rising=True)
    samples = measure.crossings(time, measure.column(table, "v(xdut.trk)"), vdd / 2, rising=False)
    if samples.size != len(slots):
        raise measure.MeasureError(f"{samples.size} conversions sampled, {len(slots)} scheduled")
    vres = measure.column(table, "v(xdut.vres)")
    top = measure.column(table, "v(xdut.topp)") - measure.column(table, "v(xdut.topn)")
    rows = []
    for slot, sample in zip(slots, samples):
        c4 = int(np.searchsorted(edges, sample)) - 1
        if c4 < 0 or c4 + (14 if slot.full else 5) >= edges.size:
            raise measure.MeasureError(f"the conversion sampled at {sample:.4g} s has no edges around it")
        end_c8 = edges[c4 + 5] - BEFORE_EDGE
        row = {"c8": float(measure.value_at(time, vres, end_c8)[0]), "top": float(measure.value_at(time, top, end_c8)[0])}
        if slot.full:
            row["c17"] = float(measure.value_at(time, vres, edges[c4 + 14] - BEFORE_EDGE)[0])
        rows.append(row)
    return rows


def converter_lsb(rows, reference):
    """Input-referred LSB from the MSB step at the top plates. Each coarse code moves them by 64 C_u V_ref1 / C_T, and
    the halves that follow the input during track sample none of it, so the LSB is vref C_u / (C_T - 32 C_u)."""
    _, slope = measure.line_fit(np.arange(len(rows)), [row["top"] for row in rows])
    held = float(np.mean([row["c8"] for row in rows]))
    share = -slope / (64 * held)
    if not 0 < share < 1 / 64:
        raise measure.MeasureError(f"the top plates move {slope * 1e3:.3g} mV a code, which no array gives")
    return reference * share / (1 - FOLLOWING_UNITS * share)


def spread(rows):
    """Spread of V(vres) over the codes at the end of c8."""
    found, _, _ = measure.spread([row["c8"] for row in rows])
    return found


def search(folder, sources, table, reference, corner=True):
    """The trim solved and the 16 codes measured at it; corner runs also give the untrimmed spread.

    The spread is that of V(vres) at the end of c8, after the MSB switch. At a corner every code runs at the middle
    trim, with the outer codes at a second trim and one ordinary conversion. The trim is solved from them, every
    code runs again at the solved trim when that differs, and the smaller measured spread of the two sets the trim.
    A mismatch sample solves the trim from a few codes and runs the 16 codes once, at the solved trim. The spread
    is never a predicted one. The first conversion of a run is left out, because it reads about 1.2 mV high
    (ss_cold).
    """
    if not corner:
        return sample_search(folder, sources, table, reference)
    nominal = trim.NOMINAL_TRIM
    slots = [Slot(REFERENCE_CODE, nominal, False)] + [Slot(code, nominal, False) for code in CODES]
    slots += [Slot(code, SECOND_TRIM, False) for code in SECOND_CODES]
    slots.append(Slot(None, nominal, True, WINDOW_MIDDLE * 2.4e-3 * reference / 1.2))
    found, cpu = simulate(folder / "nominal", slots, sources)
    found = found[1:]
    measured = {nominal: found[:16]}
    second = [np.nan] * 16
    for index, code in enumerate(SECOND_CODES):
        second[code] = found[16 + index]["c8"]
    own = converter_lsb(measured[nominal], reference)
    lsb = min(LSB_LIMIT, own)
    solved, predicted = trim.solve(table, (nominal, [row["c8"] for row in measured[nominal]]), (SECOND_TRIM, second),
                                   TRIM_MARGIN_LSB * lsb)

    if solved != nominal:
        again = [Slot(REFERENCE_CODE, solved, False)] + [Slot(code, solved, False) for code in CODES]
        rows, seconds = simulate(folder / f"trim{solved}", again, sources)
        measured[solved] = rows[1:]
        cpu += seconds

    spreads = {number: spread(rows) for number, rows in measured.items()}
    chosen = min(spreads, key=lambda number: (spreads[number], abs(number - nominal)))
    figures = {
        "spread_lsb": spreads[chosen] / lsb,
        "spread_untrimmed_lsb": spreads[nominal] / lsb,
        "predicted_spread_lsb": predicted[solved] / lsb,
        "trim": chosen,
        "solved_trim": solved,
        "lsb_mv": lsb * 1e3,
        "converter_lsb_mv": own * 1e3,
        "normal_vs_test_lsb": abs(found[16 + len(SECOND_CODES)]["c8"] - measured[nominal][WINDOW]["c8"]) / lsb,
        "cpu_seconds": cpu,
    }
    return figures, {"measured": measured, "second": second, "predicted": predicted}


def solve_trim(folder, sources, table):
    """The trim that the test-mode reading of SOLVE_CODES and SECOND_CODES asks for, with its predicted spreads
    and the CPU seconds of the run."""
    nominal = trim.NOMINAL_TRIM
    slots = [Slot(REFERENCE_CODE, nominal, False)] + [Slot(code, nominal, False) for code in SOLVE_CODES]
    slots += [Slot(code, SECOND_TRIM, False) for code in SECOND_CODES]
    found, cpu = simulate(folder / "solve", slots, sources)
    found = found[1:]
    first = trim.fill(table, nominal, {code: row["c8"] for code, row in zip(SOLVE_CODES, found)})
    second = [np.nan] * 16
    for code, row in zip(SECOND_CODES, found[len(SOLVE_CODES):]):
        second[code] = row["c8"]
    solved, predicted = trim.solve(table, (nominal, first), (SECOND_TRIM, second), TRIM_MARGIN_LSB * LSB_LIMIT)
    return solved, predicted, cpu


def sample_search(folder, sources, table, reference):
    """A mismatch sample: the trim solved from a few codes, then the 16 codes at that trim."""
    solved, predicted, cpu = solve_trim(folder, sources, table)
    every = [Slot(REFERENCE_CODE, solved, False)] + [Slot(code, solved, False) for code in CODES]
    rows, seconds = simulate(folder / f"trim{solved}", every, sources)
    rows = rows[1:]
    cpu += seconds
    own = converter_lsb(rows, reference)
    lsb = min(LSB_LIMIT, own)
    figures = {
        "spread_lsb": spread(rows) / lsb,
        "predicted_spread_lsb": predicted[solved] / lsb,
        "trim": solved,
        "solved_trim": solved,
        "lsb_mv": lsb * 1e3,
        "converter_lsb_mv": own * 1e3,
        "cpu_seconds": cpu,
    }
    return figures, {"measured": {solved: rows}, "predicted": predicted}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    options = parser.parse_args(argv)

    def measured():
        header, netlist = measure.signoff_files()
        sources = (header, netlist, ROOT / "build" / "cosim" / "sar_control.vvp")
        corner = not os.environ.get("SIGNOFF_SEED")
        folder = options.folder.resolve()
        figures, found = search(folder, sources, tables.caux(), float(os.environ.get("SIGNOFF_VREF", "1.2")), corner)
        levels = {str(number): [row["c8"] for row in rows] for number, rows in found["measured"].items()}
        (folder / "levels.json").write_text(json.dumps({"c8": levels, "trim": figures["trim"], "lsb_mv": figures["lsb_mv"]}))
        return figures

    return measure.report(measured)

if __name__ == "__main__":
    sys.exit(main())
