"""DC bench at the trim that the test-mode reading chooses for the part, as production test sets it.

The trim is solved on the whole converter from a few test-mode codes (the reservoir bench's solving run), and the
DC deck then converts its inputs with the trim pins at that code.
"""

import argparse
import json
import os
import resource
import re
import sys
from pathlib import Path

from . import dcbench, measure, model, ngspice, reservoir, tables

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dc.sp"
DC_INPUTS = 8
EXTRA = 2


def replace_once(text, pattern, new, what):
    found, count = re.subn(pattern, lambda _: new, text, flags=re.MULTILINE)
    if count != 1:
        raise measure.MeasureError(f"the dc deck holds {count} lines of {what}, not one")
    return found


def deck(run, sources, trim_code, template=None):
    """The dc deck with the corner's header and netlists and the trim pins at trim_code."""
    header, netlist, compiled = sources
    cosim = reservoir.link_cosim(run, Path(compiled))
    text = DECK.read_text() if template is None else template
    text = replace_once(text, r"^\.lib .*$", f".include {header}\n.include {netlist}", "the kit library")
    text = replace_once(text, r"^\.include \S*sky130_fd_sc_hd\.spice$", f".include {ngspice.CELLS}", "the kit cells")
    text = replace_once(text, r"^\.include circuit/sapquell\.sp$", f".include {ROOT / 'circuit' / 'sapquell.sp'}", "the converter")
    text = replace_once(text, r"^\.include benches/include/sar_control_cosim\.sp$", f".include {cosim}", "the logic")
    text = replace_once(text, r"^\.include benches/include/fixture\.sp$", f".include {ROOT / 'benches' / 'include' / 'fixture.sp'}", "the fixture")
    # the corner's header sets vdd and vref
    text = replace_once(text, r"^\.param vdd=\S+ vref=\S+ (vcm=\S+)$", r".param vcm=0.6", "the supply parameters")
    for bit in range(3):
        level = "{vdd}" if trim_code >> bit & 1 else "0"
        text = replace_once(text, rf"^vtrim{bit} trim{bit} 0 .*$", f"vtrim{bit} trim{bit} 0 {level}", f"trim pin {bit}")
    text = replace_once(text, r"^\.control$", ".control\nset num_threads=1", "a control section")
    return text.replace("$ROOT/", f"{ROOT}/")


def convert(run, sources, trim_code):
    """Run the dc deck; returns its table and the CPU seconds that ngspice reports."""
    seconds = ngspice.run(run, deck(run, sources, trim_code))
    return measure.read_table(run / "dc.txt"), seconds


def model_difference(folder, sources, rows):
    """Largest difference in codes between the model, with its parameters from block simulations at this corner,
    and the transistors on the DC inputs. Nothing is fitted between the two."""
    header, netlist, _ = sources
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    parameters = model.block_parameters(folder, header, netlist)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    predicted = model.dc_codes([row["vin"] for row in rows], parameters)
    if len(predicted) != len(rows):
        raise measure.MeasureError(f"the model gave {len(predicted)} codes for {len(rows)} inputs")
    differences = [int(code) - row["code"] for code, row in zip(predicted, rows)]
    worst, _ = measure.worst_magnitude(differences)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return {"model_difference_lsb": abs(worst), "model_difference_signed_lsb": worst, "model_cpu_seconds": seconds}


def measured(folder, sources, corner=True):
    """The DC figures at the solved trim; at a corner without mismatch, the model's difference too."""
    solved, _, cpu = reservoir.solve_trim(folder, sources, tables.caux())
    table, seconds = convert(folder / "dc", sources, solved)
    rows = dcbench.conversions(table, 1)
    if len(rows) < DC_INPUTS + EXTRA:
        raise measure.MeasureError(f"only {len(rows)} conversions after the warm-up, {DC_INPUTS + EXTRA} wanted")
    found = dcbench.figures(rows[:DC_INPUTS], rows[DC_INPUTS:DC_INPUTS + EXTRA])
    kept = [{"vin": row["vin"], "code": row["code"]} for row in rows[:DC_INPUTS + EXTRA]]
    (folder / "conversions.json").write_text(json.dumps({"dc": kept[:DC_INPUTS], "extra": kept[DC_INPUTS:], "trim": solved}))
    if corner:
        found |= model_difference(folder / "model", sources, rows[:DC_INPUTS])
        seconds += found["model_cpu_seconds"]
    return found | {"trim": solved, "cpu_seconds": cpu + seconds}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    options = parser.parse_args(argv)

    def figures():
        header, netlist = measure.signoff_files()
        sources = (header, netlist, ROOT / "build" / "cosim" / "sar_control.vvp")
        return measured(options.folder.resolve(), sources, corner=not os.environ.get("SIGNOFF_SEED"))

    return measure.report(figures)


if __name__ == "__main__":
    sys.exit(main())
