"""Tests of the model bench's fits."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import model_bench  # noqa: E402
import sitar_measure as measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def track_record(gain, c3, amplitude=0.15, delay=20e-12, cycles=5, window=6.4e-9):
    time = np.arange(0, 40e-9, 1e-12)
    frequency = cycles / window
    vin = amplitude * np.sin(2 * math.pi * frequency * time)
    late = amplitude * np.sin(2 * math.pi * frequency * (time - delay))
    return time, gain * (late + c3 * late ** 3), vin


@pytest.mark.parametrize("c3", [-0.8, 0.3])
def test_static_curve_known_gain_and_c3(c3):
    time, vout, vin = track_record(0.84, c3)
    x1, = model_bench.harmonics(time, vin, 25e-9, 6.4e-9, 5, 3200, (1,))
    y1, y3 = model_bench.harmonics(time, vout, 25e-9, 6.4e-9, 5, 3200)
    gain, fitted, quadrature = model_bench.static_curve(x1, y1, y3)
    assert gain == pytest.approx(0.84, rel=1e-3)
    assert fitted == pytest.approx(c3, rel=1e-2)
    assert quadrature < 1e-3


def test_static_curve_of_an_inverting_path():
    time, vout, vin = track_record(0.84, -0.5)
    x1, = model_bench.harmonics(time, vin, 25e-9, 6.4e-9, 5, 3200, (1,))
    y1, y3 = model_bench.harmonics(time, -vout, 25e-9, 6.4e-9, 5, 3200)
    gain, fitted, _ = model_bench.static_curve(x1, y1, y3)
    assert gain == pytest.approx(0.84, rel=1e-3)
    assert fitted == pytest.approx(-0.5, rel=1e-2)


@pytest.mark.parametrize("c3, expected", [(-0.5, 50.945), (0.5, 51.092), (-1.0, 44.851)])
def test_curve_sfdr_of_a_known_cubic(c3, expected):
    # third over fundamental is (c3 A^2 / 4) / (1 + 3 c3 A^2 / 4) at A = 0.15 V
    assert model_bench.curve_sfdr(0.84, c3) == pytest.approx(expected, abs=0.01)


def test_curve_sfdr_ignores_the_gain_and_follows_the_amplitude():
    assert model_bench.curve_sfdr(0.5, -0.5) == pytest.approx(model_bench.curve_sfdr(1.0, -0.5), abs=1e-6)
    # twice the amplitude, four times the third over the fundamental
    assert (model_bench.curve_sfdr(1.0, -0.5, amplitude=0.075)
            - model_bench.curve_sfdr(1.0, -0.5)) == pytest.approx(12.1, abs=0.1)


def test_curve_sfdr_on_a_tone_sharing_a_factor_fails():
    with pytest.raises(measure.MeasureError):
        model_bench.curve_sfdr(1.0, -0.5, cycles=16)


def test_harmonics_outside_record_fail():
    time, vout, _ = track_record(1.0, 0.0)
    with pytest.raises(measure.MeasureError):
        model_bench.harmonics(time, vout, 35e-9, 6.4e-9, 5, 3200)


def held(cycles, third, count=64, shift=0.3):
    phase = 2 * math.pi * cycles * np.arange(count) / count + shift
    return 0.12 * np.cos(phase) + 0.12 * abs(third) * np.cos(3 * phase + np.angle(third)) + 0.01


@pytest.mark.parametrize("shift", [0.0, 1.1])
def test_third_phasor_known_value_whatever_the_sampling_phase(shift):
    value = model_bench.third_phasor(held(23, 1e-3 * np.exp(0.7j), shift=shift), 23)
    assert abs(value) == pytest.approx(1e-3, rel=1e-6)
    assert np.angle(value) == pytest.approx(0.7, abs=1e-6)


def test_settled_sine_extends_to_earlier_windows():
    index = np.arange(-200, 64)
    values = 0.02 + 0.1 * np.cos(2 * math.pi * 23 * index / 64 + 0.4)
    at, amplitude = model_bench.settled_sine(values[-64:], 23)
    assert amplitude == pytest.approx(0.1)
    assert np.allclose(at(index), values)


def test_gain_settle_time_after_the_last_excursion():
    instants = np.arange(20) * 1e-9
    reads = np.full(20, 0.1)
    reads[[2, 7]] = [0.2, 0.1012]
    # 1.2% of 0.1 at 7 ns, so the output stays within 1% from 8 ns on
    assert model_bench.gain_settle_time(instants, reads, np.full(20, 0.1), 0.1, 0.01) == pytest.approx(8e-9)
    reads[7] = 0.1008
    assert model_bench.gain_settle_time(instants, reads, np.full(20, 0.1), 0.1, 0.01) == pytest.approx(3e-9)


def test_gain_settle_time_unsettled_is_none():
    reads = np.linspace(0, 0.1, 10)
    assert model_bench.gain_settle_time(np.arange(10.0), reads, np.full(10, 0.2), 0.2, 0.01) is None


def test_read_model_records(tmp_path):
    path = tmp_path / "reads.txt"
    path.write_text("3 4 1 0.5\n3 4 0 0.25\n3 4 2 -0.5\n3 4 3 0.0\n1 8 0 0.1\n"
                    + "".join(f"1 8 {index} 0.1\n" for index in range(1, 8)))
    records = model_bench.read_model(str(path))
    assert list(records[(3, 4)]) == [0.25, 0.5, -0.5, 0.0]
    assert records[(1, 8)].size == 8


@pytest.mark.parametrize("text", ["3 4 0 0.25\n3 4 2 0.5\n", "3 4 0\n", "3 4 0 nan-ish\n", ""])
def test_read_model_garbled_or_incomplete_fails(tmp_path, text):
    path = tmp_path / "reads.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        model_bench.read_model(str(path))


def test_read_model_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_bench.read_model(str(tmp_path / "none.txt"))


# staircase

def test_stair_levels_span_full_scale_with_the_tone_mean_square():
    levels = model_bench.stair_levels()
    assert levels.size == model_bench.STAIR_LEVELS
    assert np.all(np.abs(levels) <= 0.15)
    assert levels.max() > 0.14 and levels.min() < -0.14
    assert np.sqrt(np.mean(levels ** 2)) == pytest.approx(0.15 / math.sqrt(2), rel=0.05)
    assert np.array_equal(levels, model_bench.stair_levels())
    assert not np.array_equal(levels, model_bench.stair_levels(seed=1))


def test_staircase_edges_before_each_hold():
    points = model_bench.staircase([0.1, -0.05, 0.02], 1e-9, leads=(85e-12, 20e-12))
    assert points[0] == (0.0, 0.0)
    # level 0 rises over 20 ps from 85 ps before the first hold edge
    assert points[1] == pytest.approx((1e-9 - 85e-12, 0.0))
    assert points[2] == pytest.approx((1e-9 - 65e-12, 0.1))
    # level 1 ends on its hold edge, level 2 starts 85 ps before its own
    assert points[4] == pytest.approx((1.1e-9, -0.05))
    assert points[5] == pytest.approx((1.2e-9 - 85e-12, -0.05))
    assert points[6] == pytest.approx((1.2e-9 - 65e-12, 0.02))
    times = [time for time, _ in points]
    assert times == sorted(times)


@pytest.mark.parametrize("leads", [(10e-12,), (120e-12,), ()])
def test_staircase_edge_outside_its_period_fails(leads):
    with pytest.raises(measure.MeasureError):
        model_bench.staircase([0.1, 0.0], 1e-9, leads=leads)


def test_quiet_instant_on_the_next_whole_cycle():
    frequency = 29 / 6.4e-9
    quiet = model_bench.quiet_instant(frequency, 44.8e-9, 52.209e-9)
    assert quiet == pytest.approx(44.8e-9 + 34 / frequency)
    assert quiet > 52.209e-9
    # an instant on a whole cycle is its own answer
    assert model_bench.quiet_instant(frequency, 44.8e-9, 44.8e-9 + 6.4e-9) == pytest.approx(51.2e-9)


def test_clocked_input_cancels_both_tones_with_opposite_sides():
    text = model_bench.clocked_input(3.5e9, 4.5e9, 44.8e-9, 52.3e-9, [(0.0, 0.0), (5e-8, 0.1)])
    lines = text.splitlines()
    assert lines[0].startswith("VINP inp_a 0 dc {vcm} sin({vcm} 0.15 3500000000.0")
    assert "VINPZ inp_d inp_c sin(0 -0.15 4500000000.0 5.230000000e-08" in text
    assert "VINPS inp_s inp_d pwl(0.000000e+00 0.000000e+00 5.000000e-08 1.000000e-01)" in text
    assert "VINNS inn_s inn_d pwl(0.000000e+00 -0.000000e+00 5.000000e-08 -1.000000e-01)" in text


# law fit

def stair_model(levels, gain=0.8, cubic=-0.1, memory=-0.006):
    levels = np.asarray(levels)
    previous = np.concatenate([[0.0], levels[:-1]])
    return gain * levels + cubic * levels ** 3 + memory * previous


def test_stair_residual_ignores_gain_offset_and_linear_settling():
    levels = model_bench.stair_levels()
    transistor = stair_model(levels) + 1e-4
    model = stair_model(levels, gain=0.83, memory=0.0)
    assert np.abs(model_bench.stair_residual(transistor, model, levels)).max() < 1e-12


def test_stair_residual_keeps_a_cubic_error():
    levels = model_bench.stair_levels()
    transistor = stair_model(levels, cubic=-0.12)
    residual = model_bench.stair_residual(transistor, stair_model(levels), levels)
    # 0.02 x 0.15^3 is 68 uV at full scale
    assert 10e-6 < np.sqrt(np.mean(residual ** 2)) < 68e-6
    assert residual.size == levels.size - 1


def test_stair_residual_unequal_records_fail():
    levels = model_bench.stair_levels()
    with pytest.raises(measure.MeasureError):
        model_bench.stair_residual(stair_model(levels)[:-1], stair_model(levels), levels)


@pytest.mark.parametrize("truth", [(0.7, 3.0), (-0.4, 1.5)])
def test_least_squares_finds_a_known_pair(truth):
    x = np.linspace(-1, 1, 40)
    target = truth[0] * x ** 3 + 0.2 * np.tanh(truth[1] * x)

    def residual(values):
        return target - (values["a"] * x ** 3 + 0.2 * np.tanh(values["b"] * x))

    found, rms = model_bench.least_squares(residual, {"a": 0.0, "b": 1.0}, {"a": 1e-4, "b": 1e-4}, 20)
    assert found["a"] == pytest.approx(truth[0], abs=1e-3)
    assert found["b"] == pytest.approx(truth[1], abs=1e-2)
    assert rms < 1e-5


def test_least_squares_never_worsens_the_start():
    x = np.linspace(-1, 1, 10)
    found, rms = model_bench.least_squares(lambda values: x * 0 + 1.0, {"a": 2.0}, {"a": 0.1}, 3)
    assert found == {"a": 2.0}
    assert rms == pytest.approx(1.0)


# model replay and wake

def test_read_periods(tmp_path):
    path = tmp_path / "reads.txt"
    path.write_text("0 1.5e-1\n1 -2.0e-2\n2 3.0e-3\n")
    assert list(model_bench.read_periods(str(path), 3)) == [0.15, -0.02, 0.003]


@pytest.mark.parametrize("text", ["0 0.1\n2 0.2\n", "0 0.1\n1\n", "0 0.1\n1 x\n", "0 0.1\n", ""])
def test_read_periods_garbled_or_short_fails(tmp_path, text):
    path = tmp_path / "reads.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        model_bench.read_periods(str(path), 2)


def test_read_periods_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_bench.read_periods(str(tmp_path / "none.txt"), 1)


def wake_record(first, rise_windows, cycles=23):
    index = np.arange(first, 64)
    tone = 0.02 + 0.12 * np.cos(2 * math.pi * cycles * index / 64 + 0.5)
    reads = tone + 0.06 * np.exp(-(index - first) / rise_windows)
    return reads[:-64], tone[-64:]


@pytest.mark.parametrize("rise", [10.0, 30.0])
def test_wake_time_of_a_known_rise(rise):
    first = -250
    reads, fit_reads = wake_record(first, rise)
    settle = model_bench.wake_time(reads, fit_reads, first)
    # half the amplitude decays to 1% after rise x ln(50) windows
    expected = model_bench.FIT_HOLD + model_bench.PERIOD * (first + math.ceil(rise * math.log(50)))
    assert settle == pytest.approx(expected, abs=0.01 * model_bench.PERIOD)


def test_wake_time_unsettled_is_none_and_short_reads_fail():
    reads, fit_reads = wake_record(-100, 60.0)
    assert model_bench.wake_time(reads, fit_reads, -100) is None
    with pytest.raises(measure.MeasureError):
        model_bench.wake_time(reads[1:], fit_reads, -100)


def test_staircase_replay_holds_settled_levels_and_samples_late_edges_later(tmp_path):
    plain = {"GAIN": 1.0, "C3": 0.0, "BW_GHZ": 30.0, "FT": 0.0, "KD": 0.0, "APERTURE_PS": 0.0}
    levels = model_bench.stair_levels()
    held = model_bench.staircase_replay(str(tmp_path), "plain", plain)
    late = model_bench.staircase_replay(str(tmp_path), "late", {**plain, "APERTURE_PS": 10.0})
    settled = np.arange(levels.size) % len(model_bench.STAIR_LEADS) == 0
    assert held[settled] == pytest.approx(levels[settled], abs=1e-6)
    # an edge that ends on the hold edge is caught partway, and more of it t_a later
    last = np.arange(levels.size) % len(model_bench.STAIR_LEADS) == len(model_bench.STAIR_LEADS) - 1
    previous = np.concatenate([[0.0], levels[:-1]])
    share = (held - previous)[last] / (levels - previous)[last]
    share_late = (late - previous)[last] / (levels - previous)[last]
    assert np.all((share > 0.3) & (share < 0.9))
    assert np.all(share_late > share + 0.1)
