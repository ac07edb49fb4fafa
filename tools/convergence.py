"""Reruns a command bench's deck from a signoff sim run folder with tighter simulator settings, and prints the
bench's figures for each setting beside those of the configuration."""

import argparse
import concurrent.futures
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sapquell import idle, measure, ngspice, power, powerup  # noqa: E402

VARIANTS = {
    "configuration": (None, None),
    "bypass off": ("bypass=0", None),
    "xtrtol 1, bypass off": ("xtrtol=1 bypass=0", None),
    "xtrtol 1, bypass off, step a tenth": ("xtrtol=1 bypass=0", 10),
}


def sampler_idle(folder, original):
    return idle.figures(measure.read_table(folder / "idle.txt"))


def first_conversions(folder, original):
    ramp = powerup.ramp_of(original.name.rsplit("_", 1)[1]) if "ramp_ns" in original.name else powerup.RAMP
    _, events, _ = powerup.schedule(ramp)
    return powerup.figures(powerup.conversions(measure.read_table(folder / "powerup.txt")), events)


def supply_power(folder, original):
    tables = [measure.read_table(run / "power.txt") for run in sorted(folder.glob("run*"))]
    found = power.figures(tables, count=1)
    return {key: value for key, value in found.items() if key.endswith("_uw") or key.startswith("code")}


BENCHES = {"sampler_idle": sampler_idle, "powerup": first_conversions, "power": supply_power}


def decks(folder):
    """The decks of a run folder: its own run.sp, or one in each run subfolder under the folder's header."""
    if (folder / "run.sp").is_file():
        return [folder / "run.sp"]
    found = sorted(folder.glob("run*/run.sp"))
    if not found:
        raise measure.MeasureError(f"{folder} holds no run.sp")
    return found


def variant(folder, name, options, divide):
    """A copy of the run folder with the header's options changed and the largest time step divided."""
    target = folder.parent / f"{folder.name}-{name.replace(',', '').replace(' ', '_')}"
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(folder, target, symlinks=True)
    header = (target / "header.spice").read_text()
    lines = [line for line in header.splitlines() if line.startswith(".option")]
    if len(lines) != 1:
        raise measure.MeasureError(f"{folder / 'header.spice'} holds {len(lines)} .option lines, not one")
    words = {word.split("=")[0]: word for word in lines[0].split()[1:]}
    for word in (options or "").split():
        words[word.split("=")[0]] = word
    header = header.replace(lines[0], ".option " + " ".join(words.values()))
    (target / "header.spice").write_text(header)
    for path in decks(target):
        for table in path.parent.glob("*.txt"):
            table.unlink()
        deck = path.read_text().replace(str(folder) + "/", str(target) + "/")
        tran = [line for line in deck.splitlines() if line.startswith(".tran")]
        if len(tran) != 1:
            raise measure.MeasureError(f"{path} holds {len(tran)} .tran lines, not one")
        if divide:
            words = tran[0].split()
            if len(words) < 5:
                raise measure.MeasureError(f"the .tran line of {path} sets no largest step")
            words[1] = f"{ngspice_value(words[1]) / divide:.6g}"
            words[4] = f"{ngspice_value(words[4]) / divide:.6g}"
            deck = deck.replace(tran[0], " ".join(words))
        path.write_text(deck)
        # the sign-off tool's start-up settings, which ngspice also reads from the run folder
        (path.parent / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    return target


def ngspice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def study(bench, folder, name):
    """One line of the study: the bench's figures in one run folder under one setting."""
    changes, divide = VARIANTS[name]
    target = folder if changes is None and divide is None else variant(folder, name, changes, divide)
    seconds = ""
    if target != folder:
        runs = {path.parent: path.read_text() for path in decks(target)}
        seconds = f", {ngspice.run_all(runs, timeout=14400):.0f} CPU-seconds"
    found = BENCHES[bench](target, folder)
    shown = ", ".join(f"{key} {value:.6g}" for key, value in found.items())
    return f"{folder.name} | {name}{seconds} | {shown}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folders", type=Path, nargs="+", help="run folders that signoff sim left")
    parser.add_argument("--jobs", type=int, default=1, help="studies side by side")
    parser.add_argument("--setting", action="append", choices=sorted(VARIANTS),
                        help="settings to run, the configuration's among them (default: all)")
    options = parser.parse_args(argv)
    tasks = [(folder.resolve(), name) for folder in options.folders for name in options.setting or VARIANTS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        lines = list(pool.map(lambda task: study(options.bench, *task), tasks))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(measure.exit_status(main))
