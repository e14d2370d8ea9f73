SITAR emitter-degeneration bench: step response at the output and at the input pair's collectors
.include lib/blocks.sp

.param vcm={vdd-0.3}

* supplies and enables
VCC vcc 0 {vdd}
VDDL vddl 0 {vdig}
VCCB vccb 0 {vdd}
VEB enb_s 0 {vdig}
VEC enc_s 0 {vdig}
REB enb_s en_bias 1k
REC enc_s en_clk 1k
XIREF iref vccb 0 bench_iref

* 10 mV differential step with a 1 ps edge from 50 ohm, as in the ac bench
VINP inp_s 0 pwl(0 {vcm} 1n {vcm} 1.001n {vcm+0.005})
VINN inn_s 0 pwl(0 {vcm} 1n {vcm} 1.001n {vcm-0.005})
RINP inp_s inp 50
RINN inn_s inn 50

* clock held in track
VCKP ckp_s 0 dc {vcm+0.15}
VCKN ckn_s 0 dc {vcm-0.15}
RCKP ckp_s ckp 50
RCKN ckn_s ckn 50

XDUT inp inn ckp ckn outp outn iref en_bias en_clk vcc vddl 0 sitar

* comparator pair, its strobe idle
VSTP stp 0 {vdd-1.35}
VSTN stn 0 {vdd-1.05}
XCMP outp outn stp stn vccb 0 sitar_comparator_pair

.control
save v(outp) v(outn) v(inp_s) v(inn_s) v(inp) v(inn) v(xdut.xcore.xp) v(xdut.xcore.xn)
tran 0.2p 2.6n 0 0.2p
let vout = v(outp) - v(outn)
let vsrc = v(inp_s) - v(inn_s)
let vx = v(xdut.xcore.xp) - v(xdut.xcore.xn)
let vpin = v(inp) - v(inn)
linearize vout vsrc vx vpin
wrdata step_out.txt vout vsrc vx vpin
.endc
.end
