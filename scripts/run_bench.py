"""Run a plain bench deck as a command bench, with a fallback start when its operating point fails."""

import argparse
import os
import subprocess
import sys

import sitar_measure as measure
from sitar_spice import environment, run_with_fallback


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("decks", nargs="+")
    parser.add_argument("--post", help="measurement script run on the results")
    parser.add_argument("--include", action="append", default=[],
                        help="schematic of a block that the run's cells leave out")
    options = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        header, cells = environment()
        runs = []
        for deck in options.decks:
            with open(deck) as handle:
                title, body = handle.read().split("\n", 1)
            extra = "".join(f".include {os.path.abspath(path)}\n" for path in options.include)
            text = f"{title}\n.include {{header}}\n.include {cells}\n{extra}{body}"
            name = os.path.splitext(os.path.basename(deck))[0]
            runs.append((name,) + run_with_fallback(folder, name, text, header))
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"run_bench: {error}", file=sys.stderr)
        return 1

    fallbacks = 0
    for name, log, start in runs:
        if start != "own":
            fallbacks += 1
            print(f"note: {name} started from the {start}")
        with open(log) as handle:
            for line in handle:
                if measure.FIGURE.match(line):
                    print(line.strip())
    print(f"op_fallback = {fallbacks}")
    if options.post:
        done = subprocess.run([sys.executable, options.post], capture_output=True, text=True)
        sys.stdout.write(done.stdout)
        sys.stderr.write(done.stderr)
        return done.returncode
    return 0


if __name__ == "__main__":
    sys.exit(main())
