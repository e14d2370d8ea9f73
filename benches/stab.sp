sitar_bias helper loop stability
.option method=gear reltol=1e-4

Vcc vcc 0 {vdd}
Vdl vddl 0 {vdig}

* reference current source
Iref_b rb 0 100u
XMb1 rb rb vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMb2 iref rb vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* tail loads
Vtpp tpp 0 1.8
Vtpn tpn 0 1.8
Vtsp tsp 0 1.0
Vtsn tsn 0 1.0
Vtop top 0 0.9
Vton ton 0 0.9
Vtor tor 0 0.9
Vtc1 tc1 0 1.8
Vtc2 tc2 0 1.8
Vtet tet 0 1.8
Vteh teh 0 1.8
Vhp hp 0 2.4
Vhn hn 0 2.4

Xbias iref vddl vddl puc park hp hn casb tpp tpn tsp tsn top ton tor tc1 tc2 tet teh vcc vddl 0 sitar_bias

* loop break at the helper gate
* The cell's gate resistor sits in parallel with Vinj. It only circulates
* current through Vinj, so both injections stay exact.
Vinj xbias.hg xbias.nref dc 0 ac 1
Iinj 0 xbias.hg dc 0 ac 0

.control
ac dec 50 10k 100G
let tv = -v(xbias.nref)/v(xbias.hg)
set vrun = $curplot

alter @Vinj[acmag] = 0
alter @Iinj[acmag] = 1
ac dec 50 10k 100G
let ti = i(vinj)/(1 - i(vinj))
let tv = {$vrun}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_ph = cph(loop)*180/pi

meas ac f_unity when loop_db=0 cross=1
meas ac ph_unity find loop_ph at=f_unity
meas ac gain_dc find loop_db at=1e5
let pm = 180 + ph_unity
let ugf = f_unity/1e6
echo "bias_pm_deg = $&pm"
echo "bias_ugf_mhz = $&ugf"
.endc

.end
