sitar_bias enable level shifters
.option method=gear reltol=1e-4

Vcc vcc 0 {vdd}
Vdl vddl 0 {vdig}

* reference current source
Iref_b rb 0 100u
XMb1 rb rb vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMb2 iref rb vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* enables from 50 ohm, 100 ps edges
Vbias ensrc_b 0 pwl(0 0 5n 0 5.1n {vdig} 40n {vdig} 40.1n 0)
Rbias ensrc_b en_b 50
Vclk ensrc_c 0 pwl(0 0 15n 0 15.1n {vdig} 30n {vdig} 30.1n 0)
Rclk ensrc_c en_c 50

* tails and hold nodes return straight to VCC
Xbias iref en_b en_c puc park vcc vcc casb vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vddl 0 sitar_bias

.control
tran 10p 50n
meas tran vcc_dc find v(vcc) at=1n
meas tran vdl_dc find v(vddl) at=1n
* parked at 14 ns, clocked at 29 ns, powered down at 49 ns
meas tran puh_on find v(xbias.puh_b) at=14n
meas tran park_on find v(xbias.lsk) at=14n
meas tran puc_on find v(puc) at=14n
meas tran park_off find v(xbias.lsk) at=29n
meas tran puc_run find v(puc) at=29n
meas tran puc_off find v(puc) at=49n
meas tran puh_off find v(xbias.puh_b) at=49n
let high = 0.9*vcc_dc
let low = 0.1*vcc_dc
let flip = (puh_on gt high) and (park_on gt high) and (puc_on gt high) and (park_off lt low) and (puc_run gt high) and (puc_off lt low) and (puh_off lt low)
let delay = 99
let release = 99
let tails_off = 99
if flip gt 0.5
  let in_mid = vdl_dc/2
  let out_mid = vcc_dc/2
  meas tran d_bias_on trig v(en_b) val=$&in_mid rise=1 targ v(xbias.puh_b) val=$&out_mid rise=1
  meas tran d_park_on trig v(en_b) val=$&in_mid rise=1 targ v(xbias.lsk) val=$&out_mid rise=1
  meas tran d_park_off trig v(en_c) val=$&in_mid rise=1 targ v(xbias.lsk) val=$&out_mid fall=1
  meas tran d_follow_off trig v(en_b) val=$&in_mid fall=1 targ v(puc) val=$&out_mid fall=1
  meas tran d_release trig v(en_b) val=$&in_mid rise=1 targ v(puc) val=$&out_mid rise=1
  meas tran d_tails_off trig v(puc) val=$&out_mid fall=1 targ v(xbias.puh_b) val=$&out_mid fall=1
* the shifters' own delays; the release and the tails' turn-off are timed on purpose
  let delay = d_bias_on
  if d_park_on gt delay
    let delay = d_park_on
  end
  if d_park_off gt delay
    let delay = d_park_off
  end
  if d_follow_off gt delay
    let delay = d_follow_off
  end
  let delay = delay*1e9
  let release = d_release*1e9
  let tails_off = d_tails_off*1e9
end
echo "ls_flip = $&flip"
echo "ls_delay_ns = $&delay"
echo "release_ns = $&release"
echo "tails_off_ns = $&tails_off"
.endc

.end
