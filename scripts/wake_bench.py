"""wake bench: the sequencer wakes the macro from power-down; wake time and worst Vce."""

import os
import subprocess
import sys

import numpy as np

import sitar_measure as measure
import sitar_netlist as netlist
from sitar_spice import (ROOT, bench_includes, clock_sources, environment, hbt_records,
                         macro_texts, run_with_fallback)

PERIOD = 100e-12
READS = (45e-12, 62e-12)
CONDUCTING = 10e-6
# the bridge outputs at time zero, while the bench holds both enables high
RUN_LEVELS = "VXB en_bias_d 0 {vdig}\nVXC en_clk_d 0 {vdig}\nVXR ready 0 0"
# Sequencer clock edges fall at 0.5 ns + k x 10 ns: bias_en rises on the
# third edge after reset (two synchronizer stages), at 20.5 ns, clk_en one edge
# later and ready two edges after bias_en. Reset is asserted from run at
# 44 ns, which drops both enables at once.
STOP = 47e-9
RESET_AT = 44e-9
# Vce is judged from 10 ns on. Before that the run settles from the operating
# point it starts from and through the power-down that the bench's enables set
# off at 1 ns; the reset from run at 44 ns covers the power-down entry.
VCE_FROM = 10e-9

COMMON = """\
{includes}

* With reltol=1e-4 the time step collapses where the switch and tail HBTs
* reach zero current at power-down entry (self-heating), so these runs use the
* simulator's default of 1e-3.
.option reltol=1e-3

* input held at +150 mV from 50 ohm
VINP inp_s 0 dc {{vcm+0.075}}
VINN inn_s 0 dc {{vcm-0.075}}
RINP inp_s inp 50
RINN inn_s inn 50

* 10 GHz clock, running throughout; it starts in track, so the pins enter
* hold 10 ps into each period
{clock}

XDUT inp inn ckp ckn outp outn iref en_bias en_clk vcc vddl 0 sitar
XIREF iref vccb 0 bench_iref
VSTP stp 0 pulse({{vdd-1.35}} {{vdd-1.05}} 75p 15p 15p 20p 100p)
VSTN stn 0 pulse({{vdd-1.05}} {{vdd-1.35}} 75p 15p 15p 20p 100p)
XCMP outp outn stp stn vccb 0 sitar_comparator_pair
"""

WAKE = """\
SITAR wake from power-down under the sequencer
{common}
VCC vcc 0 {{vdd}}
VCCB vccb 0 {{vdd}}
VDDL vddl 0 {{vdig}}

* sequencer, 100 MHz system clock, ready_cycles = 0 (the default count)
VSYS sys 0 pulse(0 {{vdig}} 0.5n 50p 50p 4.95n 10n)
* rst_n starts high and falls at 0.1 ns, so the asynchronous reset sees an edge
VRST rst 0 pwl(0 {{vdig}} 0.1n {{vdig}} 0.15n 0 0.3n 0 0.35n {{vdig}} {reset} {{vdig}} {reset_end} 0)
VREQ req 0 {{vdig}}
* One threshold for the logic inputs: between two thresholds the bridge
* reports an unknown, and 0 to X to 1 clocks the sequencer twice.
.model tolog adc_bridge(in_low={{0.5*vdig}} in_high={{0.5*vdig}} rise_delay=1p fall_delay=1p)
.model toana dac_bridge(out_low=0 out_high={{vdig}} out_undef=0 t_rise=50p t_fall=50p)
Ain [sys rst req 0 0 0 0] [dsys drst dreq d3 d2 d1 d0] tolog
.model sequencer d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p
Aseq [dsys drst dreq d3 d2 d1 d0] [dbias dclk dready] sequencer

* The powered-down operating point of the whole macro does not converge at
* every corner, while the running one does. The bench therefore holds both
* enables high until 1 ns, and the macro is powered down for 19.5 ns before the
* sequencer's bias_en.
.model either d_or(rise_delay=1p fall_delay=1p input_load=0)
VPRE pre 0 pwl(0 {{vdig}} 1n {{vdig}} 1.05n 0)
Apre [pre] [dpre] tolog
Aeb [dbias dpre] denb either
Aec [dclk dpre] denc either
Aout [denb denc dready] [en_bias_d en_clk_d ready] toana
REB en_bias_d en_bias 100
REC en_clk_d en_clk 100

.control
save v(outp) v(outn) v(en_bias) v(en_clk) v(ready) {saves}
* Every HBT is recorded, so the output is kept on a 2 ps grid to bound memory.
option interp
tran 2p {stop} 0 2p
let vout = v(outp) - v(outn)
meas tran t_bias when v(en_bias)={half} rise=1 from=2n
meas tran t_clk when v(en_clk)={half} rise=1 from=2n
meas tran t_ready when v(ready)={half} rise=1
echo "t_bias_s = $&t_bias"
echo "t_clk_s = $&t_clk"
echo "t_ready_s = $&t_ready"
{writes}
linearize vout
wrdata wake_out.txt vout
.endc
.end
"""

SETTLED = """\
SITAR wake reference: settled track from the operating point
{common}
VCC vcc 0 {{vdd}}
VCCB vccb 0 {{vdd}}
VDDL vddl 0 {{vdig}}
VEB en_bias 0 {{vdig}}
VEC en_clk 0 {{vdig}}

.control
save v(outp) v(outn)
tran 1p 3n 0 2p
let vout = v(outp) - v(outn)
linearize vout
wrdata settled_out.txt vout
.endc
.end
"""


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


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        header, cells = environment()
        level = vdig()
        texts = macro_texts(cells)
        macro = netlist.bench_hbts(texts)
        with open(os.path.join(ROOT, "benches", "lib", "comparator.sp")) as handle:
            comparator = netlist.bench_hbts([handle.read()], "sitar_comparator_pair", "xcmp",
                                            netlist.COMPARATOR_PINS)
        devices = macro + comparator
        vvp = build_sequencer(folder)
        common = COMMON.format(includes=bench_includes(cells), clock=clock_sources(track_first=True))
        saves, writes = hbt_records(devices)
        log, start = run_with_fallback(folder, "wake", WAKE.format(
            common=common, vvp=vvp, saves=saves, writes=writes, stop=STOP,
            reset=RESET_AT, reset_end=RESET_AT + 50e-12, half=level / 2), header,
            digital_levels=RUN_LEVELS)
        _, settled_start = run_with_fallback(folder, "settled", SETTLED.format(common=common), header)

        times = measure.read_figures(log, ["t_bias_s", "t_clk_s", "t_ready_s"])
        wake = measure.read_columns(os.path.join(folder, "wake_out.txt"), 2)
        settled = measure.read_columns(os.path.join(folder, "settled_out.txt"), 2)

        # held samples: the pins enter hold 10 ps into each clock period
        reference = measure.hold_reads(settled[:, 0], settled[:, 1], PERIOD, 2.01e-9, READS, 9)
        windows = int((RESET_AT - times["t_bias_s"]) / PERIOD) - 1
        first = (np.floor(times["t_bias_s"] / PERIOD) + 1.1) * PERIOD
        reads = measure.hold_reads(wake[:, 0], wake[:, 1], PERIOD, first, READS, windows)
        instants = first + PERIOD * np.arange(windows)
        target = reference.mean(axis=0)
        try:
            settle = max(measure.settle_time(instants, reads[:, index], target[index], 0.01)
                         for index in range(len(READS)))
        except measure.MeasureError:
            # not settled before the reset: report the whole record, which fails the row
            print("note: output not within 1% before the reset")
            settle = instants[-1]

        worst = {}
        for index, (device, *_nodes) in enumerate(devices):
            record = measure.read_columns(os.path.join(folder, f"hbt{index}.txt"), 4)
            record = record[record[:, 0] >= VCE_FROM]
            value = measure.worst_vce(record[:, 1], record[:, 3], CONDUCTING)
            group = "macro" if index < len(macro) else "comparator"
            if value is not None and (group not in worst or value > worst[group][0]):
                worst[group] = (value, device)
        if set(worst) != {"macro", "comparator"}:
            raise measure.MeasureError("no HBT conducted during the run")
    except (measure.MeasureError, OSError) as error:
        print(f"wake_bench: {error}", file=sys.stderr)
        return 1

    for label, origin in (("wake", start), ("settled", settled_start)):
        if origin != "own":
            print(f"note: the {label} run started from the {origin}")
    print(f"wake_ns = {(settle - times['t_bias_s']) * 1e9:.4f}")
    print(f"clk_after_bias_ns = {(times['t_clk_s'] - times['t_bias_s']) * 1e9:.4f}")
    print(f"ready_after_bias_ns = {(times['t_ready_s'] - times['t_bias_s']) * 1e9:.4f}")
    print(f"settled_out_mv = {1e3 * target[-1]:.4f}")
    print(f"vce_max_v = {worst['macro'][0]:.4f}")
    print(f"note: highest Vce in {worst['macro'][1]}")
    print(f"cmp_vce_max_v = {worst['comparator'][0]:.4f}")
    print(f"note: highest comparator Vce in {worst['comparator'][1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
