"""Figures of the sfdr bench: held-sample SINAD and SFDR, active power."""

import os
import sys

import sitar_measure as measure

PERIOD = 100e-12
CYCLES = 29
WINDOWS = 64
# The hold phase starts at the pins 60 ps into each clock period, and the
# record starts with the first one after the thermal settling. The comparator
# pair decides 50 ps after each hold edge; the rows read the held output 10 ps
# and 1 ps before that, and the later read is the value that the comparators
# take.
HOLD_EDGE = 60e-12
DECISION = 50e-12
READS = (40e-12, DECISION - 1e-12)
# The halves' fit takes the tone and its harmonics up to the fifth. At 29/64
# these fold at least five bins of 64 apart, which 32 samples tell apart well;
# the sixth and seventh would land next to the fifth and fourth.
HALF_ORDERS = (1, 2, 3, 4, 5)


def first_hold(log):
    """Hold edge that opens the record, from the settling time that the deck echoes."""
    settle = measure.read_figures(log, ["settle_s"])["settle_s"]
    periods = settle / PERIOD
    if settle <= 0 or abs(periods - round(periods)) > 1e-3:
        raise measure.MeasureError(f"settling of {settle:g} s is not a whole number of clock periods")
    return round(periods) * PERIOD + HOLD_EDGE


def figures(folder):
    log = os.path.join(folder, "run.log")
    start = first_hold(log)
    table = measure.read_columns(os.path.join(folder, "sfdr_out.txt"), 4)
    time, vout, vin = table[:, 0], table[:, 1], table[:, 3]
    reads = measure.hold_reads(time, vout, PERIOD, start, READS, WINDOWS)
    supplies = measure.read_figures(log, ["supply_vcc_w", "supply_vddl_w", "supply_iref_w"])
    power = sum(measure.magnitude(value) for value in supplies.values())

    pins = measure.hold_reads(time, vin, PERIOD, start, (0.0,), WINDOWS)
    pin_amplitude, _ = measure.sine_fit(pins[:, 0], CYCLES)
    out_amplitude, _ = measure.sine_fit(reads[:, -1], CYCLES)
    sfdr, spur = measure.worst_spur(reads[:, -1], CYCLES)
    first_half, second_half = measure.half_sfdrs(reads[:, -1], CYCLES, HALF_ORDERS)
    window_start, window_end = measure.held_window(time, vout, PERIOD, start, READS[-1], WINDOWS,
                                                   out_amplitude)
    return {
        "hold_sinad_db": measure.hold_sinad_db(reads, CYCLES),
        "sfdr_db": sfdr,
        "sfdr_spur_bin": spur,
        "sfdr_first_half_db": first_half,
        "sfdr_second_half_db": second_half,
        "sfdr_halves_db": abs(first_half - second_half),
        "power_mw": power * 1e3,
        "vin_mvppd": 2e3 * pin_amplitude,
        "vout_mvppd": 2e3 * out_amplitude,
        "window_start_ps": window_start * 1e12,
        "window_end_ps": window_end * 1e12,
    }


def main():
    return measure.report("sfdr_post", figures)


if __name__ == "__main__":
    sys.exit(main())
