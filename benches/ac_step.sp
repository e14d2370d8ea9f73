SITAR track response: 10 mV step from the source, clock held in track
.include ip/sitar.sp
.include benches/lib/comparator.sp
.include benches/lib/fixture.sp

.param vcm={vdd-0.3}

* supplies
VCC vcc 0 {vdd}
VDDL vddl 0 {vdig}
VCCB vccb 0 {vdd}

* enables
VEB enb_s 0 {vdig}
VEC enc_s 0 {vdig}
REB enb_s en_bias 1k
REC enc_s en_clk 1k

XIREF iref vccb 0 bench_iref

* Small differential step from 50 ohm with a 1 ps edge. The small-signal
* response is taken from it because an AC analysis needs a DC operating point,
* which does not converge at every corner (see the design notes).
VINP inp_s 0 pwl(0 {vcm} 3n {vcm} 3.001n {vcm+0.005})
VINN inn_s 0 pwl(0 {vcm} 3n {vcm} 3.001n {vcm-0.005})
RINP inp_s inp 50
RINN inn_s inn 50

* clock held in track
VCKP ckp_s 0 {vcm+0.15}
VCKN ckn_s 0 {vcm-0.15}
RCKP ckp_s ckp 50
RCKN ckn_s ckn 50

XDUT inp inn ckp ckn outp outn iref en_bias en_clk vcc vddl 0 sitar

* comparator pair, its strobe idle
VSTP stp 0 {vdd-1.35}
VSTN stn 0 {vdd-1.05}
XCMP outp outn stp stn vccb 0 sitar_comparator_pair

.control
save v(outp) v(outn) v(inp_s) v(inn_s)
tran 0.2p 4.6n 0 0.2p
let vout = v(outp) - v(outn)
let vsrc = v(inp_s) - v(inn_s)
linearize vout vsrc
wrdata step_out.txt vout vsrc
.endc
.end
