"""Running the project's circuits at tt with ngspice alone, outside the sign-off tool."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["sampler", "comparator", "cdac_main", "cdac_coarse", "reservoir", "test_follower"]


def spice_options():
    """The simulator options of the sign-off configuration, so that runs outside it solve alike."""
    configuration = tomllib.loads((ROOT / "signoff" / "sapquell.toml").read_text())
    return configuration.get("spice", {}).get("options", "")


def sources(folder, compiled):
    """Header, netlist and start-up file for running the project's circuits at tt without the sign-off tool."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    header = folder / "header.spice"
    header.write_text(f".lib {kit} tt\n.option {spice_options()}\n.temp 27\n.param vdd=1.8\n.param vref=1.2\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".include {ROOT / 'circuit' / name}.sp\n" for name in CELLS))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    return header, netlist, compiled
