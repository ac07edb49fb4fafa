"""Convert a slow ramp at tt with the whole converter (transistors, logic in d_cosim) and plot codes against input."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import dcbench, local, measure, reservoir

ROOT = Path(__file__).resolve().parent.parent
SAVED = ("v(clk) v(xdut.trk) v(xdut.meval) v(dvalid) " + " ".join(f"v(dout{bit})" for bit in range(10))
         + " v(xdut.vres) v(vref) i(vref_source) v(inp) v(inn)")


def deck(run, conversions, low, high):
    header, netlist, compiled = local.sources(run, ROOT / "build" / "cosim" / "sar_control.vvp")
    cosim = reservoir.link_cosim(run, compiled)
    period = reservoir.CLOCK
    start, stop = 2.5 * period, (2.5 + 18 * (conversions + 2)) * period
    ramp = f"pwl(0 {{vcm+{low / 2}}} {start + 18 * period:.6g} {{vcm+{low / 2}}} {stop - 18 * period:.6g} {{vcm+{high / 2}}} {stop:.6g} {{vcm+{high / 2}}})"
    mirror = ramp.replace("vcm+", "vcm-")
    return "\n".join([
        "* sapquell ramp at tt",
        f".include {header}",
        f".include {netlist}",
        f".include {reservoir.CELLS}",
        f".include {ROOT / 'circuit' / 'sapquell.sp'}",
        f".include {cosim}",
        f".param tclk={period:.8g} vcm=0.6",
        f".include {ROOT / 'benches' / 'include' / 'fixture.sp'}",
        "vrst rst_n 0 pwl(0 0 40n 0 40.1n {vdd})",
        "vstart start 0 pwl(0 0 50n 0 50.1n {vdd})",
        "vtrim0 trim0 0 0", "vtrim1 trim1 0 0", "vtrim2 trim2 0 {vdd}", "vtest test_en 0 0",
        "vtc0 tc0 0 0", "vtc1 tc1 0 0", "vtc2 tc2 0 0", "vtc3 tc3 0 0",
        f"vinp inp 0 {ramp}",
        f"vinn inn 0 {mirror}",
        "xdut vinp vinn vref clk rst_n start trim0 trim1 trim2 test_en tc0 tc1 tc2 tc3",
        "+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid vres_test vdd vss sapquell",
        f".save {SAVED}",
        f".tran 1n {stop:.6g} 0 4n",
        ".control", "run", "set wr_singlescale", "set wr_vecnames", f"wrdata ramp.txt {SAVED}", ".endc", ".end", ""])


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    volts = np.array([row["vin"] for row in rows])
    words = np.array([row["code"] for row in rows])
    offset, slope = measure.line_fit(volts, words)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(volts, words, "o", label="transistors, tt")
    upper.plot(volts, offset + slope * volts, "-", lw=0.8, label="fitted line")
    upper.set_ylabel("code")
    upper.legend()
    upper.grid(True, alpha=0.3)
    lower.plot(volts, words - (offset + slope * volts), "o")
    lower.set_xlabel("differential input (V)")
    lower.set_ylabel("error (LSB)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--conversions", type=int, default=16)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "demo")
    parser.add_argument("--plot", type=Path, default=ROOT / "build" / "demo" / "ramp_tt.png")
    options = parser.parse_args(argv)
    run = options.folder.resolve()
    run.mkdir(parents=True, exist_ok=True)
    try:
        (run / "run.sp").write_text(deck(run, options.conversions, -1.15, 1.15))
        env = os.environ | {"SPICE_USERINIT_DIR": str(run)}
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, env=env, capture_output=True, text=True)
        (run / "run.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise measure.MeasureError(f"ngspice failed; see {run / 'run.log'}")
        rows = dcbench.conversions(measure.read_table(run / "ramp.txt"), skip=1)
        plot(rows, options.plot)
        found = measure.static_errors([row["vin"] for row in rows], [row["code"] for row in rows])
        print(f"{len(rows)} conversions, LSB {found['lsb_mv']:.3f} mV, largest error {found['max_error_lsb']:.2f} LSB after an offset and gain fit")
        print(f"plot: {options.plot}")
    except measure.MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
