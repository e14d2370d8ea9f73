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

# clock_sources() puts the hold edge at the pins 60 ps into each period
HOLD_EDGE = 60e-12

# single tones from the running operating point, recorded from 25 ns
FIRST_HOLD = 25.06e-9

# One clocked run from the power-down state under the sequencer's timing
# gives tau_w, both tone records and the staircase. EN_BIAS rises at 0.5 ns and EN_CLK at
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
SETTLING = 0.01

# A staircase follows the 29/64 record, so that each sample acquires a new
# level from the last one. The tone stops on its first whole cycle after the
# record, and each level then arrives from 50 ohm with a 20 ps edge. The
# edges take turns between the middle of the previous hold phase, where the
# track phase sees a flat level, and three places late in the track phase,
# the last ending on the hold edge at the pins. Flat steps alone settle out
# in 50 ps of track and would hide how the follower approaches a level. The
# levels 0.15 sin(2 pi u), u uniform, span full scale with the tone's mean
# square, which keeps the HBTs' dissipation where the tone left it.
STAIR_SEED = 2207
STAIR_LEVELS = 80
STAIR_LEADS = (85e-12, 40e-12, 30e-12, 20e-12)
EDGE = 20e-12
STAIR_HOLD = 52.46e-9
CLOCKED_STOP = 60.45e-9

# g and c3 come from a 781 MHz tone with the clock held in track: slow for
# the track path, fast for the HBTs' heating.
TRACK_CYCLES = 5
TRACK_START = 25e-9
TRACK_POINTS = 3200

# 20 coherent tones from 0.1 to 4.9 GHz over 100 held samples
SWEEP = [cycles for cycles in range(1, 50, 2) if cycles % 5]
SWEEP_RECORD = 100

# The track law's kd and t_a come from the staircase by Levenberg-Marquardt
# on the model's own replay, from t_a = 5 ps and kd = 0, with the steps below
# for the finite differences.
LAW_START = {"APERTURE_PS": 5.0, "KD": 0.0}
LAW_STEPS = {"APERTURE_PS": 0.5, "KD": 2.0}
LAW_ITERATIONS = 8

# The staircase replay starts 20 periods into its run, with the gain already
# settled, which spares the wake and both tones.
REPLAY_LEAD = 20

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


def stair_levels(seed=STAIR_SEED, count=STAIR_LEVELS):
    """Differential levels at the pins, 0.15 sin(2 pi u) with u uniform from a fixed seed."""
    return 0.15 * np.sin(2 * math.pi * np.random.default_rng(seed).random(count))


def staircase(levels, first_hold, leads=STAIR_LEADS, period=PERIOD, edge=EDGE):
    """(time, level) corners of a staircase that starts at 0 and changes once a period.

    Level n is sampled at the hold edge first_hold + n periods, and its edge
    starts leads[n % len(leads)] before that.
    """
    if not leads or any(lead < edge or lead > period for lead in leads):
        raise measure.MeasureError("a staircase edge must end by its hold edge and start after the last one")
    points = [(0.0, 0.0)]
    previous = 0.0
    for index, level in enumerate(levels):
        start = first_hold + index * period - leads[index % len(leads)]
        points += [(start, previous), (start + edge, float(level))]
        previous = float(level)
    return points


def quiet_instant(frequency, start, after):
    """First whole cycle of a tone that starts at `start`, after the instant `after`."""
    return start + math.ceil((after - start) * frequency - 1e-9) / frequency


def clocked_input(first, second, switch, quiet, points):
    """One tone until `switch`, another until `quiet`, then the staircase `points`.

    Both tones must end on whole cycles, where the sources that cancel them leave
    no step.
    """
    lines = []
    for side, sign, other in (("P", "", "-"), ("N", "-", "")):
        node = f"in{side.lower()}"
        pairs = [f"{time:.6e} {float(sign + '1') * level:.6e}" for time, level in points]
        corners = "\n+ ".join(" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6))
        lines += [f"VIN{side} {node}_a 0 dc {{vcm}} sin({{vcm}} {sign}0.15 {first} 0 0 0)",
                  f"VIN{side}X {node}_b {node}_a sin(0 {other}0.15 {first} {switch} 0 0)",
                  f"VIN{side}Y {node}_c {node}_b sin(0 {sign}0.15 {second} {switch} 0 0)",
                  f"VIN{side}Z {node}_d {node}_c sin(0 {other}0.15 {second} {quiet:.9e} 0 0)",
                  f"VIN{side}S {node}_s {node}_d pwl({corners})"]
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


def curve_sfdr(gain, c3, amplitude=0.15, cycles=CHECK_CYCLES, count=RECORD):
    """SFDR of y = g (x + c3 x^3) alone on a coherent tone of the given amplitude at the pins."""
    phase = 2 * math.pi * cycles * np.arange(count) / count
    samples = amplitude * np.sin(phase + 0.3)
    return measure.sfdr_db(gain * (samples + c3 * samples ** 3), cycles)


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


def wake_time(reads, fit_reads, first):
    """Hold edge after which the reads of windows first..-1 stay within 1% of the fit record's sine.

    Window indices count from the fit record's first hold edge. Returns None
    when the last read is still outside.
    """
    windows = np.arange(first, 0)
    if len(reads) != windows.size:
        raise measure.MeasureError("wake reads do not cover the windows before the fit record")
    settled, amplitude = settled_sine(fit_reads, FIT_CYCLES)
    return gain_settle_time(FIT_HOLD + PERIOD * windows, reads, settled(windows), amplitude, SETTLING)


def stair_basis(levels, leads=STAIR_LEADS):
    """Columns that the law cannot tell from a gain, offset or linear settling error.

    Offset, level, the next level where its edge comes before the read, and
    the step from the last level once for each edge position; the first
    window, which starts from the tone, is left out.
    """
    levels = np.asarray(levels, dtype=float)
    count = levels.size
    previous = np.concatenate([[0.0], levels[:-1]])
    following = np.concatenate([levels[1:], [0.0]])
    lead = np.array([leads[index % len(leads)] for index in range(count)])
    fed = np.array([leads[(index + 1) % len(leads)] > PERIOD - READS[-1] for index in range(count)])
    columns = [np.ones(count), levels, following * fed]
    columns += [(levels - previous) * (lead == each) for each in leads]
    return np.column_stack(columns)[1:]


def stair_residual(transistor, model, levels):
    """Transistor minus model held values on the staircase, with stair_basis projected out."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.shape != (len(levels),) or model.shape != transistor.shape:
        raise measure.MeasureError("staircase records of unequal length")
    difference = transistor - model
    basis = stair_basis(levels)
    coefficients, *_ = np.linalg.lstsq(basis, difference[1:], rcond=None)
    return difference[1:] - basis @ coefficients


def least_squares(residual, start, steps, iterations):
    """Levenberg-Marquardt on residual(parameters), with forward differences of the given steps.

    Runs exactly `iterations` steps and returns the parameters and the rms residual.
    """
    names = list(steps)
    best = dict(start)
    error = residual(best)
    cost = error @ error
    damping = 1e-2
    for _ in range(iterations):
        columns = []
        for name in names:
            probe = {**best, name: best[name] + steps[name]}
            columns.append((residual(probe) - error) / steps[name])
        jacobian = np.column_stack(columns)
        normal = jacobian.T @ jacobian
        # damping grows tenfold until a step lowers the cost, at most six times
        for _attempt in range(6):
            move = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30),
                                   -jacobian.T @ error)
            trial = {**best, **{name: best[name] + change for name, change in zip(names, move)}}
            trial_error = residual(trial)
            if trial_error @ trial_error < cost:
                best, error, cost = trial, trial_error, trial_error @ trial_error
                damping = max(damping / 3, 1e-6)
                break
            damping *= 10
    return best, math.sqrt(cost / error.size)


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


def read_periods(path, count):
    """Held reads of the clocked model testbench, one per period from period 0."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
        values = np.array([float(row[1]) for row in rows])
        periods = [int(row[0]) for row in rows]
    except (OSError, ValueError, IndexError) as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    if periods != list(range(len(rows))) or len(rows) < count or not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"{path}: garbled or short record")
    return values


def replay(folder, name, parameters, points, timing, count):
    """Run the clocked model testbench on the staircase points and timing; `count` held reads from period 0."""
    work = os.path.join(folder, name)
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "staircase.txt"), "w") as handle:
        handle.writelines(f"{time * 1e12:.4f} {level:.9e}\n" for time, level in points)
    settings = {**parameters, **timing}
    overrides = [f"-Psitar_model_clocked_tb.{key}={value:.9g}" for key, value in settings.items()]
    sources = [os.path.join(ROOT, "rtl", "sitar_model.sv"),
               os.path.join(ROOT, "benches", "model", "sitar_model_clocked_tb.sv")]
    for command in (["iverilog", "-g2012", "-o", "model.vvp", *overrides, *sources],
                    ["vvp", "-n", "model.vvp"]):
        done = subprocess.run(command, cwd=work, capture_output=True, text=True)
        if done.returncode != 0 or "error" in done.stdout.lower():
            raise measure.MeasureError(f"{command[0]}: {(done.stderr or done.stdout).strip()[:300]}")
    return read_periods(os.path.join(work, "clocked_reads.txt"), count)


def staircase_replay(folder, name, parameters):
    """Held values of the model on the staircase alone, gain settled from the start."""
    shift = STAIR_HOLD - (REPLAY_LEAD * PERIOD + HOLD_EDGE)
    points = [(max(time - shift, 0.0), level) for time, level in staircase(stair_levels(), STAIR_HOLD)]
    timing = {"TAU_W_NS": 1e-4, "BIAS_PS": 0.0, "CLOCK_PS": 0.0, "SWITCH_PS": 0.0, "QUIET_PS": 0.0,
              "STOP_PS": (REPLAY_LEAD + STAIR_LEVELS + 1) * PERIOD * 1e12}
    reads = replay(folder, name, parameters, points, timing, REPLAY_LEAD + STAIR_LEVELS)
    return reads[REPLAY_LEAD:REPLAY_LEAD + STAIR_LEVELS]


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


def track_deck(deck):
    """The whole track path under a slow tone, clock held in track and comparator pair idle."""
    return deck("static curve in track", tone(TRACK_CYCLES / (RECORD * PERIOD)), TRACK_CLOCK, ENABLED,
                TRACK_CONTROL, IDLE)


def track_curve(folder):
    """g, c3 and c3's quadrature share from the track run's record in folder."""
    track = measure.read_columns(os.path.join(folder, "track_out.txt"), 4)
    window = RECORD * PERIOD
    x1, = harmonics(track[:, 0], track[:, 3], TRACK_START, window, TRACK_CYCLES, TRACK_POINTS, (1,))
    y1, y3 = harmonics(track[:, 0], track[:, 1], TRACK_START, window, TRACK_CYCLES, TRACK_POINTS)
    return static_curve(x1, y1, y3)


def transistor_runs(folder):
    level = wake_bench.vdig()
    deck, includes, cells = deck_maker()
    _texts, parents, hbts, resistive = wake_bench.bench_nets(cells)

    fit_frequency = FIT_CYCLES / (RECORD * PERIOD)
    check_frequency = CHECK_CYCLES / (RECORD * PERIOD)
    if abs(fit_frequency * SWITCH - round(fit_frequency * SWITCH)) > 1e-6:
        raise measure.MeasureError("the first tone does not end on a whole cycle")
    quiet = quiet_instant(check_frequency, SWITCH, CHECK_HOLD + (RECORD - 1) * PERIOD + READS[-1])
    points = staircase(stair_levels(), STAIR_HOLD)
    if quiet >= points[1][0]:
        raise measure.MeasureError("the check tone runs into the staircase")
    run_deck(folder, "power_down_op", deck(
        "power-down operating point", tone(fit_frequency), clock_sources(),
        wake_bench.POWER_DOWN + wake_bench.thermal_guess(hbts), wake_bench.OPERATING_POINT))
    with open(os.path.join(folder, "power_down_ic.spice"), "w") as handle:
        handle.write(wake_bench.initial_conditions(os.path.join(folder, "power_down_op.txt"),
                                                   parents, resistive))

    decks = [
        ("ac", ac_deck(includes)),
        ("track", track_deck(deck)),
        ("clocked", deck("wake-up from power-down under 23/64 x 10 GHz, then 29/64 and a staircase",
                         clocked_input(fit_frequency, check_frequency, SWITCH, quiet, points),
                         clock_sources(),
                         WAKING, CLOCKED_CONTROL.format(half=level / 2), options=WAKE_OPTIONS)),
    ]
    logs = dict(zip([name for name, _ in decks], run_decks(folder, decks)))

    ac = ac_post.figures(folder)
    gain, c3, quadrature = track_curve(folder)

    fit_reads = held(folder, "clocked_out.txt", FIT_HOLD)
    check_reads = held(folder, "clocked_out.txt", CHECK_HOLD)
    stair_reads = held(folder, "clocked_out.txt", STAIR_HOLD, STAIR_LEVELS)

    # wake: reads from the clock's start until the fit record begins
    times = measure.read_figures(logs["clocked"], ["t_bias_s", "t_clk_s"])
    first = round((times["t_clk_s"] + 0.3e-9 - FIT_HOLD) / PERIOD)
    wake_reads = held(folder, "clocked_out.txt", FIT_HOLD + first * PERIOD, -first)

    return {
        "gain": gain,
        "c3": c3,
        "c3_quadrature": quadrature,
        "bw_ghz": ac["bw_track_ghz"],
        "ft": 10 ** (ac["feedthrough_db"] / 20),
        "ft_db": ac["feedthrough_db"],
        "wake_gain_ns": wake_ns(wake_reads, fit_reads, first, times["t_bias_s"], "held output"),
        "t_bias_s": times["t_bias_s"],
        "t_clk_s": times["t_clk_s"],
        "first": first,
        "quiet": quiet,
        "clock_after_bias_ns": (times["t_clk_s"] - times["t_bias_s"]) * 1e9,
        "fit_reads": fit_reads,
        "check_reads": check_reads,
        "stair_reads": stair_reads,
    }


def wake_ns(reads, fit_reads, first, bias, what):
    """1% wake after bias enable in ns; an output unsettled before the fit record counts up to it."""
    settle = wake_time(reads, fit_reads, first)
    if settle is None:
        print(f"note: {what} not within 1% of the settled tone before the fit record")
        settle = FIT_HOLD - PERIOD
    return (settle - bias) * 1e9


def fit(folder):
    """Block runs at this corner and the model's parameters from them."""
    runs = transistor_runs(folder)
    # The model's 1% point after bias enable lands where the transistors' did.
    parameters = {"GAIN": runs["gain"], "C3": runs["c3"], "BW_GHZ": runs["bw_ghz"],
                  "FT": runs["ft"], "TAU_W_NS": runs["wake_gain_ns"] / math.log(1 / SETTLING)}

    levels = stair_levels()

    def residual(law):
        model = staircase_replay(folder, "model_stair", {**parameters, **law})
        return stair_residual(runs["stair_reads"], model, levels)

    law, runs["stair_rms"] = least_squares(residual, LAW_START, LAW_STEPS, LAW_ITERATIONS)
    runs["stair_rms_start"] = math.sqrt(np.mean(residual(LAW_START) ** 2))
    parameters.update(law)

    # the model under the transistors' own enable timing, tones and staircase
    timing = {"BIAS_PS": runs["t_bias_s"] * 1e12, "CLOCK_PS": runs["t_clk_s"] * 1e12,
              "FIRST_GHZ": FIT_CYCLES / (RECORD * PERIOD) * 1e-9,
              "SECOND_GHZ": CHECK_CYCLES / (RECORD * PERIOD) * 1e-9,
              "SWITCH_PS": SWITCH * 1e12, "QUIET_PS": runs["quiet"] * 1e12,
              "STOP_PS": CLOCKED_STOP * 1e12}
    first_period = round((FIT_HOLD - HOLD_EDGE) / PERIOD)
    reads = replay(folder, "model_clocked", parameters, staircase(levels, STAIR_HOLD), timing,
                   first_period + RECORD)
    runs["model_wake_ns"] = wake_ns(reads[first_period + runs["first"]:first_period],
                                    reads[first_period:first_period + RECORD], runs["first"],
                                    runs["t_bias_s"], "model's held output")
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
    print(f"gain = {parameters['GAIN']:.6f}")
    print(f"c3_per_v2 = {parameters['C3']:.6f}")
    print(f"c3_quadrature = {runs['c3_quadrature']:.4f}")
    print(f"bw_ghz = {parameters['BW_GHZ']:.4f}")
    print(f"kd_per_v2 = {parameters['KD']:.6f}")
    print(f"aperture_ps = {parameters['APERTURE_PS']:.4f}")
    print(f"stair_rms_start_uv = {runs['stair_rms_start'] * 1e6:.3f}")
    print(f"stair_rms_uv = {runs['stair_rms'] * 1e6:.3f}")
    print(f"ft_db = {runs['ft_db']:.4f}")
    print(f"tau_w_ns = {parameters['TAU_W_NS']:.4f}")
    print(f"wake_gain_ns = {runs['wake_gain_ns']:.4f}")
    print(f"model_wake_ns = {runs['model_wake_ns']:.4f}")
    print(f"clock_after_bias_ns = {runs['clock_after_bias_ns']:.4f}")
    print(f"hd3_fit_residual_db = {20 * math.log10(max(residual, 1e-12)):.4f}")
    print(f"sfdr_fit_transistor_db = {transistor_fit:.4f}")
    print(f"sfdr_fit_model_db = {model_fit:.4f}")
    print(f"sfdr_fit_gap_db = {abs(model_fit - transistor_fit):.4f}")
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
