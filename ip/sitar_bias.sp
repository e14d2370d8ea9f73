* sitar_bias: bias reference, tail sinks, power-down and enable level shifters
.subckt sitar_bias IREF EN_BIAS EN_CLK PUC_B PARK HP HN CASB TPP TPN TSP TSN TOP TON TOR TC1 TC2 TET TEH VCC VDDL VEE

* clock enable inverter
XMckn_p ECKN EN_CLK VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic minimum
XMckn_n ECKN EN_CLK VEE VEE sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic minimum

* static-track delay
* H needs about 2 ns from bias-on to come down from VCC, and the switch bases
* stay at VCC until then. DELAY falls through the resistor and is reset at once
* when EN_BIAS falls.
XMsd_p DELAY EN_BIAS VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fast reset
XMsd_n DELAYR EN_BIAS VEE VEE sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small against the resistor
XRsd DELAY DELAYR VEE rppd w=0.5u l=55u b=0 $ 28 kohm
XCsd DELAY VEE cap_cmim w=8.2u l=8.2u $ 100 fF, 2.7 ns to the gate threshold at tt

* clock follower enable, EN_CLK or the delayed bias enable
XMfo_p1 FOLLOW ECKN VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic minimum
XMfo_p2 FOLLOW DELAY VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic minimum
XMfo_n1 FOLLOW ECKN FOMID VEE sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, doubled
XMfo_n2 FOMID DELAY VEE VEE sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, doubled
XMfn_p FOLLOWN FOLLOW VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic minimum
XMfn_n FOLLOWN FOLLOW VEE VEE sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic minimum

* stage 1 park, bias on and EN_CLK low
XMpk_p1 PKMID BIASN VDDL VDDL sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, doubled
XMpk_p2 PARKL EN_CLK PKMID VDDL sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, doubled
XMpk_n1 PARKL BIASN VEE VEE sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic minimum
XMpk_n2 PARKL EN_CLK VEE VEE sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic minimum
XMpkn_p PARKLN PARKL VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic minimum
XMpkn_n PARKLN PARKL VEE VEE sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic minimum

* follower enable with its fall delayed
* The weak pull-up charging CKSLOW sets the 2 ns between the clock followers
* turning off and the tails turning off. The rising edge is not delayed.
XMdly_p CKSLOW FOLLOW VDDL VDDL sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, sets the delay
XMdly_n CKSLOW FOLLOW VEE VEE sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ strong, fast follower-on
XCdly CKSLOW VEE cap_cmim w=5u l=5u $ 38 fF delay cap
XMckd_p CLKLATE CKSLOW VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic minimum
XMckd_n CLKLATE CKSLOW VEE VEE sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic minimum

* internal bias enable, EN_BIAS or the late follower enable
XMor_p1 ORMID EN_BIAS VDDL VDDL sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, doubled
XMor_p2 BIASN CLKLATE ORMID VDDL sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, doubled
XMor_n1 BIASN EN_BIAS VEE VEE sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic minimum
XMor_n2 BIASN CLKLATE VEE VEE sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic minimum
XMbi_p BIASI BIASN VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic minimum
XMbi_n BIASI BIASN VEE VEE sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic minimum

* bias level shifter
* Mirror type, so no PMOS fights the input NMOS in either state and it flips
* at VDDL 1.08 V against VCC 3.6 V. It draws its mirror current only while
* bias is on.
XMlsb_n1 LSBG BIASI VEE VEE sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sized for 1.08 V at sf and -40 C
XMlsb_p1 LSBG LSBG VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror input
XMlsb_p2 LSB LSBG VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1:1 mirror output
XMlsb_n2 LSB BIASN VEE VEE sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as n1, beats the decaying mirror

* follower level shifter
XMlsc_n1 LSCG FOLLOW VEE VEE sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as the bias shifter
XMlsc_p1 LSCG LSCG VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as the bias shifter
XMlsc_p2 LSC LSCG VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as the bias shifter
XMlsc_n2 LSC FOLLOWN VEE VEE sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as the bias shifter

* park level shifter, drawing current only while parked
XMlsk_n1 LSKG PARKL VEE VEE sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as the bias shifter
XMlsk_p1 LSKG LSKG VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as the bias shifter
XMlsk_p2 LSK LSKG VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as the bias shifter
XMlsk_n2 LSK PARKLN VEE VEE sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as the bias shifter

* bias controls
XMpdb_p PDB LSB VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ light load on the shifter
XMpdb_n PDB LSB VEE VEE sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load on the shifter
XMonb_p ONB PDB VCC VCC sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the VG kick cap
XMonb_n ONB PDB VEE VEE sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the VG kick cap
XMpuh_p PUH_B PDB VCC VCC sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ pull-up gates in the core
XMpuh_n PUH_B PDB VEE VEE sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pull-up gates in the core

* clock controls
XMpdc_p PDC LSC VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ light load on the shifter
XMpdc_n PDC LSC VEE VEE sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load on the shifter
XMonc_p ONC PDC VCC VCC sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the clock follower switch
XMonc_n ONC PDC VEE VEE sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the clock follower switch
XMpuc_p PUC_B PDC VCC VCC sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ pull-up gates in the clock buffer
XMpuc_n PUC_B PDC VEE VEE sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pull-up gates in the clock buffer

* park device base
* At VCC while the followers are off or the stage is parked, tied to the
* stage 1 tail in run. The gate order opens the pull-up before the tie closes.
XMpg_p1 PGMID PDC VCC VCC sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pair, doubled
XMpg_p2 PARKG LSK PGMID VCC sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pair, doubled
XMpg_n1 PARKG PDC VEE VEE sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load on the shifter
XMpg_n2 PARKG LSK VEE VEE sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load on the shifter
XMps_p PARKS PARKG VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMps_n PARKS PARKG VEE VEE sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpku PARK PARKG VCC VCC sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ park device base current, 8 uA
XMpkt PARK PARKS TC1 VCC sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ passes the tail level, source near 2 V

* hold node parking, leakage only while bias is on
XMUP HP PUH_B VCC VCC sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUN HN PUH_B VCC VCC sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold switch cascode line
* The divider is opened in power-down, so CASB rests at VCC through the top resistor.
XRCT VCC CASB VEE rppd w=0.5u l=7.5u b=0               $ 4 kohm, CASB at VCC - 0.4 V
XRCB CASB CASD VEE rppd w=0.5u l=55u b=0               $ 28 kohm, 100 uA divider
XMCB CASD PUH_B VEE VEE sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small against 28 kohm
XCCB CASB VCC cap_cmim w=18.2u l=18.2u                 $ 0.5 pF, absorbs cascode base charge

* reference input gate
XMiref IREF PDB GREF VCC sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ keeps the IREF pin drop small at 3.0 V
XMgpd GREF PDB VEE VEE sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parks the gated node at VEE
XMgate GREF PDB NREF VCC sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ second switch, isolates NREF
XMpre NK LSB NREF VCC sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ precharge only, carries no DC current

* reference and helper
* In power-down NREF is held at its run level from NK, so the helper gate
* does not have to be recharged by 100 uA at wake-up.
XMcr NREF VG CR VEE sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ tail cascode density, 100 uA
XQr CR BL ER VEE npn13G2 Nx=1 $ 0.1 mA per emitter
XRr ER VEE VEE rppd w=2u l=9.2u b=0 m=1 $ trimmed for 40:1 at tt
XMkr VEE VK CR CR sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clamp only, off in run
XRg NREF HG VEE rppd w=2u l=1u b=0 $ loop break point of the stab bench
XMhs HD PDB VCC VCC sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ helper drain switch, small drop
XMh HD HG BL VEE sg13_hv_nmos w=50u l=0.45u ng=5 as=11p ad=11p ps=62.2u pd=62.2u $ five 10 um fingers, 0.55 mA
XRh BL VEE VEE rppd w=2u l=65u b=0 m=5 $ helper bias, five units of 8.5 kohm
XCn NREF VEE cap_cmim w=5u l=5u $ loop compensation with the MOS cap below
* NREF has no DC path of its own in run, only the reference loop, and Newton
* failed on it in a quarter of the mismatch samples. The leak to the precharge
* level, which sits within 30 mV of NREF, gives it one at no cost in current.
XRnl NREF NK VEE rppd w=0.5u l=960u b=0 $ 500 kohm, under 0.1 uA in run
* The helper channel charge returns to HG when the helper turns on. XMdh
* takes a matching charge when DHK falls, so NREF does not jump at wake-up.
* At power-down DHK rises slowly: driven at once, it pushed HG up by 0.26 V
* while the helper still held BL, and the tails surged as they shut off.
XMdh DHK HG DHK VEE sg13_hv_nmos w=46u l=0.45u ng=4 as=12.19p ad=8.74p ps=71.12u pd=47.52u $ cancels the helper kick
XMdk_p DHK LSB VCC VCC sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, gives the charge back after BL is down
XMdk_n DHK LSB VEE VEE sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMpdb_n, whose resistance the helper loop counts on
XMbpd BL PDB VEE VEE sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ base line to VEE in power-down

* clock follower line, on with the follower enable
* A one-fifth copy of the helper drives BLC. Its source switch keeps its drain
* at VCC, so switching the clock line does not kick HG.
XMhc VCC HG HCS VEE sg13_hv_nmos w=10.6u l=0.45u ng=1 as=3.604p ad=3.604p ps=21.88u pd=21.88u $ one helper finger, widened for the switch drop
XMhcs HCS ONC BLC VEE sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 2 mV drop at 0.11 mA
XRhc BLC VEE VEE rppd w=2u l=65u b=0 $ one helper bias unit
XMdhc ONC HG ONC VEE sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ trims the clock-on kick
XMcpd BLC PDC VEE VEE sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ clock line to VEE while the clock is off

* cascode gate line, alive in power-down
XRkt VCC VG VEE rppd w=0.5u l=1700u b=0 $ about 2 uA from VCC
XMkd VG VG VK VEE sg13_hv_nmos w=0.2u l=0.45u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ cascode density at 2 uA
XRkb VK VEE VEE rppd w=0.5u l=690u b=0 $ sets the mirror Vce near 0.45 V at tt
XMvg VEE VG VEE VEE sg13_hv_nmos w=400u l=10u ng=20 as=82p ad=76p ps=448.2u pd=407.6u $ about 17 pF, holds VG when the tails start
XCkb ONB VG cap_cmim w=14u l=14u $ returns the charge the cascodes take at bias-on
XCkc ONC VG cap_cmim w=6u l=6u $ same for the clock follower cascodes

* precharge level for NREF, alive in power-down
XRnt VCC NK VEE rppd w=0.5u l=1700u b=0 $ about 1.5 uA from VCC
XMnh NK NK NB VEE sg13_hv_nmos w=0.15u l=0.45u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ helper copy at helper density
XRnb NB NE VEE rppd w=0.5u l=320u b=0 $ stands for the tail degeneration
XQn NE NE VEE VEE npn13G2 Nx=1 $ smallest device, Vbe copy

* The small PMOS beside each mirror clamps its collector near VK + |Vtp|
* in power-down. Floating up to VG, the mirrors would start at 1.6 V Vce.

* input pair tails
* Each tail is four mirror instances, because the kit draws one area factor per
* instance and a tail difference shows up as offset across R_ED.
* The input pair's cascodes run at three times the density of the others. Their
* drains sit on the degenerated emitters, so 240 um would put 100 fF in parallel
* with C_ED and pull the zero down to 17 GHz. The mirrors keep 0.25 V at ss_cold.
XMtpp TPP VG Ctpp VEE sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83u $ narrow: its drain loads the degenerated emitters
XQtpp1 Ctpp BL Etpp1 VEE npn13G2 Nx=5 $ four separate draws, 0.2 mA per emitter
XQtpp2 Ctpp BL Etpp2 VEE npn13G2 Nx=5
XQtpp3 Ctpp BL Etpp3 VEE npn13G2 Nx=5
XQtpp4 Ctpp BL Etpp4 VEE npn13G2 Nx=5
XRtpp1 Etpp1 VEE VEE rppd w=2u l=9u b=0 m=12 $ 12 units per mA, about 0.1 V
XRtpp2 Etpp2 VEE VEE rppd w=2u l=9u b=0 m=12
XRtpp3 Etpp3 VEE VEE rppd w=2u l=9u b=0 m=12
XRtpp4 Etpp4 VEE VEE rppd w=2u l=9u b=0 m=12
XMktpp VEE VK Ctpp Ctpp sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clamp only, off in run
XMtpn TPN VG Ctpn VEE sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83u $ narrow: its drain loads the degenerated emitters
XQtpn1 Ctpn BL Etpn1 VEE npn13G2 Nx=5 $ four separate draws, 0.2 mA per emitter
XQtpn2 Ctpn BL Etpn2 VEE npn13G2 Nx=5
XQtpn3 Ctpn BL Etpn3 VEE npn13G2 Nx=5
XQtpn4 Ctpn BL Etpn4 VEE npn13G2 Nx=5
XRtpn1 Etpn1 VEE VEE rppd w=2u l=9u b=0 m=12 $ 12 units per mA, about 0.1 V
XRtpn2 Etpn2 VEE VEE rppd w=2u l=9u b=0 m=12
XRtpn3 Etpn3 VEE VEE rppd w=2u l=9u b=0 m=12
XRtpn4 Etpn4 VEE VEE rppd w=2u l=9u b=0 m=12
XMktpn VEE VK Ctpn Ctpn sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clamp only, off in run

* sampler tails
XMtsp TSP VG Ctsp VEE sg13_hv_nmos w=300u l=0.45u ng=10 as=66p ad=57p ps=364.4u pd=303.8u $ wider for the 0.85 V node
XQtsp1 Ctsp BL Etsp1 VEE npn13G2 Nx=5 $ four separate draws, 0.2 mA per emitter
XQtsp2 Ctsp BL Etsp2 VEE npn13G2 Nx=5
XQtsp3 Ctsp BL Etsp3 VEE npn13G2 Nx=5
XQtsp4 Ctsp BL Etsp4 VEE npn13G2 Nx=5
XRtsp1 Etsp1 VEE VEE rppd w=2u l=9u b=0 m=12 $ 12 units per mA, about 0.1 V
XRtsp2 Etsp2 VEE VEE rppd w=2u l=9u b=0 m=12
XRtsp3 Etsp3 VEE VEE rppd w=2u l=9u b=0 m=12
XRtsp4 Etsp4 VEE VEE rppd w=2u l=9u b=0 m=12
XMktsp VEE VK Ctsp Ctsp sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clamp only, off in run
XMtsn TSN VG Ctsn VEE sg13_hv_nmos w=300u l=0.45u ng=10 as=66p ad=57p ps=364.4u pd=303.8u $ wider for the 0.85 V node
XQtsn1 Ctsn BL Etsn1 VEE npn13G2 Nx=5 $ four separate draws, 0.2 mA per emitter
XQtsn2 Ctsn BL Etsn2 VEE npn13G2 Nx=5
XQtsn3 Ctsn BL Etsn3 VEE npn13G2 Nx=5
XQtsn4 Ctsn BL Etsn4 VEE npn13G2 Nx=5
XRtsn1 Etsn1 VEE VEE rppd w=2u l=9u b=0 m=12 $ 12 units per mA, about 0.1 V
XRtsn2 Etsn2 VEE VEE rppd w=2u l=9u b=0 m=12
XRtsn3 Etsn3 VEE VEE rppd w=2u l=9u b=0 m=12
XRtsn4 Etsn4 VEE VEE rppd w=2u l=9u b=0 m=12
XMktsn VEE VK Ctsn Ctsn sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clamp only, off in run

* output buffer tails
XMtop TOP VG Ctop VEE sg13_hv_nmos w=130u l=0.45u ng=8 as=29.6p ad=24.7p ps=166u pd=133u $ 55 fF drain, the output pair's degeneration capacitor
XQtop1 Ctop BL Etop1 VEE npn13G2 Nx=5 $ three separate draws, 0.2 mA per emitter
XQtop2 Ctop BL Etop2 VEE npn13G2 Nx=5
XQtop3 Ctop BL Etop3 VEE npn13G2 Nx=5
XRtop1 Etop1 VEE VEE rppd w=2u l=9u b=0 m=12 $ 12 units per mA, about 0.1 V
XRtop2 Etop2 VEE VEE rppd w=2u l=9u b=0 m=12
XRtop3 Etop3 VEE VEE rppd w=2u l=9u b=0 m=12
XMktop VEE VK Ctop Ctop sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clamp only, off in run
XMton TON VG Cton VEE sg13_hv_nmos w=130u l=0.45u ng=8 as=29.6p ad=24.7p ps=166u pd=133u $ 55 fF drain, the output pair's degeneration capacitor
XQton1 Cton BL Eton1 VEE npn13G2 Nx=5 $ three separate draws, 0.2 mA per emitter
XQton2 Cton BL Eton2 VEE npn13G2 Nx=5
XQton3 Cton BL Eton3 VEE npn13G2 Nx=5
XRton1 Eton1 VEE VEE rppd w=2u l=9u b=0 m=12 $ 12 units per mA, about 0.1 V
XRton2 Eton2 VEE VEE rppd w=2u l=9u b=0 m=12
XRton3 Eton3 VEE VEE rppd w=2u l=9u b=0 m=12
XMkton VEE VK Cton Cton sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clamp only, off in run
XMtor TOR VG Ctor VEE sg13_hv_nmos w=180u l=0.45u ng=6 as=43.2p ad=34.2p ps=242.9u pd=182.3u $ wider for the 0.70 V node
XQtor Ctor BL Etor VEE npn13G2 Nx=10 $ 0.2 mA per emitter
XRtor Etor VEE VEE rppd w=2u l=9u b=0 m=24 $ 12 units per mA, about 0.1 V
XMktor VEE VK Ctor Ctor sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clamp only, off in run

* clock buffer stage tails
XMtc1 TC1 VG Ctc1 VEE sg13_hv_nmos w=240u l=0.45u ng=8 as=54.6p ad=45.6p ps=303.6u pd=243u $ node stays above 1.5 V
XQtc1 Ctc1 BL Etc1 VEE npn13G2 Nx=10 m=2 $ 0.2 mA per emitter
XRtc1 Etc1 VEE VEE rppd w=2u l=9u b=0 m=48 $ 12 units per mA, about 0.1 V
XMktc1 VEE VK Ctc1 Ctc1 sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clamp only, off in run
XMtc2 TC2 VG Ctc2 VEE sg13_hv_nmos w=240u l=0.45u ng=8 as=54.6p ad=45.6p ps=303.6u pd=243u $ node stays above 1.5 V
XQtc2 Ctc2 BL Etc2 VEE npn13G2 Nx=10 m=2 $ 0.2 mA per emitter
XRtc2 Etc2 VEE VEE rppd w=2u l=9u b=0 m=48 $ 12 units per mA, about 0.1 V
XMktc2 VEE VK Ctc2 Ctc2 sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clamp only, off in run

* clock follower tails
XMtet TET VG Ctet VEE sg13_hv_nmos w=240u l=0.45u ng=8 as=54.6p ad=45.6p ps=303.6u pd=243u $ node stays above 1.5 V
XQtet Ctet BLC Etet VEE npn13G2 Nx=10 m=2 $ 0.2 mA per emitter
XRtet Etet VEE VEE rppd w=2u l=9u b=0 m=48 $ 12 units per mA, about 0.1 V
XMktet VEE VK Ctet Ctet sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clamp only, off in run
XMteh TEH VG Cteh VEE sg13_hv_nmos w=240u l=0.45u ng=8 as=54.6p ad=45.6p ps=303.6u pd=243u $ node stays above 1.5 V
XQteh Cteh BLC Eteh VEE npn13G2 Nx=10 m=2 $ 0.2 mA per emitter
XRteh Eteh VEE VEE rppd w=2u l=9u b=0 m=48 $ 12 units per mA, about 0.1 V
XMkteh VEE VK Cteh Cteh sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clamp only, off in run
.ends sitar_bias
