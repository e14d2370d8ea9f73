* sitar_outbuf: degenerated output pair with replica-biased Vbe cancellation
.subckt sitar_outbuf HP HN OUTP OUTN TOP TON TOR VCC VEE

* output pair, split emitters
XQ6P OUTN HP TOP VEE npn13G2 Nx=4                ; two thirds of the tail, low density for beta
XQ6N OUTP HN TON VEE npn13G2 Nx=4
XRDEG TOP TON VEE rppd w=2u l=1u b=0             ; 165 ohm, sets the base current's signal part
* No bridging capacitor: the 55 fF drains of the tail cascodes on each emitter
* already place the zero near 35 GHz.

* replica, sharing base and emitter with Q6
* Q7 takes a fixed third of each emitter current, so its collector current is an exact
* scaled copy of the Q6 current. Both therefore count as the H load, 3 mA per side.
XQ7P CRP HP TOP VEE npn13G2 Nx=2                 ; area ratio 1:2 sets the one-third split
XQ7N CRN HN TON VEE npn13G2 Nx=2
XQ7CP KP TOR CRP VEE npn13G2 Nx=2                ; cascode, Q7 would sit near 2 Vbe without it
XQ7CN KN TOR CRN VEE npn13G2 Nx=2
XRLP VCC KP VEE rppd w=2u l=2.17u b=0            ; 317 ohm, gain 1.25 with 0.32 V drop
XRLN VCC KN VEE rppd w=2u l=2.17u b=0

* Vbe-cancelling followers in the Q6 collectors
XQ8P VCC KP OUTN VEE npn13G2 Nx=4                ; carries the Q6 current, so its Vbe swing undoes that of Q6
XQ8N VCC KN OUTP VEE npn13G2 Nx=4

* cascode line from the replica tail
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
XWCP CRP VEE cparasitic c=2f
XWCN CRN VEE cparasitic c=2f
XWB TOR VEE cparasitic c=5f
.ends sitar_outbuf
