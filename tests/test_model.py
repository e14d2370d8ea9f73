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


@pytest.mark.parametrize("k", [0.6, -0.4])
def test_solve_k_matches_the_magnitude_nearest_zero(k):
    at_zero, slope = 1e-3 + 2e-4j, 3e-4j
    target = abs(at_zero + k * slope) * np.exp(2.0j)
    fitted, matched = model_bench.solve_k(target, at_zero, at_zero + 2.0 * slope, 2.0)
    assert matched
    assert abs(at_zero + fitted * slope) == pytest.approx(abs(target))
    # the other root lies further from zero
    assert abs(fitted) < abs(-2 * (at_zero * slope.conjugate()).real / abs(slope) ** 2 - fitted)


def test_solve_k_below_the_line_gives_its_nearest_point():
    at_zero, slope = 1e-3 + 2e-4j, 3e-4j
    fitted, matched = model_bench.solve_k(1e-4, at_zero, at_zero + 2.0 * slope, 2.0)
    assert not matched
    assert fitted == pytest.approx(-2e-4 / 3e-4)


def test_solve_k_without_sensitivity_fails():
    with pytest.raises(measure.MeasureError):
        model_bench.solve_k(1e-3, 2e-3, 2e-3, 2.0)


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
