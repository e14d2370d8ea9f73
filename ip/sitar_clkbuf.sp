* sitar_clkbuf: 10 GHz clock buffer to the sampler switches
.subckt sitar_clkbuf CKP CKN CKT CKH PUC_B PARK TC1 TC2 TET TEH VCC VEE

* termination
XRTP CKP CCT VEE rppd w=4u l=0.5u b=0           ; 50 ohm per side
XRTN CKN CCT VEE rppd w=4u l=0.5u b=0
XCCT CCT VCC cap_cmim w=20u l=20u               ; common-mode return

* stage 1
XQ1P A1N CKP TC1 VEE npn13G2 Nx=2               ; 2 mA per emitter unit, near peak fT
XQ1N A1P CKN TC1 VEE npn13G2 Nx=2
XR1P VCC A1P VEE rppd w=4u l=0.75u b=0          ; 75 ohm, 0.3 V swing at 4 mA
XR1N VCC A1N VEE rppd w=4u l=0.75u b=0
XW1P A1P VEE cparasitic c=6f
XW1N A1N VEE cparasitic c=6f

* static-track park
* With PARK at VCC the park device takes the whole stage 1 tail and holds A1N
* one swing down, so the lines sit at their track levels whatever the pins do.
* In run PARK is tied to TC1. The dummy, off in every state, gives A1P the
* same collector load.
XQPK A1N PARK TC1 VEE npn13G2 Nx=2              ; as Q1P, 0.15 V above the high pin
XQPD A1P PARK VCC VEE npn13G2 Nx=2

* stage 2
* Driven straight from stage 1 without a level shift. The on device then sees
* 0.3 V of forward base-collector bias, which costs little at this swing.
XQ2P A2N A1P TC2 VEE npn13G2 Nx=4               ; drives the follower bases
XQ2N A2P A1N TC2 VEE npn13G2 Nx=4
XR2P VCC A2P VEE rppd w=4u l=0.75u b=0          ; 75 ohm, 0.3 V swing at 4 mA
XR2N VCC A2N VEE rppd w=4u l=0.75u b=0
XW2P A2P VEE cparasitic c=8f
XW2N A2N VEE cparasitic c=8f

* followers to the switch bases
XQET VCC A2P TET VEE npn13G2 Nx=4               ; 4 mA, 6 ohm out into two switch bases
XQEH VCC A2N TEH VEE npn13G2 Nx=4
XRST TET CKT VEE rppd w=4u l=0.2u b=0            ; about 20 ohm, damps the follower into the base line
XRSH TEH CKH VEE rppd w=4u l=0.2u b=0
XWT CKT VEE cparasitic c=12f                     ; line to the sampler switches
XWH CKH VEE cparasitic c=12f

* parking pull-ups, on while the followers are off
* With both lines parked at VCC the saturated switch pairs draw up to 4 mA of
* base current from each line, so the pull-ups are sized for about 0.25 V drop.
* The hold line is released at once and the track line over about 2 ns, so
* the samplers track while the lines come down from VCC. At power-down both
* pull-ups engage at once: with the track line late, the samplers held for
* about 1 ns, H drooped, and Q5 came back on at 1.444 V at ss_cold.
XRPG PUC_B PGT VEE rppd w=0.5u l=11u b=0         ; 6 kohm
XCPG PGT VEE cap_cmim w=11.5u l=11.5u            ; 200 fF, with the gate about 1.7 ns
XMDG PUC_B PUC_B PGT VCC sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; diode, bypasses the resistor on the falling edge
XMPT CKT PGT VCC VCC sg13_hv_pmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.7u pd=43u
XMPH CKH PUC_B VCC VCC sg13_hv_pmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.7u pd=43u
.ends sitar_clkbuf
