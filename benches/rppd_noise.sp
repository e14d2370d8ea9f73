SITAR rppd noise check: the kit's poly resistor in .noise against 4kTR

* R_ED's device, driven from an ideal source and left open at its far end
VIN a 0 dc 0 ac 1
XRN a out 0 rppd w=2u l=0.58u b=0
RLOAD out 0 1e12 noisy=0

* the same device carrying 1 mA, for its resistance
IR 0 b dc 1m
XRR b 0 0 rppd w=2u l=0.58u b=0

.control
op
let r_ohm = v(b) / 1m
echo "rppd_ohm = $&r_ohm"
noise v(out) VIN dec 10 1e6 1e11
setplot noise1
wrdata rppd_noise_out.txt onoise_spectrum
.endc
.end
