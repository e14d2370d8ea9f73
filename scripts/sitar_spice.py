"""Running ngspice decks written by the command benches."""

import os
import re
import subprocess

from sitar_measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAILURE = re.compile(r"^\s*error|simulation interrupted|timestep too small|no such vector",
                     re.IGNORECASE)
# A run that stalls at its very first time steps failed at its start as well.
OP_FAILURE = re.compile(r"operating point could not be simulated|transient op failed|"
                        r"initial timepoint|dc solution failed|"
                        r"timestep too small; time = [0-9.]+e-1[0-9],", re.IGNORECASE)
NODE = re.compile(r"^([A-Za-z0-9_.#]+)\s*=\s*([-+0-9.eE]+)\s*$")
CORNER_SECTIONS = (("cornerMOSlv", "mos_tt"), ("cornerMOShv", "mos_tt"), ("cornerRES", "res_typ"),
                   ("cornerCAP", "cap_typ"), ("cornerHBT", "hbt_typ"), ("cornerDIO", "dio_tt"))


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


def nominal_header(text, typical, supplies=False):
    """The run's header without mismatch; with typical process and 27 C, and
    the typical supplies, if asked."""
    lines = []
    for line in text.splitlines():
        lower = line.lower()
        if lower.startswith(".lib"):
            line = line.replace("_mismatch", "")
            if typical:
                for library, section in CORNER_SECTIONS:
                    if library in line:
                        line = f"{line.split()[0]} {line.split()[1]} {section}"
        elif typical and lower.startswith(".temp"):
            line = ".temp 27"
        elif supplies and lower.startswith(".param vdd="):
            line = ".param vdd=3.3"
        elif supplies and lower.startswith(".param vdig="):
            line = ".param vdig=1.2"
        lines.append(line)
    return "\n".join(lines) + "\n"


def split_control(text):
    start = text.lower().index(".control")
    stop = text.lower().index(".endc") + len(".endc")
    return text[:start], text[start:stop], text[stop:]


XSPICE = re.compile(r"^(a\S*\s|\.model\s+\S+\s+(adc_bridge|dac_bridge|d_cosim|d_or))", re.IGNORECASE)


def without_xspice(netlist, replacements):
    """The netlist with its XSPICE instances and models replaced by plain sources."""
    kept = [line for line in netlist.splitlines() if not XSPICE.match(line)]
    return "\n".join(kept) + "\n" + replacements + "\n"


def run_with_fallback(folder, name, text, header, digital_levels=""):
    """Run a transient deck; if its operating point fails, start it from a nearby one.

    The nearby operating point is solved first without mismatch, then at
    typical process and 27 C, then at the typical corner. Its node voltages become .ic
    lines, which hold the nodes for the run's own operating point and release
    them when the transient starts. Starting with uic instead stalls at the
    first time step. Returns the log path and the source of the start.
    """
    try:
        return run_deck(folder, name, text.replace("{header}", header)), "own"
    except MeasureError as error:
        with open(os.path.join(folder, name + ".log")) as handle:
            if not OP_FAILURE.search(handle.read()):
                raise error
    with open(header) as handle:
        header_text = handle.read()
    before, _control, after = split_control(text)
    starts = ((False, False, "without mismatch"), (True, False, "typical, 27 C"),
              (True, True, "typical corner, 3.3 V"))
    for typical, supplies, label in starts:
        nominal = os.path.join(folder, f"{name}_start.spice")
        with open(nominal, "w") as handle:
            handle.write(nominal_header(header_text, typical, supplies))
        # XSPICE parts stop the operating point from converging, so the start
        # run replaces them by sources at their levels at time zero
        start = without_xspice(before, digital_levels) if digital_levels else before
        control = f".control\nop\nprint all > {name}_start.txt\n.endc"
        try:
            run_deck(folder, name + "_start", (start + control + after).replace("{header}", nominal))
        except MeasureError:
            continue
        conditions = []
        with open(os.path.join(folder, f"{name}_start.txt")) as handle:
            for line in handle:
                match = NODE.match(line.strip())
                # inner nodes only: the bench's own nodes follow their sources, and
                # an .ic on a bridge output stops XSPICE runs
                if match and "#" not in match.group(1) and "." in match.group(1):
                    conditions.append(f".ic v({match.group(1)})={match.group(2)}")
        if not conditions:
            raise MeasureError(f"{name}: no node voltages from the start run")
        with open(os.path.join(folder, f"{name}_ic.spice"), "w") as handle:
            handle.write("\n".join(conditions) + "\n")
        deck = text.replace("{header}", header + f"\n.include {name}_ic.spice")
        return run_deck(folder, name, deck), f"operating point {label}"
    raise MeasureError(f"{name}: no operating point, nor any start point")


def bench_includes(cells=None):
    """Include lines shared by the command benches; {header} stays a placeholder."""
    lines = [".include {header}"]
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


def hbt_records(devices):
    """Save and write lines for every HBT's collector, emitter and current."""
    saves, writes = [], []
    for index, (device, collector, _base, emitter) in enumerate(devices):
        saves.append(f"@{device}[ic]")
        emitter_voltage = "0" if emitter == "0" else f"v({emitter})"
        writes.append(f"let vce{index} = v({collector}) - {emitter_voltage}")
        writes.append(f"let ic{index} = @{device}[ic]")
        writes.append(f"wrdata hbt{index}.txt vce{index} ic{index}")
        for node in (collector, emitter):
            if node != "0":
                saves.append(f"v({node})")
    return " ".join(dict.fromkeys(saves)), "\n".join(writes)
