#!/usr/bin/env python3
"""Extracted views of the kit's standard cells that netlists use: Magic's extraction of each cell's layout, with
junction areas and perimeters and the capacitance of the wiring inside the cell."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
CELL_NAME = re.compile(r"\bsky130_fd_sc_hd__\w+")
DEVICE_PREFIXES = ("x", "m", "r", "c")


class ViewError(Exception):
    pass


def used_cells(paths):
    """Every kit cell named in the given SPICE or Verilog files."""
    cells = set()
    for path in paths:
        cells.update(CELL_NAME.findall(Path(path).read_text()))
    if not cells:
        raise ViewError("no kit cell in " + ", ".join(str(path) for path in paths))
    return sorted(cells)


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckts(text):
    """Ports and body lines of every subcircuit in a SPICE text."""
    found, name = {}, None
    for line in joined_lines(text):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) >= 2:
            name = words[1]
            found[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].lower().startswith(".ends"):
            name = None
        elif name:
            found[name][1].append(line)
    return found


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def transistor_widths(lines):
    """Summed width of the n and p transistors of a subcircuit body, multipliers counted."""
    widths = {"n": 0.0, "p": 0.0}
    for line in lines:
        words = line.split()
        models = [word for word in words if "fet" in word and "=" not in word]
        if not models:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        width = spice_number(values["w"]) * int(values.get("m", "1")) * int(values.get("mult", "1"))
        widths["n" if "nfet" in models[0] else "p"] += width
    return widths


def magic_script(cells, folder):
    lines = ["drc off", "crashbackups stop"]
    for cell in cells:
        lines += [
            f"load {cell} -dereference",
            "select top cell",
            f"extract path {folder}",
            "extract all",
            "ext2spice lvs",
            "ext2spice cthresh 0",
            f"ext2spice -o {folder / (cell + '.spice')}",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def extract(cells, folder):
    """Run Magic once over every cell; returns the SPICE text of each."""
    script = folder / "extract.tcl"
    script.write_text(magic_script(cells, folder))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "-T", "sky130A", str(script)]
    with open(folder / "magic.log", "w") as log:
        status = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                                timeout=600).returncode
    if status != 0:
        raise ViewError(f"magic ended with status {status}, see {folder / 'magic.log'}")
    texts = {}
    for cell in cells:
        path = folder / f"{cell}.spice"
        if not path.is_file():
            raise ViewError(f"magic wrote no netlist of {cell}, see {folder / 'magic.log'}")
        texts[cell] = path.read_text()
    return texts


def clean(cell, text, kit_cell):
    """The cell's subcircuit in the kit's port order, without Magic's zero capacitors."""
    found = subckts(text)
    if list(found) != [cell]:
        raise ViewError(f"the extraction of {cell} holds the subcircuits {', '.join(found) or 'none'}")
    ports, lines = found[cell]
    kit_order, kit_lines = kit_cell
    if sorted(ports) != sorted(kit_order):
        raise ViewError(f"{cell} has the ports {' '.join(ports)} in its layout, {' '.join(kit_order)} in the kit")

    drawn, listed = transistor_widths(lines), transistor_widths(kit_lines)
    for kind in drawn:
        if abs(drawn[kind] - listed[kind]) > 1e-3 * max(listed[kind], 1.0):
            raise ViewError(f"{cell}: {kind} transistors {drawn[kind]:.3f} wide in the layout, "
                            f"{listed[kind]:.3f} in the kit's netlist")

    body, elements, devices, junctions = [], 0, 0, 0
    for line in lines:
        words = line.split()
        if words[0].lower() == ".end":
            continue
        kind = words[0][0].lower()
        if kind not in DEVICE_PREFIXES:
            raise ViewError(f"{cell}: unexpected line {line!r}")
        if kind == "c":
            if len(words) != 4:
                raise ViewError(f"{cell}: unexpected capacitor line {line!r}")
            try:
                value = float(words[3][:-1] if words[3].endswith("f") else words[3])
            except ValueError:
                raise ViewError(f"{cell}: unreadable capacitance in {line!r}") from None
            if value == 0:
                continue
        else:
            elements += 1
            if "fet" in line:
                devices += 1
                junctions += all(f" {key}=" in line for key in ("ad", "as", "pd", "ps"))
        body.append(line)
    if elements == 0 or junctions != devices:
        raise ViewError(f"{cell}: {junctions} of {devices} transistors carry junction areas and perimeters")
    return [f".subckt {cell} {' '.join(kit_order)}", *body, f".ends {cell}", ""]


def views(cells, kit, folder):
    missing = [cell for cell in cells if cell not in kit]
    if missing:
        raise ViewError("not kit cells: " + ", ".join(missing))
    texts = extract(cells, folder)
    lines = ["* generated by tools/cell_views.py: Magic's extraction of the kit's layout of each cell", ""]
    for cell in cells:
        lines += clean(cell, texts[cell], kit[cell])
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", type=Path, help="SPICE or Verilog files whose kit cells are wanted")
    parser.add_argument("--kit", type=Path, default=KIT / "spice" / "sky130_fd_sc_hd.spice",
                        help="the kit's cell netlists, for the port order")
    parser.add_argument("--output", type=Path, required=True)
    options = parser.parse_args(argv)

    try:
        cells = used_cells(options.netlists)
        kit = subckts(options.kit.read_text())
        with tempfile.TemporaryDirectory() as folder:
            text = views(cells, kit, Path(folder))
    except (ViewError, OSError, subprocess.TimeoutExpired) as error:
        print(f"cell_views: {error}", file=sys.stderr)
        return 1
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(text)
    print(f"cell_views: {len(cells)} cells extracted into {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
