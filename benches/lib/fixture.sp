* Bench-side reference current for the macro's IREF pin

* hv PMOS mirror with real compliance; an ideal current source facing the
* macro's opened IREF switch would have no solution in power-down
.subckt bench_iref IREF VCCB VEE
IREF0 DREF VEE 100u
XMPR DREF DREF VCCB VCCB sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=27.4u pd=20.8u
XMPO IREF DREF VCCB VCCB sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=27.4u pd=20.8u     ; holds 100 uA at 3.0 V
.ends bench_iref
