* Comparator pair that loads the macro output in every bench
* (two latched npn comparators, preamplifier and latch, strobed in hold)

.subckt sitar_comparator INP INN STP STN QP QN VBN VCAS VCC VEE

* cascoded input pair
XQIP CIP INP EIP VEE npn13G2 Nx=2                ; 1 mA, about 20 fF at the macro output
XQIN CIN INN EIN VEE npn13G2 Nx=2
* Without degeneration the pair switches fully at 150 mV and its third-harmonic
* input current distorts the macro's output follower.
XREP EIP TAILI VEE rppd w=2u l=0.38u b=0            ; 67 ohm
XREN EIN TAILI VEE rppd w=2u l=0.38u b=0
XQCP QN VCAS CIP VEE npn13G2 Nx=2                ; holds the input devices near 0.9 V Vce
XQCN QP VCAS CIN VEE npn13G2 Nx=2
* The series resistor keeps the tail under 1.5 V while the macro output idles
* near VCC - 0.7 V in power-down.
XRTC TAILI CTI VEE rppd w=2u l=1.8u b=0             ; 250 ohm
XQTI CTI VBN ETI VEE npn13G2 Nx=2                ; 1 mA tail
XRTI ETI VEE VEE rppd w=2u l=0.5u b=0            ; 100 ohm, 0.1 V as the reference

* shared loads
XRLP VCC QP VEE rppd w=2u l=0.5u b=0             ; 100 ohm, 0.3 V latched swing
XRLN VCC QN VEE rppd w=2u l=0.5u b=0

* latch, its tail steered by the strobe
XQLP QN QP EL VEE npn13G2 Nx=2
XQLN QP QN EL VEE npn13G2 Nx=2
XQSL EL STP ES VEE npn13G2 Nx=2                  ; latch while STP is high
XQSD DUMP STN ES VEE npn13G2 Nx=2
XQDC VCC VCC DUMP VEE npn13G2 Nx=2               ; diode from VCC keeps the dump device near 1.3 V
XQTL ES VBN ETL VEE npn13G2 Nx=4                 ; 2 mA tail, overrides the preamplifier
XRTL ETL VEE VEE rppd w=4u l=0.5u b=0            ; 50 ohm, 0.1 V
* The kit's self-heating model has no solution for an HBT at zero current, so
* the latch keeps a standing current while the strobe is low.
XRKL EL VEE VEE rppd w=0.5u l=85u b=0            ; 45 kohm, about 50 uA

* wiring
XWTI TAILI VEE cparasitic c=5f
XWIP INP VEE cparasitic c=10f
XWIN INN VEE cparasitic c=10f
XWQP QP VEE cparasitic c=5f
XWQN QN VEE cparasitic c=5f
.ends sitar_comparator

.subckt sitar_comparator_pair INP INN STP STN VCC VEE

* bias: diode reference for the tail line
XRB1 VCC VBN VEE rppd w=1u l=18u b=0             ; 4.8 kohm, 0.5 mA reference at 3.3 V
XQB1 VBN VBN EB1 VEE npn13G2 Nx=1                ; 0.5 mA per emitter unit, as the tails
XRB2 EB1 VEE VEE rppd w=1u l=0.5u b=0            ; 200 ohm, 0.1 V

* The cascode line sits 0.3 V below VCC so that the dump cascode stays
* under 1.5 V at -40 C while the input devices keep 0.9 V.
XRC1 VCC VCAS VEE rppd w=1u l=0.9u b=0           ; 300 ohm
XRC2 VCAS VEE VEE rppd w=1u l=11.3u b=0          ; 3 kohm
XCC VCAS VEE cap_cmim w=10u l=10u

* the two comparators
XA INP INN STP STN QAP QAN VBN VCAS VCC VEE sitar_comparator
XB INP INN STP STN QBP QBN VBN VCAS VCC VEE sitar_comparator

* comparator outputs to the next latch
XWAP QAP VEE cparasitic c=20f
XWAN QAN VEE cparasitic c=20f
XWBP QBP VEE cparasitic c=20f
XWBN QBN VEE cparasitic c=20f
.ends sitar_comparator_pair
