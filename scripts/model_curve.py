"""model_curve bench: the model's static curve from the model bench's track-mode block run alone."""

import os
import sys

import model_bench
import sitar_measure as measure
from sitar_spice import run_deck


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        deck, _includes, _cells = model_bench.deck_maker()
        run_deck(folder, "track", model_bench.track_deck(deck))
        gain, c3, quadrature = model_bench.track_curve(folder)
        sfdr = model_bench.curve_sfdr(gain, c3)
    except (measure.MeasureError, OSError) as error:
        print(f"model_curve: {error}", file=sys.stderr)
        return 1

    print(f"gain = {gain:.6f}")
    print(f"c3_per_v2 = {c3:.6f}")
    print(f"c3_quadrature = {quadrature:.4f}")
    print(f"sfdr_db = {sfdr:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
