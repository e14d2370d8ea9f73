"""Running ngspice decks written by the command benches."""

import os
import re
import subprocess

from sitar_measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAILURE = re.compile(r"^\s*error|simulation interrupted|timestep too small|no such vector",
                     re.IGNORECASE)


def run_deck(folder, name, text):
    """Write and run one deck in folder; any ngspice error fails the bench."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    with open(log) as handle:
        errors = [line.strip() for line in handle if FAILURE.search(line)]
    if done.returncode != 0 or errors:
        raise MeasureError(f"{name} failed ({done.returncode}): {'; '.join(errors[:3])}")
    return log


def environment():
    """Header and cell netlist that signoff hands a command bench."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set") from error


def macro_texts(cells):
    """Cell netlist and the top level, the sources of the macro's hierarchy."""
    texts = []
    for path in (cells, os.path.join(ROOT, "ip", "sitar.sp")):
        try:
            with open(path) as handle:
                texts.append(handle.read())
        except OSError as error:
            raise MeasureError(f"cannot read {path}: {error}") from error
    return texts


def hbt_records(devices):
    """Save and write lines for every HBT's collector, emitter and current."""
    saves, writes = [], []
    for index, (device, collector, _base, emitter) in enumerate(devices):
        saves.append(f"@{device}[ic]")
        writes.append(f"let vce{index} = v({collector}) - v({emitter})")
        writes.append(f"let ic{index} = @{device}[ic]")
        writes.append(f"wrdata hbt{index}.txt vce{index} ic{index}")
        for node in (collector, emitter):
            if node != "0":
                saves.append(f"v({node})")
    return " ".join(dict.fromkeys(saves)), "\n".join(writes)
