"""Figures of the emitter-degeneration bench: the macro's track bandwidth and the input stage's."""

import os
import sys

import numpy as np

import sitar_measure as measure
from ac_post import BASELINE, STEP_START, STEP_STOP

POINTS = 800
STAGE_FREQUENCIES = (20e9, 40e9)


def responses(folder):
    """Frequency, the macro's response from the source and the input stage's from the pins."""
    step = measure.read_columns(os.path.join(folder, "step_out.txt"), 8)
    time = step[:, 0]
    curves = {}
    for name, response, stimulus in (("out", 1, 3), ("stage", 5, 7)):
        frequency, gain = measure.step_response(time, step[:, response], step[:, stimulus],
                                                STEP_START, STEP_STOP, points=POINTS,
                                                baseline=BASELINE)
        curves[name] = gain
    return frequency, curves


def stage_level_db(frequency, gain, at):
    """Stage response at one frequency relative to its low-frequency gain."""
    return 20 * np.log10(float(np.interp(at, frequency, gain)) / gain[0])


def figures(folder):
    # The stage stays within 3 dB of its low-frequency gain far beyond the
    # macro's bandwidth, so its level at two frequencies stands for its width.
    frequency, curves = responses(folder)
    return {
        "bw_track_ghz": measure.bandwidth_hz(frequency, curves["out"]) / 1e9,
        "gain_db": 20 * np.log10(curves["out"][0]),
        "stage_gain_db": 20 * np.log10(curves["stage"][0]),
        **{f"stage_{at / 1e9:g}g_db": stage_level_db(frequency, curves["stage"], at)
           for at in STAGE_FREQUENCIES},
    }


def main():
    return measure.report("ed_zero_post", figures)


if __name__ == "__main__":
    sys.exit(main())
