#!/usr/bin/env python3
"""Fill the C_aux table and the C_reset decoder from a whole-converter simulation in test mode at tt."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sapquell import local, measure, reservoir, tables, trim  # noqa: E402

PROBE_UNITS = 128


def compile_logic(folder, caux, creset):
    """The logic compiled with its own tables in place of the shipped ones."""
    tables.write("caux", caux, "a probe run", folder)
    tables.write("creset", creset, "a probe run", folder)
    built = folder / "sar_control.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-I", str(ROOT / "rtl"), "-s", "sar_control_cosim", "-o", str(built),
                    str(ROOT / "rtl" / "sar_control_cosim.sv"), str(ROOT / "rtl" / "sar_control.sv")], check=True)
    return built


def fill(folder):
    zero = compile_logic(folder / "zero", [0] * 16, [0] * 16)
    probe = compile_logic(folder / "probe", [PROBE_UNITS] * 16, [PROBE_UNITS // 16] * 16)
    nominal = trim.NOMINAL_TRIM
    os.environ["SPICE_USERINIT_DIR"] = str(folder)

    # the first conversion of a run reads high, so each run starts with one that is left out
    warm = [reservoir.Slot(reservoir.REFERENCE_CODE, nominal, True)]
    plain, _ = reservoir.simulate(folder / "plain", warm + [reservoir.Slot(code, nominal, True) for code in reservoir.CODES],
                                  local.sources(folder, zero))
    probed, _ = reservoir.simulate(folder / "probed", warm + [reservoir.Slot(code, nominal, True) for code in (0, 15)],
                                   local.sources(folder, probe))
    plain, probed = plain[1:], probed[1:]

    aux_unit = np.mean([(probed[index]["c8"] - plain[code]["c8"]) / PROBE_UNITS for index, code in enumerate((0, 15))])
    reset_unit = np.mean([(probed[index]["c17"] - plain[code]["c17"]) / (PROBE_UNITS // 16) for index, code in enumerate((0, 15))])
    if not (aux_unit < 0 and reset_unit < 0):
        raise measure.MeasureError(f"a bank unit raised vres ({aux_unit:.3g} V, {reset_unit:.3g} V)")

    at_c8 = np.array([row["c8"] for row in plain])
    at_c17 = np.array([row["c17"] for row in plain])
    caux = np.rint((at_c8 - at_c8.min()) / -aux_unit).astype(int)
    creset = np.rint((at_c17 - at_c17.min()) / -reset_unit).astype(int)
    clipped = int(np.sum(creset > 15))
    creset = np.minimum(creset, 15)
    return caux, creset, {"aux_unit_uv": aux_unit * 1e6, "reset_unit_uv": reset_unit * 1e6,
                          "spread_c8_mv": np.ptp(at_c8) * 1e3, "spread_c17_mv": np.ptp(at_c17) * 1e3, "creset_clipped": clipped}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, help="run folder (default: a temporary one)")
    options = parser.parse_args(argv)
    with tempfile.TemporaryDirectory(prefix="fill_table_") as scratch:
        folder = (options.folder or Path(scratch)).resolve()
        for name in ("zero", "probe"):
            (folder / name).mkdir(parents=True, exist_ok=True)
        try:
            caux, creset, found = fill(folder)
        except (measure.MeasureError, subprocess.CalledProcessError) as error:
            print(f"Error: {error}", file=sys.stderr)
            return 1
    source = "the test-mode run of the whole converter at tt (make tables)"
    tables.write("caux", caux, source)
    tables.write("creset", creset, source)
    print("\n".join(measure.figure_lines(found)))
    print("caux =", " ".join(map(str, caux)))
    print("creset =", " ".join(map(str, creset)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
