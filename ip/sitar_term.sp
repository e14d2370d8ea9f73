* sitar_term: 100 ohm differential input termination
.subckt sitar_term INP INN VCC VEE

* split termination
XRP INP CT VEE rppd w=4u l=0.5u b=0    ; 50 ohm with heads, 46 ohm at res bcs
XRN INN CT VEE rppd w=4u l=0.5u b=0

* centre tap to VCC, AC only so the driver keeps the common mode
XCT CT VCC cap_cmim w=20u l=20u        ; 0.6 pF, 27 ohm common-mode return at 10 GHz

* pad-to-pair wiring
XWP INP VEE cparasitic c=15f
XWN INN VEE cparasitic c=15f
.ends sitar_term
