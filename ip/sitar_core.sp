* sitar_core: degenerated input pair and two switched-emitter-follower samplers
.subckt sitar_core INP INN CKT CKH CASB HP HN TPP TPN TSP TSN VCC VEE

* input pair
* each device is drawn as two halves in an ABBA row
XQ1PA XN INP TPP VEE npn13G2 Nx=2                      $ 1 mA per emitter, near peak fT
XQ1PB XN INP TPP VEE npn13G2 Nx=2
XQ1NA XP INN TPN VEE npn13G2 Nx=2                      $ 1 mA per emitter, near peak fT
XQ1NB XP INN TPN VEE npn13G2 Nx=2
XRCP VCC XP VEE rppd w=8u l=1.27u b=0                  $ 50 ohm, 0.2 V at 4 mA, 8 mA in hold
XRCN VCC XN VEE rppd w=8u l=1.27u b=0                  $ 50 ohm, 0.2 V at 4 mA, 8 mA in hold
XRED TPP TPN VEE rppd w=2u l=0.58u b=0                 $ 110 ohm, HD3 near -60 dBc at ff_hot
XCED TPP TPN cap_cmim w=3.37u l=3.37u                  $ 17 fF, with 39 fF of tail drain per side the zero sits near 40 GHz

* sampler P, follows XP
XRBP XP BP VEE rppd w=4u l=0.885u b=0                  $ 75 ohm, base drops 0.5 V in hold
XQ5P VCC BP HP VEE npn13G2 Nx=4                        $ low output resistance at 4 mA
XCHP1 HP VCC cap_cmim w=5.35u l=5.35u                  $ 4 x 43.8 fF = 175 fF, about 50 dB kT/C SNR
XCHP2 HP VCC cap_cmim w=5.35u l=5.35u
XCHP3 HP VCC cap_cmim w=5.35u l=5.35u
XCHP4 HP VCC cap_cmim w=5.35u l=5.35u
XQ4P HP CKT E4P VEE npn13G2 Nx=4                       $ track switch, 4 mA
XRE4P E4P TSP VEE rppd w=14u l=0.54u b=0               $ 15 ohm
XQ3P YP CKH E3P VEE npn13G2 Nx=4                       $ hold switch, 4 mA
XRE3P E3P TSP VEE rppd w=14u l=0.54u b=0               $ 15 ohm
XQCP BP CASB YP VEE npn13G2 Nx=4                       $ holds Q3 near Vbe - 0.3 V
XQDP VCC HP BN VEE npn13G2 Nx=4                        $ C_FF, reverse-biased copy of Q5 junction

* sampler N, follows XN
XRBN XN BN VEE rppd w=4u l=0.885u b=0                  $ 75 ohm, base drops 0.5 V in hold
XQ5N VCC BN HN VEE npn13G2 Nx=4                        $ low output resistance at 4 mA
XCHN1 HN VCC cap_cmim w=5.35u l=5.35u                  $ 4 x 43.8 fF = 175 fF, about 50 dB kT/C SNR
XCHN2 HN VCC cap_cmim w=5.35u l=5.35u
XCHN3 HN VCC cap_cmim w=5.35u l=5.35u
XCHN4 HN VCC cap_cmim w=5.35u l=5.35u
XQ4N HN CKT E4N VEE npn13G2 Nx=4                       $ track switch, 4 mA
XRE4N E4N TSN VEE rppd w=14u l=0.54u b=0               $ 15 ohm
XQ3N YN CKH E3N VEE npn13G2 Nx=4                       $ hold switch, 4 mA
XRE3N E3N TSN VEE rppd w=14u l=0.54u b=0               $ 15 ohm
XQCN BN CASB YN VEE npn13G2 Nx=4                       $ holds Q3 near Vbe - 0.3 V
XQDN VCC HN BP VEE npn13G2 Nx=4                        $ C_FF, reverse-biased copy of Q5 junction

.ends sitar_core
