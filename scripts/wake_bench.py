"""wake bench: the sequencer wakes the macro from power-down; wake time and worst Vce."""

import os
import subprocess
import sys

import numpy as np

import sitar_measure as measure
import sitar_netlist as netlist
from sitar_spice import (NODE, ROOT, conducting_vce, environment, hbt_records, macro_texts,
                         run_deck, run_decks)

PERIOD = 100e-12
READS = (40e-12, 49e-12)
CONDUCTING = 10e-6

# Sequencer clock edges fall at 0.5 ns + k x 10 ns with req high from the
# start: bias_en rises at 20.5 ns (two synchronizer stages), clk_en at 30.5 ns
# and ready at 40.5 ns. req falls at 29 ns, so clk_en and ready fall at
# 50.5 ns and bias_en at 60.5 ns.
REQ_FALL = 29e-9
WAKE_STOP = 65e-9

# The clock at the pins and the comparators' strobe start 2 ns before bias_en.
# In power-down the clock buffer's tails are off, and a clock from time zero
# only doubled the cost of the first 20 ns.
CLOCK_START = 18.5e-9
CLOCK_LEAD = 1e-9

# The reference run clocks from the running operating point and reads its
# settled output after 25 ns; both enables then fall together at 27 ns, as the
# sequencer's asynchronous reset drops them, and Vce is judged from 26 ns.
SETTLED_FROM = 25.01e-9
SETTLED_WINDOWS = 10
RESET_AT = 27e-9
RESET_STOP = 31e-9
RESET_VCE_FROM = 26e-9

SEQUENCER = """\
* sequencer, 100 MHz system clock, ready_cycles = 0 (the default count)
VSYS sys 0 pulse(0 {{vdig}} 0.5n 50p 50p 4.95n 10n)
* rst_n starts high and falls at 0.1 ns, so the asynchronous reset sees an edge
VRST rst 0 pwl(0 {{vdig}} 0.1n {{vdig}} 0.15n 0 0.3n 0 0.35n {{vdig}})
VREQ req 0 pwl(0 {{vdig}} {req_fall} {{vdig}} {req_end} 0)
* One threshold for the logic inputs: between two thresholds the bridge
* reports an unknown, and 0 to X to 1 clocks the sequencer twice.
.model tolog adc_bridge(in_low={{0.5*vdig}} in_high={{0.5*vdig}} rise_delay=1p fall_delay=1p)
.model toana dac_bridge(out_low=0 out_high={{vdig}} out_undef=0 t_rise=50p t_fall=50p)
Ain [sys rst req 0 0 0 0] [dsys drst dreq d3 d2 d1 d0] tolog
.model sequencer d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p
Aseq [dsys drst dreq d3 d2 d1 d0] [dbias dclk dready] sequencer
Aout [dbias dclk dready] [en_bias_d en_clk_d ready] toana
REB en_bias_d en_bias 100
REC en_clk_d en_clk 100
"""

# the same enables as plain sources, for the operating point of power-down
POWER_DOWN = """\
VXB en_bias_d 0 0
VXC en_clk_d 0 0
REB en_bias_d en_bias 100
REC en_clk_d en_clk 100
"""

# enables high, falling together with 50 ps edges at the reset
RESET = """\
VXB en_bias_d 0 pwl(0 {{vdig}} {reset} {{vdig}} {reset_end} 0)
VXC en_clk_d 0 pwl(0 {{vdig}} {reset} {{vdig}} {reset_end} 0)
REB en_bias_d en_bias 100
REC en_clk_d en_clk 100
"""

OPERATING_POINT = """\
op
print all > power_down_op.txt"""

WAKE = """\
save v(outp) v(outn) v(en_bias) v(en_clk) v(ready) {saves}
* Every HBT is recorded, so the output is kept on a 2 ps grid to bound memory.
option interp
tran 2p {stop} 0 2p
let vout = v(outp) - v(outn)
meas tran t_bias when v(en_bias)={half} rise=1
meas tran t_clk when v(en_clk)={half} rise=1
meas tran t_ready when v(ready)={half} rise=1
meas tran t_clk_off when v(en_clk)={half} fall=1
meas tran t_bias_off when v(en_bias)={half} fall=1
echo "t_bias_s = $&t_bias"
echo "t_clk_s = $&t_clk"
echo "t_ready_s = $&t_ready"
echo "t_clk_off_s = $&t_clk_off"
echo "t_bias_off_s = $&t_bias_off"
{writes}
linearize vout
wrdata wake_out.txt vout"""

SETTLED = """\
save v(outp) v(outn) {saves}
option interp
tran 2p {stop} 0 2p
let vout = v(outp) - v(outn)
{writes}
linearize vout
wrdata settled_out.txt vout"""


def vdig():
    value = os.environ.get("SIGNOFF_VDIG")
    if value is None:
        raise measure.MeasureError("SIGNOFF_VDIG is not set")
    return float(value)


def build_sequencer(folder):
    vvp = os.path.join(folder, "sitar_seq.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "rtl", "sitar_seq.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise measure.MeasureError(f"iverilog: {done.stderr.strip()}")
    return vvp


def initial_conditions(path, parents, excluded):
    """.ic lines for the nets of the given instances, from an operating point printed by `print all`.

    Nets of the bench itself follow their sources, and an .ic on a bridge
    output stops XSPICE runs. The kit's device subcircuits have inner nodes
    that only their resistors touch, and an .ic there, or on a net that only
    resistors touch, stops the run.
    """
    lines = []
    with open(path) as handle:
        for line in handle:
            match = NODE.match(line.strip())
            if (match and "#" not in match.group(1) and match.group(1) not in excluded
                    and match.group(1).rpartition(".")[0] in parents):
                lines.append(f".ic v({match.group(1)})={match.group(2)}")
    if not lines:
        raise measure.MeasureError(f"{path}: no node voltages")
    return "\n".join(lines) + "\n"


def thermal_guess(paths):
    """.nodeset lines that start the thermal node of every HBT at the given paths at no rise.

    In power-down the HBTs dissipate next to nothing, so this is close to the
    solution. Without it Newton's first guess sent a thermal node to NaN and
    the power-down point failed at ff_hot; the layout dummies, which never
    carry current, need it as much as the working devices.
    """
    return "".join(f".nodeset v({path}.t)=0\n" for path in paths)


def bench_nets(cells):
    """Netlist texts of the macro and the bench comparator, with what a power-down start needs.

    Returns the texts, the instance paths whose nets take an .ic, every HBT's
    path for its thermal first guess, and the nets that only resistors touch.
    """
    texts = macro_texts(cells)
    with open(os.path.join(ROOT, "benches", "lib", "comparator.sp")) as handle:
        texts.append(handle.read())
    subcircuits = netlist.parse_subcircuits(texts)
    parents = (netlist.instance_paths(subcircuits, "sitar", "xdut")
               | netlist.instance_paths(subcircuits, "sitar_comparator_pair", "xcmp"))
    hbts = (netlist.hbt_paths(subcircuits, "sitar", "xdut")
            + netlist.hbt_paths(subcircuits, "sitar_comparator_pair", "xcmp"))
    resistive = netlist.resistor_only_nodes(
        netlist.leaf_devices(subcircuits, "sitar", "xdut", netlist.MACRO_PINS)
        + netlist.leaf_devices(subcircuits, "sitar_comparator_pair", "xcmp", netlist.COMPARATOR_PINS))
    return texts, parents, hbts, resistive


def worst_vce(folder, devices, prefix, start, macro_count):
    """Highest Vce of any conducting HBT from `start` on, for the macro and the comparator."""
    worst = {}
    values = conducting_vce(folder, devices, prefix, start, CONDUCTING)
    for index, (device, *_nodes) in enumerate(devices):
        group = "macro" if index < macro_count else "comparator"
        if device in values and (group not in worst or values[device] > worst[group][0]):
            worst[group] = (values[device], device)
    if set(worst) != {"macro", "comparator"}:
        raise measure.MeasureError(f"no HBT conducted in the {prefix} records")
    return worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        header, cells = environment()
        level = vdig()
        with open(os.path.join(ROOT, "benches", "wake.sp")) as handle:
            template = handle.read()
        texts, parents, hbts, resistive = bench_nets(cells)
        macro = netlist.bench_hbts(texts[:-1])
        comparator = netlist.bench_hbts(texts[-1:], "sitar_comparator_pair", "xcmp",
                                        netlist.COMPARATOR_PINS)
        devices = macro + comparator
        vvp = build_sequencer(folder)
        common = dict(header=header, cells=cells, root=ROOT)
        half = level / 2

        # power-down operating point of this corner and sample, without the
        # sequencer, whose bridges stop the solver at time zero
        run_deck(folder, "power_down_op", template.format(
            title="power-down operating point", enables=POWER_DOWN + thermal_guess(hbts),
            control=OPERATING_POINT, clock_start=0, **common))
        with open(os.path.join(folder, "power_down_ic.spice"), "w") as handle:
            handle.write(initial_conditions(os.path.join(folder, "power_down_op.txt"), parents,
                                            resistive))

        saves, writes = hbt_records(devices, "wake")
        enables = SEQUENCER.format(vvp=vvp, req_fall=REQ_FALL, req_end=REQ_FALL + 50e-12)
        enables += ".include power_down_ic.spice\n"
        wake_deck = template.format(
            title="wake-up from power-down under the sequencer", enables=enables,
            control=WAKE.format(saves=saves, writes=writes, stop=WAKE_STOP, half=half),
            clock_start=CLOCK_START, **common)
        saves, writes = hbt_records(devices, "reset")
        settled_deck = template.format(
            title="settled reference, then a reset from run",
            enables=RESET.format(reset=RESET_AT, reset_end=RESET_AT + 50e-12),
            control=SETTLED.format(saves=saves, writes=writes, stop=RESET_STOP), clock_start=0,
            **common)
        log, _ = run_decks(folder, [("wake", wake_deck), ("settled", settled_deck)])

        times = measure.read_figures(log, ["t_bias_s", "t_clk_s", "t_ready_s", "t_clk_off_s",
                                           "t_bias_off_s"])
        if times["t_bias_s"] < CLOCK_START + CLOCK_LEAD:
            raise measure.MeasureError("bias_en rose before the clock had run for 1 ns")
        wake = measure.read_columns(os.path.join(folder, "wake_out.txt"), 2)
        settled = measure.read_columns(os.path.join(folder, "settled_out.txt"), 2)

        # held samples: the pins enter hold 10 ps into each clock period
        reference = measure.hold_reads(settled[:, 0], settled[:, 1], PERIOD, SETTLED_FROM, READS,
                                       SETTLED_WINDOWS)
        first = (np.floor(times["t_bias_s"] / PERIOD) + 1.1) * PERIOD
        windows = int((times["t_clk_off_s"] - first) / PERIOD) - 1
        reads = measure.hold_reads(wake[:, 0], wake[:, 1], PERIOD, first, READS, windows)
        instants = first + PERIOD * np.arange(windows)
        target = reference.mean(axis=0)
        try:
            settle = max(measure.settle_time(instants, reads[:, index], target[index], 0.01)
                         for index in range(len(READS)))
        except measure.MeasureError:
            # not settled before the clock stops: report the whole record, which fails the row
            print("note: output not within 1% before the clock stops")
            settle = instants[-1]

        through_wake = worst_vce(folder, devices, "wake", 0.0, len(macro))
        at_reset = worst_vce(folder, devices, "reset", RESET_VCE_FROM, len(macro))
    except (measure.MeasureError, OSError) as error:
        print(f"wake_bench: {error}", file=sys.stderr)
        return 1

    print(f"wake_ns = {(settle - times['t_bias_s']) * 1e9:.4f}")
    print(f"clk_after_bias_ns = {(times['t_clk_s'] - times['t_bias_s']) * 1e9:.4f}")
    print(f"ready_after_bias_ns = {(times['t_ready_s'] - times['t_bias_s']) * 1e9:.4f}")
    print(f"bias_after_clk_off_ns = {(times['t_bias_off_s'] - times['t_clk_off_s']) * 1e9:.4f}")
    print(f"settled_out_mv = {1e3 * target[-1]:.4f}")
    for label, worst in (("wake", through_wake), ("reset", at_reset)):
        print(f"vce_{label}_v = {worst['macro'][0]:.4f}")
        print(f"note: highest Vce through the {label} run in {worst['macro'][1]}")
    vce = max(through_wake["macro"][0], at_reset["macro"][0])
    print(f"vce_max_v = {vce:.4f}")
    comparator = max(through_wake["comparator"], at_reset["comparator"])
    print(f"cmp_vce_max_v = {comparator[0]:.4f}")
    print(f"note: highest comparator Vce in {comparator[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
