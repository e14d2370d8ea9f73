import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import sfdr_post  # noqa: E402
import sitar_measure as measure  # noqa: E402
import sitar_netlist as netlist  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def coherent(amplitudes, count=64):
    """Sum of cosines, bin -> amplitude, over a coherent record."""
    index = np.arange(count)
    return sum(amp * np.cos(2 * np.pi * k * index / count + 0.3 * k)
               for k, amp in amplitudes.items())


# SFDR

def test_sfdr_known_spur():
    samples = coherent({29: 1.0, 23: 0.01})
    assert measure.sfdr_db(samples, 29) == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("spurs", [{23: 0.01, 6: 0.005}, {23: 0.005, 6: 0.01}])
def test_sfdr_picks_the_larger_spur_in_either_order(spurs):
    samples = coherent({29: 1.0, **spurs})
    assert measure.sfdr_db(samples, 29) == pytest.approx(40.0, abs=0.01)


def test_sfdr_ignores_dc_and_counts_halved_amplitude():
    samples = coherent({29: 0.5, 23: 0.01}) + 0.3
    assert measure.sfdr_db(samples, 29) == pytest.approx(33.98, abs=0.01)


@pytest.mark.parametrize("spurs, worst", [({23: 0.01, 6: 0.005}, 23), ({23: 0.005, 6: 0.01}, 6)])
def test_worst_spur_names_the_larger_spur_bin(spurs, worst):
    sfdr, spur = measure.worst_spur(coherent({29: 1.0, **spurs}), 29)
    assert spur == worst
    assert sfdr == pytest.approx(40.0, abs=0.01)


def test_worst_spur_of_a_drift_is_bin_one():
    # a slow gain drift across the record puts its spur next to DC, not at the tone
    count = 64
    index = np.arange(count)
    samples = coherent({29: 1.0}) + 0.02 * np.cos(2 * np.pi * index / count)
    assert measure.worst_spur(samples, 29)[1] == 1


def test_sfdr_rejects_tone_sharing_a_factor():
    with pytest.raises(measure.MeasureError):
        measure.sfdr_db(coherent({16: 1.0}), 16)


# SFDR of a record too short to be coherent

def tones(amplitudes, count, frequency=29 / 64, start=0):
    """Sum of a tone's harmonics, order -> amplitude, sampled from index `start` on."""
    index = start + np.arange(count)
    return sum(amp * np.cos(2 * np.pi * order * frequency * index + 0.3 * order)
               for order, amp in amplitudes.items())


def test_fitted_sfdr_of_a_half_record():
    # 32 samples hold 14.5 periods of the tone, so no bin of an FFT sits on it
    sfdr, order = measure.fitted_sfdr(tones({1: 1.0, 3: 0.01}, 32), 29 / 64)
    assert sfdr == pytest.approx(40.0, abs=0.01)
    assert order == 3


def test_fitted_sfdr_gains_six_db_when_the_spur_halves():
    base = measure.fitted_sfdr(tones({1: 1.0, 3: 0.01}, 32) + 0.2, 29 / 64)[0]
    halved = measure.fitted_sfdr(tones({1: 1.0, 3: 0.005}, 32) + 0.2, 29 / 64)[0]
    assert halved - base == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("spurs, worst", [({3: 0.01, 5: 0.004}, 3), ({3: 0.004, 5: 0.01}, 5),
                                          ({2: 0.004, 4: 0.01}, 4), ({2: 0.01, 4: 0.004}, 2)])
def test_fitted_sfdr_picks_the_larger_harmonic_in_either_order(spurs, worst):
    sfdr, order = measure.fitted_sfdr(tones({1: 1.0, **spurs}, 32), 29 / 64)
    assert order == worst
    assert sfdr == pytest.approx(40.0, abs=0.01)


def test_fitted_sfdr_rejects_harmonics_that_fold_together():
    # at a quarter of the sampling rate the second harmonic folds onto Nyquist
    with pytest.raises(measure.MeasureError):
        measure.fitted_sfdr(tones({1: 1.0}, 32, 0.25), 0.25)
    with pytest.raises(measure.MeasureError):
        measure.fitted_sfdr(tones({1: 1.0}, 32, 0.2), 0.2, (1, 2, 3))


def test_fitted_sfdr_needs_a_tone_and_enough_samples():
    with pytest.raises(measure.MeasureError):
        measure.fitted_sfdr(np.zeros(32), 29 / 64)
    with pytest.raises(measure.MeasureError):
        measure.fitted_sfdr(tones({1: 1.0}, 8), 29 / 64)


@pytest.mark.parametrize("first, second", [(0.01, 0.02), (0.02, 0.01)])
def test_half_sfdrs_keep_each_half_apart(first, second):
    record = np.concatenate([tones({1: 1.0, 3: first}, 32), tones({1: 1.0, 3: second}, 32, start=32)])
    halves = measure.half_sfdrs(record, 29)
    assert halves[0] == pytest.approx(-20 * math.log10(first), abs=0.01)
    assert halves[1] == pytest.approx(-20 * math.log10(second), abs=0.01)


def test_half_sfdrs_of_a_coherent_record_agree_with_its_spectrum():
    record = coherent({29: 1.0, 23: 0.003, 6: 0.001})
    full = measure.sfdr_db(record, 29)
    assert measure.half_sfdrs(record, 29) == pytest.approx((full, full), abs=0.01)


def test_half_sfdrs_reject_an_odd_record():
    with pytest.raises(measure.MeasureError):
        measure.half_sfdrs(coherent({29: 1.0}, 63), 29)


@pytest.mark.parametrize("settle, hold", [("1E-08", 10.06e-9), ("2.5E-08", 25.06e-9)])
def test_sfdr_record_opens_on_the_first_hold_edge_after_the_settling(tmp_path, settle, hold):
    (tmp_path / "run.log").write_text(f"supply_vcc_w = 0.136\nsettle_s = {settle}\n")
    assert sfdr_post.first_hold(str(tmp_path / "run.log")) == pytest.approx(hold, abs=1e-15)


@pytest.mark.parametrize("text", ["settle_s = 1.005E-08\n", "settle_s = 0\n", "supply_vcc_w = 0.136\n"])
def test_sfdr_record_without_a_whole_settling_fails(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(measure.MeasureError):
        sfdr_post.first_hold(str(tmp_path / "run.log"))


# SINAD of held reads

def test_hold_sinad_known_error():
    sine = coherent({29: 1.0})
    reads = np.column_stack([sine + 0.01, sine - 0.01])
    assert measure.hold_sinad_db(reads, 29) == pytest.approx(10 * math.log10(0.5 / 1e-4), abs=0.01)


def test_hold_sinad_sees_droop_between_reads():
    sine = coherent({29: 1.0})
    steady = measure.hold_sinad_db(np.column_stack([sine, sine]), 29)
    drooped = measure.hold_sinad_db(np.column_stack([sine, 0.9 * sine]), 29)
    assert steady > 100
    # the fit lands on the mean of the reads, 0.95, and each read misses it by 0.05
    assert drooped == pytest.approx(20 * math.log10(0.95 / 0.05), abs=0.01)


def test_hold_sinad_of_noise_alone_fails():
    with pytest.raises(measure.MeasureError):
        measure.hold_sinad_db(np.zeros((64, 2)), 29)


# hold-window reads

def test_hold_reads_pick_the_held_value():
    time = np.linspace(0, 1e-9, 2001)
    # track for the first half of each 100 ps period, hold the value of the edge after
    period = 100e-12
    sampled = np.floor(time / period + 0.5)
    value = np.where((time % period) < 50e-12, -1.0, sampled)
    reads = measure.hold_reads(time, value, period, 50e-12, (20e-12, 40e-12), 5)
    assert reads[:, 0] == pytest.approx([1, 2, 3, 4, 5])
    assert reads[:, 1] == pytest.approx([1, 2, 3, 4, 5])


def test_hold_reads_outside_record_fail():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.hold_reads(time, time, 100e-12, 50e-12, (40e-12,), 11)


def settling_windows(taus, amplitudes, leave=70e-12, slope=1e9, period=100e-12):
    """Held output of len(taus) windows from 100 ps on: an exponential tail, then a ramp from `leave`."""
    time = np.arange(0, (len(taus) + 2) * period, 0.05e-12)
    value = np.zeros_like(time)
    for index, (tau, amplitude) in enumerate(zip(taus, amplitudes)):
        offset = time - (index + 1) * period
        inside = (offset >= 0) & (offset < period)
        tail = amplitude * np.exp(-offset[inside] / tau)
        ramp = slope * np.maximum(offset[inside] - leave, 0)
        value[inside] = 0.3 * (index % 3) + tail + ramp
    return time, value


@pytest.mark.parametrize("sign", [1, -1])
def test_held_window_of_a_known_tail_and_ramp(sign):
    time, value = settling_windows([5e-12] * 6, [sign * 0.1] * 6)
    start, end = measure.held_window(time, value, 100e-12, 100e-12, 49e-12, 6, 1.0)
    # 0.1 exp(-t / 5 ps) comes within 1% of 1 V of its read at 49 ps near 5 ps ln 10, and
    # the 1 mV/ps ramp leaves it 10 ps after 70 ps
    assert start * 1e12 == pytest.approx(-5 * math.log(0.1 + math.exp(-49 / 5)), abs=0.05)
    assert end * 1e12 == pytest.approx(80.0, abs=0.05)


@pytest.mark.parametrize("slow", [0, 5])
def test_held_window_follows_the_slowest_window_in_either_order(slow):
    taus = [5e-12] * 6
    taus[slow] = 8e-12
    amplitudes = [0.1] * 6
    time, value = settling_windows(taus, amplitudes)
    start, _ = measure.held_window(time, value, 100e-12, 100e-12, 49e-12, 6, 1.0)
    assert start * 1e12 == pytest.approx(-8 * math.log(0.1 + math.exp(-49 / 8)), abs=0.05)


def test_held_window_scales_with_amplitude():
    time, value = settling_windows([5e-12] * 6, [0.1] * 6)
    start, end = measure.held_window(time, value, 100e-12, 100e-12, 49e-12, 6, 2.0)
    assert start * 1e12 == pytest.approx(-5 * math.log(0.2 + math.exp(-49 / 5)), abs=0.05)
    assert end * 1e12 == pytest.approx(90.0, abs=0.05)


def test_held_window_that_never_leaves_spans_the_period():
    time, value = settling_windows([5e-12] * 6, [0.001] * 6, slope=0)
    assert measure.held_window(time, value, 100e-12, 100e-12, 49e-12, 6, 1.0) == (0.0, 100e-12)


@pytest.mark.parametrize("decision, amplitude, windows", [(0.0, 1.0, 6), (120e-12, 1.0, 6),
                                                          (49e-12, 0.0, 6), (49e-12, 1.0, 9)])
def test_held_window_bad_input_fails(decision, amplitude, windows):
    time, value = settling_windows([5e-12] * 6, [0.1] * 6)
    with pytest.raises(measure.MeasureError):
        measure.held_window(time, value, 100e-12, 100e-12, decision, windows, amplitude)


# bandwidth and feedthrough

def test_bandwidth_of_a_known_pole():
    frequency = np.logspace(8, 11, 121)
    gain = 0.8 / np.sqrt(1 + (frequency / 12e9) ** 2)
    assert measure.bandwidth_hz(frequency, gain) == pytest.approx(12e9, rel=0.01)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_step_response_of_a_known_pole(sign):
    pole = 12e9
    tau = 1 / (2 * np.pi * pole)
    time = np.linspace(0, 3e-9, 30001)
    stimulus = sign * 0.01 * np.clip((time - 1e-9) / 1e-12, 0, 1)
    response = 0.8 * sign * 0.01 * np.where(time > 1e-9, 1 - np.exp(-(time - 1e-9) / tau), 0)
    frequency, gain = measure.step_response(time, response, stimulus, 0.9e-9, 2.9e-9)
    assert gain[0] == pytest.approx(0.8, rel=1e-3)
    assert measure.bandwidth_hz(frequency, gain) == pytest.approx(pole, rel=0.03)


def test_step_response_removes_a_drift():
    pole = 12e9
    tau = 1 / (2 * np.pi * pole)
    time = np.linspace(0, 3e-9, 30001)
    stimulus = 0.01 * np.clip((time - 1e-9) / 1e-12, 0, 1)
    response = 0.008 * np.where(time > 1e-9, 1 - np.exp(-(time - 1e-9) / tau), 0) + 2e6 * time
    frequency, gain = measure.step_response(time, response, stimulus, 0.9e-9, 2.9e-9,
                                            baseline=(0.5e-9, 0.95e-9))
    assert gain[0] == pytest.approx(0.8, rel=1e-3)
    assert measure.bandwidth_hz(frequency, gain) == pytest.approx(pole, rel=0.03)


def test_step_response_without_a_step_fails():
    time = np.linspace(0, 3e-9, 3001)
    with pytest.raises(measure.MeasureError):
        measure.step_response(time, time, np.zeros_like(time), 0.9e-9, 2.9e-9)


def test_bandwidth_never_reached_fails():
    frequency = np.logspace(8, 9, 11)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth_hz(frequency, np.ones_like(frequency))


def test_tone_in_hold_with_droop():
    time = np.linspace(0, 1e-9, 1001)
    value = 0.12 - 5e6 * time + 0.003 * np.sin(2 * np.pi * 5e9 * time + 0.4)
    assert measure.tone_in_hold(time, value, 5e9, 0.1e-9, 0.95e-9) == pytest.approx(0.003, rel=1e-3)


def test_ratio_db_sign():
    assert measure.ratio_db(0.02, 1.0) == pytest.approx(-33.98, abs=0.01)
    assert measure.ratio_db(2.0, 1.0) == pytest.approx(6.02, abs=0.01)


# integrated noise

def test_integrated_noise_of_a_white_density():
    frequency = np.logspace(6, 11, 201)
    density = np.full(frequency.size, 5e-9)
    expected = 5e-9 * math.sqrt(10e9 - 1e6)
    assert measure.integrated_noise(frequency, density, 1e6, 10e9) == pytest.approx(expected, rel=1e-6)


def test_integrated_noise_of_a_single_pole():
    pole = 20e9
    frequency = np.logspace(6, 11, 801)
    density = 4e-9 / np.sqrt(1 + (frequency / pole) ** 2)
    expected = 4e-9 * math.sqrt(pole * (math.atan(5e9 / pole) - math.atan(1e6 / pole)))
    assert measure.integrated_noise(frequency, density, 1e6, 5e9) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("low, high", [(1e5, 1e9), (1e6, 1e12), (1e9, 1e8)])
def test_integrated_noise_band_outside_sweep_fails(low, high):
    frequency = np.logspace(6, 11, 51)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(frequency, np.ones(51), low, high)


def test_integrated_noise_negative_density_fails():
    frequency = np.logspace(6, 11, 51)
    density = np.ones(51)
    density[10] = -1
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(frequency, density, 1e6, 1e10)


# settling

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_time_of_a_known_edge(sign):
    tau = 2e-9
    times = np.arange(0, 30e-9, 0.1e-9)
    values = sign * 0.15 * (1 - np.exp(-times / tau))
    settled = measure.settle_time(times, values, sign * 0.15, 0.01)
    assert settled == pytest.approx(tau * math.log(100), abs=0.1e-9)


def test_settle_time_after_a_late_glitch():
    times = np.arange(0, 10e-9, 1e-9)
    values = np.full(times.size, 0.15)
    values[6] = 0.10
    assert measure.settle_time(times, values, 0.15, 0.01) == pytest.approx(7e-9)


def test_settle_time_unsettled_fails():
    times = np.arange(0, 10e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, np.linspace(0, 0.1, times.size), 0.15, 0.01)


# device checks

def test_worst_vce_counts_only_conducting_samples():
    vce = np.array([2.0, 1.2, 1.4, 0.3])
    current = np.array([1e-9, 2e-3, 1e-3, 4e-3])
    assert measure.worst_vce(vce, current, 10e-6) == pytest.approx(1.4)
    assert measure.worst_vce(vce, np.zeros(4), 10e-6) is None


def test_open_nodes_finds_the_high_impedance_node():
    plain = {"a": 0.0, "b": 3.3, "c": 1.0}
    probed = {"a": 0.0005, "b": 3.31, "c": 1.6}
    assert measure.open_nodes(plain, probed, 1e-6, 100e3) == ["c"]
    assert measure.open_nodes(probed, plain, 1e-6, 100e3) == ["c"]


def test_magnitude_of_negative_power():
    assert measure.magnitude(-0.137) == pytest.approx(0.137)
    with pytest.raises(measure.MeasureError):
        measure.magnitude(float("nan"))


# readers

def test_read_columns_and_figures():
    data = measure.read_columns(os.path.join(CASES, "wrdata_two_columns.txt"), 2)
    assert data.shape == (3, 2)
    assert data[2, 1] == pytest.approx(-0.25)
    figures = measure.read_figures(os.path.join(CASES, "run_log.txt"), ["supply_vcc_w", "t_bias_s"])
    assert figures["supply_vcc_w"] == pytest.approx(-0.1386)
    assert figures["t_bias_s"] == pytest.approx(2.05e-8)


def test_read_columns_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(tmp_path / "absent.txt"), 2)


def test_read_columns_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_columns(os.path.join(CASES, "wrdata_garbled.txt"), 2)


def test_read_figures_missing_name_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_figures(os.path.join(CASES, "run_log.txt"), ["power_mw"])


# netlist

def test_macro_hbts_flattened_names():
    with open(os.path.join(CASES, "hierarchy.sp")) as handle:
        devices = netlist.bench_hbts([handle.read()], connections=["inp", "inn", "vcc", "0"])
    assert devices == [
        ("q.xdut.xa.xq1.qnpn13g2", "xdut.xa.c1", "inp", "xdut.tail"),
        ("q.xdut.xa.xq2.qnpn13g2", "vcc", "xdut.xa.c1", "0"),
        ("q.xdut.xb.xq1.qnpn13g2", "xdut.xb.c1", "inn", "xdut.tail"),
        ("q.xdut.xb.xq2.qnpn13g2", "vcc", "xdut.xb.c1", "0"),
    ]


def test_macro_hbts_skip_shorted_dummies_only():
    text = (".subckt sitar vcc vee\nXD vee vee vee vee npn13g2 nx=2\n"
            "XQ vcc vcc vee vee npn13G2\n.ends\n")
    devices = netlist.bench_hbts([text], connections=["vcc", "0"])
    assert devices == [("q.xdut.xq.qnpn13g2", "vcc", "vcc", "0")]


def test_macro_hbts_port_count_mismatch_fails():
    text = ".subckt leaf a b\nXQ a b 0 0 npn13G2\n.ends\n.subckt sitar vcc\nX1 vcc leaf\n.ends\n"
    with pytest.raises(measure.MeasureError):
        netlist.bench_hbts([text], connections=["vcc"])


# operating point conditions

def test_resistor_only_nodes_and_instance_paths():
    with open(os.path.join(CASES, "hierarchy.sp")) as handle:
        text = handle.read() + ".subckt chain a b\nXR1 a mid 0 rppd w=1u l=1u\nXR2 mid b 0 rppd w=1u l=1u\n.ends\n"
    text = text.replace("R1 VCC C1 100", "R1 VCC C1 100\nXC C1 VEE chain")
    subcircuits = netlist.parse_subcircuits([text])
    paths = netlist.instance_paths(subcircuits, "sitar", "xdut")
    assert paths == {"xdut", "xdut.xa", "xdut.xb", "xdut.xa.xc", "xdut.xb.xc"}
    devices = netlist.leaf_devices(subcircuits, "sitar", "xdut", ["inp", "inn", "vcc", "0"])
    assert netlist.resistor_only_nodes(devices) == {"xdut.xa.xc.mid", "xdut.xb.xc.mid"}


def test_initial_conditions_keep_own_nets_only(tmp_path):
    import wake_bench
    printed = tmp_path / "op.txt"
    printed.write_text("xdut.xa.c1 = 1.5\nxdut.xa.xq1.s1 = 0.0\nvcc = 3.3\nvcc#branch = -0.1\n"
                       "xdut.xa.xc.mid = 2.0\n")
    text = wake_bench.initial_conditions(str(printed), {"xdut", "xdut.xa", "xdut.xa.xc"},
                                         {"xdut.xa.xc.mid"})
    assert text == ".ic v(xdut.xa.c1)=1.5\n"


def test_initial_conditions_of_nothing_fail(tmp_path):
    import wake_bench
    printed = tmp_path / "op.txt"
    printed.write_text("vcc = 3.3\n")
    with pytest.raises(measure.MeasureError):
        wake_bench.initial_conditions(str(printed), {"xdut"}, set())


# worst Vce over HBT records

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_conducting_vce_per_device_after_start(tmp_path, order):
    import sitar_spice
    rows = {
        # time, vce, time, ic: the 1.6 V point is before the start, the 1.7 V one below 10 uA
        "a": [(0.0, 1.6, 0.0, 1e-3), (1.0, 1.2, 1.0, 1e-3), (2.0, 1.7, 2.0, 1e-6)],
        "b": [(0.0, 0.5, 0.0, 1e-3), (1.0, 1.4, 1.0, 2e-3), (2.0, 1.3, 2.0, 2e-3)],
        "off": [(0.0, 2.0, 0.0, 0.0), (1.0, 2.0, 1.0, 0.0), (2.0, 2.0, 2.0, 0.0)],
    }
    names = [["a", "b"][order[0]], ["a", "b"][order[1]], "off"]
    devices = [(name, "c", "b", "e") for name in names]
    for index, name in enumerate(names):
        (tmp_path / f"hbt{index}.txt").write_text("".join(" ".join(map(str, row)) + "\n" for row in rows[name]))
    worst = sitar_spice.conducting_vce(str(tmp_path), devices, "hbt", 0.5, 10e-6)
    assert worst == {"a": pytest.approx(1.2), "b": pytest.approx(1.4)}
    assert not list(tmp_path.glob("hbt*.txt"))


def test_conducting_vce_missing_record_fails(tmp_path):
    import sitar_spice
    with pytest.raises(measure.MeasureError):
        sitar_spice.conducting_vce(str(tmp_path), [("a", "c", "b", "e")], "hbt", 0.0, 10e-6)


def test_thermal_guess_names_every_hbt_dummies_too():
    import wake_bench
    text = (".subckt leaf a b\nXQ a b 0 0 npn13G2\nXD 0 0 0 0 npn13g2 nx=2\nXR a b 0 rppd w=1u l=1u\n.ends\n"
            ".subckt sitar a b\nX1 a b leaf\n.ends\n")
    paths = netlist.hbt_paths(netlist.parse_subcircuits([text]), "sitar", "xdut")
    assert paths == ["xdut.x1.xq", "xdut.x1.xd"]
    assert wake_bench.thermal_guess(paths) == (".nodeset v(xdut.x1.xq.t)=0\n"
                                               ".nodeset v(xdut.x1.xd.t)=0\n")
