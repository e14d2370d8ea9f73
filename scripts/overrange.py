"""Clocked input at twice full scale: highest Vce of any conducting macro HBT."""

import argparse
import glob
import os
import sys

import sitar_measure as measure
import sitar_netlist as netlist
from corner_run import SPICEINIT, header
from sitar_spice import ROOT, bench_includes, clock_sources, hbt_records, run_with_fallback

CORNERS = {
    "tt": ("tt", "typ", 27, 3.3, 1.2),
    "ss_cold": ("ss", "wcs", -40, 3.0, 1.08),
    "ff_hot": ("ff", "bcs", 85, 3.6, 1.32),
}

DECK = """\
SITAR overrange: 600 mVppd at 4.53 GHz, clocked
{includes}
.param fin={{29/64*10e9}}
VCC vcc 0 {{vdd}}
VDDL vddl 0 {{vdig}}
VCCB vccb 0 {{vdd}}
VEB en_bias 0 {{vdig}}
VEC en_clk 0 {{vdig}}
XIREF iref vccb 0 bench_iref
VINP inp_s 0 dc {{vcm}} sin({{vcm}} 0.3 {{fin}} 0 0 0)
VINN inn_s 0 dc {{vcm}} sin({{vcm}} -0.3 {{fin}} 0 0 0)
RINP inp_s inp 50
RINN inn_s inn 50
{clock}
XDUT inp inn ckp ckn outp outn iref en_bias en_clk vcc vddl 0 sitar
VSTP stp 0 pulse({{vdd-1.35}} {{vdd-1.05}} 75p 15p 15p 20p 100p)
VSTN stn 0 pulse({{vdd-1.05}} {{vdd-1.35}} 75p 15p 15p 20p 100p)
XCMP outp outn stp stn vccb 0 sitar_comparator_pair
.control
save {saves}
tran 1p 4n 0 2p
{writes}
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", required=True)
    options = parser.parse_args()
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    status = 0
    for name, (process, corner, temp, vdd, vdig) in CORNERS.items():
        folder = os.path.abspath(os.path.join(options.folder, name))
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT.format(pdk=pdk, root=ROOT))
        try:
            texts = []
            for path in sorted(glob.glob(os.path.join(ROOT, "ip", "sitar*.sp"))):
                with open(path) as handle:
                    texts.append(handle.read())
            devices = netlist.bench_hbts(texts)
            saves, writes = hbt_records(devices)
            corner_header = os.path.join(folder, "header.spice")
            with open(corner_header, "w") as handle:
                handle.write(header(pdk, process, corner, temp, vdd, vdig)
                             + ".option method=gear reltol=1e-4 klu\n")
            _, start = run_with_fallback(folder, "overrange",
                                         DECK.format(includes=bench_includes(), clock=clock_sources(),
                                                     saves=saves, writes=writes),
                                         corner_header)
            worst = (0.0, "")
            for index, (device, *_nodes) in enumerate(devices):
                record = measure.read_columns(os.path.join(folder, f"hbt{index}.txt"), 4)
                # the first 1.5 ns settle from the start point
                record = record[record[:, 0] >= 1.5e-9]
                value = measure.worst_vce(record[:, 1], record[:, 3], 10e-6)
                if value is not None and value > worst[0]:
                    worst = (value, device)
        except (measure.MeasureError, OSError) as error:
            print(f"overrange {name}: {error}", file=sys.stderr)
            status = 1
            continue
        origin = "" if start == "own" else f", started from the {start}"
        print(f"overrange {name} (schematic{origin}): vce_max_v = {worst[0]:.4f} in {worst[1]}")
    return status


if __name__ == "__main__":
    sys.exit(main())
