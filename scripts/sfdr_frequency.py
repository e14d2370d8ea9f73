"""SFDR against input frequency: transistors and the model at the same tones, one corner."""

import os
import sys

import model_bench
import sitar_measure as measure
from sitar_spice import clock_sources, run_decks

PERIOD = model_bench.PERIOD
WINDOWS = 100
# 0.1, 0.9, 1.9, 2.9, 3.9 and 4.9 GHz, coherent over 100 held samples
TONES = [1, 9, 19, 29, 39, 49]
FIRST_HOLD = model_bench.FIRST_HOLD
STOP = 35.2e-9


def table(rows):
    lines = ["# tone_ghz  transistor_sfdr_db  model_sfdr_db"]
    lines += [f"{tone:.1f}  {transistor:.2f}  {model:.2f}" for tone, transistor, model in rows]
    return "\n".join(lines) + "\n"


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        parameters, _runs = model_bench.fit(folder)
        deck, _includes, _cells = model_bench.deck_maker()
        decks = [(f"sweep{cycles}",
                  deck(f"{cycles}/100 x 10 GHz tone", model_bench.tone(cycles / (WINDOWS * PERIOD)),
                       clock_sources(),
                       model_bench.ENABLED,
                       model_bench.TONE_CONTROL.format(cycles=f"_sweep{cycles}", stop=STOP)))
                 for cycles in TONES]
        run_decks(folder, decks)
        model = model_bench.run_model(folder, "model_frequency", parameters,
                                      [(cycles, WINDOWS) for cycles in TONES])
        rows = []
        for cycles in TONES:
            reads = model_bench.held(folder, f"tone_sweep{cycles}_out.txt", FIRST_HOLD, WINDOWS)
            rows.append((cycles / (WINDOWS * PERIOD) / 1e9, measure.sfdr_db(reads, cycles),
                         measure.sfdr_db(model[(cycles, WINDOWS)], cycles)))
    except (measure.MeasureError, OSError) as error:
        print(f"sfdr_frequency: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "sfdr_frequency.txt"), "w") as handle:
        handle.write(table(rows))
    for key, value in parameters.items():
        print(f"model_{key.lower()} = {value:.6g}")
    for tone, transistor, model_sfdr in rows:
        label = f"{tone:.1f}".replace(".", "p")
        print(f"transistor_{label}_db = {transistor:.2f}")
        print(f"model_{label}_db = {model_sfdr:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
