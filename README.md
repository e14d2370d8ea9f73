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

The table below is signoff's own summary (spec/table.md) of the last full `signoff run signoff/sitar.toml` (2026-12-20, schematic), copied unchanged. Every figure comes from the schematic, with junction areas and estimated wire loads; the core is not drawn yet, so the rows that name an extracted core are held to the schematic for now. Figures at a corner are the worst over the corners tt, ss_cold, ss_hot and ff_hot, and the mismatch rows cover 10 fixed-seed samples at tt.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tracks and holds: SINAD of the output read twice in every hold window against one fitted sine, typical | at least 30 | 43.575 | dB | tt | 43.575 | 43.575 | met on the schematic |
| Tracks and holds: SINAD of the output read twice in every hold window against one fitted sine | at least 30 | 41.618 | dB | ss_cold | 41.618 | 43.821 | met on the schematic |
| Track-mode differential -3 dB bandwidth from the 50 ohm source, core extracted | at least 10 | 23.496 | GHz | ss_hot | 23.496 | 35.137 | met on the schematic |
| SFDR of the held samples, 300 mVppd 29/64 x 10 GHz tone at 10 GS/s | at least 40 | 48.337 | dB | ff_hot | 48.337 | 52.206 | met on the schematic |
| SFDR in every fixed-seed mismatch sample at the typical corner | at least 40 | 48.31 | dB | tt sample 6 | 48.31 | 51.088 | met on the schematic |
| Hold-mode feedthrough at 5 GHz, from a transient held in hold, against the track-mode gain at 5 GHz, core extracted | at most -34 | -45.064 | dB | ff_hot | -47.339 | -45.064 | met on the schematic |
| From bias enable until the held output stays within 1% of its settled track value, sequencer timing | at most 20 | 18.447 | ns | tt | 11.847 | 18.447 | met on the schematic |
| Active power from every supply while tracking and holding the tone | at most 180 | 136.31 | mW | tt | 136.31 | 136.31 | met on the schematic |
| Power-down current into the macro's VCC, VDDL and IREF pins, 85 C and 3.6 V | at most 50 | 12.513 | uA | ff_hot temp=85 vdd=3.6 | 8.8849 | 12.513 | met on the schematic |
| Model: lowest SFDR over 300 mVppd tones from 0.1 to 4.9 GHz at 10 GS/s, parameters from this corner's block runs | at least 38 |  | dB |  |  |  | not measured |
| Magnitude of the difference between model and transistor SFDR at the 29/64 x 10 GHz tone, same corner | at most 3 |  | dB |  |  |  | not measured |
| Highest collector-emitter voltage of any macro HBT above 10 uA, through wake-up, run and power-down entry | at most 1.5 | 1.5135 | V | tt | 1.3339 | 1.5135 | missed on the schematic |
| HBT bases with no DC path below 100 kohm to a supply in power-down | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Phase margin of the bias helper loop, the macro's only feedback loop | at least 45 | 71.231 | deg | ff_hot | 71.231 | 74.797 | met on the schematic |
| Failed checks of the sequencer's self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| Sequencer outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed sequencer, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed sequencer, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Router violations of the routed sequencer | at most 0 |  |  |  |  |  | not measured |
| Stretch: track-mode bandwidth | at least 14 | 23.496 | GHz | ss_hot | 23.496 | 35.137 | met on the schematic (stretch) |
| Stretch: SFDR on transistors | at least 45 | 48.337 | dB | ff_hot | 48.337 | 52.206 | met on the schematic (stretch) |
| Untrimmed input-referred offset, each mismatch sample | no limit | 0.71223 | mV | tt sample 1 | -63.444 | 67.37 | measured on the schematic (stretch) |
| Mismatch sigma of the untrimmed input-referred offset | no limit | 45.4 | mV | tt, sigma of 10 samples | 45.4 | 45.4 | measured on the schematic (stretch) |

The rows of the real-number model, the sequencer's own bench and its flow are not built yet and stand in signoff/pending, with every row that is not met.

The whole macro's DC operating point does not converge at every corner and mismatch sample. In that run, 20 of the 44 simulations (the step runs at ss_cold, ss_hot and ff_hot, 7 of 10 dc and 5 of 10 sfdr mismatch samples, sfdr, pd and wake at ff_hot, and wake at ss_cold) were started from a nearby operating point, as the design notes describe, and their output says so.

## Layout of the repository

| Path | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit per block, and the top level ip/sitar.sp that connects them |
| layout/ | the klayout.db script that draws the core (sitar_core) and the script that plots it |
| rtl/ | the power-up sequencer, sitar_seq.sv |
| benches/ | ngspice testbenches, the wake deck that its command fills in, the comparator pair that loads the output, and the bench's reference-current mirror |
| benches/records/ | the configuration of the recorded runs outside the locked corners |
| scripts/ | measurement scripts (Python with numpy) and the command benches |
| tests/ | tests of the measurement scripts; inputs written here are in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations (the macro and the drawn core), the locked limits and the pending list |
| doc/ | design review, design notes, recorded runs and figures |

## Setting up

The project needs the `signoff` command, ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, KLayout with its Python module, Magic and Netgen. `signoff` is the project's sign-off tool: its last line `SIGNOFF PASS` is the only sign-off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

```
python3 -m pip install numpy pytest klayout
make
```

`make` compiles the sequencer and draws the core into build/gds/sitar_core.gds; the GDS is not committed.

## Running

The main job runs the sfdr bench at the typical corner and prints the held-sample SINAD, the SFDR and the active power:

```
make sfdr
```

The test command runs the measurement tests and `signoff run` on every configuration in signoff/:

```
make check
```

`make crossed`, `make level-shift` and `make overrange` are recorded runs outside the locked corners, on the extracted core. Their output is kept in doc/runs/ with a hash of the netlist and corner header of every run. `make layout-figure` redraws doc/figures/sitar_core_layout.png from the GDS.
