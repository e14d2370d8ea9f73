"""logic bench: the sequencer's self-checking testbench around the model, and its reset test, in Icarus."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# top, sources, the counts that its log must hold, and the count that its
# finding lines add up to
BENCHES = [
    ("sitar_seq_tb", ["benches/logic/sitar_seq_tb.sv", "rtl/sitar_seq.sv", "rtl/sitar_model.sv"],
     ["checks", "failures"], "failures"),
    ("sitar_seq_reset_tb", ["benches/logic/sitar_seq_reset_tb.sv", "rtl/sitar_seq.sv"],
     ["reset_samples", "unknown_outputs"], "unknown_outputs"),
]

# counts of things looked at, which must not be zero
LOOKED_AT = ("checks", "reset_samples")

ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")
FINDING = re.compile(r"^(FAIL|UNKNOWN) ")
SIMULATOR_ERROR = re.compile(r"^\s*(ERROR|FATAL|Error)\b|\$fatal|internal error", re.IGNORECASE)


class LogicError(RuntimeError):
    pass


def read_counts(text, names):
    """Each name's count, printed exactly once as `name = N` with N a whole number."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = ASSIGNMENT.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), match.group(2).strip()
        if name in found:
            raise LogicError(f"line {number}: {name} printed twice")
        if not re.fullmatch(r"[0-9]+", value):
            raise LogicError(f"line {number}: {name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"no count for {', '.join(missing)}")
    empty = [name for name in names if name in LOOKED_AT and found[name] == 0]
    if empty:
        raise LogicError(f"nothing was looked at: {', '.join(empty)} = 0")
    return found


def findings(text, counts, name):
    """The testbench's line for each failed check or unknown output, as many as it counted."""
    lines = [line for line in text.splitlines() if FINDING.match(line)]
    if len(lines) != counts[name]:
        raise LogicError(f"{name} = {counts[name]}, but {len(lines)} lines name a finding")
    return lines


def simulator_errors(text):
    return [line for line in text.splitlines() if SIMULATOR_ERROR.search(line)]


def simulate(top, sources, folder):
    """Compile and run one testbench; its output, or LogicError if either step fails."""
    binary = os.path.join(folder, f"{top}.vvp")
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", binary]
    command += [os.path.join(ROOT, source) for source in sources]
    try:
        compiled = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"iverilog: {error}") from error
    if compiled.returncode != 0:
        raise LogicError(f"iverilog {top} exited with {compiled.returncode}: {compiled.stderr.strip()}")

    try:
        ran = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, cwd=folder)
    except OSError as error:
        raise LogicError(f"vvp: {error}") from error
    output = ran.stdout + ran.stderr
    with open(os.path.join(folder, f"{top}.log"), "w") as handle:
        handle.write(output)
    if ran.returncode != 0:
        raise LogicError(f"vvp {top} exited with {ran.returncode}")
    errors = simulator_errors(output)
    if errors:
        raise LogicError(f"vvp {top}: {errors[0]}")
    return output


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    counts = {}
    try:
        os.makedirs(folder, exist_ok=True)
        for top, sources, names, total in BENCHES:
            output = simulate(top, sources, folder)
            counts.update(read_counts(output, names))
            for line in findings(output, counts, total):
                print(line)
    except (LogicError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for _top, _sources, names, _total in BENCHES:
        for name in names:
            print(f"{name} = {counts[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
