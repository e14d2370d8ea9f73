* sitar_outbuf: degenerated output pair with replica-biased Vbe cancellation
.subckt sitar_outbuf HP HN OUTP OUTN TOP TON TOR VCC VEE

* Q6 and the replica Q7 split each tail in half through equal emitter
* resistors at equal emitter density. The resistors, not the device areas,
* set the share, so gain and offset hold under the kit's per-instance area
* mismatch.
* The replica carries as much as Q6 so that RL is 150 ohm and the pole at K
* sits near 4 ps. At 300 ohm it sat near 9 ps, and the error of its
* cancellation by the emitter zeros held the output off H for 20 ps after H
* had settled.

* side P
XQ6P1 OUTN HP E6P VEE npn13G2 Nx=1              ; 2 mA in two instances, 1 mA per emitter
XQ6P2 OUTN HP E6P VEE npn13G2 Nx=1
XR6P E6P TOP VEE rppd w=16u l=5.885u b=0         ; 100 ohm, 0.2 V
XQ7P1 CRP HP E7P VEE npn13G2 Nx=1               ; replica, same as Q6
XQ7P2 CRP HP E7P VEE npn13G2 Nx=1
XR7P E7P TOP VEE rppd w=16u l=5.885u b=0         ; 100 ohm
XC6P E6P TOP cap_cmim w=4.83u l=4.83u            ; 35 fF, both emitter zeros at 3.5 ps
XC7P E7P TOP cap_cmim w=4.83u l=4.83u            ; 35 fF
XQ7CP KP TOR CRP VEE npn13G2 Nx=2               ; 1 mA per emitter, little capacitance on K
XRLP VCC KP VEE rppd w=4u l=2.038u b=0           ; 150 ohm, 0.3 V
XCKP KP VCC cap_cmim w=2.31u l=2.31u             ; 8 fF, damps Q8 into the comparator load
XQ8P1 VCC KP OUTN VEE npn13G2 Nx=2               ; four instances to spread the signal heat
XQ8P2 VCC KP OUTN VEE npn13G2 Nx=2
XQ8P3 VCC KP OUTN VEE npn13G2 Nx=2
XQ8P4 VCC KP OUTN VEE npn13G2 Nx=2

* side N
XQ6N1 OUTP HN E6N VEE npn13G2 Nx=1
XQ6N2 OUTP HN E6N VEE npn13G2 Nx=1
XR6N E6N TON VEE rppd w=16u l=5.885u b=0
XQ7N1 CRN HN E7N VEE npn13G2 Nx=1
XQ7N2 CRN HN E7N VEE npn13G2 Nx=1
XR7N E7N TON VEE rppd w=16u l=5.885u b=0
XC6N E6N TON cap_cmim w=4.83u l=4.83u
XC7N E7N TON cap_cmim w=4.83u l=4.83u
XQ7CN KN TOR CRN VEE npn13G2 Nx=2
XRLN VCC KN VEE rppd w=4u l=2.038u b=0
XCKN KN VCC cap_cmim w=2.31u l=2.31u
XQ8N1 VCC KN OUTP VEE npn13G2 Nx=2
XQ8N2 VCC KN OUTP VEE npn13G2 Nx=2
XQ8N3 VCC KN OUTP VEE npn13G2 Nx=2
XQ8N4 VCC KN OUTP VEE npn13G2 Nx=2

* bridge between the split tails
* Small, so that a tail mismatch costs little offset and the tail drains
* see almost no differential swing. The emitter resistors carry the
* degeneration.
XRDEG TOP TON VEE rppd w=40u l=0.808u b=0        ; 7 ohm

* cascode line
* The cascode base currents move in opposite directions with the signal, so
* 0.2 mA through 455 ohm holds TOR 0.1 V below VCC, with 0.5 pF for the edges.
XRB VCC TOR VEE rppd w=2u l=3.231u b=0           ; 455 ohm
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
