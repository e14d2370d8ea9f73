"""Recorded runs outside CI: runs signoff sim for one record and keeps its output."""

import argparse
import glob
import hashlib
import os
import subprocess
import sys
from dataclasses import dataclass, field

import sitar_measure as measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "benches/records/records.toml"
SIGNOFF = "signoff/sitar.toml"
LOCKED = ["tt", "ss_cold", "ss_hot", "ff_hot"]
CROSSED = ["ss_cold_3v6", "ff_hot_3v0", "ff_cold_3v6", "rc_fast_hbt_slow", "rc_slow_hbt_fast",
           "sf_cold", "fs_hot"]


# make sfdr-settling runs the sfdr bench as it stands and again from the
# start in hold with the record from 25 ns. Its settling is kept only where
# its SFDR reads within 0.5 dB of that run's at every corner, with the
# record's halves within 1 dB.
SETTLE_REFERENCE = ["--at", "settle=25n", "--at", "balanced=0"]
SETTLE_MATCH_DB = 0.5
HALVES_DB = 1.0


@dataclass
class Run:
    config: str
    benches: list
    corners: list
    options: list = field(default_factory=list)
    # folder under the record's own, for records of more than one run
    label: str = ""
    # the wake and pd benches start two ngspice runs each
    cores: int = 1


RECORDS = {
    "crossed": [Run(CONFIG, ["ac", "dc", "stab", "pd", "level_shift", "overrange"], CROSSED)],
    "level_shift": [Run(CONFIG, ["level_shift"], ["sf_cold"])],
    "overrange": [Run(CONFIG, ["overrange"], ["tt", "ss_cold", "ff_hot"])],
    "figures": [Run(SIGNOFF, ["ac"], LOCKED, ["--samples", "0"], "ac"),
                Run(SIGNOFF, ["wake"], ["tt"], ["--samples", "0"], "wake", cores=2)],
    "schematic": [Run(SIGNOFF, ["ac", "sfdr", "dc"], LOCKED, ["--schematic", "--samples", "0"],
                      "ac_sfdr_dc"),
                  Run(SIGNOFF, ["pd"], LOCKED, ["--schematic", "--samples", "0"], "pd", cores=2)],
    "noise": [Run(CONFIG, ["rppd_noise", "noise"], ["tt"])],
    "sfdr_frequency": [Run(CONFIG, ["sfdr_frequency"], ["tt"])],
    "sfdr_settling": [Run(CONFIG, ["sfdr"], LOCKED, SETTLE_REFERENCE, "reference"),
                      Run(CONFIG, ["sfdr"], LOCKED, [], "bench")],
}
# records whose run leaves a table; the rest of the record is then kept as comments
TABLES = {"sfdr_frequency": "sfdr_frequency.txt"}

NOTES = {
    "sfdr_frequency": ["Extracted core at tt beside the model with this run's own fitted parameters."],
    "sfdr_settling": ["Extracted core. The sfdr bench as it stands, and its reference: the run started in",
                      "hold with the record from 25 ns. The difference is the bench's SFDR less the reference's."],
    "figures": ["Extracted core. scripts/plot_datasheet.py draws doc/figures/ from these runs."],
    "schematic": ["Core as schematic (--schematic), the datasheet's schematic column."],
    "noise": ["An estimate from .noise with the clock held in track, extracted core: ngspice's devices",
              "are silent in transient and it has no periodic noise analysis, so the noise of the",
              "clocked circuit is not simulated. rppd_noise compares one rppd's density with 4kTR.",
              "The 50 ohm source resistors are silent, so the figures are the macro's own noise.",
              "Bands start at 1 MHz. out_noise is differential at OUTP/OUTN, in_noise is referred",
              "to the pins by the 1 MHz gain, and snr is for a 300 mVppd full-scale sine. ktc is",
              "both sides' kT/C on 175 fF, at the hold nodes and referred to the pins."],
}


def digest(path):
    with open(path, "rb") as handle:
        return hashlib.sha256(handle.read()).hexdigest()[:16]


def netlists(out, label=""):
    """The cell netlist and corner header of every run, by their hashes."""
    lines = []
    prefix = f"{label} " if label else ""
    for cells in sorted(glob.glob(os.path.join(out, "spec", "*", "*", "cells.spice"))):
        run = os.path.relpath(os.path.dirname(cells), os.path.join(out, "spec"))
        header = os.path.join(os.path.dirname(cells), "header.spice")
        extra = f", header {digest(header)}" if os.path.exists(header) else ""
        lines.append(f"netlist {prefix}{run}: cells {digest(cells)}{extra}")
    return lines


def settling_runs(out, corners=LOCKED):
    """{corner: (settle_ns, sfdr_db, halves_db)} from the sfdr runs under out/spec/sfdr."""
    found = {}
    for log in sorted(glob.glob(os.path.join(out, "spec", "sfdr", "*", "run.log"))):
        folder = os.path.dirname(log)
        name = os.path.basename(folder)
        corner = max((corner for corner in corners if name == corner or name.startswith(corner + "_")),
                     key=len, default=None)
        if corner is None:
            raise measure.MeasureError(f"{folder}: not a run at {', '.join(corners)}")
        settle = measure.read_figures(log, ["settle_s"])["settle_s"]
        post = measure.read_figures(os.path.join(folder, "post.log"), ["sfdr_db", "sfdr_halves_db"])
        found[corner] = (settle * 1e9, post["sfdr_db"], post["sfdr_halves_db"])
    return found


def settling_table(reference, bench, corners=LOCKED, match=SETTLE_MATCH_DB, halves_limit=HALVES_DB):
    """Lines of the settling record, and whether the bench's settling is kept."""
    missing = [f"{corner} ({label})" for label, runs in (("reference", reference), ("bench", bench))
               for corner in corners if corner not in runs]
    if missing:
        raise measure.MeasureError(f"no sfdr run at {', '.join(missing)}")
    lines = ["corner    reference_db  settle_ns  bench_db  difference_db  bench_halves_db"]
    kept = True
    for corner in corners:
        _settle, full, _halves = reference[corner]
        settle, short, halves = bench[corner]
        difference = short - full
        kept = kept and abs(difference) <= match and halves <= halves_limit
        lines.append(f"{corner:<9} {full:>12.2f} {settle:>10.4g} {short:>9.2f} {difference:>+14.2f} "
                     f"{halves:>16.2f}")
    lines.append(f"bench's settling {'kept' if kept else 'not kept'}: within {match:g} dB of the reference "
                 f"and halves within {halves_limit:g} dB at every corner")
    return lines, kept


def command(run, jobs, out):
    return ["signoff", "sim", run.config, *run.benches, "--corner", ",".join(run.corners),
            *run.options, "-j", str(max(1, jobs // run.cores)), "--out", out]


def simulate(line):
    """Output of one signoff sim; None, with the reason on stderr, if it failed."""
    done = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        sys.stderr.write(done.stdout + done.stderr)
        print(f"record_runs: {' '.join(line)} failed ({done.returncode})", file=sys.stderr)
        return None
    return done.stdout


def output_folder(record, run):
    out = os.path.join(ROOT, "build", "records", record)
    return os.path.join(out, run.label) if run.label else out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("--jobs", type=int, default=4)
    options = parser.parse_args()
    runs = RECORDS[options.record]

    printed = []
    for run in runs:
        out = output_folder(options.record, run)
        line = command(run, options.jobs, out)
        text = simulate(line)
        if text is None:
            return 1
        printed.append((line, text, out))

    lines = [f"# generated by make {options.record.replace('_', '-')} (scripts/record_runs.py)"]
    lines += [f"# {note}" for note in NOTES.get(options.record, [])]
    for line, text, _out in printed:
        lines.append(f"# {' '.join(line[:-2])}")
        lines += text.splitlines()
    for _line, _text, out in printed:
        lines += netlists(out)
    if options.record == "sfdr_settling":
        try:
            table, _kept = settling_table(settling_runs(printed[0][2]), settling_runs(printed[1][2]))
        except measure.MeasureError as error:
            print(f"record_runs: {error}", file=sys.stderr)
            return 1
        lines += table
    if options.record not in TABLES:
        print("\n".join(lines))
        return 0

    tables = glob.glob(os.path.join(output_folder(options.record, runs[0]), "spec", "*", "*",
                                    TABLES[options.record]))
    if len(tables) != 1:
        print(f"record_runs: expected one {TABLES[options.record]} of the run", file=sys.stderr)
        return 1
    print("\n".join(line if line.startswith("#") else "# " + line for line in lines))
    with open(tables[0]) as handle:
        sys.stdout.write(handle.read())
    return 0


if __name__ == "__main__":
    sys.exit(main())
