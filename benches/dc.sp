SITAR dc bench: untrimmed input-referred offset in static track
.include ip/sitar.sp
.include benches/lib/comparator.sp
.include benches/lib/fixture.sp

.param vcm={vdd-0.3}

VCC vcc 0 {vdd}
VDDL vddl 0 {vdig}
VCCB vccb 0 {vdd}
VEB enb_s 0 {vdig}
VEC enc_s 0 {vdig}
REB enb_s en_bias 1k
REC enc_s en_clk 1k
XIREF iref vccb 0 bench_iref

* input at common mode, then 10 mV differential
VINP inp_s 0 dc {vcm}
VINN inn_s 0 dc {vcm}
RINP inp_s inp 50
RINN inn_s inn 50

* clock held in track
VCKP ckp_s 0 dc {vcm+0.15}
VCKN ckn_s 0 dc {vcm-0.15}
RCKP ckp_s ckp 50
RCKN ckn_s ckn 50

XDUT inp inn ckp ckn outp outn iref en_bias en_clk vcc vddl 0 sitar

VSTP stp 0 {vdd-1.65}
VSTN stn 0 {vdd-1.35}
XCMP outp outn stp stn vccb 0 sitar_comparator_pair

.control
op
let vzero = v(outp) - v(outn)
let vplus = v(inp_s) + 0.005
let vminus = v(inn_s) - 0.005
alter VINP dc = $&vplus
alter VINN dc = $&vminus
op
let vstep = v(outp) - v(outn)
let gain = (vstep - op1.vzero) / 0.01
let offset = -1000 * op1.vzero / gain
echo "dc_gain = $&gain"
echo "offset_mv = $&offset"
.endc
.end
