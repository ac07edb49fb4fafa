#!/usr/bin/env python3
"""Fill the C_aux table and the C_reset decoder from whole-converter simulations at tt.

The C_aux table flattens the reservoir voltage after the MSB switch over the 16 coarse codes, from a test-mode run.
The C_reset decoder then flattens the charge that each ordinary conversion draws from vref, from conversions at
three residues in every coarse window: that charge is taken as linear in the residue within a window, and each
entry takes up what its window and its first three fine decisions leave below the largest.
"""

import argparse
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sapquell import conversions, dcbench, local, measure, reservoir, tables, trim  # noqa: E402

AUX_BITS = 9
RESET_BITS = 6
RESIDUES = (-20, 0, 20)
PER_RUN = 8
MSB_NETS = [f"v(xdut.dn{unit})" for unit in range(15)]
DECISION_NETS = [f"v(xdut.fdn{group})" for group in range(3)]


def compile_logic(folder, caux, creset):
    """The logic compiled with its own tables in place of the shipped ones."""
    folder.mkdir(parents=True, exist_ok=True)
    tables.write("caux", caux, "a probe run", folder)
    tables.write("creset", creset, "a probe run", folder)
    built = folder / "sar_control.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-I", str(ROOT / "rtl"), "-s", "sar_control_cosim", "-o", str(built),
                    str(ROOT / "rtl" / "sar_control_cosim.sv"), str(ROOT / "rtl" / "sar_control.sv")], check=True)
    return built


def sources(folder, compiled):
    header, netlist, _ = local.sources(folder, compiled)
    return header, netlist, compiled


def fill_caux(folder, pool):
    """C_aux entries from the reservoir voltage at the end of c8, and the converter's LSB from the same run.

    The bank's bits carry wiring that does not scale with their units, so each bit's drop is measured on its own
    (codes 0 to 8 of the probe run join one bit each) and every entry is the code whose bits come nearest."""
    zero = compile_logic(folder / "zero", [0] * 16, [0] * 128)
    probe = compile_logic(folder / "probe", [1 << code if code < AUX_BITS else 0 for code in range(16)], [0] * 128)
    nominal = trim.NOMINAL_TRIM

    # the first conversion of a run reads high, so each run starts with one that is left out
    warm = [reservoir.Slot(reservoir.REFERENCE_CODE, nominal, False)]
    plain = pool.submit(reservoir.simulate, folder / "plain", warm + [reservoir.Slot(code, nominal, False) for code in reservoir.CODES],
                        sources(folder, zero))
    probed = pool.submit(reservoir.simulate, folder / "probed", warm + [reservoir.Slot(code, nominal, False) for code in range(AUX_BITS)],
                         sources(folder, probe))
    plain, probed = plain.result()[0][1:], probed.result()[0][1:]

    weights = [plain[bit]["c8"] - probed[bit]["c8"] for bit in range(AUX_BITS)]
    at_c8 = np.array([row["c8"] for row in plain])
    caux = [tables.nearest_entry(drop, weights) for drop in at_c8 - at_c8.min()]
    found = {"spread_c8_mv": np.ptp(at_c8) * 1e3}
    found |= {f"aux_bit{bit}_uv": weight * 1e6 for bit, weight in enumerate(weights)}
    return caux, reservoir.converter_lsb(plain, 1.2), found


def window_inputs(lsb):
    """Inputs at each residue of every coarse window, with the window they aim at."""
    aims = [(window, residue) for window in range(16) for residue in RESIDUES]
    return aims, [(64 * window + 32 + residue + 0.5 - 512) * lsb for window, residue in aims]


def states(table, rows):
    """B1 and the first three fine decisions of each measured conversion, read half a cycle before the fine search ends."""
    time = measure.column(table, "time")
    half = float(np.max(measure.column(table, "v(clk)"))) / 2
    ends = measure.crossings(time, measure.column(table, "v(xdut.meval)"), half, rising=False)
    period = float(np.median(np.diff(measure.crossings(time, measure.column(table, "v(clk)"), half, rising=True))))
    found = []
    for row in rows:
        end = ends[ends > row["sample"]]
        if end.size == 0:
            raise measure.MeasureError(f"the conversion sampled at {row['sample']:.4g} s has no end of its fine search")
        when = end[0] - period / 2
        msb = [measure.value_at(time, measure.column(table, name), when)[0] > half for name in MSB_NETS]
        decisions = [1 if measure.value_at(time, measure.column(table, name), when)[0] > half else -1 for name in DECISION_NETS]
        coarse = int(sum(msb))
        if msb != [unit < coarse for unit in range(15)]:
            raise measure.MeasureError(f"the MSB units of the conversion at {row['sample']:.4g} s are not a thermometer code")
        found.append((coarse, decisions))
    return found


def measured(table, skip):
    rows = dcbench.conversions(table, skip)
    for row, (coarse, decisions) in zip(rows, states(table, rows)):
        row |= {"coarse": coarse, "decisions": decisions, "residue": row["code"] - (64 * coarse + 32)}
    return rows


def fill_creset(folder, pool, caux, lsb):
    plain = compile_logic(folder / "fine", list(caux), [0] * 128)
    # the probe table joins one C_reset bit a window, bit B1 mod 6
    probe = compile_logic(folder / "fine_probe", list(caux), [1 << ((address >> 3) % RESET_BITS) for address in range(128)])
    aims, inputs = window_inputs(lsb)
    saved = MSB_NETS + DECISION_NETS

    batches = [inputs[first:first + PER_RUN] for first in range(0, len(inputs), PER_RUN)]
    probe_inputs = [inputs[aims.index((window, 0))] for window in range(PER_RUN)]
    runs = [(folder / f"fine{index}", [batch[0]] + batch, plain) for index, batch in enumerate(batches)]
    runs.append((folder / "fine_probe_run", [probe_inputs[0]] + probe_inputs, probe))

    def one(run, run_inputs, compiled):
        process = conversions.start(run, run_inputs, sources(folder, compiled), saved)
        table, seconds = conversions.finish(run, process)
        return measured(table, 1), seconds

    results = list(pool.map(lambda job: one(*job), runs))
    rows = [row for found, _ in results[:-1] for row in found]
    clipped_codes = sum(row["code"] in (0, 1023) for row in rows)
    probed = results[-1][0]
    if len(rows) != len(inputs) or len(probed) != len(probe_inputs):
        raise measure.MeasureError("a run converted fewer inputs than it was given")

    plain_charge = {round(row["vin"], 5): row["charge"] for row in rows}
    steps = {bit: [] for bit in range(RESET_BITS)}
    for row in probed:
        if round(row["vin"], 5) in plain_charge:
            steps[row["coarse"] % RESET_BITS].append(row["charge"] - plain_charge[round(row["vin"], 5)])
    if not all(steps.values()):
        raise measure.MeasureError(f"no probe conversion measured C_reset bits {[bit for bit, found in steps.items() if not found]}")
    weights = [float(np.mean(steps[bit])) for bit in range(RESET_BITS)]
    missed = sum(row["coarse"] != window for row, (window, _) in zip(rows, aims))
    # a clipped code hides the residue, so it can't place its charge
    entries, fits = tables.reset_decoder([row for row in rows if row["code"] not in (0, 1023)], weights)
    saturated = int(np.sum(entries == (1 << RESET_BITS) - 1))
    found = {f"reset_bit{bit}_fc": weight * 1e15 for bit, weight in enumerate(weights)}
    found |= {"creset_saturated": saturated, "windows_missed": missed, "clipped_codes": clipped_codes,
             "charge_fit_error_fc": max(error for _, _, error in fits.values()) * 1e15,
             "plain_charge_spread_fc": np.ptp([row["charge"] for row in rows]) * 1e15,
             "cpu_seconds": sum(seconds for _, seconds in results)}
    return entries, found


def fill(folder, jobs):
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        caux, lsb, found = fill_caux(folder, pool)
        creset, more = fill_creset(folder, pool, caux, lsb)
    return caux, creset, found | {"lsb_mv": lsb * 1e3} | more


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, help="run folder (default: a temporary one)")
    parser.add_argument("--jobs", type=int, default=4, help="simulations at once")
    options = parser.parse_args(argv)
    with tempfile.TemporaryDirectory(prefix="fill_table_") as scratch:
        folder = (options.folder or Path(scratch)).resolve()
        try:
            caux, creset, found = fill(folder, options.jobs)
        except (measure.MeasureError, subprocess.CalledProcessError) as error:
            print(f"Error: {error}", file=sys.stderr)
            return 1
    source = "the whole converter at tt (make tables)"
    tables.write("caux", caux, source)
    tables.write("creset", creset, source)
    print("\n".join(measure.figure_lines(found)))
    print("caux =", " ".join(map(str, caux)))
    print("creset =", " ".join(map(str, creset)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
