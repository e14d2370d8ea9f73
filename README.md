# SITAR

SITAR is a 10 GS/s differential track-and-hold hard macro in IHP SG13G2. It sits between the gain stage and the comparators of a burst-mode optical receiver's ADC, runs from one 3.0 to 3.6 V supply, and is powered down between bursts by a small sequencer on the 100 MHz system clock. Its input stage is an emitter-coupled pair with capacitive/resistive emitter degeneration between split tails. The zero at 1/(R_ED C_ED) is placed on the pole at the collector node, which widens the track bandwidth by 1 + g_m R_ED/2 at a correspondingly lower gain. A switched-emitter-follower sampler with cross-coupled feedforward capacitors, an output buffer with replica-biased Vbe-modulation cancellation, a two-stage CML clock buffer and npn bias mirrors with power-down switches complete the macro.

```
 INP,INN --[term]--[ core: degenerated pair -> R_B -> SEF follower -> C_H ]--[outbuf]-- OUTP,OUTN --> comparator pair (bench)
                          |                  C_FF cross-coupled ^     ^ CKT/CKH
 CKP,CKN ------------------------------------------------[clkbuf: CML, CML, EF]
 IREF ---[bias: cascoded npn reference, hv NMOS helper, npn mirrors, hv cascodes, power-down switches]--- every tail
                 EN_BIAS, EN_CLK (1.2 V) ^
 CLK100, REQ, READY_CYCLES ---[sitar_seq]--- EN_BIAS, EN_CLK, READY
```

## Results

The table below is signoff's own summary (spec/table.md) of the last full `signoff run signoff/sitar.toml`, copied unchanged. Every figure comes from the schematic, with junction areas and estimated wire loads; the core is not drawn yet, so the rows that name an extracted core are held to the schematic for now. Figures at a corner are the worst over the corners tt, ss_cold, ss_hot and ff_hot, and the mismatch rows cover 10 fixed-seed samples at tt.

RESULTS_TABLE

The rows of the real-number model, the sequencer's own bench and its flow are not built yet and stand in signoff/pending, with every row that is not met.

## Layout of the repository

| Path | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit per block, and the top level ip/sitar.sp that connects them |
| rtl/ | the power-up sequencer, sitar_seq.sv |
| benches/ | ngspice testbenches, the comparator pair that loads the output, and the bench's reference-current mirror |
| scripts/ | measurement scripts (Python with numpy) and the command benches |
| tests/ | tests of the measurement scripts; inputs written here are in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes and recorded runs |

## Setting up

The project needs the `signoff` command, ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, and Icarus Verilog. `signoff` is the project's sign-off tool: its last line `SIGNOFF PASS` is the only sign-off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

```
python3 -m pip install numpy pytest
make
```

## Running

The main job runs the sfdr bench at the typical corner and prints the held-sample SINAD, the SFDR and the active power:

```
make sfdr
```

The test command runs the measurement tests and `signoff run` on every configuration in signoff/:

```
make check
```

`make level-shift` and `make overrange` are recorded runs outside the locked corners. Their output is kept in doc/runs/.
