#!/usr/bin/env python3
"""Extracted netlist with its parallel fingers and units merged into one instance each.

Magic writes every finger of a transistor and every unit of a MIM bank as an instance of its own, and each
instance of a kit device expands into the device's whole set of model bins, which made the extracted reservoir
about 40% of a whole-converter run. Fingers of one model, width and length with the same gate and bulk and the
same pair of channel nets become one instance with m and mult set to their count; MIM units of one size between
the same top and bottom plates likewise. The diffusion areas and perimeters of the fingers are summed and shared
evenly over them. Wiring capacitors and every other line pass unchanged.
"""

import argparse
import re
import sys
from pathlib import Path

DIFFUSION = ("ad", "as", "pd", "ps")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number such as 1.02938k."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise NetlistError(f"{text!r} is not a number")
    return float(found.group(1)) * SUFFIX.get(found.group(2) or "", 1.0)


def instance(line):
    """(name, nodes, model, parameters) of an X line with name=value parameters after the model."""
    words = line.split()
    params, plain = {}, []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        elif params:
            raise NetlistError(f"a node after the parameters in: {line}")
        else:
            plain.append(word)
    if len(plain) < 2:
        raise NetlistError(f"no nodes and model in: {line}")
    return words[0], plain[:-1], plain[-1], params


def is_mos(model):
    return "fet" in model.lower()


def is_mim(model):
    return "cap_mim" in model.lower()


def key_of(nodes, model, params):
    """Merge key, with the channel nets unordered for a transistor, or None for a line that stays."""
    if "m" in params or "mult" in params:
        return None
    size = (number(params.get("w", "1")), number(params.get("l", "1")))
    if is_mos(model):
        if len(nodes) != 4:
            raise NetlistError(f"transistor {model} with {len(nodes)} nodes")
        drain, gate, source, bulk = nodes
        return (model, gate, bulk, tuple(sorted((drain, source))), size)
    if is_mim(model):
        if len(nodes) != 2:
            raise NetlistError(f"MIM capacitor with {len(nodes)} nodes")
        return (model, tuple(nodes), size)
    return None


def merged_line(group):
    """One instance for a group of (name, nodes, model, params), in the first one's node order."""
    name, nodes, model, params = group[0]
    count = len(group)
    out = dict(params)
    if is_mos(model):
        drain = nodes[0]
        totals = dict.fromkeys(DIFFUSION, 0.0)
        for _, other, _, values in group:
            swapped = other[0] != drain
            for side in DIFFUSION:
                source = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[side] if swapped else side
                totals[side] += number(values.get(source, "0"))
        for side in DIFFUSION:
            if any(side in values for _, _, _, values in group):
                out[side] = f"{totals[side] / count:.6g}"
    if count > 1:
        out["m"] = str(count)
        out["mult"] = str(count)
    return " ".join([name, *nodes, model, *(f"{key}={value}" for key, value in out.items())])


def merge(text):
    """The netlist with parallel fingers and units merged; returns the text and the instance counts before and after.

    Each merged instance takes the place of its group's first line, and groups never cross a subcircuit's end."""
    groups, out, before, scope = {}, [], 0, 0
    for line in text.replace("\n+", " ").splitlines():
        stripped = line.strip()
        if stripped.lower().startswith((".subckt", ".ends")):
            scope += 1
        elif stripped[:1].lower() == "x":
            name, nodes, model, params = instance(stripped)
            key = key_of(nodes, model, params)
            if key is not None:
                before += 1
                key = (scope, key)
                if key not in groups:
                    groups[key] = []
                    out.append(key)
                groups[key].append((name, nodes, model, params))
                continue
        out.append(line)
    if not groups:
        raise NetlistError("no transistor or MIM instance to merge")
    written = [merged_line(groups[item]) if isinstance(item, tuple) else item for item in out]
    return "\n".join(written) + "\n", before, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--output", type=Path, required=True)
    options = parser.parse_args(argv)
    try:
        text, before, after = merge(options.netlist.read_text())
    except (OSError, NetlistError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(f"* generated by tools/merge_devices.py from {options.netlist.name}\n" + text)
    print(f"{before} transistor fingers and MIM units in {after} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
