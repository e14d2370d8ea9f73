* Bench-side reference current for the macro's IREF pin

* hv PMOS mirror with real compliance; an ideal current source facing the
* macro's opened IREF switch would have no solution in power-down
.subckt bench_iref IREF VCCB VEE
IREF0 DREF VEE 100u
XMPR DREF DREF VCCB VCCB sg13_hv_pmos w=8u l=1u ng=2 as=2.7p ad=1.5p ps=12.2u pd=8.8u
XMPO IREF DREF VCCB VCCB sg13_hv_pmos w=8u l=1u ng=2 as=2.7p ad=1.5p ps=12.2u pd=8.8u
.ends bench_iref
