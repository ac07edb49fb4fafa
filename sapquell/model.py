"""Model of the converter's errors and noise, with its parameters from block simulations at the bench's corner.

Every LSB figure counts the smaller of the specification's 2.34 mV and the converter's own LSB.
"""

import argparse
import dataclasses
import json
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from . import measure, ngspice, spectrum
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
START_UP = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
FIGURE = re.compile(r"(?m)^(\w+)\s*=\s*(\S+)\s*$")

LSB_LIMIT = 2.34e-3
INPUT_RMS = 0.756
COMMON_MODE = 0.6
RECORD = 4096
RECORD_BIN = 1919
RECORD_PHASE = 0.3
SAMPLER_RECORD = 32
SAMPLER_BIN = 15
HARMONICS = 7
SPREAD_LIMIT_LSB = 0.5

COARSE_DECISIONS = 4
COARSE_GROUPS = 3
MSB_UNITS = 15
FINE_DECISIONS = 7
FINE_GROUPS = 6
FINE_CODE_WEIGHTS = (32, 32, 16, 8, 4, 2)
MSB_CONTROLS = [f"{side}{unit}" for side in ("dn", "up") for unit in range(MSB_UNITS)]
FINE_CONTROLS = [f"{side}{group}" for side in ("fdn", "fup") for group in range(FINE_GROUPS)]

MISMATCH_UNITS = 400
MISMATCH_SEED = 11
SNDR_DRAWS = 100
LINEARITY_DRAWS = 1000
NOISE_SEED = 23
DRAW_SEED = 37
BRACKET_LSB = 40
BISECTIONS = 20
CHUNK = 50
THREE_SIGMA = "mean + 3 sigma of the per-draw peak"


@dataclasses.dataclass(frozen=True)
class Capacitor:
    """One capacitor of an array: its top plate (+1 positive, -1 negative), its units and mult, and the cell
    that moves its bottom plate. A direct plate is on the rail while its control is high, a mirror plate while
    it is low, and a following plate is on its side's input in track."""

    side: int
    units: int
    mult: int
    control: str = ""
    rail: str = ""
    direct: bool = False
    follows: bool = False


@dataclasses.dataclass(frozen=True)
class Array:
    capacitors: tuple
    parasitic: tuple = (0.0, 0.0)

    def units(self, side):
        return sum(capacitor.units for capacitor in self.capacitors if capacitor.side == side)

    def following(self, side):
        return sum(capacitor.units for capacitor in self.capacitors if capacitor.side == side and capacitor.follows)

    def top_plate(self, unit):
        """Nominal capacitance of a top plate, both sides averaged."""
        return np.mean([self.units(side) * unit + self.parasitic[index] for index, side in enumerate((1, -1))])


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Everything the model takes from the block simulations, in volts, farads and kelvin."""

    unit: float
    unit_sigma: float
    main: Array
    coarse: Array
    noise_main: float
    noise_coarse: float
    gate_main: float
    gate_coarse: float
    temperature: float
    vref: float
    sampler_gain: float = 1.0
    harmonics: tuple = ()
    drop: float = 0.0
    left_vres: tuple = (0.0,) * FINE_DECISIONS
    left_vref: tuple = (0.0,) * FINE_DECISIONS
    offset_main: float = 0.0
    offset_coarse: float = 0.0


# netlist reading

def statements(text):
    """Netlist lines with continuations joined and comments dropped, each split into words."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasureError("the netlist starts with a continuation line")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.lower().split() for line in joined]


def subcircuits(text):
    """Ports and body of every subcircuit, by name; a name defined twice must be defined alike."""
    found, current = {}, None
    for words in statements(text):
        if words[0] == ".subckt":
            name = words[1]
            current = (name, [word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError("the netlist closes a subcircuit it never opened")
            name, ports, body = current
            if name in found and found[name] != (ports, body):
                raise MeasureError(f"the netlist defines subcircuit {name} twice, differently")
            found[name] = (ports, body)
            current = None
        elif current is not None:
            current[2].append(words)
    return found


def instance_parts(words):
    """Nodes, subcircuit name and parameters of an x instance."""
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    plain = [word for word in words[1:] if "=" not in word]
    return plain[:-1], plain[-1], parameters


def integer(value, what):
    try:
        number = float(value)
    except ValueError:
        raise MeasureError(f"{what} is {value!r}, not a number") from None
    if number != round(number) or number < 1:
        raise MeasureError(f"{what} is {value}, not a whole count")
    return int(round(number))


def read_array(text, name, tops):
    """The capacitors of an array subcircuit and the switch cells that drive their bottom plates."""
    cells = subcircuits(text)
    if name not in cells:
        raise MeasureError(f"the netlist has no subcircuit {name}")
    _, body = cells[name]
    drives, plates = {}, []
    for words in body:
        if not words[0].startswith("x"):
            continue
        nodes, model, parameters = instance_parts(words)
        if model == CAPACITOR:
            top, bottom = nodes
            if top not in tops:
                raise MeasureError(f"{words[0]} in {name} has its top plate on {top}, not on {' or '.join(tops)}")
            if float(parameters.get("w", 0)) != 1 or float(parameters.get("l", 0)) != 1:
                raise MeasureError(f"{words[0]} in {name} is not a 1 um unit")
            units = integer(parameters.get("m", "1"), f"m of {words[0]}")
            mult = integer(parameters.get("mult", "1"), f"mult of {words[0]}")
            plates.append((1 if top == tops[0] else -1, units, mult, bottom))
        elif model in cells:
            ports = cells[model][0]
            if not {"hi", "rail", "mirror", "direct"} <= set(ports):
                continue
            wiring = dict(zip(ports, nodes))
            for role in ("mirror", "direct"):
                if wiring[role] in drives:
                    raise MeasureError(f"{wiring[role]} in {name} is driven by two switch cells")
                drives[wiring[role]] = (wiring["hi"], wiring["rail"], role == "direct", role == "direct" and "vin" in ports)
    capacitors = []
    for side, units, mult, bottom in plates:
        if bottom == "vss":
            capacitors.append(Capacitor(side, units, mult))
            continue
        if bottom not in drives:
            raise MeasureError(f"a capacitor of {name} has its bottom plate on {bottom}, which no switch cell drives")
        control, rail, direct, follows = drives[bottom]
        capacitors.append(Capacitor(side, units, mult, control, rail, direct, follows))
    if not capacitors:
        raise MeasureError(f"{name} holds no capacitor")
    return Array(tuple(capacitors))


# capacitor values with mismatch, sky130 MIM model

def capacitances(array, parameters, draws=0, rng=None):
    """Value of every capacitor (draws by capacitors), one mismatch draw a group, because its m copies share it."""
    units = np.array([capacitor.units for capacitor in array.capacitors], float)
    mult = np.array([capacitor.mult for capacitor in array.capacitors], float)
    nominal = units * parameters.unit
    if draws == 0:
        return nominal[None, :]
    return nominal * (1 + parameters.unit_sigma / np.sqrt(mult) * rng.standard_normal((draws, units.size)))


@dataclasses.dataclass
class Weights:
    """Charge per volt of rail that each control puts on each top plate, and the totals, per draw (draws by 2)."""

    steps: dict
    rails: dict
    total: np.ndarray
    following: np.ndarray


# weight of every msb unit, fine group and coarse group, sapquell architecture, Capacitor arrays

def weights(array, values):
    sides = np.array([capacitor.side for capacitor in array.capacitors])
    on_side = np.stack([sides == 1, sides == -1], axis=1).astype(float)
    steps, rails = {}, {}
    for index, capacitor in enumerate(array.capacitors):
        if not capacitor.control:
            continue
        sign = 1.0 if capacitor.direct else -1.0
        step = steps.setdefault(capacitor.control, np.zeros((values.shape[0], 2)))
        step += sign * values[:, index, None] * on_side[index]
        if rails.setdefault(capacitor.control, capacitor.rail) != capacitor.rail:
            raise MeasureError(f"control {capacitor.control} switches plates onto two rails")
    follows = np.array([capacitor.follows for capacitor in array.capacitors], float)
    total = values @ on_side + np.array(array.parasitic)
    return Weights(steps, rails, total, (values * follows) @ on_side)


def step(weights, name):
    if name not in weights.steps:
        raise MeasureError(f"the array has no control {name}")
    return weights.steps[name]


# sampler distortion, a harmonic profile measured near nyquist

def sampled_difference(volts, parameters, phase=None):
    """Differential voltage that the sampler leaves on the top plates; a sine's phase adds the harmonics."""
    held = parameters.sampler_gain * np.asarray(volts, float)
    if phase is None:
        return held
    amplitude = np.sqrt(2) * INPUT_RMS * parameters.sampler_gain
    for order, ratio, angle in parameters.harmonics:
        held = held + amplitude * ratio * np.cos(order * phase + angle)
    return held


# kT/C of the sampled capacitance

def ktc(capacitance, temperature):
    return np.sqrt(BOLTZMANN * temperature / np.asarray(capacitance, float))


# sampled charge on the arrays, sapquell architecture, Capacitor arrays

def sampled_plates(held, volts, weights, parameters, rng=None):
    """Top-plate voltages (draws, inputs, 2) once sampled, with kT/C if rng is given, and with the following
    halves taken from their side's input to ground."""
    held = np.stack([COMMON_MODE + held / 2, COMMON_MODE - held / 2], axis=-1)
    inputs = np.stack([COMMON_MODE + volts / 2, COMMON_MODE - volts / 2], axis=-1)
    total = weights.total[:, None, :]
    if rng is not None:
        shape = np.broadcast_shapes(held.shape, total.shape)
        held = held + ktc(total, parameters.temperature) * rng.standard_normal(shape)
    return held - weights.following[:, None, :] * inputs / total


def difference_at(plates, charge, weights):
    voltage = plates + charge / weights.total[:, None, :]
    return voltage[..., 0] - voltage[..., 1]


# comparator offset and input noise, referred to the top plates through the join

def decide(difference, offset, noise, gate, weights, rng=None):
    """A comparator decision (1 when the positive top plate is higher) on the joined top plates."""
    sharing = (1 + gate / weights.total.mean(axis=-1))[:, None]
    level = difference + offset * sharing
    if rng is not None:
        level = level + noise * sharing * rng.standard_normal(level.shape)
    return (level > 0).astype(int)


# reservoir voltage after the msb switch, and what the hand-over leaves of it

def reservoir_profile(b1, worst):
    """V_ref1 about its mean over B1: the specification's spread limit, alternating from code to code as a worst case."""
    if not worst:
        return np.zeros(np.shape(b1))
    return SPREAD_LIMIT_LSB * LSB_LIMIT / 2 * np.where(np.asarray(b1) % 2 == 0, 1.0, -1.0)


def fine_rails(b1, parameters, worst):
    """vres and vref at each fine decision (..., 7), from the drop and the share of it left after the hand-over."""
    if parameters.drop == 0:
        scale = np.zeros(np.shape(b1))
    else:
        scale = 1 + reservoir_profile(b1, worst) / parameters.drop
    scale = scale[..., None]
    return (parameters.vref + scale * np.array(parameters.left_vres),
            parameters.vref + scale * np.array(parameters.left_vref))


def rail(name, vres, vref):
    if name == "vres":
        return vres
    if name == "vref":
        return vref
    raise MeasureError(f"a switch cell runs from {name}, neither vres nor vref")


def shared_rail(weights, controls):
    found = {weights.rails.get(name) for name in controls}
    if len(found) != 1 or None in found:
        raise MeasureError(f"controls {controls[0]} to {controls[-1]} do not all switch plates onto one rail")
    return found.pop()


def switched(bit, weights, high, low):
    """Charge per volt of rail of a group whose control is high when bit is 1 and whose partner is high otherwise."""
    return np.where(bit[..., None] == 1, step(weights, high)[:, None, :], step(weights, low)[:, None, :])


# coarse search, sar_control coarse_edge
# The coarse groups switch from vres while it is isolated; its droop there moves the coarse thresholds
# within the redundancy, so vres is taken at vref.

def coarse_search(plates, coarse, parameters, rng=None):
    charge = np.zeros(plates.shape)
    b1 = np.zeros(plates.shape[:-1], int)
    for index in range(COARSE_DECISIONS):
        bit = decide(difference_at(plates, charge, coarse), parameters.offset_coarse, parameters.noise_coarse,
                     parameters.gate_coarse, coarse, rng)
        b1 = 2 * b1 + bit
        if index < COARSE_GROUPS:
            level = rail(coarse.rails[f"cdn{index}"], parameters.vref, parameters.vref)
            charge = charge + level * switched(bit, coarse, f"cdn{index}", f"cup{index}")
    return b1


# msb switch per B1, sar_control msb_edge

def msb_table(main):
    """Charge per volt of vres for each B1 (draws, 16, 2): units below B1 go down, the others up."""
    table = np.zeros((main.total.shape[0], MSB_UNITS + 1, 2))
    for value in range(MSB_UNITS + 1):
        for unit in range(MSB_UNITS):
            table[:, value] += step(main, f"dn{unit}" if unit < value else f"up{unit}")
    return table


# fine search with its redundant steps, sar_control fine_edge

def fine_search(plates, b1, main, table, parameters, worst, rng=None):
    vres, vref = fine_rails(b1, parameters, worst)
    msb_rail = rail(shared_rail(main, MSB_CONTROLS), vres, vref)
    fine_rail = rail(shared_rail(main, FINE_CONTROLS), vres, vref)
    msb = np.take_along_axis(table, b1[..., None], axis=1)
    fine = np.zeros(plates.shape)
    decisions = []
    for index in range(FINE_DECISIONS):
        charge = msb * msb_rail[..., index, None] + fine * fine_rail[..., index, None]
        bit = decide(difference_at(plates, charge, main), parameters.offset_main, parameters.noise_main,
                     parameters.gate_main, main, rng)
        decisions.append(bit)
        if index < FINE_GROUPS:
            fine = fine + switched(bit, main, f"fdn{index}", f"fup{index}")
    return decisions


# code formula, sar_control code_sum

def code(b1, decisions):
    fine_sum = sum(weight * decision for weight, decision in zip(FINE_CODE_WEIGHTS, decisions))
    return np.clip(64 * np.asarray(b1) + fine_sum - 15 - (1 - decisions[FINE_GROUPS]), 0, 1023)


def convert(volts, main, coarse, table, parameters, phase=None, worst=False, rng=None):
    """Codes for differential inputs (draws or 1, inputs); the arrays hold one set of capacitors a draw."""
    volts = np.atleast_2d(np.asarray(volts, float))
    held = sampled_difference(volts, parameters, phase)
    b1 = coarse_search(sampled_plates(held, volts, coarse, parameters, rng), coarse, parameters, rng)
    plates = sampled_plates(held, volts, main, parameters, rng)
    return code(b1, fine_search(plates, b1, main, table, parameters, worst, rng))


def arrays(parameters, draws=0, rng=None):
    main = weights(parameters.main, capacitances(parameters.main, parameters, draws, rng))
    coarse = weights(parameters.coarse, capacitances(parameters.coarse, parameters, draws, rng))
    return main, coarse, msb_table(main)


def nominal_lsb(parameters):
    """Input LSB of the nominal converter: one C_u of vref against the charge that a volt of input leaves on the
    top plates, through the sampler's gain, less the following halves, which take the input itself."""
    main = parameters.main
    following = np.mean([main.following(side) for side in (1, -1)]) * parameters.unit
    return parameters.vref * parameters.unit / (parameters.sampler_gain * main.top_plate(parameters.unit) - following)


def dc_codes(volts, parameters):
    """Codes of differential DC inputs with nominal capacitors and no noise, for the dc bench."""
    main, coarse, table = arrays(parameters)
    return [int(value) for value in convert(np.asarray(volts, float)[None, :], main, coarse, table, parameters)[0]]


# figures

def sndr(parameters, draws=SNDR_DRAWS, seed=NOISE_SEED):
    """SNDR of a 756 mV rms sine near Nyquist, coherent, for the nominal part and each mismatch draw."""
    rng = np.random.default_rng(seed)
    phase = 2 * np.pi * RECORD_BIN * np.arange(RECORD) / RECORD + RECORD_PHASE
    volts = np.sqrt(2) * INPUT_RMS * np.cos(phase)
    found = []
    for index in range(draws + 1):
        main, coarse, table = arrays(parameters, 0 if index == 0 else 1, rng)
        codes = convert(volts, main, coarse, table, parameters, phase, worst=True, rng=rng)
        found.append(spectrum.analyze(codes[0], signal_bin=RECORD_BIN)["sndr_db"])
    return found[0], np.array(found[1:])


def transitions(parameters, main, coarse, table):
    """Input at which each code from 1 to 1023 is first reached (draws by 1023), by bisection about the ideal."""
    lsb = nominal_lsb(parameters)
    ideal = (np.arange(1, 1024) - 512) * lsb
    draws = main.total.shape[0]
    low = np.broadcast_to(ideal - BRACKET_LSB * lsb, (draws, ideal.size)).copy()
    high = np.broadcast_to(ideal + BRACKET_LSB * lsb, (draws, ideal.size)).copy()
    wanted = np.arange(1, 1024)

    def reached(volts):
        return convert(volts, main, coarse, table, parameters, worst=True) >= wanted

    if np.any(reached(low)) or not np.all(reached(high)):
        raise MeasureError(f"a code transition lies more than {BRACKET_LSB} LSB from its ideal place")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        above = reached(middle)
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return (low + high) / 2


def errors(levels):
    """INL at each transition and DNL of each code between them, against a least-squares line, in reporting LSB,
    with the converter's own LSB (the line's slope)."""
    levels = np.atleast_2d(np.asarray(levels, float))
    if levels.shape[-1] < 3 or not np.all(np.isfinite(levels)):
        raise MeasureError("linearity needs three or more finite transition levels a draw")
    index = np.arange(levels.shape[-1])
    centred = index - index.mean()
    slope = (levels - levels.mean(axis=-1, keepdims=True)) @ centred / (centred @ centred)
    if np.any(slope <= 0):
        raise MeasureError("the transition levels fall as the code rises")
    line = levels.mean(axis=-1, keepdims=True) + slope[:, None] * centred
    reporting = np.minimum(slope, LSB_LIMIT)[:, None]
    return (levels - line) / reporting, (np.diff(levels, axis=-1) - slope[:, None]) / reporting, slope


def linearity(levels):
    """Peak INL and DNL magnitude of each draw, and its own LSB."""
    inl, dnl, slope = errors(levels)
    return np.max(np.abs(inl), axis=-1), np.max(np.abs(dnl), axis=-1), slope


def three_sigma(peaks):
    peaks = np.asarray(peaks, float)
    if peaks.size < 2 or not np.all(np.isfinite(peaks)):
        raise MeasureError("three sigma needs two or more finite peaks")
    return float(peaks.mean() + 3 * peaks.std(ddof=1))


def mismatch_linearity(parameters, draws=LINEARITY_DRAWS, seed=DRAW_SEED):
    rng = np.random.default_rng(seed)
    inl, dnl, lsb = [], [], []
    for start in range(0, draws, CHUNK):
        count = min(CHUNK, draws - start)
        main, coarse, table = arrays(parameters, count, rng)
        peak_inl, peak_dnl, slope = linearity(transitions(parameters, main, coarse, table))
        inl.append(peak_inl)
        dnl.append(peak_dnl)
        lsb.append(slope)
    return np.concatenate(inl), np.concatenate(dnl), np.concatenate(lsb)


# block simulations

def prepare(template, header, netlist, replace=None):
    """A bench deck with the corner's header and netlist in place of its kit library and circuits."""
    lines, placed = [], False
    for line in template.splitlines():
        if line.startswith(".lib "):
            lines.append(f".include {header}")
        elif line.startswith(".include ") and ("circuit/" in line or "sky130_fd_sc_hd.spice" in line):
            if not placed:
                lines.append(f".include {netlist}")
                placed = True
        elif line.startswith(".param "):
            # the header sets vdd and vref for the corner
            kept = [word for word in line.split()[1:] if word.split("=")[0] not in ("vdd", "vref")]
            for name, value in (replace or {}).items():
                kept = [f"{name}={value}" if word.split("=")[0] == name else word for word in kept]
            if kept:
                lines.append(".param " + " ".join(kept))
        else:
            lines.append(line)
    if not placed or f".include {header}" not in lines:
        raise MeasureError("the deck has no kit library or no circuit to replace")
    return "\n".join(lines).replace("$ROOT", str(ROOT)) + "\n"


def simulate(folder, name, text, timeout=1800):
    """Run one deck in its own folder and return the figures it prints as 'name = number'."""
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    # ngspice reads this start-up file instead of the sign-off tool's one
    (run / ".spiceinit").write_text(START_UP)
    ngspice.run(run, text, timeout)
    return printed_figures((run / "run.log").read_text())


def printed_figures(text):
    return {key.lower(): float(value) for key, value in FIGURE.findall(text) if _number(value)}


def _number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def wanted(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"the block simulation printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def header_value(header, pattern, what):
    found = re.findall(pattern, Path(header).read_text(), flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise MeasureError(f"the header sets {what} {len(found)} times, not once")
    return float(found[0])


def mismatch_deck(header, count=MISMATCH_UNITS, seed=MISMATCH_SEED):
    """Unit capacitors with the kit's mismatch switched on, each with an ammeter of its own."""
    lines = ["sapquell model: mismatch of the unit capacitor, one draw an instance",
             "* ngspice keeps the first seed option it reads, so this one goes ahead of the header's",
             f".option seed={seed}", f".include {header}", "* mismatch on", ".param MC_MM_SWITCH=1",
             "vdrive drive 0 dc 0 ac 1"]
    for index in range(count):
        lines += [f"vunit{index} drive unit{index} 0", f"xunit{index} unit{index} 0 {CAPACITOR} w=1 l=1 m=1 mult=1"]
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for index in range(count):
        lines.append(f"let unit{index}_ff = 1e15*imag(i(vunit{index}))/(2*pi*1e6)")
    for start in range(0, count, 50):
        lines.append("print " + " ".join(f"unit{index}_ff" for index in range(start, min(start + 50, count))))
    lines += [ngspice.CPU_LINE, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_mismatch(values):
    values = np.asarray(values, float)
    if values.size < 30 or not np.all(values > 0):
        raise MeasureError("the mismatch run gave fewer than 30 positive unit values")
    return float(values.std(ddof=1) / values.mean())


def harmonic_profile(held, amplitude, count=SAMPLER_RECORD, signal=SAMPLER_BIN, orders=HARMONICS):
    """Gain of the fundamental and, for each harmonic, its size and phase against it, from a coherent record."""
    held = np.asarray(held, float)
    if held.size != count or not np.all(np.isfinite(held)):
        raise MeasureError(f"the sampler record holds {held.size} finite samples, not {count}")
    bins = [order * signal % count for order in range(1, orders + 1)]
    taken = bins + [count - place for place in bins]
    if len(set(taken)) != len(taken) or 0 in bins:
        raise MeasureError("harmonics of the sampler record fall on one another")
    transform = 2 * np.fft.fft(held) / count
    fundamental = transform[signal]
    if amplitude <= 0 or abs(fundamental) == 0:
        raise MeasureError("the sampler record holds no signal")
    profile = tuple((order, float(abs(transform[order * signal % count]) / abs(fundamental)),
                     float(np.angle(transform[order * signal % count]) - order * np.angle(fundamental)))
                    for order in range(2, orders + 1))
    return float(abs(fundamental) / amplitude), profile


def block_parameters(folder, header, netlist):
    """Run the block simulations in folder with the corner's header and netlist, and return the model's parameters."""
    folder, header, netlist = (Path(path).resolve() for path in (folder, header, netlist))
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    text = netlist.read_text()
    main = read_array(text, "cdac_main", ("topp", "topn"))
    coarse = read_array(text, "cdac_coarse", ("ctopp", "ctopn"))
    temperature = header_value(header, r"^\.temp\s+(\S+)", "the temperature") + KELVIN
    vref = header_value(header, r"^\.param\s+vref\s*=\s*(\S+)", "vref")

    # unit and top plates
    plates = simulate(folder, "top_plates", prepare((BENCHES / "model_top_plates.sp").read_text(), header, netlist))
    unit, main_p, main_n, coarse_p, coarse_n = [value * 1e-15 for value in wanted(
        plates, "unit_ff", "main_p_ff", "main_n_ff", "coarse_p_ff", "coarse_n_ff")]
    main = dataclasses.replace(main, parasitic=(main_p - main.units(1) * unit, main_n - main.units(-1) * unit))
    coarse = dataclasses.replace(coarse, parasitic=(coarse_p - coarse.units(1) * unit, coarse_n - coarse.units(-1) * unit))

    # unit mismatch
    draws = simulate(folder, "mismatch", mismatch_deck(header))
    sigma = unit_mismatch(wanted(draws, *[f"unit{index}_ff" for index in range(MISMATCH_UNITS)]))

    # comparator noise, an estimate from .noise for a clocked circuit
    noise = simulate(folder, "noise", prepare((BENCHES / "comparator_noise.sp").read_text(), header, netlist))
    noise_main, noise_coarse, gate_main, gate_coarse = wanted(
        noise, "noise_main_mv", "noise_coarse_mv", "cin_integration_main_ff", "cin_integration_coarse_ff")

    # sampler distortion
    loads = {"main_units": round(main.top_plate(unit) / unit), "coarse_units": round(coarse.top_plate(unit) / unit)}
    sampler = simulate(folder, "sampler", prepare((BENCHES / "model_sampler.sp").read_text(), header, netlist, loads))
    held = wanted(sampler, *[f"held_{index}" for index in range(SAMPLER_RECORD)])
    gain, harmonics = harmonic_profile(held, wanted(sampler, "amplitude_v")[0])

    # reservoir drop and hand-over
    handover = simulate(folder, "handover", prepare((BENCHES / "model_handover.sp").read_text(), header, netlist))
    drop = wanted(handover, "drop_v")[0]
    left_vres = tuple(wanted(handover, *[f"vres_{index}" for index in range(FINE_DECISIONS)]))
    left_vref = tuple(wanted(handover, *[f"vref_{index}" for index in range(FINE_DECISIONS)]))

    return Parameters(unit=unit, unit_sigma=sigma, main=main, coarse=coarse, noise_main=noise_main * 1e-3,
                      noise_coarse=noise_coarse * 1e-3, gate_main=gate_main * 1e-15, gate_coarse=gate_coarse * 1e-15,
                      temperature=temperature, vref=vref, sampler_gain=gain, harmonics=harmonics, drop=drop,
                      left_vres=left_vres, left_vref=left_vref)


def parameter_figures(parameters):
    main, coarse = parameters.main, parameters.coarse
    main_total, coarse_total = main.top_plate(parameters.unit), coarse.top_plate(parameters.unit)
    distortion = sum(ratio ** 2 for _, ratio, _ in parameters.harmonics)
    lsb = nominal_lsb(parameters)
    return {
        "unit_cap_ff": parameters.unit * 1e15,
        "unit_mismatch_pct": parameters.unit_sigma * 100,
        "main_top_plate_units": main_total / parameters.unit,
        "main_parasitic_pct": np.mean(main.parasitic) / main_total * 100,
        "coarse_top_plate_units": coarse_total / parameters.unit,
        "coarse_parasitic_pct": np.mean(coarse.parasitic) / coarse_total * 100,
        "noise_main_mv": parameters.noise_main * 1e3,
        "noise_coarse_mv": parameters.noise_coarse * 1e3,
        "ktc_main_mv": float(ktc(main_total, parameters.temperature)) * 1e3,
        "sampler_gain": parameters.sampler_gain,
        "sampler_thd_db": 10 * math.log10(distortion) if distortion > 0 else -200.0,
        "reservoir_drop_mv": parameters.drop * 1e3,
        "handover_residue_uv": parameters.left_vres[0] * 1e6,
        "nominal_lsb_mv": lsb * 1e3,
        "nominal_full_scale_v": 512 * lsb,
    }


def summary(nominal, spread, peak_inl, peak_dnl, slope):
    """The bench's figures: the lowest SNDR of the draws, and INL and DNL at three sigma."""
    spread = np.asarray(spread, float)
    if spread.size == 0 or not np.all(np.isfinite(spread)):
        raise MeasureError("no finite SNDR of a mismatch draw")
    return {
        "sndr_db": float(spread.min()),
        "sndr_nominal_db": float(nominal),
        "sndr_draws": spread.size,
        "inl_lsb": three_sigma(peak_inl),
        "dnl_lsb": three_sigma(peak_dnl),
        "inl_worst_lsb": float(np.max(peak_inl)),
        "dnl_worst_lsb": float(np.max(peak_dnl)),
        "linearity_draws": np.size(peak_inl),
        "lsb_mv": float(np.mean(slope)) * 1e3,
    }


def curves(parameters, seed=DRAW_SEED):
    """The codes of one record of the sine and the INL and DNL of the same mismatch draw, for the datasheet."""
    rng = np.random.default_rng(seed)
    phase = 2 * np.pi * RECORD_BIN * np.arange(RECORD) / RECORD + RECORD_PHASE
    main, coarse, table = arrays(parameters, 1, rng)
    codes = convert(np.sqrt(2) * INPUT_RMS * np.cos(phase), main, coarse, table, parameters, phase, worst=True, rng=rng)
    inl, dnl, _ = errors(transitions(parameters, main, coarse, table))
    return {"codes": [int(value) for value in codes[0]], "signal_bin": RECORD_BIN, "inl_lsb": inl[0].tolist(),
            "dnl_lsb": dnl[0].tolist()}


def figures(folder, header, netlist):
    parameters = block_parameters(folder, header, netlist)
    found = parameter_figures(parameters) | summary(*sndr(parameters), *mismatch_linearity(parameters))
    (Path(folder) / "curves.json").write_text(json.dumps(curves(parameters)))
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    found["cpu_seconds"] = sum(entry.ru_utime + entry.ru_stime for entry in usage)
    return found


NOTES = (
    "model: comparator noise is an estimate from .noise, because ngspice has no periodic noise analysis",
    "model: comparator offsets are zero, as in the schematic without device mismatch",
    "model: V_ref1 over B1 takes the specification's 0.5 LSB spread limit as a worst-case profile, alternating from "
    "code to code, about the drop of the reservoir block simulation",
    f"model: sndr_db is the lowest of {SNDR_DRAWS} seeded capacitor-mismatch draws, with kT/C and comparator noise "
    "drawn per conversion",
    f"model: inl_lsb and dnl_lsb are the {THREE_SIGMA} over {LINEARITY_DRAWS} seeded draws of capacitor mismatch, "
    "untrimmed, against a least-squares line",
)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    options = parser.parse_args(argv)

    def found():
        header, netlist = measure.signoff_files()
        for note in NOTES:
            print(note)
        return figures(options.folder.resolve(), header, netlist)

    return measure.report(found)


if __name__ == "__main__":
    sys.exit(main())
