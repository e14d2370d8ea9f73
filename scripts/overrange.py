"""overrange bench: a clocked input at twice full scale; highest Vce of any conducting macro HBT."""

import os
import sys

import sitar_measure as measure
import sitar_netlist as netlist
from sitar_spice import (bench_includes, clock_sources, conducting_vce, environment, hbt_records,
                         macro_texts, run_deck)

CONDUCTING = 10e-6
# the first 1.5 ns leave the static operating point for the clocked state
VCE_FROM = 1.5e-9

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
XSTB stp stn vccb sitar_strobe decide=110p
XCMP outp outn stp stn vccb 0 sitar_comparator_pair
.control
save {saves}
tran 1p 4n 0 2p
{writes}
.endc
.end
"""


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        header, cells = environment()
        devices = netlist.bench_hbts(macro_texts(cells))
        saves, writes = hbt_records(devices)
        run_deck(folder, "overrange", DECK.format(includes=bench_includes(header, cells),
                                                  clock=clock_sources(), saves=saves, writes=writes))
        values = conducting_vce(folder, devices, "hbt", VCE_FROM, CONDUCTING)
        if not values:
            raise measure.MeasureError("no HBT conducted")
        worst = max((value, device) for device, value in values.items())
    except (measure.MeasureError, OSError) as error:
        print(f"overrange: {error}", file=sys.stderr)
        return 1
    print(f"overrange_vce_max_v = {worst[0]:.4f}")
    print(f"note: highest Vce in {worst[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
