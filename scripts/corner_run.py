"""Run a bench deck at a corner that the sign-off corners do not cover."""

import argparse
import glob
import os
import sys

import sitar_measure as measure
from sitar_spice import ROOT, run_deck

MODELS = "{pdk}/libs.tech/ngspice/models"
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {pdk}/libs.tech/ngspice/osdi/mosvar.osdi
osdi {pdk}/libs.tech/ngspice/osdi/psp103.osdi
osdi {pdk}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {pdk}/libs.tech/ngspice/osdi/r3_cmc.osdi
setcs sourcepath = ( $sourcepath '{root}' )
"""


def header(pdk, process, corner, temp, vdd, vdig):
    models = MODELS.format(pdk=pdk)
    # the kit's diode corners are tt, ss and ff only
    diodes = process if process in ("tt", "ss", "ff") else "tt"
    lines = [f"* {process}, res/cap/hbt {corner}, {temp} C, VCC {vdd} V, VDDL {vdig} V"]
    for library, section in (("cornerMOSlv", f"mos_{process}"), ("cornerMOShv", f"mos_{process}"),
                             ("cornerRES", f"res_{corner}"), ("cornerCAP", f"cap_{corner}"),
                             ("cornerHBT", f"hbt_{corner}"), ("cornerDIO", f"dio_{diodes}")):
        lines.append(f".lib {models}/{library}.lib {section}")
    lines += [f".temp {temp}", f".param vdd={vdd}", f".param vdig={vdig}"]
    cells = sorted(set(glob.glob(os.path.join(ROOT, "ip", "sitar_*.sp"))))
    lines += [f".include {cell}" for cell in cells]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--process", required=True, choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--corner", default="typ", choices=["typ", "bcs", "wcs"])
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vdig", type=float, required=True)
    parser.add_argument("--folder", required=True)
    options = parser.parse_args()

    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    os.makedirs(options.folder, exist_ok=True)
    with open(os.path.join(options.folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(pdk=pdk, root=ROOT))
    with open(os.path.join(ROOT, options.deck)) as handle:
        title, body = handle.read().split("\n", 1)
    text = title + "\n" + header(pdk, options.process, options.corner, options.temp,
                                 options.vdd, options.vdig) + body
    name = os.path.splitext(os.path.basename(options.deck))[0]
    try:
        log = run_deck(os.path.abspath(options.folder), name, text)
    except measure.MeasureError as error:
        print(f"corner_run: {error}", file=sys.stderr)
        return 1
    print(f"run: {options.deck} at {options.process}, {options.corner}, {options.temp} C, "
          f"VCC {options.vdd} V, VDDL {options.vdig} V, schematic")
    with open(log) as handle:
        for line in handle:
            if measure.FIGURE.match(line):
                print(line.rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
