"""Datasheet figures from recorded runs."""

import argparse
import math
import os
import sys

import numpy as np

import sitar_measure as measure
from sitar_measure import MeasureError

SCRIPTS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(SCRIPTS)
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_hot": "tab:red",
           "design": "black", "none": "tab:red", "half": "tab:blue", "double": "tab:green"}
WAKE_TIMES = ("t_bias_s", "t_clk_s", "t_ready_s", "t_clk_off_s", "t_bias_off_s")
WAKE_LABELS = ("EN_BIAS", "EN_CLK", "READY", "EN_CLK, READY low", "EN_BIAS low")
# the hold figure starts five clock cycles before the clock stops
HOLD_VIEW = (1.45e-9, 2.98e-9)
CLOCK_STOP = 1.96e-9
MAX_FREQUENCY = 100e9


# inputs

def step_gain(folder):
    """Frequency and track gain from the ac bench's step run, as ac_post takes them."""
    import ac_post
    step = measure.read_columns(os.path.join(folder, "step_out.txt"), 4)
    return measure.step_response(step[:, 0], step[:, 1], step[:, 3], ac_post.STEP_START,
                                 ac_post.STEP_STOP, points=800, baseline=ac_post.BASELINE)


def track_curve(folder):
    """Frequency, response normalised to its low-frequency gain in dB, and -3 dB frequency."""
    frequency, gain = step_gain(folder)
    bandwidth = measure.bandwidth_hz(frequency, gain)
    keep = (frequency > 0) & (frequency <= MAX_FREQUENCY)
    return frequency[keep], 20 * np.log10(gain[keep] / gain[0]), bandwidth


def hold_record(folder):
    """Time, output and the source scaled by the 5 GHz track gain, and the feedthrough in dB."""
    import ac_post
    feedthrough = ac_post.figures(folder)["feedthrough_db"]
    frequency, gain = step_gain(folder)
    track_gain = float(np.interp(ac_post.TONE, frequency, gain))
    record = measure.read_columns(os.path.join(folder, "ft_out.txt"), 4)
    view = (record[:, 0] >= HOLD_VIEW[0]) & (record[:, 0] <= HOLD_VIEW[1])
    if np.count_nonzero(view) < 100:
        raise MeasureError(f"{folder}: hold record does not cover the view")
    time, output = record[view, 0], record[view, 1]
    held = time >= ac_post.HOLD_START
    line = np.polyval(np.polyfit(time[held], output[held], 1), time[held])
    return (time, output, record[view, 3] * track_gain, feedthrough,
            (time[held], output[held] - line))


def wake_record(folder):
    """Time and differential output of the wake run, the enables' times and the settling."""
    record = measure.read_columns(os.path.join(folder, "wake_out.txt"), 2)
    times = measure.read_figures(os.path.join(folder, "wake.log"), list(WAKE_TIMES))
    figures = measure.read_figures(os.path.join(folder, "command.log"),
                                   ["wake_ns", "settled_out_mv"])
    marks = [times[name] for name in WAKE_TIMES]
    if not (record[0, 0] <= marks[0] and np.all(np.diff(marks) > 0) and marks[-1] <= record[-1, 0]):
        raise MeasureError(f"{folder}: enables out of order or outside the record")
    return record[:, 0], record[:, 1], dict(zip(WAKE_TIMES, marks)), figures


def read_sfdr_frequency(path):
    """Tone in GHz, transistor and model SFDR in dB, from '#' comments and rows of three numbers."""
    rows = []
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: expected three finite numbers")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two tones")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0) or table[0, 0] <= 0:
        raise MeasureError(f"{path}: tones are not positive and increasing")
    return table[:, 0], table[:, 1], table[:, 2]


# drawing

def figure(rows=1):
    # matplotlib is imported only where a figure is drawn, so that the
    # readers and their tests run without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9})
    if rows == 1:
        return plt.subplots(figsize=(6, 4), dpi=100)
    return plt.subplots(rows, 1, figsize=(6, 4), dpi=100, sharex=True,
                        gridspec_kw={"height_ratios": [2, 1]})


def save(fig, path, source, target="figures"):
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    fig.savefig(path, dpi=100, metadata={
        "Software": None,
        "Description": f"generated by make {target} (scripts/plot_datasheet.py) from {source}"})
    import matplotlib.pyplot as plt
    plt.close(fig)


def draw_track(runs, out):
    fig, axis = figure()
    for corner in CORNERS:
        frequency, level, bandwidth = track_curve(os.path.join(runs, corner))
        axis.semilogx(frequency / 1e9, level, color=COLOURS[corner],
                      label=f"{corner}, {bandwidth / 1e9:.1f} GHz")
    axis.axhline(-3, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlim(0.6, MAX_FREQUENCY / 1e9)
    axis.set_ylim(-12, 3)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("track response (dB, to low-frequency gain)")
    axis.set_title("Track-mode response from the 50 ohm source, extracted core")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower left")
    save(fig, out, "the ac bench's step run")


def draw_feedthrough(folder, out):
    time, output, source, feedthrough, (held_time, residual) = hold_record(folder)
    fig, (axis, zoom) = figure(rows=2)
    axis.plot(time * 1e9, source * 1e3, color="tab:blue", linewidth=0.8,
              label="source x 5 GHz track gain")
    axis.plot(time * 1e9, output * 1e3, color="black", label="output")
    for panel in (axis, zoom):
        panel.axvline(CLOCK_STOP * 1e9, color="grey", linestyle="--", linewidth=0.8)
        panel.grid(True, linewidth=0.3)
    axis.text(CLOCK_STOP * 1e9 + 0.02, 0.9, "clock stops in hold",
              transform=axis.get_xaxis_transform())
    axis.set_ylabel("OUTP - OUTN (mV)")
    axis.set_title(f"Hold feedthrough of a 5 GHz tone at tt, extracted core: {feedthrough:.1f} dB")
    axis.legend(loc="center right", fontsize=8, framealpha=0.9)
    zoom.plot(held_time * 1e9, residual * 1e3, color="black", linewidth=0.8)
    zoom.set_xlim(axis.get_xlim())
    zoom.set_xlabel("time (ns)")
    zoom.set_ylabel("held, less droop (mV)")
    save(fig, out, "the ac bench's hold run")


def draw_wake(folder, out):
    time, output, marks, figures = wake_record(folder)
    fig, axis = figure()
    axis.plot(time * 1e9, output * 1e3, color="black", linewidth=0.6)
    for index, (name, label) in enumerate(zip(WAKE_TIMES, WAKE_LABELS)):
        axis.axvline(marks[name] * 1e9, color="tab:blue", linestyle="--", linewidth=0.8)
        axis.text(marks[name] * 1e9 + 0.4, 0.94 - 0.07 * (index % 2), label,
                  transform=axis.get_xaxis_transform(), color="tab:blue", fontsize=8)
    settled = marks["t_bias_s"] * 1e9 + figures["wake_ns"]
    axis.axvline(settled, color="tab:red", linestyle=":", linewidth=0.8)
    axis.text(settled + 0.4, 0.1, f"within 1% {figures['wake_ns']:.1f} ns after EN_BIAS",
              transform=axis.get_xaxis_transform(), color="tab:red",
              bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})
    axis.axhline(figures["settled_out_mv"], color="grey", linewidth=0.5)
    axis.set_xlim(time[0] * 1e9, time[-1] * 1e9)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("OUTP - OUTN (mV)")
    axis.set_title("Wake-up from power-down at tt, static 75 mV at the pins, extracted core")
    axis.grid(True, linewidth=0.3)
    save(fig, out, "the wake bench")


def draw_sfdr(path, out):
    tone, transistors, model = read_sfdr_frequency(path)
    fig, axis = figure()
    axis.plot(tone, transistors, "o-", color="black", label="transistors, extracted core")
    axis.plot(tone, model, "s--", color="tab:blue", label="model")
    for level, style, place, label in ((40, "--", "bottom", "transistors, 40 dB at 4.53 GHz"),
                                       (38, ":", "top", "model, 38 dB from 0.1 to 4.9 GHz")):
        axis.axhline(level, color="grey", linestyle=style, linewidth=0.8)
        axis.text(tone[-1], level, label, ha="right", va=place, fontsize=8, color="grey")
    axis.set_xlabel("input frequency (GHz)")
    axis.set_ylabel("SFDR (dB)")
    axis.set_title("SFDR of a 300 mVppd tone at 10 GS/s")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower left")
    save(fig, out, os.path.relpath(path, ROOT))


def draw_ed_zero(runs, out_stage, out_track):
    import ed_zero
    import ed_zero_post
    with open(os.path.join(ROOT, "ip", "sitar_core.sp")) as handle:
        core = handle.read()
    curves = {}
    for name, factor in ed_zero.VARIANTS.items():
        frequency, gains = ed_zero_post.responses(os.path.join(runs, name, "spec", ed_zero.BENCH,
                                                               ed_zero.CORNER))
        curves[name] = (frequency, gains, ed_zero.variant(core, factor)[1])
    for key, out, title in (
            ("stage", out_stage, "Input stage, pins to XP/XN, schematic core, tt"),
            ("out", out_track, "Track response from the 50 ohm source, schematic core, tt")):
        fig, axis = figure()
        for name, (frequency, gains, farad) in curves.items():
            keep = (frequency > 0) & (frequency <= MAX_FREQUENCY)
            if key == "stage":
                level = ed_zero_post.stage_level_db(frequency, gains[key], 40e9)
                note = f"{level:+.1f} dB at 40 GHz"
            else:
                note = f"{measure.bandwidth_hz(frequency, gains[key]) / 1e9:.1f} GHz"
            axis.semilogx(frequency[keep] / 1e9, 20 * np.log10(gains[key][keep]),
                          color=COLOURS[name], label=f"C_ED {farad:.1f} fF ({name}), {note}")
        axis.set_xlim(0.6, MAX_FREQUENCY / 1e9)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel("gain (dB)")
        axis.set_title(title)
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(loc="lower left", fontsize=8)
        save(fig, out, "the ed_zero bench", "ed-zero")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="figure", required=True)
    for name, inputs in (("track", ["runs"]), ("feedthrough", ["folder"]), ("wake", ["folder"]),
                         ("sfdr", ["table"]), ("ed-zero", ["runs", "stage_out"])):
        command = commands.add_parser(name)
        for entry in inputs:
            command.add_argument(entry)
        command.add_argument("out")
    options = parser.parse_args()
    try:
        if options.figure == "track":
            draw_track(options.runs, options.out)
        elif options.figure == "feedthrough":
            draw_feedthrough(options.folder, options.out)
        elif options.figure == "wake":
            draw_wake(options.folder, options.out)
        elif options.figure == "sfdr":
            draw_sfdr(options.table, options.out)
        else:
            draw_ed_zero(options.runs, options.stage_out, options.out)
    except (MeasureError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
