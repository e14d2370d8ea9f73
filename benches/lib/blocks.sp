* SITAR blocks and top level, as the benches load them
.include ../../ip/sitar_term.sp
.include ../../ip/sitar_clkbuf.sp
.include ../../ip/sitar_core.sp
.include ../../ip/sitar_outbuf.sp
.include ../../ip/sitar_bias.sp
.include ../../ip/sitar.sp
.include comparator.sp
.include fixture.sp
