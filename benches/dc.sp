SITAR dc bench: untrimmed input-referred offset and gain in static track
.include lib/blocks.sp

.param vcm={vdd-0.3}

VCC vcc 0 {vdd}
VDDL vddl 0 {vdig}
VCCB vccb 0 {vdd}
VEB enb_s 0 {vdig}
VEC enc_s 0 {vdig}
REB enb_s en_bias 1k
REC enc_s en_clk 1k
XIREF iref vccb 0 bench_iref

* differential input from 50 ohm, swept by VDIF
* Linear controlled sources: with behavioural ones the operating point failed
* in most mismatch samples.
VDIF dif 0 0
VCMS cms 0 {vcm}
EINP inp_s cms dif 0 0.5
EINN inn_s cms dif 0 -0.5
RINP inp_s inp 50
RINN inn_s inn 50

* clock held in track
VCKP ckp_s 0 dc {vcm+0.15}
VCKN ckn_s 0 dc {vcm-0.15}
RCKP ckp_s ckp 50
RCKN ckn_s ckn 50

XDUT inp inn ckp ckn outp outn iref en_bias en_clk vcc vddl 0 sitar

VSTP stp 0 {vdd-1.35}
VSTN stn 0 {vdd-1.05}
XCMP outp outn stp stn vccb 0 sitar_comparator_pair

* A DC sweep holds every HBT at its own steady temperature, so no thermal
* tail enters the gain.
.control
save v(outp) v(outn) v(inp) v(inn)
dc VDIF 0 0.01 0.01
let vout = v(outp) - v(outn)
let vpin = v(inp) - v(inn)
let gain = (vout[1] - vout[0]) / (vpin[1] - vpin[0])
let offset = 1000 * (vpin[0] - vout[0] / gain)
echo "dc_gain = $&gain"
echo "offset_mv = $&offset"
.endc
.end
