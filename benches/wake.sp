SITAR wake bench: {title}
* Filled in by scripts/wake_bench.py, which runs it three times: the wake-up
* from power-down under the sequencer, a reset from run, and the settled
* reference. Doubled braces are single braces in the deck.
.include {header}
.include {cells}
.include {root}/ip/sitar.sp
.include {root}/benches/lib/comparator.sp
.include {root}/benches/lib/fixture.sp
.param vcm={{vdd-0.3}}

* With reltol=1e-4 the time step collapses where the switch and tail HBTs pass
* through zero current as the enables change (self-heating), so these runs use
* the simulator's default of 1e-3. Gear integration still stalled on the
* saturated track switch while the clock is parked, at tt and ff_hot, where
* the trapezoidal rule goes on.
.option reltol=1e-3 method=trap

* supplies
VCC vcc 0 {{vdd}}
VCCB vccb 0 {{vdd}}
VDDL vddl 0 {{vdig}}

* input held at +150 mV from 50 ohm
VINP inp_s 0 dc {{vcm+0.075}}
VINN inn_s 0 dc {{vcm-0.075}}
RINP inp_s inp 50
RINN inn_s inn 50

* 10 GHz clock, resting in track until it starts after a whole number of
* periods; it starts in track, so the pins enter hold 10 ps into each period
VCKP ckp_s 0 pulse({{vcm+0.15}} {{vcm-0.15}} {clock_start} 20p 20p 30p 100p)
VCKN ckn_s 0 pulse({{vcm-0.15}} {{vcm+0.15}} {clock_start} 20p 20p 30p 100p)
RCKP ckp_s ckp 50
RCKN ckn_s ckn 50

XDUT inp inn ckp ckn outp outn iref en_bias en_clk vcc vddl 0 sitar
XIREF iref vccb 0 bench_iref
XSTB stp stn vccb sitar_strobe decide={{{clock_start}+60p}}
XCMP outp outn stp stn vccb 0 sitar_comparator_pair

{enables}
.control
{control}
.endc
.end
