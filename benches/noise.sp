SITAR noise bench: output noise of the track path with the clock held in track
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

* differential input from 50 ohm
* The source resistors are silent, so the figure is the macro's own noise
* seen through the driver's impedance.
VDIF dif 0 dc 0 ac 1
VCMS cms 0 {vcm}
EINP inp_s cms dif 0 0.5
EINN inn_s cms dif 0 -0.5
RINP inp_s inp 50 noisy=0
RINN inn_s inn 50 noisy=0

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
* low-frequency gains from the pins to the output and to the hold nodes
ac lin 1 1e6 1e6
let gain_out = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
let gain_hold = mag((v(xdut.hp) - v(xdut.hn)) / (v(inp) - v(inn)))
echo "gain_out = $&gain_out"
echo "gain_hold = $&gain_hold"

noise v(outp, outn) VDIF dec 40 1e6 1e11
setplot noise1
wrdata noise_out.txt onoise_spectrum
setplot noise2
echo "onoise_total_v = $&onoise_total"
.endc
.end
