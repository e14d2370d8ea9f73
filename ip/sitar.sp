* sitar: track-and-hold macro, blocks connected
.subckt sitar INP INN CKP CKN OUTP OUTN IREF EN_BIAS EN_CLK VCC VDDL VEE
Xterm INP INN VCC VEE sitar_term
Xclk CKP CKN CKT CKH PUC_B PARK TC1 TC2 TET TEH VCC VEE sitar_clkbuf
Xcore INP INN CKT CKH CASB HP HN TPP TPN TSP TSN VCC VEE sitar_core
Xout HP HN OUTP OUTN TOP TON TOR VCC VEE sitar_outbuf
Xbias IREF EN_BIAS EN_CLK PUC_B PARK HP HN CASB TPP TPN TSP TSN TOP TON TOR TC1 TC2 TET TEH VCC VDDL VEE sitar_bias
.ends sitar
