"""Figures of the ac bench: track bandwidth from a step at the source, hold feedthrough at 5 GHz."""

import os
import sys

import numpy as np

import sitar_measure as measure

TONE = 5e9
# The source steps at 1 ns from the static operating point; a line fitted
# over the record before the step removes any slow drift.
STEP_START = 0.95e-9
STEP_STOP = 2.55e-9
BASELINE = (0.2e-9, 0.95e-9)
# The clock stops in hold at the pins at 1.96 ns; the first 100 ps after it
# are left out so that the fit sees only the held output.
HOLD_START = 2.06e-9
HOLD_STOP = 2.98e-9


def figures(folder):
    step = measure.read_columns(os.path.join(folder, "step_out.txt"), 4)
    frequency, gain = measure.step_response(step[:, 0], step[:, 1], step[:, 3],
                                            STEP_START, STEP_STOP, points=800,
                                            baseline=BASELINE)
    bandwidth = measure.bandwidth_hz(frequency, gain)
    track_gain = float(np.interp(TONE, frequency, gain))

    record = measure.read_columns(os.path.join(folder, "ft_out.txt"), 4)
    time, vout, vsource = record[:, 0], record[:, 1], record[:, 3]
    held = measure.tone_in_hold(time, vout, TONE, HOLD_START, HOLD_STOP)
    source = measure.tone_in_hold(time, vsource, TONE, HOLD_START, HOLD_STOP)
    return {
        "bw_track_ghz": bandwidth / 1e9,
        "gain_db": 20 * np.log10(gain[0]),
        "feedthrough_db": measure.ratio_db(held, source * track_gain),
    }


def main():
    return measure.report("ac_post", figures)


if __name__ == "__main__":
    sys.exit(main())
