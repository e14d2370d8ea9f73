* Comparator pair that loads the macro output in every bench
* (two latched npn comparators, preamplifier and latch, strobed in hold)

.subckt sitar_comparator INP INN STP STN QP QN VBM VCAS VCC VEE

* cascoded input pair
XQIP CIP INP EIP VEE npn13G2 Nx=2                ; 1 mA, about 20 fF at the macro output
XQIN CIN INN EIN VEE npn13G2 Nx=2
* Without degeneration the pair switches fully at 150 mV and its third-harmonic
* input current distorts the macro's output follower.
XREP EIP TAILI VEE rppd w=2u l=0.38u b=0            ; 67 ohm
XREN EIN TAILI VEE rppd w=2u l=0.38u b=0
XQCP QN VCAS CIP VEE npn13G2 Nx=2                ; holds the input devices near 0.9 V Vce
XQCN QP VCAS CIN VEE npn13G2 Nx=2
* hv NMOS tail: the macro output idles near VCC - 0.7 V in power-down, which
* would put an npn tail above 1.5 V at the fast corner
XMTI TAILI VBM VEE VEE sg13_hv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83u ; 1 mA, four times the reference

* shared loads
XRLP VCC QP VEE rppd w=2u l=0.5u b=0             ; 100 ohm, 0.3 V latched swing
XRLN VCC QN VEE rppd w=2u l=0.5u b=0

* latch, its tail steered by the strobe
* The strobe pair is hv NMOS, so the latch and dump paths never cut off an
* HBT: the kit's self-heating model has no solution for an HBT at zero current.
XQLP QN QP EL VEE npn13G2 Nx=2
XQLN QP QN EL VEE npn13G2 Nx=2
XMSL EL STP ES VEE sg13_hv_nmos w=100u l=0.45u ng=10 as=22p ad=19p ps=129u pd=104u ; about 90% of the tail at 0.3 V of strobe
XMSD DUMP STN ES VEE sg13_hv_nmos w=100u l=0.45u ng=10 as=22p ad=19p ps=129u pd=104u
XRDC VCC DUMP VEE rppd w=4u l=2.3u b=0             ; 150 ohm
XMTL ES VBM VEE VEE sg13_hv_nmos w=160u l=1u ng=16 as=36.4p ad=30.4p ps=207u pd=166u ; 2 mA, overrides the preamplifier

* wiring
XWTI TAILI VEE cparasitic c=5f
XWIP INP VEE cparasitic c=10f
XWIN INN VEE cparasitic c=10f
XWQP QP VEE cparasitic c=5f
XWQN QN VEE cparasitic c=5f
.ends sitar_comparator

.subckt sitar_comparator_pair INP INN STP STN VCC VEE

* bias: NMOS reference for the tail line
XRB1 VCC VBM VEE rppd w=1u l=31u b=0             ; 8.3 kohm, 0.25 mA reference at 3.3 V
XMB1 VBM VBM VEE VEE sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=27.4u pd=20.8u
XCB VBM VEE cap_cmim w=10u l=10u

* The cascode line sits 0.3 V below VCC, so the input devices keep 0.9 V
* and the cascodes stay under 1.5 V at -40 C.
XRC1 VCC VCAS VEE rppd w=1u l=0.9u b=0           ; 300 ohm
XRC2 VCAS VEE VEE rppd w=1u l=11.3u b=0          ; 3 kohm
XCC VCAS VEE cap_cmim w=10u l=10u

* the two comparators
XA INP INN STP STN QAP QAN VBM VCAS VCC VEE sitar_comparator
XB INP INN STP STN QBP QBN VBM VCAS VCC VEE sitar_comparator

* comparator outputs to the next latch
XWAP QAP VEE cparasitic c=20f
XWAN QAN VEE cparasitic c=20f
XWBP QBP VEE cparasitic c=20f
XWBN QBN VEE cparasitic c=20f
.ends sitar_comparator_pair

* Strobe of the comparator pair: the latch takes over at `decide` and every
* 100 ps after it. The benches set it 50 ps after the hold edge at the pins,
* inside the held window, so the comparators decide on the settled sample and
* the latch resets in the next track phase.
.subckt sitar_strobe STP STN VCC decide=110p
VSTP VCC STP pulse(1.35 1.05 {decide-7.5p} 15p 15p 20p 100p)
VSTN VCC STN pulse(1.05 1.35 {decide-7.5p} 15p 15p 20p 100p)
.ends sitar_strobe
