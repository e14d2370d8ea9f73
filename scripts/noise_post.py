"""Figures of the noise benches: the rppd check against 4kTR, and the track path's noise."""

import math
import os
import sys

import numpy as np

import sitar_measure as measure

BOLTZMANN = 1.380649e-23
FULL_SCALE_VPPD = 0.3
HOLD_FARAD = 175e-15
LOW = 1e6
BANDS = (5e9, 10e9, 100e9)
# the resistor's density is compared with 4kTR where 1/f noise is long gone
CHECK_FREQUENCY = 1e9
CHECK_TOLERANCE = 0.1


def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise measure.MeasureError("SIGNOFF_TEMP is not set")
    return float(value) + 273.15


def spectrum(path):
    record = measure.read_columns(path, 2)
    return record[:, 0], record[:, 1]


def rppd_figures(folder):
    """Noise density of one rppd over that of an ideal resistor of its value."""
    ohm = measure.read_figures(os.path.join(folder, "run.log"), ["rppd_ohm"])["rppd_ohm"]
    if ohm <= 0:
        raise measure.MeasureError(f"rppd resistance {ohm} ohm")
    frequency, density = spectrum(os.path.join(folder, "rppd_noise_out.txt"))
    found = float(np.interp(CHECK_FREQUENCY, frequency, density))
    thermal = math.sqrt(4 * BOLTZMANN * temperature() * ohm)
    ratio = (found / thermal) ** 2
    if abs(ratio - 1) > CHECK_TOLERANCE:
        raise measure.MeasureError(f"rppd noise is {ratio:.3f} x 4kTR, so .noise misses the resistors")
    return {"rppd_ohm": ohm, "rppd_density_nv": found * 1e9,
            "thermal_density_nv": thermal * 1e9, "rppd_noise_ratio": ratio}


def sparse_solver(log):
    """KLU gives wrong .noise results, so only the sparse solver's runs count."""
    try:
        with open(log) as handle:
            solvers = [line for line in handle if "Direct Linear Solver" in line]
    except OSError as error:
        raise measure.MeasureError(f"cannot read {log}: {error}") from error
    if not solvers or any("SPARSE" not in line for line in solvers):
        raise measure.MeasureError(f"{log}: not run on the sparse solver")


def track_figures(folder):
    """Integrated output noise, referred to the pins, beside kT/C of the hold capacitors."""
    sparse_solver(os.path.join(folder, "run.log"))
    logged = measure.read_figures(os.path.join(folder, "run.log"),
                                  ["gain_out", "gain_hold", "onoise_total_v"])
    gain_out, gain_hold = logged["gain_out"], logged["gain_hold"]
    if gain_out <= 0 or gain_hold <= 0:
        raise measure.MeasureError("no gain from the pins")
    frequency, density = spectrum(os.path.join(folder, "noise_out.txt"))

    # own integral against ngspice's over the whole sweep
    whole = measure.integrated_noise(frequency, density, frequency[0], frequency[-1])
    if abs(whole / logged["onoise_total_v"] - 1) > 0.02:
        raise measure.MeasureError(f"integral {whole:.4g} V against ngspice's "
                                   f"{logged['onoise_total_v']:.4g} V")

    signal = FULL_SCALE_VPPD / 2 / math.sqrt(2)
    figures = {"gain_out": gain_out, "gain_hold": gain_hold}
    for high in BANDS:
        label = f"{high / 1e9:g}g"
        output = measure.integrated_noise(frequency, density, LOW, high)
        pins = output / gain_out
        figures[f"out_noise_{label}_uv"] = output * 1e6
        figures[f"in_noise_{label}_uv"] = pins * 1e6
        figures[f"snr_{label}_db"] = 20 * math.log10(signal / pins)

    # both sides' kT/C, at the hold nodes and referred to the pins
    hold = math.sqrt(2 * BOLTZMANN * temperature() / HOLD_FARAD)
    figures["ktc_hold_uv"] = hold * 1e6
    figures["ktc_in_uv"] = hold / gain_hold * 1e6
    figures["snr_ktc_db"] = 20 * math.log10(signal * gain_hold / hold)
    return figures


def main():
    kinds = {"rppd": rppd_figures, "track": track_figures}
    if len(sys.argv) != 2 or sys.argv[1] not in kinds:
        print(f"usage: noise_post.py {'|'.join(kinds)}", file=sys.stderr)
        return 2
    return measure.report("noise_post", kinds[sys.argv[1]])


if __name__ == "__main__":
    sys.exit(main())
