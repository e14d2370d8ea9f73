"""Running ngspice decks written by the command benches."""

import os
import re
import subprocess

import sitar_measure as measure
from sitar_measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# A failed operating point is reported but the run goes on from a transient
# start, so it counts as a failure too.
FAILURE = re.compile(r"^\s*error|simulation interrupted|timestep too small|no such vector|"
                     r"could not be simulated|op failed|dc solution failed",
                     re.IGNORECASE)
NODE = re.compile(r"^([A-Za-z0-9_.#]+)\s*=\s*([-+0-9.eE]+)\s*$")


def run_deck(folder, name, text):
    """Write and run one deck in folder; any ngspice error fails the bench."""
    return run_decks(folder, [(name, text)])[0]


def run_decks(folder, decks):
    """Write and run (name, text) decks side by side, one ngspice each; returns their logs."""
    started = []
    for name, text in decks:
        path = os.path.join(folder, name + ".sp")
        with open(path, "w") as handle:
            handle.write(text)
        log = os.path.join(folder, name + ".log")
        with open(log, "w") as handle:
            started.append((name, log, subprocess.Popen(["ngspice", "-b", path], cwd=folder,
                                                        stdout=handle, stderr=subprocess.STDOUT)))
    failures = []
    for name, log, process in started:
        code = process.wait()
        with open(log) as handle:
            errors = [line.strip() for line in handle if FAILURE.search(line)]
        if code != 0 or errors:
            failures.append(f"{name} failed ({code}): {'; '.join(errors[:3])}")
    if failures:
        raise MeasureError("; ".join(failures))
    return [log for _name, log, _process in started]


def bench_includes(header, cells=None):
    """Include lines shared by the command benches."""
    lines = [f".include {header}"]
    if cells:
        lines.append(f".include {cells}")
    lines += [f".include {ROOT}/ip/sitar.sp",
              f".include {ROOT}/benches/lib/comparator.sp",
              f".include {ROOT}/benches/lib/fixture.sp",
              ".param vcm={vdd-0.3}"]
    return "\n".join(lines)


def clock_sources(track_first=False):
    """10 GHz clock from 50 ohm with 20 ps edges; it starts in hold unless asked."""
    low, high = "{vcm-0.15}", "{vcm+0.15}"
    first, second = (high, low) if track_first else (low, high)
    return "\n".join([f"VCKP ckp_s 0 pulse({first} {second} 0 20p 20p 30p 100p)",
                      f"VCKN ckn_s 0 pulse({second} {first} 0 20p 20p 30p 100p)",
                      "RCKP ckp_s ckp 50",
                      "RCKN ckn_s ckn 50"])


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


def hbt_records(devices, prefix="hbt"):
    """Save and write lines for every HBT's collector, emitter and current."""
    saves, writes = [], []
    for index, (device, collector, _base, emitter) in enumerate(devices):
        saves.append(f"@{device}[ic]")
        emitter_voltage = "0" if emitter == "0" else f"v({emitter})"
        writes.append(f"let vce{index} = v({collector}) - {emitter_voltage}")
        writes.append(f"let ic{index} = @{device}[ic]")
        writes.append(f"wrdata {prefix}{index}.txt vce{index} ic{index}")
        for node in (collector, emitter):
            if node != "0":
                saves.append(f"v({node})")
    return " ".join(dict.fromkeys(saves)), "\n".join(writes)


def conducting_vce(folder, devices, prefix, start, threshold):
    """Highest Vce from `start` on of each device that conducted above threshold.

    Reads the records that hbt_records wrote and removes them, because they are
    about 3 MB each and the fault runs copy the build folder. Returns
    {device: Vce}, leaving out devices that never conducted.
    """
    worst = {}
    for index, (device, *_nodes) in enumerate(devices):
        path = os.path.join(folder, f"{prefix}{index}.txt")
        record = measure.read_columns(path, 4)
        os.remove(path)
        record = record[record[:, 0] >= start]
        value = measure.worst_vce(record[:, 1], record[:, 3], threshold)
        if value is not None:
            worst[device] = value
    return worst
