"""Measurements on SITAR bench output: held samples, spectra, bandwidth, settling."""

import math
import re

import numpy as np


class MeasureError(RuntimeError):
    pass


# file readers

def read_columns(path, columns):
    """Numeric table written by ngspice wrdata; every row must have `columns` values."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return data


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def read_figures(path, names):
    """Last value printed as `name = number` in an ngspice log, for each name."""
    found = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = FIGURE.match(line)
                if match and match.group(1) in names:
                    found[match.group(1)] = float(match.group(2))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return found


# held samples

def hold_reads(time, value, period, first_hold, offsets, windows):
    """Values at `offsets` after the start of each of `windows` hold phases."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time axis is not increasing")
    starts = first_hold + period * np.arange(windows)
    instants = starts[:, None] + np.asarray(offsets, dtype=float)[None, :]
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("read instants fall outside the record")
    return np.interp(instants, time, value)


def held_window(time, value, period, first_hold, decision, windows, amplitude, tolerance=0.01,
                step=0.25e-12):
    """Span around `decision` in which every window stays within tolerance x amplitude of its read there.

    Offsets count from the hold edge of each window and run over one period,
    up to the next window's hold edge.
    Returns (start, end), each found where the worst window's deviation from
    its read at the decision crosses the bound, interpolated between grid
    points; 0 or one period where it never does.
    """
    if amplitude <= 0:
        raise MeasureError("held window needs a positive amplitude")
    if not 0 < decision < period:
        raise MeasureError("decision instant outside the period")
    offsets = np.arange(0.0, period - step / 2, step)
    reads = hold_reads(time, value, period, first_hold, offsets, windows)
    at_decision = hold_reads(time, value, period, first_hold, (decision,), windows)
    worst = np.abs(reads - at_decision).max(axis=0) - tolerance * amplitude
    centre = int(np.searchsorted(offsets, decision))

    def crossing(indices):
        previous = None
        for index in indices:
            if worst[index] > 0:
                if previous is None:
                    return offsets[index]
                fraction = worst[previous] / (worst[previous] - worst[index])
                return offsets[previous] + fraction * (offsets[index] - offsets[previous])
            previous = index
        return None

    start = crossing(range(centre - 1, -1, -1))
    end = crossing(range(centre, offsets.size))
    return (0.0 if start is None else start, period if end is None else end)


def sine_fit(samples, cycles):
    """Least-squares sine of `cycles` periods over the record; returns (amplitude, fitted)."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 4:
        raise MeasureError("too few samples for a sine fit")
    phase = 2 * math.pi * cycles * np.arange(count) / count
    basis = np.column_stack([np.ones(count), np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    amplitude = math.hypot(coefficients[1], coefficients[2])
    return amplitude, basis @ coefficients


def hold_sinad_db(reads, cycles):
    """SINAD of every read of each hold window against one sine fitted to the windows."""
    reads = np.asarray(reads, dtype=float)
    if reads.ndim != 2 or reads.shape[1] < 1:
        raise MeasureError("reads must be windows x reads")
    amplitude, fitted = sine_fit(reads.mean(axis=1), cycles)
    residual = reads - fitted[:, None]
    noise = np.mean(residual ** 2)
    if amplitude == 0:
        raise MeasureError("no signal in the held samples")
    if noise == 0:
        return math.inf
    return 10 * math.log10(amplitude ** 2 / 2 / noise)


def worst_spur(samples, cycles):
    """SFDR of a coherent record and the bin of its largest spur, DC left out."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 8 or not 0 < cycles < count / 2:
        raise MeasureError("record too short or tone outside the first Nyquist zone")
    if math.gcd(int(cycles), count) != 1:
        raise MeasureError("tone cycles and record length share a factor")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    fundamental = power[cycles]
    if fundamental == 0:
        raise MeasureError("no signal at the tone bin")
    spurs = power.copy()
    spurs[0] = spurs[cycles] = 0.0
    spur = int(np.argmax(spurs))
    if spurs[spur] == 0:
        return math.inf, spur
    return 10 * math.log10(fundamental / spurs[spur]), spur


def harmonic_amplitudes(samples, frequency, orders):
    """Amplitude of each harmonic order of a tone at a known frequency, by a least-squares fit.

    The frequency is in cycles per sample, so the record need not hold a whole
    number of cycles. Each harmonic folds into the first Nyquist zone, and
    orders that fold onto DC, Nyquist or one another cannot be told apart.
    Returns {order: amplitude}, with an offset fitted alongside.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    folded = {}
    for order in orders:
        alias = (order * frequency) % 1.0
        alias = min(alias, 1.0 - alias)
        if alias < 1e-9 or abs(alias - 0.5) < 1e-9:
            raise MeasureError(f"harmonic {order} folds onto DC or Nyquist")
        if any(abs(alias - other) < 1e-9 for other in folded.values()):
            raise MeasureError(f"harmonic {order} folds onto another order")
        folded[order] = alias
    if count < 2 * len(folded) + 2:
        raise MeasureError("too few samples for the harmonics fitted")
    index = np.arange(count)
    columns = [np.ones(count)]
    for alias in folded.values():
        columns += [np.cos(2 * math.pi * alias * index), np.sin(2 * math.pi * alias * index)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return {order: math.hypot(coefficients[1 + 2 * place], coefficients[2 + 2 * place])
            for place, order in enumerate(folded)}


def fitted_sfdr(samples, frequency, orders=(1, 2, 3, 4, 5)):
    """SFDR against the largest fitted harmonic, and its order, for a record of any length."""
    if 1 not in orders or len(orders) < 2:
        raise MeasureError("the fit needs the fundamental and at least one harmonic")
    amplitudes = harmonic_amplitudes(samples, frequency, orders)
    if amplitudes[1] == 0:
        raise MeasureError("no signal at the tone's frequency")
    worst = max((order for order in amplitudes if order != 1), key=amplitudes.get)
    if amplitudes[worst] == 0:
        return math.inf, worst
    return 20 * math.log10(amplitudes[1] / amplitudes[worst]), worst


def half_sfdrs(samples, cycles, orders=(1, 2, 3, 4, 5)):
    """SFDR of the first and second half of a coherent record, each fitted at the tone's frequency.

    A half of a record of `cycles` tone periods holds no whole number of
    periods when `cycles` is odd, so each half is fitted rather than
    transformed.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count % 2:
        raise MeasureError("a record with an odd number of samples has no halves")
    frequency = cycles / count
    half = count // 2
    return (fitted_sfdr(samples[:half], frequency, orders)[0],
            fitted_sfdr(samples[half:], frequency, orders)[0])


def sfdr_db(samples, cycles):
    """SFDR of a coherent record: fundamental bin against the largest other bin but DC."""
    return worst_spur(samples, cycles)[0]


# frequency response

def bandwidth_hz(frequency, magnitude):
    """-3 dB frequency relative to the lowest-frequency magnitude."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency axis is not increasing")
    if magnitude[0] <= 0:
        raise MeasureError("no gain at the lowest frequency")
    level = 20 * np.log10(np.maximum(magnitude, 1e-30) / magnitude[0])
    below = np.nonzero(level <= -3.0103)[0]
    if below.size == 0:
        raise MeasureError("response never falls 3 dB inside the sweep")
    index = below[0]
    if index == 0:
        raise MeasureError("response starts below its own reference")
    x0, x1 = np.log10(frequency[index - 1]), np.log10(frequency[index])
    y0, y1 = level[index - 1], level[index]
    return 10 ** (x0 + (-3.0103 - y0) * (x1 - x0) / (y1 - y0))


def step_response(time, response, stimulus, start, stop, points=400, baseline=None):
    """Frequency response |Y/X| from a small step, on `points` bins up to their Nyquist.

    Both records are resampled on a uniform grid over [start, stop] and
    differentiated, which turns the steps into impulses. A straight line
    fitted to the response over `baseline` (before the step) is removed first,
    so a slow drift of the operating point does not pass for response. The
    first entry is the settled gain, at zero frequency.
    """
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if start < time[0] or stop > time[-1]:
        raise MeasureError("step window outside the record")
    if baseline is not None:
        before = (time >= baseline[0]) & (time <= baseline[1])
        if np.count_nonzero(before) < 4:
            raise MeasureError("baseline window too short")
        slope, offset = np.polyfit(time[before], response[before], 1)
        response = response - (slope * time + offset)
    grid = np.linspace(start, stop, 2 * points + 1)
    y = np.interp(grid, time, response)
    x = np.interp(grid, time, np.asarray(stimulus, dtype=float))
    step = x[-1] - x[0]
    if abs(step) < 1e-9:
        raise MeasureError("no step in the stimulus")
    dy = np.fft.rfft(np.diff(y))
    dx = np.fft.rfft(np.diff(x))
    if np.any(np.abs(dx[1:]) < 1e-6 * abs(step)):
        raise MeasureError("stimulus step too slow for the window")
    frequency = np.fft.rfftfreq(2 * points, grid[1] - grid[0])
    magnitude = np.abs(dy / dx)
    magnitude[0] = abs((y[-1] - y[0]) / step)
    return frequency, magnitude


def tone_in_hold(time, value, frequency, start, stop):
    """Amplitude of a tone in a held record, fitted together with a droop line."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    window = (time >= start) & (time <= stop)
    if start < time[0] or stop > time[-1] or np.count_nonzero(window) < 8:
        raise MeasureError("hold window outside the record or too short")
    local = time[window] - start
    phase = 2 * math.pi * frequency * local
    basis = np.column_stack([np.ones(local.size), local, np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, value[window], rcond=None)
    return math.hypot(coefficients[2], coefficients[3])


def ratio_db(numerator, denominator):
    if numerator < 0 or denominator <= 0:
        raise MeasureError("ratio of magnitudes needs a positive denominator")
    if numerator == 0:
        return -math.inf
    return 20 * math.log10(numerator / denominator)


# noise

def integrated_noise(frequency, density, low, high):
    """RMS of a noise density (per root hertz) integrated from low to high."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape or np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise spectrum needs an increasing frequency axis and one density per point")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("noise density is negative or not finite")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasureError(f"band {low:g} to {high:g} Hz lies outside the sweep")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    power = np.interp(grid, frequency, density ** 2)
    return math.sqrt(float(np.sum(np.diff(grid) * (power[1:] + power[:-1]) / 2)))


# settling

def settle_time(times, values, settled, tolerance):
    """First time after which every value stays within tolerance x |settled| of settled."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    settled = np.broadcast_to(np.asarray(settled, dtype=float), values.shape)
    if times.size == 0 or times.shape != values.shape:
        raise MeasureError("settling needs matching, non-empty times and values")
    outside = np.abs(values - settled) > tolerance * np.abs(settled)
    if outside[-1]:
        raise MeasureError("output has not settled by the end of the record")
    if not outside.any():
        return times[0]
    return times[np.nonzero(outside)[0][-1] + 1]


# device checks

def worst_vce(vce, current, threshold):
    """Highest Vce over time of one device while its collector current exceeds threshold."""
    vce = np.asarray(vce, dtype=float)
    conducting = np.asarray(current, dtype=float) > threshold
    if vce.shape != conducting.shape:
        raise MeasureError("voltage and current records differ in length")
    if not conducting.any():
        return None
    return float(vce[conducting].max())


def open_nodes(plain, probed, probe_current, limit_ohm):
    """Names whose voltage moves more than probe_current x limit_ohm under the probe."""
    if set(plain) != set(probed):
        raise MeasureError("probed and plain runs list different nodes")
    if probe_current <= 0:
        raise MeasureError("probe current must be positive")
    return sorted(name for name in plain
                  if abs(probed[name] - plain[name]) / probe_current > limit_ohm)


def report(tool, figures):
    """Print `name = value` for each figure of the run in SIGNOFF_DIR; 1 on failure."""
    import os
    import sys
    try:
        result = figures(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


def magnitude(value):
    """Powers, currents and gaps are printed as magnitudes."""
    if not math.isfinite(value):
        raise MeasureError(f"figure is not finite: {value}")
    return abs(value)
