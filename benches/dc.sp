SITAR dc bench: untrimmed input-referred offset in static track, from a transient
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

* input at common mode, then 10 mV differential from 4 ns; a run started from
* a nearby operating point has settled by 3 ns
VINP inp_s 0 pwl(0 {vcm} 4n {vcm} 4.05n {vcm+0.005})
VINN inn_s 0 pwl(0 {vcm} 4n {vcm} 4.05n {vcm-0.005})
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

.control
save v(outp) v(outn) v(inp) v(inn)
tran 2p 6n 0 5p
let vout = v(outp) - v(outn)
let vpin = v(inp) - v(inn)
meas tran vzero avg vout from=3n to=4n
meas tran pzero avg vpin from=3n to=4n
meas tran vstep avg vout from=5.5n to=6n
meas tran pstep avg vpin from=5.5n to=6n
let gain = (vstep - vzero) / (pstep - pzero)
let offset = 1000 * (pzero - vzero / gain)
echo "dc_gain = $&gain"
echo "offset_mv = $&offset"
.endc
.end
