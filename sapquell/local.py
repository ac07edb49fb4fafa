"""Running the project's circuits at tt with ngspice alone, outside the sign-off tool."""

import os
import tomllib
from pathlib import Path

from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["sampler", "comparator", "cdac_main", "cdac_coarse", "reservoir", "test_follower"]
EXTRACTED = ROOT / "build" / "extracted"


def configuration():
    return tomllib.loads((ROOT / "signoff" / "sapquell.toml").read_text())


def spice_options():
    """The simulator options of the sign-off configuration, so that runs outside it solve alike."""
    return configuration().get("spice", {}).get("options", "")


def drawn_cells():
    """Cells that the sign-off configuration simulates from their layout, with the extracted netlist it names."""
    found = configuration()
    values = found.get("vars", {})

    def expand(path):
        if not path:
            return path
        for name, value in values.items():
            path = path.replace(f"${name}", value)
        if "$" in path:
            raise MeasureError(f"{path} names an entry that [vars] lacks")
        return path

    return {cell["name"]: expand(cell.get("extracted")) for cell in found.get("cell", []) if cell.get("layout")}


def cell_file(name, drawn):
    """The netlist of a cell as the sign-off tool simulates it: the extraction of a drawn cell, else its schematic."""
    if name not in drawn:
        return ROOT / "circuit" / f"{name}.sp"
    path = ROOT / drawn[name] if drawn[name] else EXTRACTED / f"{name}.spice"
    if not path.is_file():
        raise MeasureError(f"{path} is missing; run make extract")
    return path


def sources(folder, compiled):
    """Header, netlist and start-up file for running the project's circuits at tt without the sign-off tool."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    header = folder / "header.spice"
    header.write_text(f".lib {kit} tt\n.option {spice_options()}\n.temp 27\n.param vdd=1.8\n.param vref=1.2\n")
    drawn = drawn_cells()
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".include {cell_file(name, drawn)}\n" for name in CELLS))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    return header, netlist, compiled
