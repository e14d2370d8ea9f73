* sitar_outbuf: degenerated output pair with replica-biased Vbe cancellation
.subckt sitar_outbuf HP HN OUTP OUTN TOP TON TOR VCC VEE

* output pair, split emitters
XQ6P OUTN HP TOP VEE npn13G2 Nx=3                ; half of the 3 mA tail, low density for beta
XQ6N OUTP HN TON VEE npn13G2 Nx=3
XRDEG TOP TON VEE rppd w=2u l=1u b=0             ; 165 ohm, sets the base current's signal part

* replica halves, sharing base and emitter with Q6
XQ7P CRP HP TOP VEE npn13G2 Nx=3                 ; same size as Q6, so it carries exactly half
XQ7N CRN HN TON VEE npn13G2 Nx=3
XQ7CP KP TOR CRP VEE npn13G2 Nx=3                 ; cascode keeps Q7 near 1 V
XQ7CN KN TOR CRN VEE npn13G2 Nx=3
XRLP VCC KP VEE rppd w=2u l=1.27u b=0            ; 200 ohm, gain 1.25 from the replica half
XRLN VCC KN VEE rppd w=2u l=1.27u b=0

* Vbe-cancelling followers in the Q6 collectors
XQ8P VCC KP OUTN VEE npn13G2 Nx=4                ; 2.5 mA
XQ8N VCC KN OUTP VEE npn13G2 Nx=4

* cascode line from the replica tail
XRB VCC TOR VEE rppd w=6u l=0.9u b=0            ; 50 ohm, 0.1 V at 2 mA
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
.ends sitar_outbuf
