SITAR model bench: {title}
* Filled in by scripts/model_bench.py for each block run of the model's
* parameter fit. Doubled braces are single braces in the deck.
{includes}
{options}

* supplies
VCC vcc 0 {{vdd}}
VCCB vccb 0 {{vdd}}
VDDL vddl 0 {{vdig}}

* 300 mVppd at the pins from 50 ohm
{tone}
RINP inp_s inp 50
RINN inn_s inn 50

{clock}

XDUT inp inn ckp ckn outp outn iref en_bias en_clk vcc vddl 0 sitar
XIREF iref vccb 0 bench_iref

{strobe}
XCMP outp outn stp stn vccb 0 sitar_comparator_pair

{enables}
.control
{control}
.endc
.end
