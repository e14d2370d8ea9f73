"""pd bench: power-down current at the macro's pins, then open HBT bases under 1 uA probes."""

import os
import sys

import sitar_measure as measure
import sitar_netlist as netlist
from sitar_spice import bench_includes, clock_sources, environment, macro_texts, run_decks

PROBE = 1e-6
LIMIT_OHM = 100e3

DECK = """\
SITAR power-down {title}
* power-down from its operating point, taken over a transient
{includes}

* the bench's own mirror and comparators have a supply of their own
VCC vcc 0 {{vdd}}
VDDL vddl 0 {{vdig}}
VCCB vccb 0 {{vdd}}
XIREF iref_s vccb 0 bench_iref
VIREF iref_s iref 0

* enables low
VEB en_bias 0 0
VEC en_clk 0 0

* input at common mode, clock running
VINP inp_s 0 {{vcm}}
VINN inn_s 0 {{vcm}}
RINP inp_s inp 50
RINN inn_s inn 50
{clock}

XDUT inp inn ckp ckn outp outn iref en_bias en_clk vcc vddl 0 sitar
VSTP stp 0 {{vdd-1.35}}
VSTN stn 0 {{vdd-1.05}}
XCMP outp outn stp stn vccb 0 sitar_comparator_pair
{probes}
.control
save i(VCC) i(VDDL) i(VIREF) {saves}
tran 2p 3n 0 10p
meas tran i_vcc avg i(VCC) from=2n to=3n
meas tran i_vddl avg i(VDDL) from=2n to=3n
meas tran i_iref avg i(VIREF) from=2n to=3n
echo "i_vcc_a = $&i_vcc"
echo "i_vddl_a = $&i_vddl"
echo "i_iref_a = $&i_iref"
{bases}
.endc
.end
"""


def base_lines(bases):
    saves = " ".join(f"v({node})" for node in bases)
    prints = "\n".join(
        f"meas tran base{index} avg v({node}) from=2n to=3n\necho \"base{index}_v = $&base{index}\""
        for index, node in enumerate(bases))
    return saves, prints


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        header, cells = environment()
        devices = netlist.bench_hbts(macro_texts(cells))
        bases = sorted({base for _device, _collector, base, _emitter in devices} - {"0"})
        saves, prints = base_lines(bases)
        names = [f"base{index}_v" for index in range(len(bases))]
        common = dict(includes=bench_includes(header, cells), clock=clock_sources(), saves=saves,
                      bases=prints)

        probes = "\n".join(f"IPROBE{index} 0 {node} {PROBE}" for index, node in enumerate(bases))
        plain_log, probed_log = run_decks(folder, [
            ("pd", DECK.format(title="currents", probes="", **common)),
            ("pd_probes", DECK.format(title="with base probes", probes=probes, **common))])

        currents = measure.read_figures(plain_log, ["i_vcc_a", "i_vddl_a", "i_iref_a"])
        plain = measure.read_figures(plain_log, names)
        probed = measure.read_figures(probed_log, names)
        opened = measure.open_nodes(plain, probed, PROBE, LIMIT_OHM)
    except (measure.MeasureError, OSError) as error:
        print(f"pd_bench: {error}", file=sys.stderr)
        return 1

    total = sum(measure.magnitude(value) for value in currents.values())
    print(f"ipd_ua = {total * 1e6:.4f}")
    for name, value in currents.items():
        print(f"{name.replace('_a', '_ua')} = {measure.magnitude(value) * 1e6:.4f}")
    print(f"open_bases = {len(opened)}")
    print(f"bases_probed = {len(bases)}")
    for name in opened:
        print(f"note: open base {bases[int(name[4:-2])]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
