import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import ed_zero  # noqa: E402
import ed_zero_post  # noqa: E402
import noise_post  # noqa: E402
import record_runs  # noqa: E402
import sitar_measure as measure  # noqa: E402

CORE = """\
.subckt sitar_core INP INN TPP TPN VCC VEE
XRED TPP TPN VEE rppd w=2u l=0.58u b=0                 $ 110 ohm
XCED TPP TPN cap_cmim w=3.37u l=3.37u                  $ 17 fF
.ends sitar_core
"""


# C_ED variants

def test_design_ced_from_the_kit_terms():
    # 1.5 fF/um2 x 3.37 um x 3.37 um plus 0.04 fF/um around the edge
    assert ed_zero.capacitance_ff(3.37, 3.37) == pytest.approx(17.57, abs=0.01)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_variant_scales_ced(factor):
    text, farad = ed_zero.variant(CORE, factor)
    assert farad == pytest.approx(factor * 17.57, rel=0.002)
    assert "XRED TPP TPN VEE rppd w=2u l=0.58u b=0" in text
    line = [entry for entry in text.splitlines() if entry.startswith("XCED")][0]
    assert line.startswith("XCED TPP TPN cap_cmim w=")
    assert line.endswith("$ 17 fF")


def test_design_variant_is_the_core_unchanged():
    assert ed_zero.variant(CORE, 1.0) == (CORE, pytest.approx(17.57, abs=0.01))


def test_variant_without_ced_drops_the_line():
    text, farad = ed_zero.variant(CORE, 0.0)
    assert farad == 0.0
    assert "XCED" not in text
    assert "XRED" in text


@pytest.mark.parametrize("core", [CORE.replace("XCED", "XCFF"), CORE + CORE.splitlines()[2] + "\n"])
def test_variant_needs_exactly_one_ced(core):
    with pytest.raises(measure.MeasureError):
        ed_zero.variant(core, 0.5)


def test_figures_of_one_bench_line():
    text = "ed_zero tt: bw_track_ghz=33.01, gain_db=-7.2\nNot a sign-off.\n"
    assert ed_zero.figures(text, "ed_zero", "tt") == {"bw_track_ghz": 33.01, "gain_db": -7.2}


@pytest.mark.parametrize("text", ["ed_zero ff_hot: bw_track_ghz=33.01\n",
                                  "ed_zero tt: bw_track_ghz=fast\n",
                                  "ed_zero tt: bw_track_ghz\n"])
def test_figures_missing_or_garbled_fail(text):
    with pytest.raises(measure.MeasureError):
        ed_zero.figures(text, "ed_zero", "tt")


# stage and macro responses

def test_stage_response_is_taken_from_the_pins(tmp_path):
    tau = 1 / (2 * math.pi * 40e9)
    time = np.arange(0, 2.6e-9, 0.2e-12)
    edge = np.clip((time - 1e-9) / 1e-12, 0, 1)
    settle = np.where(time > 1e-9, 1 - np.exp(-(time - 1e-9) / tau), 0)
    source = 0.01 * edge
    pins = 0.5 * source
    collectors = -0.8 * 0.005 * settle
    output = 0.42 * 0.01 * settle
    np.savetxt(tmp_path / "step_out.txt",
               np.column_stack([time, output, time, source, time, collectors, time, pins]))
    figures = ed_zero_post.figures(str(tmp_path))
    # gain of 0.8 from the pins, not 0.4 from the source, and its sign dropped
    assert figures["stage_gain_db"] == pytest.approx(20 * math.log10(0.8), abs=0.02)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.42), abs=0.02)
    assert figures["stage_40g_db"] == pytest.approx(-3.01, abs=0.1)
    assert figures["stage_20g_db"] == pytest.approx(-0.97, abs=0.1)


def test_responses_need_eight_columns(tmp_path):
    np.savetxt(tmp_path / "step_out.txt", np.ones((10, 4)))
    with pytest.raises(measure.MeasureError):
        ed_zero_post.responses(str(tmp_path))


# noise

def write_noise(folder, density, total_factor=1.0, solver="SPARSE 1.3"):
    frequency = np.logspace(6, 11, 201)
    np.savetxt(os.path.join(folder, "noise_out.txt"),
               np.column_stack([frequency, np.full(frequency.size, density)]))
    total = density * math.sqrt(frequency[-1] - frequency[0]) * total_factor
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(f"Using {solver} as Direct Linear Solver\n"
                     f"gain_out = 0.8\ngain_hold = 0.5\nonoise_total_v = {total}\n")


def test_track_noise_referred_to_the_pins(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_noise(str(tmp_path), 4e-9)
    figures = noise_post.track_figures(str(tmp_path))
    output = 4e-9 * math.sqrt(5e9 - 1e6)
    assert figures["out_noise_5g_uv"] == pytest.approx(output * 1e6, rel=1e-4)
    assert figures["in_noise_5g_uv"] == pytest.approx(output / 0.8 * 1e6, rel=1e-4)
    signal = 0.15 / math.sqrt(2)
    assert figures["snr_5g_db"] == pytest.approx(20 * math.log10(signal * 0.8 / output), abs=0.01)
    # both sides of 175 fF at 300.15 K
    assert figures["ktc_hold_uv"] == pytest.approx(217.6, abs=0.1)
    assert figures["ktc_in_uv"] == pytest.approx(435.2, abs=0.2)


def test_track_noise_disagreeing_with_ngspice_total_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_noise(str(tmp_path), 4e-9, total_factor=1.1)
    with pytest.raises(measure.MeasureError):
        noise_post.track_figures(str(tmp_path))


def test_track_noise_on_klu_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_noise(str(tmp_path), 4e-9, solver="KLU")
    with pytest.raises(measure.MeasureError):
        noise_post.track_figures(str(tmp_path))


def test_track_noise_without_temperature_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    write_noise(str(tmp_path), 4e-9)
    with pytest.raises(measure.MeasureError):
        noise_post.track_figures(str(tmp_path))


@pytest.mark.parametrize("scale, passes", [(1.0, True), (0.5, False), (2.0, False)])
def test_rppd_check_against_4ktr(tmp_path, monkeypatch, scale, passes):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    thermal = math.sqrt(4 * 1.380649e-23 * 300.15 * 110)
    frequency = np.logspace(6, 11, 51)
    np.savetxt(tmp_path / "rppd_noise_out.txt",
               np.column_stack([frequency, np.full(51, scale * thermal)]))
    (tmp_path / "run.log").write_text("rppd_ohm = 110\n")
    if passes:
        assert noise_post.rppd_figures(str(tmp_path))["rppd_noise_ratio"] == pytest.approx(1.0)
    else:
        with pytest.raises(measure.MeasureError):
            noise_post.rppd_figures(str(tmp_path))


# sfdr settling record

REFERENCE = {"tt": 65.79, "ss_cold": 71.33, "ss_hot": 71.90, "ff_hot": 62.12}


def runs(offsets=None, halves=0.05, settle=25.0):
    """(settle_ns, sfdr_db, halves_db) at every locked corner, each SFDR off the reference by its offset."""
    offsets = offsets or {}
    return {corner: (settle, sfdr + offsets.get(corner, 0.0), halves) for corner, sfdr in REFERENCE.items()}


def test_settling_kept_within_half_a_db_at_every_corner():
    lines, kept = record_runs.settling_table(runs(), runs({"tt": -0.45, "ss_hot": 0.3}, settle=12.0))
    assert kept
    assert "tt               65.79         12     65.34          -0.45             0.05" in lines


@pytest.mark.parametrize("offsets", [{"tt": -0.6, "ff_hot": 0.1}, {"tt": 0.1, "ff_hot": 0.6}])
def test_settling_not_kept_when_any_corner_misses_either_way(offsets):
    lines, kept = record_runs.settling_table(runs(), runs(offsets, settle=12.0))
    assert not kept
    assert lines[-1].startswith("bench's settling not kept")


def test_settling_needs_the_halves_to_agree():
    assert not record_runs.settling_table(runs(), runs(halves=1.2, settle=12.0))[1]


def test_settling_compares_the_bench_with_the_reference_not_the_reverse():
    lines, _kept = record_runs.settling_table(runs(), runs({"ss_cold": 0.2}, settle=12.0))
    assert "ss_cold          71.33         12     71.53          +0.20             0.05" in lines


def test_settling_without_a_run_fails():
    bench = runs(settle=12.0)
    del bench["ss_cold"]
    with pytest.raises(measure.MeasureError):
        record_runs.settling_table(runs(), bench)


def write_run(root, name, settle_s, sfdr, halves="sfdr_halves_db = 0.2\n"):
    folder = root / "spec" / "sfdr" / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"settle_s = {settle_s:.4E}\n")
    (folder / "post.log").write_text(f"sfdr_db = {sfdr}\n{halves}")


def test_settling_runs_read_each_corner(tmp_path):
    write_run(tmp_path, "ss_hot_settle_25n_balanced_0", 25e-9, 71.9)
    write_run(tmp_path, "ss_cold", 12e-9, 71.3)
    found = record_runs.settling_runs(str(tmp_path))
    assert found == {"ss_hot": (pytest.approx(25.0), 71.9, 0.2), "ss_cold": (pytest.approx(12.0), 71.3, 0.2)}


@pytest.mark.parametrize("name, halves", [("tt", ""), ("typical", "sfdr_halves_db = 0.2\n")])
def test_settling_runs_missing_figures_or_unknown_corner_fail(tmp_path, name, halves):
    write_run(tmp_path, name, 25e-9, 65.8, halves)
    with pytest.raises(measure.MeasureError):
        record_runs.settling_runs(str(tmp_path))
