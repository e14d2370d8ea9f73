SITAR hold feedthrough: 5 GHz tone, clock stopped in hold for the last nanosecond
.include ip/sitar.sp
.include benches/lib/comparator.sp
.include benches/lib/fixture.sp

.param vcm={vdd-0.3}
.param ain=0.15
.param fft=5e9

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

* 5 GHz tone from 50 ohm, 300 mVppd at the pins
VINP inp_s 0 sin({vcm} {ain} {fft} 0 0 0)
VINN inn_s 0 sin({vcm} {-ain} {fft} 0 0 0)
RINP inp_s inp 50
RINN inn_s inn 50

* the clock runs 20 cycles and then stops low, in hold
VCKP ckp_s 0 pulse({vcm-0.15} {vcm+0.15} 0 20p 20p 30p 100p 20)
VCKN ckn_s 0 pulse({vcm+0.15} {vcm-0.15} 0 20p 20p 30p 100p 20)
RCKP ckp_s ckp 50
RCKN ckn_s ckn 50

XDUT inp inn ckp ckn outp outn iref en_bias en_clk vcc vddl 0 sitar

* comparator pair, its strobe idle
VSTP stp 0 {vdd-1.35}
VSTN stn 0 {vdd-1.05}
XCMP outp outn stp stn vccb 0 sitar_comparator_pair

.control
save v(outp) v(outn) v(inp_s) v(inn_s)
tran 0.5p 3n 0 1p
let vout = v(outp) - v(outn)
let vsrc = v(inp_s) - v(inn_s)
linearize vout vsrc
wrdata ft_out.txt vout vsrc
.endc
.end
