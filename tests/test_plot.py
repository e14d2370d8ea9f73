import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import plot_datasheet as plot  # noqa: E402
import sitar_measure as measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_step(folder, pole, gain, sign=1.0):
    """step_out.txt of a single-pole track path, as the ac bench writes it."""
    tau = 1 / (2 * np.pi * pole)
    time = np.arange(0, 2.6e-9, 0.2e-12)
    source = sign * 0.01 * np.clip((time - 1e-9) / 1e-12, 0, 1)
    output = gain * sign * 0.01 * np.where(time > 1e-9, 1 - np.exp(-(time - 1e-9) / tau), 0)
    np.savetxt(os.path.join(folder, "step_out.txt"), np.column_stack([time, output, time, source]))


# SFDR table

def test_sfdr_table_skips_comments_and_blank_lines():
    tone, transistors, model = plot.read_sfdr_frequency(os.path.join(CASES, "sfdr_frequency.txt"))
    assert tone == pytest.approx([0.16, 2.34, 4.53])
    assert transistors == pytest.approx([70.5, 66.0, 62.25])
    assert model == pytest.approx([71.0, 65.5, 63.0])


def test_sfdr_table_garbled_row_fails():
    with pytest.raises(measure.MeasureError, match=":3:"):
        plot.read_sfdr_frequency(os.path.join(CASES, "sfdr_frequency_garbled.txt"))


def test_sfdr_table_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        plot.read_sfdr_frequency(str(tmp_path / "sfdr_frequency.txt"))


@pytest.mark.parametrize("rows", ["# comments only\n",
                                  "0.16 70 71\n4.53 nan 63\n",
                                  "4.53 62 63\n0.16 70 71\n",
                                  "0.16 70 71\n4.53 62 63 1\n"])
def test_sfdr_table_unusable_fails(tmp_path, rows):
    path = tmp_path / "sfdr_frequency.txt"
    path.write_text(rows)
    with pytest.raises(measure.MeasureError):
        plot.read_sfdr_frequency(str(path))


# track response

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_track_curve_normalised_with_known_pole(tmp_path, sign):
    write_step(str(tmp_path), 20e9, 0.4, sign)
    frequency, level, bandwidth = plot.track_curve(str(tmp_path))
    assert bandwidth == pytest.approx(20e9, rel=0.03)
    assert level[0] == pytest.approx(0.0, abs=0.05)
    assert np.interp(20e9, frequency, level) == pytest.approx(-3.01, abs=0.2)
    assert frequency[-1] <= plot.MAX_FREQUENCY


def test_track_curve_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        plot.track_curve(str(tmp_path))


# wake record

def test_wake_record_reads_enables_and_settling():
    time, output, marks, figures = plot.wake_record(os.path.join(CASES, "wake"))
    assert time.size == output.size == 8
    assert marks["t_bias_s"] == pytest.approx(20.5618e-9)
    assert marks["t_ready_s"] == pytest.approx(40.5614e-9)
    assert marks["t_bias_off_s"] == pytest.approx(60.5618e-9)
    assert figures["wake_ns"] == pytest.approx(17.7482)


def test_wake_record_enables_out_of_order_fail(tmp_path):
    folder = tmp_path / "wake"
    shutil.copytree(os.path.join(CASES, "wake"), folder)
    log = (folder / "wake.log").read_text()
    (folder / "wake.log").write_text(log.replace("t_clk_s = 3.05622E-08", "t_clk_s = 1.05622E-08"))
    with pytest.raises(measure.MeasureError):
        plot.wake_record(str(folder))


def test_wake_record_without_command_log_fails(tmp_path):
    folder = tmp_path / "wake"
    shutil.copytree(os.path.join(CASES, "wake"), folder)
    (folder / "command.log").unlink()
    with pytest.raises(measure.MeasureError):
        plot.wake_record(str(folder))
