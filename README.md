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

## Getting started

The project needs the `signoff` command, ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, KLayout, Magic, Netgen, and OpenROAD with the OpenROAD-flow-scripts in `$FLOW_HOME` (platform ihp-sg13g2), and Python 3 with pip. `signoff` is the project's sign-off tool: its last line `SIGNOFF PASS` is the only sign-off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

On a fresh clone, two commands do everything. The main job runs the sfdr bench at the typical corner and prints the held-sample SINAD, the SFDR, the active power and the held window:

```
make sfdr
```

The test command runs the measurement tests and `signoff run` on every configuration in signoff/:

```
make check
```

Each of them first installs the Python packages of requirements.txt, compiles the sequencer and draws the core into build/gds/sitar_core.gds (the GDS is not committed). The datasheet's figures also need matplotlib, which `make figures` installs from requirements-figures.txt.

Recorded runs outside CI keep their output in doc/runs/, with a hash of the netlist and corner header of every run:

| Target | Run |
|---|---|
| `make crossed` | crossed corners (supply, temperature and process pulled apart), extracted core |
| `make level-shift` | the level shifters at VDDL 1.08 V with VCC 3.6 V, sf, -40 C |
| `make overrange` | twice full scale at the pins, tt, ss_cold and ff_hot |
| `make sfdr-settling` | the sfdr bench as it stands beside a start in hold with the record from 25 ns, at the four locked corners, to show its short settling holds |
| `make sfdr-frequency` | SFDR against input frequency at tt, transistors with the extracted core beside the model fitted in the same run |
| `make schematic` | the ac, sfdr, dc and pd benches with the core as schematic, the datasheet's schematic column |
| `make noise` | noise estimate from .noise with the clock held in track |
| `make ed-zero` | the input stage and the macro with C_ED moved off the collector pole, schematic core |
| `make figures` | the runs behind the datasheet's curves, then doc/figures/*.png (scripts/plot_datasheet.py) |

`make layout-figure` redraws doc/figures/sitar_core_layout.png from the GDS.

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure per corner beside the schematic and the real-number model, with the main curves.

The first table below is signoff's own summary (spec/table.md) of `signoff run signoff/sitar.toml` inside `.ci/run` on a clean clone of commit 6f9de08 (2026-12-20, empty HOME), and the second that of `signoff run signoff/sitar_core.toml` in the same run; both are copied unchanged. That run took 18 min 12 s on 8 cores (AMD EPYC) and 110 CPU-minutes, against 27 min 10 s and 134 CPU-minutes for the release's own `.ci/run` on the same host earlier the same day; both runs shared the host with other simulations. It ended SIGNOFF FAIL for signoff/sitar.toml, because the record-halves row missed at ss_cold, and SIGNOFF PASS for signoff/sitar_core.toml. The sfdr bench was then set back to its start in hold (below). The release runs (`--release`) were not run again for this state. Every bench of signoff/sitar.toml simulates the drawn core's extraction (signoff's own, from the GDS that layout/sitar_core.py draws) with the other four blocks as schematics, which is why signoff labels the rows "on the schematic". Every run solves its own operating point at its own corner and mismatch sample. Figures at a corner are the worst over tt, ss_cold, ss_hot and ff_hot, and the mismatch rows cover 10 fixed-seed samples at tt. The bench's comparators decide 50 ps after each hold edge at the pins, and the rows read the held output at 40 and 49 ps.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tracks and holds: SINAD of the output read twice in every hold window against one fitted sine, typical | at least 30 | 53.066 | dB | tt | 53.066 | 53.066 | met on the schematic |
| Tracks and holds: SINAD of the output read twice in every hold window against one fitted sine | at least 30 | 42.025 | dB | ss_hot | 42.025 | 53.066 | met on the schematic |
| Track-mode differential -3 dB bandwidth from the 50 ohm source, core extracted | at least 10 | 22.15 | GHz | ss_hot | 22.15 | 33.98 | met on the schematic |
| SFDR of the held samples, 300 mVppd 29/64 x 10 GHz tone at 10 GS/s | at least 40 | 62.042 | dB | ff_hot | 62.042 | 72.291 | met on the schematic |
| SFDR in every fixed-seed mismatch sample at the typical corner | at least 40 | 63.964 | dB | tt sample 3 | 63.964 | 66.546 | met on the schematic |
| Hold-mode feedthrough at 5 GHz, from a transient held in hold, against the track-mode gain at 5 GHz, core extracted | at most -34 | -45.903 | dB | ff_hot | -48.028 | -45.903 | met on the schematic |
| From bias enable until the held output stays within 1% of its settled track value, sequencer timing | at most 20 | 10.745 | ns | ss_cold | 3.9452 | 10.745 | met on the schematic |
| Active power from every supply while tracking and holding the tone | at most 180 | 136.23 | mW | tt | 136.23 | 136.23 | met on the schematic |
| Power-down current into the macro's VCC, VDDL and IREF pins, 85 C and 3.6 V | at most 50 | 11.089 | uA | ss_cold temp=85 vdd=3.6 | 8.8939 | 11.089 | met on the schematic |
| Model: lowest SFDR over 300 mVppd tones from 0.1 to 4.9 GHz at 10 GS/s, parameters from this corner's block runs | at least 38 | 59.617 | dB | ff_hot | 59.617 | 68.543 | met on the schematic |
| Magnitude of the difference between model and transistor SFDR at the 29/64 x 10 GHz tone, same corner | at most 3 | 6.4245 | dB | ss_hot | 1.0227 | 6.4245 | missed on the schematic |
| Highest collector-emitter voltage of any macro HBT above 10 uA, through wake-up, run and power-down entry | at most 1.5 | 1.4356 | V | ss_cold | 1.3868 | 1.4356 | met on the schematic |
| HBT bases with no DC path below 100 kohm to a supply in power-down | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Phase margin of the bias helper loop, the macro's only feedback loop | at least 45 | 73.708 | deg | ff_hot | 73.708 | 76.213 | met on the schematic |
| Failed checks of the sequencer's self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed sequencer, slow and fast corners | at least 0 | 3.583 | ns | tt | 3.583 | 3.583 | met |
| Worst hold slack of the routed sequencer, slow and fast corners | at least 0 | 0.142 | ns | tt | 0.142 | 0.142 | met |
| Router violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Stretch: track-mode bandwidth | at least 14 | 22.15 | GHz | ss_hot | 22.15 | 33.98 | met on the schematic (stretch) |
| Stretch: SFDR on transistors | at least 45 | 62.042 | dB | ff_hot | 62.042 | 72.291 | met on the schematic (stretch) |
| Untrimmed input-referred offset, each mismatch sample | no limit | -2.8568 | mV | tt sample 1 | -6.3844 | 22.211 | measured on the schematic (stretch) |
| Mismatch sigma of the untrimmed input-referred offset | no limit | 9.6628 | mV | tt, sigma of 10 samples | 9.6628 | 9.6628 | measured on the schematic (stretch) |
| Highest collector-emitter voltage of any bench comparator HBT above 10 uA, through wake-up, run and power-down entry | at most 1.5 | 1.1305 | V | ss_cold | 1.0074 | 1.1305 | met on the schematic |
| Design target for the mismatch sigma of the untrimmed input-referred offset | at most 10 | 9.6628 | mV | tt, sigma of 10 samples | 9.6628 | 9.6628 | met on the schematic (stretch) |
| Design target for the relative mismatch sigma of the static gain | at most 0.02 | 0.0177 |  | tt, sigma/mean of 10 samples | 0.0177 | 0.0177 | met on the schematic (stretch) |
| Held window: first instant after the hold edge at the pins from which every held sample stays within 1% of the tone's amplitude of its read at the comparators' decision | at most 30 | 42.505 | ps | ss_hot | 33.766 | 42.505 | missed on the schematic (stretch) |
| Model: SFDR of the static curve alone, fitted on the whole track path at this corner, 300 mVppd at the pins | at least 38 | 63.768 | dB | tt | 63.768 | 63.768 | met on the schematic |
| Settled record: magnitude of the difference between the SFDR of the sfdr record's first and second 32 samples, each fitted at the tone's frequency | at most 1 | 1.4648 | dB | ss_cold | 0.0258 | 1.4648 | missed on the schematic |
| Settled record in every fixed-seed mismatch sample at the typical corner | at most 1 | 0.0981 | dB | tt sample 5 | 0.0212 | 0.0981 | met on the schematic |

One row is missed and stands in signoff/pending with its reason: the model's agreement with the transistors at the 29/64 tone reads 6.4 dB at ss_hot against 3 dB (1.2, 1.0 and 1.6 dB at tt, ss_cold and ff_hot); at ss_hot the held output is still settling when the comparators decide (design notes, Acquisition law from a staircase). In the run above the sfdr bench started with the clock pins balanced and read from 10 ns, and the halves of its record differed by 1.46 dB at ss_cold; the bench now starts in hold and reads from 25 ns again (design notes, CI time), and its sfdr rows were run again that way with `signoff sim` at the four corners and the ten samples. The held window is a stretch row and still starts 33.8 to 42.5 ps after the hold edge against the 30 ps target. A faster output buffer that opened it to 18.7 to 26.8 ps was not kept (design notes, Held window in the output buffer).

With the static-track park the wake row reads 3.9 to 10.7 ns (14.7 to 17.7 ns before) and the highest Vce of a conducting HBT is 1.436 V (1.476 V before).

The 10 fixed-seed samples at tt gave an offset sigma of 9.66 mV in this run and 18.6 mV in the release run (`signoff run signoff/sitar.toml --release` on a clean clone of commit f6a5808): the 10 mV design target is not met, and the ADC's offset calibration must cover the larger figure.

The drawn core's own configuration, signoff/sitar_core.toml, passes DRC and LVS, and holds its feedthrough row on the extraction alone, the other blocks as schematics.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hold-mode feedthrough at 5 GHz, from a transient held in hold, against the track-mode gain at 5 GHz, core drawn and extracted, the other blocks as schematic | at most -34 | -45.903 | dB | ff_hot | -48.028 | -45.903 | met |

Four planted faults are shown caught in the same runs: C_FF wired to its own side in schematic and layout (feedthrough) and one C_FF base drawn to the wrong side in the layout alone (LVS), both in signoff/sitar_core.toml; R_ED entered as ten units side by side in schematic and layout (the model's static curve, model_curve_sfdr at tt) and the sequencer's count no longer clamped below 2 (the logic bench), both in signoff/sitar.toml. Runs outside the locked corners (crossed corners, the level shifters' worst supply pair, twice full scale, SFDR against frequency, the sfdr bench's settling, the schematic core, noise and the degeneration zero) are recorded in doc/runs/ and summarised in the design notes and the datasheet.

## Layout of the repository

| Path | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit per block, and the top level ip/sitar.sp that connects them |
| layout/ | the klayout.db script that draws the core (sitar_core) and the script that plots it |
| rtl/ | the power-up sequencer, sitar_seq.sv, and the real-number model of the macro, sitar_model.sv |
| flow/ | the sequencer's settings, constraints and timing script for the stock OpenROAD flow |
| benches/ | ngspice testbenches, the templates that the command benches fill in, the comparator pair that loads the output, the bench's reference-current mirror, and the SystemVerilog testbenches of the model (benches/model/) and the sequencer (benches/logic/) |
| benches/records/ | the configurations of the recorded runs outside the locked corners |
| scripts/ | measurement scripts (Python with numpy), the command benches and the datasheet's plotting script |
| tests/ | tests of the measurement scripts; inputs written here are in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations (the macro and the drawn core), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, recorded runs and figures |
| requirements.txt | the Python packages of the benches, the tests and the layout script (requirements-figures.txt: those of the datasheet's figures) |
