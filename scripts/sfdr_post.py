"""Figures of the sfdr bench: held-sample SINAD and SFDR, active power."""

import os
import sys

import sitar_measure as measure

PERIOD = 100e-12
CYCLES = 29
WINDOWS = 64
# The first recorded hold phase starts at the pins 60 ps into the 251st clock
# period, after the thermal settling. The comparator pair decides 50 ps after
# each hold edge; the rows read the held output 10 ps and 1 ps before that,
# and the later read is the value that the comparators take.
FIRST_HOLD = 25.06e-9
DECISION = 50e-12
READS = (40e-12, DECISION - 1e-12)

def figures(folder):
    table = measure.read_columns(os.path.join(folder, "sfdr_out.txt"), 4)
    time, vout, vin = table[:, 0], table[:, 1], table[:, 3]
    reads = measure.hold_reads(time, vout, PERIOD, FIRST_HOLD, READS, WINDOWS)
    supplies = measure.read_figures(os.path.join(folder, "run.log"),
                                    ["supply_vcc_w", "supply_vddl_w", "supply_iref_w"])
    power = sum(measure.magnitude(value) for value in supplies.values())

    pins = measure.hold_reads(time, vin, PERIOD, FIRST_HOLD, (0.0,), WINDOWS)
    pin_amplitude, _ = measure.sine_fit(pins[:, 0], CYCLES)
    out_amplitude, _ = measure.sine_fit(reads[:, -1], CYCLES)
    sfdr, spur = measure.worst_spur(reads[:, -1], CYCLES)
    start, end = measure.held_window(time, vout, PERIOD, FIRST_HOLD, READS[-1], WINDOWS,
                                     out_amplitude)
    return {
        "hold_sinad_db": measure.hold_sinad_db(reads, CYCLES),
        "sfdr_db": sfdr,
        "sfdr_spur_bin": spur,
        "power_mw": power * 1e3,
        "vin_mvppd": 2e3 * pin_amplitude,
        "vout_mvppd": 2e3 * out_amplitude,
        "window_start_ps": start * 1e12,
        "window_end_ps": end * 1e12,
    }


def main():
    return measure.report("sfdr_post", figures)


if __name__ == "__main__":
    sys.exit(main())
