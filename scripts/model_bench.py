"""model bench: block runs at the corner, the real-number model's fit, and its tone sweep."""

import cmath
import math
import os
import subprocess
import sys

import numpy as np

import ac_post
import sitar_measure as measure
import wake_bench
from sitar_spice import ROOT, bench_includes, clock_sources, environment, run_deck, run_decks

PERIOD = 100e-12
RECORD = 64
FIT_CYCLES = 23
CHECK_CYCLES = 29
READS = (40e-12, 49e-12)

# single tones from the running operating point, recorded from 25 ns
FIRST_HOLD = 25.06e-9

# One clocked run from the power-down state under the sequencer's timing
# gives tau_w and both tone records. EN_BIAS rises at 0.5 ns and EN_CLK at
# 10.5 ns with the 23/64 tone present, whose record starts 28 ns after the
# clock, once the macro has settled thermally. At 44.8 ns, a whole number of
# cycles, the tone changes to 29/64 at the same 300 mVppd, so the dissipation
# stays put, and its record starts 1 ns later, once the track path has
# settled electrically.
BIAS_ON = 0.5e-9
CLOCK_ON = 10.5e-9
FIT_HOLD = 38.36e-9
SWITCH = 44.8e-9
CHECK_HOLD = 45.86e-9
CLOCKED_STOP = 52.4e-9
SETTLING = 0.01

# g and c3 come from a 781 MHz tone with the clock held in track: slow for
# the track path, fast for the HBTs' heating.
TRACK_CYCLES = 5
TRACK_START = 25e-9
TRACK_POINTS = 3200

# 20 coherent tones from 0.1 to 4.9 GHz over 100 held samples
SWEEP = [cycles for cycles in range(1, 50, 2) if cycles % 5]
SWEEP_RECORD = 100
K_PROBE = 2.0

STROBED = """\
* comparator pair, deciding 50 ps after each hold edge at the pins
XSTB stp stn vccb sitar_strobe decide=110p"""

# The static curve is read with the comparator idle, as the ac and dc benches
# load the output, which also spares the strobe's time steps.
IDLE = """\
* comparator pair, strobe idle
VSTP stp 0 {vdd-1.35}
VSTN stn 0 {vdd-1.05}"""

TRACK_CLOCK = """\
* clock held in track
VCKP ckp_s 0 dc {vcm+0.15}
VCKN ckn_s 0 dc {vcm-0.15}
RCKP ckp_s ckp 50
RCKN ckn_s ckn 50"""

ENABLED = """\
VEB enb_s 0 {vdig}
VEC enc_s 0 {vdig}
REB enb_s en_bias 1k
REC enc_s en_clk 1k"""

# enables as the sequencer releases them, 10 ns apart
WAKING = f"""\
VXB en_bias_d 0 pwl(0 0 {BIAS_ON} 0 {BIAS_ON + 50e-12} {{vdig}})
VXC en_clk_d 0 pwl(0 0 {CLOCK_ON} 0 {CLOCK_ON + 50e-12} {{vdig}})
REB en_bias_d en_bias 100
REC en_clk_d en_clk 100
.include power_down_ic.spice"""

# With reltol=1e-4 the time step collapsed as the tails turned on, and gear
# stalled on the parked switch, as in the wake bench. The records of this run
# read 0.3 to 1.3 dB below the sfdr bench's (gear at 1e-4, from the running
# operating point) at 29/64; at tt and ff_hot the trapezoidal rule at 1e-4
# gave the same records within 0.01 dB, so the difference is not the
# tolerance.
WAKE_OPTIONS = ".option reltol=1e-3 method=trap"

TRACK_CONTROL = """\
save v(outp) v(outn) v(inp) v(inn)
tran 2p 31.5n 24n 10p
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
linearize vout vin
wrdata track_out.txt vout vin"""

TONE_CONTROL = """\
save v(outp) v(outn)
tran 0.5p {stop} 24n 2p
let vout = v(outp) - v(outn)
linearize vout
wrdata tone{cycles}_out.txt vout"""

CLOCKED_CONTROL = f"""\
save v(outp) v(outn) v(en_bias) v(en_clk)
tran 0.5p {CLOCKED_STOP} 0 2p
let vout = v(outp) - v(outn)
meas tran t_bias when v(en_bias)={{half}} rise=1
meas tran t_clk when v(en_clk)={{half}} rise=1
echo "t_bias_s = $&t_bias"
echo "t_clk_s = $&t_clk"
linearize vout
wrdata clocked_out.txt vout"""


def tone(frequency):
    """Source lines of one 300 mVppd tone at the pins."""
    return "\n".join(f"VIN{side} in{side.lower()}_s 0 dc {{vcm}} sin({{vcm}} {sign}0.15 {frequency} 0 0 0)"
                     for side, sign in (("P", ""), ("N", "-")))


def tone_pair(first, second, switch):
    """One tone until `switch`, then another; `first` runs whole cycles up to it."""
    lines = []
    for side, sign, other in (("P", "", "-"), ("N", "-", "")):
        node = f"in{side.lower()}"
        lines += [f"VIN{side} {node}_a 0 dc {{vcm}} sin({{vcm}} {sign}0.15 {first} 0 0 0)",
                  f"VIN{side}X {node}_b {node}_a sin(0 {other}0.15 {first} {switch} 0 0)",
                  f"VIN{side}Y {node}_s {node}_b sin(0 {sign}0.15 {second} {switch} 0 0)"]
    return "\n".join(lines)


# fits

def harmonics(time, value, start, window, cycles, points, orders=(1, 3)):
    """Complex amplitudes (cosine phasors) of a coherent record's harmonics."""
    grid = start + window * np.arange(points) / points
    if grid[-1] > time[-1] or grid[0] < time[0]:
        raise measure.MeasureError("harmonic window falls outside the record")
    spectrum = np.fft.rfft(np.interp(grid, time, value)) * 2 / points
    return [spectrum[cycles * order] for order in orders]


def static_curve(x1, y1, y3):
    """g and c3 of y = g (x + c3 x^3) from the input's fundamental and the output's first and third.

    The path's delay turns the fundamental by the angle of y1/x1 and the third
    harmonic by three times that angle; the part of y3 left in phase after
    that turn is g c3 A^3 / 4. Also returns that part's quadrature share.
    """
    amplitude = abs(x1)
    if amplitude == 0 or y1 == 0:
        raise measure.MeasureError("no tone in the track record")
    turn = (y1 / x1) / abs(y1 / x1)
    aligned = y3 / ((x1 / amplitude) ** 3 * turn ** 3)
    third = aligned.real
    gain = (abs(y1) - 3 * third) / amplitude
    quadrature = abs(aligned.imag) / max(abs(aligned), 1e-30)
    return gain, 4 * third / (gain * amplitude ** 3), quadrature


def third_phasor(samples, cycles):
    """Third harmonic of a coherent held record over its fundamental, in the fundamental's phase."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    spectrum = np.fft.fft(samples - samples.mean())
    fundamental = spectrum[cycles]
    if fundamental == 0:
        raise measure.MeasureError("no signal at the tone bin")
    third = spectrum[(3 * cycles) % count]
    return third / abs(fundamental) / (fundamental / abs(fundamental)) ** 3


def solve_k(target, at_zero, at_probe, probe):
    """Real k at which the model's third harmonic has the target's magnitude, linear in k.

    Returns the root nearest zero, or the k of the smallest magnitude when the
    target lies below every point of the line, with a flag that says which.
    """
    slope = (at_probe - at_zero) / probe
    curvature = abs(slope) ** 2
    if curvature == 0:
        raise measure.MeasureError("the model's third harmonic does not move with k")
    linear = 2 * (at_zero * slope.conjugate()).real
    constant = abs(at_zero) ** 2 - abs(target) ** 2
    discriminant = linear ** 2 - 4 * curvature * constant
    if discriminant < 0:
        return -linear / (2 * curvature), False
    roots = [(-linear + sign * math.sqrt(discriminant)) / (2 * curvature) for sign in (1, -1)]
    return min(roots, key=abs), True


def settled_sine(samples, cycles):
    """Offset and cosine and sine terms of a coherent held record, for any window index."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    phase = 2 * math.pi * cycles * np.arange(count) / count
    basis = np.column_stack([np.ones(count), np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)

    def at(index):
        angle = 2 * math.pi * cycles * np.asarray(index, dtype=float) / count
        return coefficients[0] + coefficients[1] * np.cos(angle) + coefficients[2] * np.sin(angle)

    return at, math.hypot(coefficients[1], coefficients[2])


def gain_settle_time(instants, reads, reference, amplitude, tolerance):
    """First instant after which every read stays within tolerance x amplitude of the settled sine.

    Returns None when the last read is still outside.
    """
    error = np.abs(np.asarray(reads) - np.asarray(reference)) / amplitude
    outside = np.nonzero(error > tolerance)[0]
    if outside.size and outside[-1] == error.size - 1:
        return None
    return instants[outside[-1] + 1] if outside.size else instants[0]


# model runs

def read_model(path):
    """Held samples per tone from the model testbench: {(cycles, count): array}."""
    records = {}
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if len(fields) != 4:
                    raise measure.MeasureError(f"{path}:{number}: garbled line")
                cycles, count, index = (int(field) for field in fields[:3])
                records.setdefault((cycles, count), []).append((index, float(fields[3])))
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    result = {}
    for key, values in records.items():
        values.sort()
        if [index for index, _ in values] != list(range(key[1])):
            raise measure.MeasureError(f"{path}: incomplete record for {key[0]}/{key[1]}")
        result[key] = np.array([value for _, value in values])
    if not result:
        raise measure.MeasureError(f"{path}: no held samples")
    return result


def run_model(folder, name, parameters, tones):
    """Compile and run the model testbench with the given parameters over (cycles, count) tones."""
    work = os.path.join(folder, name)
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "tones.txt"), "w") as handle:
        handle.writelines(f"{cycles} {count}\n" for cycles, count in tones)
    binary = os.path.join(work, "model.vvp")
    overrides = [f"-Psitar_model_sfdr_tb.{key}={value:.9g}" for key, value in parameters.items()]
    sources = [os.path.join(ROOT, "rtl", "sitar_model.sv"),
               os.path.join(ROOT, "benches", "model", "sitar_model_sfdr_tb.sv")]
    for command in (["iverilog", "-g2012", "-o", binary, *overrides, *sources],
                    ["vvp", "-n", binary]):
        done = subprocess.run(command, cwd=work, capture_output=True, text=True)
        if done.returncode != 0 or "error" in done.stdout.lower():
            raise measure.MeasureError(f"{command[0]}: {(done.stderr or done.stdout).strip()[:300]}")
    return read_model(os.path.join(work, "model_reads.txt"))


# transistor runs

def ac_deck(includes):
    with open(os.path.join(ROOT, "benches", "ac.sp")) as handle:
        text = handle.read()
    marker = ".include lib/blocks.sp"
    if text.count(marker) != 1:
        raise measure.MeasureError("benches/ac.sp: block include not found")
    return text.replace(marker, includes)


def held(folder, name, first_hold, windows=RECORD):
    """The later read of each hold window of a record."""
    record = measure.read_columns(os.path.join(folder, name), 2)
    return measure.hold_reads(record[:, 0], record[:, 1], PERIOD, first_hold, READS, windows)[:, -1]


def deck_maker():
    """Fills benches/model/model.sp for this corner's header and cells."""
    header, cells = environment()
    with open(os.path.join(ROOT, "benches", "model", "model.sp")) as handle:
        template = handle.read()
    includes = bench_includes(header, cells)

    def deck(title, source, clock, enables, control, strobe=STROBED, options=""):
        return template.format(title=title, includes=includes, options=options, tone=source,
                               clock=clock, enables=enables, control=control, strobe=strobe)

    return deck, includes, cells


def transistor_runs(folder):
    level = wake_bench.vdig()
    deck, includes, cells = deck_maker()
    _texts, parents, hbts, resistive = wake_bench.bench_nets(cells)

    fit_frequency = FIT_CYCLES / (RECORD * PERIOD)
    check_frequency = CHECK_CYCLES / (RECORD * PERIOD)
    if abs(fit_frequency * SWITCH - round(fit_frequency * SWITCH)) > 1e-6:
        raise measure.MeasureError("the first tone does not end on a whole cycle")
    run_deck(folder, "power_down_op", deck(
        "power-down operating point", tone(fit_frequency), clock_sources(),
        wake_bench.POWER_DOWN + wake_bench.thermal_guess(hbts), wake_bench.OPERATING_POINT))
    with open(os.path.join(folder, "power_down_ic.spice"), "w") as handle:
        handle.write(wake_bench.initial_conditions(os.path.join(folder, "power_down_op.txt"),
                                                   parents, resistive))

    decks = [
        ("ac", ac_deck(includes)),
        ("track", deck("static curve in track", tone(TRACK_CYCLES / (RECORD * PERIOD)), TRACK_CLOCK,
                       ENABLED, TRACK_CONTROL, IDLE)),
        ("clocked", deck("wake-up from power-down under 23/64 x 10 GHz, then 29/64",
                         tone_pair(fit_frequency, check_frequency, SWITCH), clock_sources(),
                         WAKING, CLOCKED_CONTROL.format(half=level / 2), options=WAKE_OPTIONS)),
    ]
    logs = dict(zip([name for name, _ in decks], run_decks(folder, decks)))

    ac = ac_post.figures(folder)
    track = measure.read_columns(os.path.join(folder, "track_out.txt"), 4)
    window = RECORD * PERIOD
    x1, = harmonics(track[:, 0], track[:, 3], TRACK_START, window, TRACK_CYCLES, TRACK_POINTS, (1,))
    y1, y3 = harmonics(track[:, 0], track[:, 1], TRACK_START, window, TRACK_CYCLES, TRACK_POINTS)
    gain, c3, quadrature = static_curve(x1, y1, y3)

    fit_reads = held(folder, "clocked_out.txt", FIT_HOLD)
    check_reads = held(folder, "clocked_out.txt", CHECK_HOLD)

    # wake: reads from the clock's start until the fit record begins, against
    # its sine, whose window indices count from the record's first
    times = measure.read_figures(logs["clocked"], ["t_bias_s", "t_clk_s"])
    record = measure.read_columns(os.path.join(folder, "clocked_out.txt"), 2)
    first = round((times["t_clk_s"] + 0.3e-9 - FIT_HOLD) / PERIOD)
    windows = np.arange(first, 0)
    reads = measure.hold_reads(record[:, 0], record[:, 1], PERIOD, FIT_HOLD + first * PERIOD,
                               READS[-1:], windows.size)[:, 0]
    settled, amplitude = settled_sine(fit_reads, FIT_CYCLES)
    instants = FIT_HOLD + PERIOD * windows
    settle = gain_settle_time(instants, reads, settled(windows), amplitude, SETTLING)
    if settle is None:
        # not settled before the record: the whole wake stands as the wake time
        print("note: held output not within 1% of the settled tone before the fit record")
        settle = instants[-1]
    wake_gain = settle - times["t_bias_s"]

    return {
        "gain": gain,
        "c3": c3,
        "c3_quadrature": quadrature,
        "bw_ghz": ac["bw_track_ghz"],
        "ft": 10 ** (ac["feedthrough_db"] / 20),
        "ft_db": ac["feedthrough_db"],
        "wake_gain_ns": wake_gain * 1e9,
        "clock_after_bias_ns": (times["t_clk_s"] - times["t_bias_s"]) * 1e9,
        "fit_reads": fit_reads,
        "check_reads": check_reads,
    }


def fit(folder):
    """Block runs at this corner and the model's parameters from them."""
    runs = transistor_runs(folder)
    # The model's 1% point after bias enable lands where the transistors' did.
    parameters = {"GAIN": runs["gain"], "C3": runs["c3"], "BW_GHZ": runs["bw_ghz"],
                  "FT": runs["ft"], "TAU_W_NS": runs["wake_gain_ns"] / math.log(1 / SETTLING)}

    target = third_phasor(runs["fit_reads"], FIT_CYCLES)
    tone = (FIT_CYCLES, RECORD)
    at_zero = third_phasor(run_model(folder, "model_k0", {**parameters, "K": 0.0}, [tone])[tone],
                           FIT_CYCLES)
    at_probe = third_phasor(run_model(folder, "model_k1", {**parameters, "K": K_PROBE}, [tone])[tone],
                            FIT_CYCLES)
    parameters["K"], runs["k_matched"] = solve_k(target, at_zero, at_probe, K_PROBE)
    return parameters, runs


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        parameters, runs = fit(folder)
        tones = [(FIT_CYCLES, RECORD), (CHECK_CYCLES, RECORD)] + [(cycles, SWEEP_RECORD)
                                                                  for cycles in SWEEP]
        model = run_model(folder, "model_sweep", parameters, tones)
        sweep = {cycles: measure.worst_spur(model[(cycles, SWEEP_RECORD)], cycles)
                 for cycles in SWEEP}
        model_check, model_spur = measure.worst_spur(model[(CHECK_CYCLES, RECORD)], CHECK_CYCLES)
        model_fit = measure.sfdr_db(model[(FIT_CYCLES, RECORD)], FIT_CYCLES)
        transistor_check, transistor_spur = measure.worst_spur(runs["check_reads"], CHECK_CYCLES)
        transistor_fit = measure.sfdr_db(runs["fit_reads"], FIT_CYCLES)
        residual = abs(third_phasor(model[(FIT_CYCLES, RECORD)], FIT_CYCLES)
                       - third_phasor(runs["fit_reads"], FIT_CYCLES))
    except (measure.MeasureError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    worst = min(sweep, key=lambda cycles: sweep[cycles][0])
    if not runs["k_matched"]:
        print("note: no k reaches the transistors' third harmonic at 23/64; k gives the smallest")
    print(f"gain = {parameters['GAIN']:.6f}")
    print(f"c3_per_v2 = {parameters['C3']:.6f}")
    print(f"c3_quadrature = {runs['c3_quadrature']:.4f}")
    print(f"bw_ghz = {parameters['BW_GHZ']:.4f}")
    print(f"k_per_v2 = {parameters['K']:.6f}")
    print(f"ft_db = {runs['ft_db']:.4f}")
    print(f"tau_w_ns = {parameters['TAU_W_NS']:.4f}")
    print(f"wake_gain_ns = {runs['wake_gain_ns']:.4f}")
    print(f"clock_after_bias_ns = {runs['clock_after_bias_ns']:.4f}")
    print(f"hd3_fit_residual_db = {20 * math.log10(max(residual, 1e-12)):.4f}")
    print(f"sfdr_fit_transistor_db = {transistor_fit:.4f}")
    print(f"sfdr_fit_model_db = {model_fit:.4f}")
    print(f"sfdr_transistor_db = {transistor_check:.4f}")
    print(f"sfdr_transistor_spur_bin = {transistor_spur}")
    print(f"sfdr_model_db = {model_check:.4f}")
    print(f"sfdr_model_spur_bin = {model_spur}")
    print(f"sfdr_gap_db = {abs(model_check - transistor_check):.4f}")
    print(f"sfdr_min_db = {sweep[worst][0]:.4f}")
    print(f"sfdr_min_tone_ghz = {worst / (SWEEP_RECORD * PERIOD) / 1e9:.4f}")
    for cycles in SWEEP:
        print(f"note: model SFDR {sweep[cycles][0]:.2f} dB at {cycles / (SWEEP_RECORD * PERIOD) / 1e9:.1f} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
