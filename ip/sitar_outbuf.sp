* sitar_outbuf: degenerated output pair with replica-biased Vbe cancellation
.subckt sitar_outbuf HP HN OUTP OUTN TOP TON TOR VCC VEE

* Q6 and the replica Q7 share each split tail through their own emitter
* resistors, both dropping 0.2 V at equal emitter density. The resistor ratio,
* not the device areas, sets the one-third replica share, so gain and offset
* hold under the kit's per-instance area mismatch.

* side P
XQ6P1 OUTN HP E6P VEE npn13G2 Nx=2              ; 2 mA in two instances, 0.5 mA per emitter
XQ6P2 OUTN HP E6P VEE npn13G2 Nx=2
XR6P E6P TOP VEE rppd w=16u l=5.88u b=0          ; 100 ohm, wide for matching
XQ7P1 CRP HP E7P VEE npn13G2 Nx=1               ; 1 mA in two instances, same density as Q6
XQ7P2 CRP HP E7P VEE npn13G2 Nx=1
XR7P E7P TOP VEE rppd w=12u l=8.96u b=0          ; 200 ohm
XC6P E6P TOP cap_cmim w=7.3u l=7.3u              ; 80 fF, both emitter zeros near 20 GHz
XC7P E7P TOP cap_cmim w=5.16u l=5.16u            ; 40 fF
XQ7CP KP TOR CRP VEE npn13G2 Nx=2
XRLP VCC KP VEE rppd w=4u l=4.35u b=0            ; 300 ohm, gain 1.2 with 0.3 V drop
XQ8P1 VCC KP OUTN VEE npn13G2 Nx=2               ; four instances to spread the signal heat
XQ8P2 VCC KP OUTN VEE npn13G2 Nx=2
XQ8P3 VCC KP OUTN VEE npn13G2 Nx=2
XQ8P4 VCC KP OUTN VEE npn13G2 Nx=2

* side N
XQ6N1 OUTP HN E6N VEE npn13G2 Nx=2
XQ6N2 OUTP HN E6N VEE npn13G2 Nx=2
XR6N E6N TON VEE rppd w=16u l=5.88u b=0
XQ7N1 CRN HN E7N VEE npn13G2 Nx=1
XQ7N2 CRN HN E7N VEE npn13G2 Nx=1
XR7N E7N TON VEE rppd w=12u l=8.96u b=0
XC6N E6N TON cap_cmim w=7.3u l=7.3u
XC7N E7N TON cap_cmim w=5.16u l=5.16u
XQ7CN KN TOR CRN VEE npn13G2 Nx=2
XRLN VCC KN VEE rppd w=4u l=4.35u b=0
XQ8N1 VCC KN OUTP VEE npn13G2 Nx=2
XQ8N2 VCC KN OUTP VEE npn13G2 Nx=2
XQ8N3 VCC KN OUTP VEE npn13G2 Nx=2
XQ8N4 VCC KN OUTP VEE npn13G2 Nx=2

* bridge between the split tails
* Kept small so that a tail mismatch costs little offset. The emitter
* resistors carry most of the degeneration.
XRDEG TOP TON VEE rppd w=8u l=0.5u b=0           ; 25 ohm

* cascode line
* TOR is returned through 50 ohm so the cascode bases sit 0.1 V below VCC on a stiff node.
XRB VCC TOR VEE rppd w=6u l=0.9u b=0             ; 50 ohm
XCB TOR VEE cap_cmim w=18u l=18u                 ; 0.5 pF

* wiring
XWOP OUTP VEE cparasitic c=5f
XWON OUTN VEE cparasitic c=5f
XWKP KP VEE cparasitic c=3f
XWKN KN VEE cparasitic c=3f
XWEP TOP VEE cparasitic c=3f
XWEN TON VEE cparasitic c=3f
XW6P E6P VEE cparasitic c=2f
XW6N E6N VEE cparasitic c=2f
XW7P E7P VEE cparasitic c=2f
XW7N E7N VEE cparasitic c=2f
XWCP CRP VEE cparasitic c=2f
XWCN CRN VEE cparasitic c=2f
XWB TOR VEE cparasitic c=5f
.ends sitar_outbuf
