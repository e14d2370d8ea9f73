SITAR sfdr bench: 29/64 x 10 GHz tone, 10 GS/s, comparator pair load
.include lib/blocks.sp

.param fclk=10e9
.param fin={29/64*fclk}
.param vcm={vdd-0.3}
.param ain=0.15

* supplies
VCC vcc 0 {vdd}
VDDL vddl 0 {vdig}
VCCB vccb 0 {vdd}

* enables, held on through 1 kohm
VEB enb_s 0 {vdig}
VEC enc_s 0 {vdig}
REB enb_s en_bias 1k
REC enc_s en_clk 1k

* reference current, measured at the pin
XIREF iref_s vccb 0 bench_iref
VIREF iref_s iref 0

* input tone from 50 ohm, 300 mVppd at the pins
VINP inp_s 0 dc {vcm} sin({vcm} {ain} {fin} 0 0 0)
VINN inn_s 0 dc {vcm} sin({vcm} {-ain} {fin} 0 0 0)
RINP inp_s inp 50
RINN inn_s inn 50

* 10 GHz clock from 50 ohm, 20 ps edges, tracking while CKP is high
VCKP ckp_a 0 pulse({vcm-0.15} {vcm+0.15} 0 20p 20p 30p 100p)
VCKN ckn_a 0 pulse({vcm+0.15} {vcm-0.15} 0 20p 20p 30p 100p)
RCKP ckp_s ckp 50
RCKN ckn_s ckn 50

* With balanced=1 both pins start at vcm and reach the clock over its first
* edge, so every clock-driven pair starts at its clocked average current. That
* start with a record from 10 ns matched the start in hold within 0.12 dB
* before the static-track park, but read 0.9 dB low at ss_cold after it, so
* the bench starts in hold and reads from 25 ns.
.param balanced=0
VCKPS ckp_s ckp_a pwl(0 {0.15*balanced} 20p 0)
VCKNS ckn_s ckn_a pwl(0 {-0.15*balanced} 20p 0)

XDUT inp inn ckp ckn outp outn iref en_bias en_clk vcc vddl 0 sitar

* comparator pair, deciding 50 ps after each hold edge at the pins
XSTB stp stn vccb sitar_strobe decide=110p
XCMP outp outn stp stn vccb 0 sitar_comparator_pair

* The record starts at `settle`, a whole number of clock periods, after the
* HBTs' heating (about 5 ns) has settled. make sfdr-settling compares it with
* a start in hold and a record from 25 ns.
.param settle=25n
.csparam settle={settle}
.control
save v(outp) v(outn) v(inp) v(inn) v(vcc) v(vddl) v(iref) i(VCC) i(VDDL) i(VIREF)
let begin = settle - 1n
let finish = settle + 6.5n
tran 0.5p $&finish $&begin 2p
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let pvcc = -v(vcc)*i(VCC)
let pvddl = -v(vddl)*i(VDDL)
let piref = v(iref)*i(VIREF)
meas tran p_vcc avg pvcc from=$&settle to=$&finish
meas tran p_vddl avg pvddl from=$&settle to=$&finish
meas tran p_iref avg piref from=$&settle to=$&finish
echo "supply_vcc_w = $&p_vcc"
echo "supply_vddl_w = $&p_vddl"
echo "supply_iref_w = $&p_iref"
echo "settle_s = $&settle"
linearize vout vin
wrdata sfdr_out.txt vout vin
.endc
.end
