SITAR ac bench: track response from a small step, hold feedthrough at 5 GHz
.include lib/blocks.sp

.param vcm={vdd-0.3}
.param ain=0.15
.param fft=5e9
* run 0 steps the input with the clock held in track; run 1 tracks a 5 GHz
* tone for 20 clock cycles and then stops the clock in hold
.param hold=0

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

* 10 mV differential step with a 1 ps edge, or a 300 mVppd tone, from 50 ohm
VINP inp_t 0 pwl(0 {vcm} 1n {vcm} 1.001n {vcm+0.005*(1-hold)})
VINN inn_t 0 pwl(0 {vcm} 1n {vcm} 1.001n {vcm-0.005*(1-hold)})
VTP inp_s inp_t sin(0 {ain*hold} {fft} 0 0 0)
VTN inn_s inn_t sin(0 {-ain*hold} {fft} 0 0 0)
RINP inp_s inp 50
RINN inn_s inn 50

* clock held in track, or 20 cycles and then low
VCKP ckp_s 0 pulse({vcm+0.15-0.3*hold} {vcm+0.15} 0 20p 20p 30p 100p 20)
VCKN ckn_s 0 pulse({vcm-0.15+0.3*hold} {vcm-0.15} 0 20p 20p 30p 100p 20)
RCKP ckp_s ckp 50
RCKN ckn_s ckn 50

XDUT inp inn ckp ckn outp outn iref en_bias en_clk vcc vddl 0 sitar

* comparator pair, its strobe idle
VSTP stp 0 {vdd-1.35}
VSTN stn 0 {vdd-1.05}
XCMP outp outn stp stn vccb 0 sitar_comparator_pair

.control
save v(outp) v(outn) v(inp_s) v(inn_s)
tran 0.2p 2.6n 0 0.2p
let vout = v(outp) - v(outn)
let vsrc = v(inp_s) - v(inn_s)
linearize vout vsrc
wrdata step_out.txt vout vsrc

alterparam hold=1
reset
save v(outp) v(outn) v(inp_s) v(inn_s)
tran 0.5p 3n 0 1p
let vout = v(outp) - v(outn)
let vsrc = v(inp_s) - v(inn_s)
linearize vout vsrc
wrdata ft_out.txt vout vsrc
.endc
.end
