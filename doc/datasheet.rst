SITAR datasheet
===============

SITAR is a 10 GS/s differential track-and-hold hard macro in IHP SG13G2. It
sits between the gain stage and the comparators of a burst-mode optical
receiver's ADC, takes a 300 mVppd differential input up to 4.9 GHz, and hands
the comparators a held sample for half of every 100 ps clock period. It runs
from one 3.0 to 3.6 V supply plus the 1.2 V logic supply and draws 136 mW
while running at tt. Between bursts it is powered down (at most 11.1 uA at
85 C and 3.6 V), and a small sequencer on the 100 MHz system clock wakes it
and raises READY once the held output is within 1% of its settled value.

The input stage is an emitter-coupled pair with capacitive/resistive emitter
degeneration between split tails, followed per side by a switched emitter
follower onto a 175 fF hold capacitor, with cross-coupled feed-forward
capacitors that cancel the hold-mode feedthrough. An output buffer with
Vbe-modulation cancellation drives the comparators.

Block diagram
-------------

::

   INP,INN --[term]--[ core: degenerated pair -> R_B -> SEF follower -> C_H ]--[outbuf]-- OUTP,OUTN
                            |                  C_FF cross-coupled ^     ^ CKT/CKH
   CKP,CKN ------------------------------------------------[clkbuf: CML, CML, EF]
   IREF ---[bias: cascoded npn reference, hv NMOS helper, npn mirrors, hv cascodes, power-down switches]--- every tail
                   EN_BIAS, EN_CLK (1.2 V) ^
   CLK100, REQ, READY_CYCLES ---[sitar_seq]--- EN_BIAS, EN_CLK, READY

The macro (ip/sitar.sp) contains five blocks: the 100 ohm input termination
(sitar_term), the core with the input pair and both samplers (sitar_core, the
drawn block, shown below), the output buffer (sitar_outbuf), the clock buffer
(sitar_clkbuf) and the bias block with its power-down switches and level
shifters (sitar_bias). The sequencer (rtl/sitar_seq.sv) is synthesised
separately into the system's logic.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 8 30 44

   * - Pin
     - Dir.
     - Level
     - Notes
   * - INP, INN
     - in
     - common mode VCC - 0.3 V, 300 mVppd full scale
     - DC-coupled from a CML driver. 100 ohm differential termination to a
       centre tap that is AC-returned to VCC, so the driver sets the common
       mode.
   * - CKP, CKN
     - in
     - CML, common mode VCC - 0.3 V, 150 mVpp per side at the pins
       (300 mVppd)
     - 10 GHz, 100 ohm termination. The benches drive 300 mVpp per side
       from 50 ohm, which the termination halves. The samplers track while
       CKP is high.
   * - OUTP, OUTN
     - out
     - common mode about VCC - 1.2 V, about 250 mVppd at full scale
     - The figures are with the benches' comparator pair as the load: by
       its design values each of its two comparators puts an input device
       of about 20 fF and 10 fF of wiring on each output, about 60 fF per
       side. The held sample is within 1% from 35 to 63 ps after CKP falls
       at the pins at tt. With that load a decision between 43 and 58 ps
       after CKP falls covers every corner and mismatch sample (see Held
       window). A heavier load opens the window later.
   * - IREF
     - in
     - 100 uA into the pin
     - Reference current. The macro opens the pin in power-down, so the source
       needs compliance (a mirror, not an ideal source).
   * - EN_BIAS, EN_CLK
     - in
     - 1.2 V CMOS
     - From the sequencer. Level-shifted inside the bias block.
   * - VCC
     - supply
     - 3.0 to 3.6 V
     - 
   * - VDDL
     - supply
     - 1.08 to 1.32 V
     - Feeds only the input side of the level shifters.
   * - VEE
     - supply
     - 0 V
     - 

The sequencer's pins:

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Pin
     - Dir.
     - Notes
   * - clk
     - in
     - 100 MHz system clock.
   * - rst_n
     - in
     - Asynchronous reset, active low. Every output is low out of reset.
   * - req
     - in
     - Asynchronous request, through a two-flop synchronizer.
   * - ready_cycles[3:0]
     - in
     - Static count of clock cycles from EN_BIAS to READY. 0 and 1 give 2.
   * - bias_en, clk_en
     - out
     - Registered, to EN_BIAS and EN_CLK.
   * - ready
     - out
     - Registered. High while the held output is valid.

Default conditions
------------------

Unless a figure says otherwise: VCC 3.3 V, VDDL 1.2 V, 27 C, typical process
(tt), IREF 100 uA from a PMOS mirror, a 300 mVppd tone at the pins from a 50
ohm source per side, a 10 GHz clock from 50 ohm with 20 ps edges, and the
bench's comparator pair (cascoded npn preamplifier and latch, deciding 50 ps
after each hold edge at the pins) as the load. The corners are tt, ss_cold
(ss, 3.0 V, -40 C, slow resistors, capacitors and HBTs), ss_hot (the same at
85 C) and ff_hot (ff, 3.6 V, 85 C, fast resistors and HBTs with slow
capacitors).

Modes and sequencing
--------------------

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 66

   * - Mode
     - EN_BIAS
     - EN_CLK
     - State
   * - power-down
     - 0
     - 0
     - IREF is open, every tail is off, and the hold nodes and clock followers
       are pulled to VCC. At most 11.1 uA at 85 C and 3.6 V, which includes
       the comparators' input base current, drawn from VCC through the
       output buffer and out of OUTP and OUTN.
   * - bias on, first step
     - 1
     - 0
     - Tails on and the hold nodes released. The clock followers stay off and
       their pull-ups hold both switch bases at VCC while H comes down, about
       2 ns.
   * - bias on, static track
     - 1
     - 0
     - From 3.3 to 5.0 ns after EN_BIAS, timed inside the macro, until EN_CLK:
       the clock followers run with the track line high and the hold line one
       swing below it, whatever the clock pins do, so both samplers follow the
       input and the signal path heats to its running dissipation. The same
       state holds between EN_CLK and EN_BIAS at a power-down by req.
   * - run
     - 1
     - 1
     - Clocked at 10 GHz. The output is valid once READY is high.

The sequencer releases EN_BIAS at the first clock edge after the synchronized
request (two to three cycles after req rises), EN_CLK one cycle later, and
READY max(ready_cycles, 2) cycles after EN_BIAS. When req falls, READY and
EN_CLK fall at the next edge after the synchronized request and EN_BIAS one
edge later, so the macro tracks statically for that cycle and the clock
followers are parked before the tails turn off. A request that falls and
returns during the count or the shutdown takes the macro through at least one
cycle of power-down before EN_BIAS rises again, and the count restarts from
zero. With the default count (0, 1 or 2) READY rises 20 ns after EN_BIAS, and
the held output is within 1% of its settled value 4.3 ns (tt), 10.7 ns
(ss_cold), 5.8 ns (ss_hot) and 3.9 ns (ff_hot) after EN_BIAS on transistors
[PARK]. At every corner the first hold after EN_CLK can be cut short, because
EN_CLK is not synchronous to the 10 GHz clock, so each corner's figure depends
on where EN_CLK falls in the clock period; plan with the largest, 10.7 ns.
A system simulation with the real-number model must place READY
from these transistor figures and not from the model's own wake (12.4 to
13.1 ns [MOD]), because the model's gain rise is fitted under a tone and has
no thermal drift of the offset.

.. figure:: figures/wake_up.png
   :width: 600

   Wake-up from power-down at tt with 75 mV static at the pins, then a
   power-down entry by req (extracted core, sequencer in co-simulation). Drawn
   by ``make figures`` (scripts/plot_datasheet.py) from the wake bench run
   recorded in doc/runs/figures.txt. This curve was drawn before the static-track
   park and has not been drawn again, so it shows the old 17.6 ns wake at tt.

Performance
-----------

Each figure names its run. [CI] is the release's full ``signoff run`` of the
macro's configuration (``.ci/run`` on a clean clone of commit f6a5808, 18 min
35 s on 8 cores, before the static-track park; ``--release`` on the same clone
printed the same figures), in which every bench simulates the core as
extracted from its drawn layout and the other four blocks as schematics.
[PARK] is the same run on a clean clone of commit 6f9de08, with the
static-track park; the wake-up and Vce rows give its figures. [SCH] is ``make
schematic`` (doc/runs/schematic.txt), the same benches with the core as its
schematic. [MOD] is the model bench in [CI]: the real-number model with the
parameters fitted at that corner, over 20 tones from 0.1 to 4.9 GHz and at the
29/64 tone. The recorded runs are [SWEEP] (``make sfdr-frequency``,
doc/runs/sfdr_frequency.txt), [NOISE] (``make noise``, doc/runs/noise.txt) and
[ED] (``make ed-zero``, doc/runs/ed_zero.txt). Limits are the specification's.

.. list-table:: Performance at each corner
   :header-rows: 1
   :widths: 30 10 15 15 15 15

   * - Figure
     - Corner
     - Schematic [SCH]
     - Extracted core [CI]
     - Model [MOD]
     - Limit
   * - Track bandwidth (GHz)
     - tt
     - 35.1
     - 30.1
     - 30.1
     - at least 10
   * -
     - ss_cold
     - 31.4
     - 26.9
     - 26.9
     -
   * -
     - ss_hot
     - 25.4
     - 22.1
     - 22.1
     -
   * -
     - ff_hot
     - 39.1
     - 34.0
     - 34.0
     -
   * - SFDR at 4.53 GHz (dB)
     - tt
     - 64.3
     - 65.8
     - 64.3
     - at least 40
   * -
     - ss_cold
     - 67.6
     - 71.3
     - 69.3
     -
   * -
     - ss_hot
     - 69.0
     - 71.9
     - 64.2
     -
   * -
     - ff_hot
     - 60.9
     - 62.1
     - 60.1
     -
   * - SFDR, 10 mismatch samples (dB)
     - tt
     - not run
     - 62.9 to 67.2
     -
     - at least 40
   * - Lowest SFDR, 0.1 to 4.9 GHz (dB)
     - tt
     -
     -
     - 63.8
     - at least 38 (model)
   * -
     - ss_cold
     -
     -
     - 68.5
     -
   * -
     - ss_hot
     -
     -
     - 63.4
     -
   * -
     - ff_hot
     -
     -
     - 59.6
     -
   * - Held SINAD at 4.53 GHz (dB)
     - tt
     - 52.1
     - 53.2
     -
     - at least 30
   * -
     - ss_cold
     - 50.4
     - 49.7
     -
     -
   * -
     - ss_hot
     - 43.2
     - 42.3
     -
     -
   * -
     - ff_hot
     - 51.2
     - 52.3
     -
     -
   * - Held window start (ps)
     - tt
     - 34.0
     - 34.6
     -
     - none (30, stretch)
   * -
     - ss_cold
     - 37.1
     - 37.8
     -
     -
   * -
     - ss_hot
     - 41.7
     - 42.3
     -
     -
   * -
     - ff_hot
     - 33.3
     - 33.6
     -
     -
   * - Feedthrough at 5 GHz, held up to 1 ns after a running clock (dB)
     - tt
     - -47.0
     - -47.9
     - -47.9
     - at most -34
   * -
     - ss_cold
     - -47.2
     - -48.0
     - -48.0
     -
   * -
     - ss_hot
     - -46.2
     - -47.1
     - -47.1
     -
   * -
     - ff_hot
     - -43.3
     - -45.9
     - -45.9
     -
   * - Wake-up to 1% (ns)
     - tt
     - not run
     - 4.3 [PARK]
     - 12.7 (gain)
     - at most 20
   * -
     - ss_cold
     - not run
     - 10.7 [PARK]
     - 12.4 (gain)
     -
   * -
     - ss_hot
     - not run
     - 5.8 [PARK]
     - 13.1 (gain)
     -
   * -
     - ff_hot
     - not run
     - 3.9 [PARK]
     - 13.1 (gain)
     -
   * - Active power (mW)
     - tt
     - 136.2
     - 136.2
     -
     - at most 180
   * - Power-down current at 85 C, 3.6 V, with the comparators' base
       current (uA)
     - tt
     - 9.2
     - 9.2
     -
     - at most 50
   * -
     - ss_cold
     - 11.1
     - 11.1
     -
     -
   * -
     - ss_hot
     - 11.1
     - 11.1
     -
     -
   * -
     - ff_hot
     - 8.8
     - 8.8
     -
     -
   * - Highest conducting Vce (V)
     - all
     - not run
     - 1.436 (ss_cold) [PARK]
     -
     - at most 1.5
   * - Phase margin of the bias loop (deg)
     - all
     - not run
     - 74.4 (ff_hot)
     -
     - at least 45

The feedthrough figure is for a hold of up to 1 ns after a running 10 GHz
clock. With the clock frozen in hold, the output buffer's base current pulls
the hold nodes down until the sampler followers conduct again, and the input
then feeds through above -34 dB (design review, R1), so the feedthrough cannot
be measured with a static clock.

The model's bandwidth and feedthrough are its fitted parameters. Its
wake-up figure is the model's own held output reaching 1% of its settled tone
under the sequencer's enable timing and the 23/64 tone, with tau_w fitted to
the transistors' held output under the same tone, while the extracted core's
figure is the wake row itself, read with a static input. The held window is
defined in its own section below. The schematic column has no wake, Vce or
loop runs, which were made on the extracted core alone.

Offset and gain are untrimmed. Over the 10 fixed-seed mismatch samples at tt
[CI] the input-referred offset spans -32.1 to +27.3 mV, and the static gain
(pins to OUTP - OUTN) has a relative sigma of 1.66% about 0.84. The 10
fixed-seed samples at tt gave an offset sigma of 9.66 mV in [PARK] and 18.6 mV
in the release run [CI]: the 10 mV design target is not met, and the ADC's
offset calibration must cover the larger figure.

Noise is an estimate from ngspice's .noise of the track path with the clock
held in track [NOISE]: ngspice's devices are silent in transient and it has no
periodic noise analysis, so the noise of the clocked circuit is not simulated.
At tt, with the extracted core, the output noise from 1 MHz to 5 GHz is
437 uV rms, or 529 uV referred to the pins (46.0 dB SNR for a full-scale sine),
and 745 uV (43.1 dB) to 10 GHz. The kT/C noise of the two 175 fF hold
capacitors is 312 uV referred to the pins (50.6 dB). With about 30 GHz of track
bandwidth, noise above 5 GHz folds into the samples, so 43 dB is the better
guide. The output buffer's load resistors are the largest contributors.

Held window
-----------

The held window is the span after CKP falls at the pins in which every one of
the 64 held samples of the sfdr bench stays within 1% of the tone's amplitude
of its value at the comparators' decision [CI]. The load is the bench's
comparator pair, about 60 fF per side (Pins); its comparators decide 50 ps
after CKP falls at the pins, and the rows read the output at 40 and 49 ps.

.. list-table:: Held window at the output, 29/64 x 10 GHz tone, extracted core [CI]
   :header-rows: 1

   * - Corner
     - Start (ps)
     - End (ps)
   * - tt
     - 34.6
     - 63.5
   * - ss_cold
     - 37.8
     - 65.8
   * - ss_hot
     - 42.3
     - 64.6
   * - ff_hot
     - 33.6
     - 61.9
   * - tt, 10 mismatch samples
     - 34.7 to 40.1
     - 58.3 to 63.5

With that load, an ADC that uses SITAR must strobe its comparators between 43
and 58 ps after CKP falls at the pins, which lies inside the window at every
corner and in every sample, less its own comparators' aperture. A heavier load
opens the window later. Before the window the output still rings from the hold
step (2.7% of the amplitude, rms over the samples, at 24 ps at tt, from a
scratch sfdr run that printed the same figures as [CI]), and after it the next
track phase arrives through the output buffer.

Main curves
-----------

.. figure:: figures/track_response.png
   :width: 600

   Track-mode response from the 50 ohm source at the four corners, extracted
   core, normalised to its low-frequency gain. Drawn by ``make figures`` from
   the ac bench's step runs recorded in doc/runs/figures.txt.

.. figure:: figures/sfdr_frequency.png
   :width: 600

   SFDR of the held samples against input frequency at tt, 300 mVppd:
   transistors with the extracted core at six tones, and the model with the
   parameters that the same run fitted. Drawn by ``make figures`` from
   doc/runs/sfdr_frequency.txt (``make sfdr-frequency``).

.. figure:: figures/hold_feedthrough.png
   :width: 600

   Hold-mode feedthrough at tt: a 5 GHz tone tracked for 20 clock cycles, then
   1 ns with the clock stopped in hold (extracted core). The lower panel is the
   held output less its droop line. Drawn by ``make figures`` from the ac bench
   run recorded in doc/runs/figures.txt.

.. figure:: figures/sitar_core_layout.png
   :width: 600

   The drawn core (layout/sitar_core.py): the input pair as a common-centroid
   row at the bottom, the two samplers mirrored about the centre line, and the
   hold capacitor units interleaved at the top. Drawn by ``make
   layout-figure``.

Real-number model
-----------------

rtl/sitar_model.sv models the macro in SystemVerilog with real-valued pins, so
a system simulation runs without an analog simulator. The differential input
passes a pole and the static curve u = g (x + c3 x^3). In track the held value
follows

   dh/dt = (u - h) / tau,  tau = tau0 (1 + kd (u - h)^2),

so a sample that has a large step to acquire is taken up more slowly than a
small one, and the samplers switch t_a after the clock crosses at the pins. In
hold h keeps its value plus f_t times the input's change since the hold
began. After EN_BIAS the gain rises as 1 - exp(-t/tau_w). The pole and tau0
are equal and together give the measured track bandwidth. The macro tracks
while CKP > CKN, and also while EN_CLK is low with EN_BIAS high, as the
transistors do.

The model bench (``model``) fits every parameter at each corner from runs of
the whole macro with the extracted core: g and c3 from a 781 MHz tone with the
clock held in track, the bandwidth from the ac bench's small step and f_t from
its hold run. One clocked run from the power-down state, with the enables at
the sequencer's timing, carries the 23/64 tone through the wake-up, which
gives tau_w, then changes to 29/64, and ends with a staircase of 80 levels at
the pins, one per clock period, each edge placed so that the samplers acquire
it from the last level at a different point of the track phase. The model is
run on the same staircase in Icarus, and kd and t_a are fitted so that its
held values match the transistors'. The 23/64 record then checks the law on a
moving input, and the 29/64 record is the check of the agreement row. No
parameter comes from either tone record. The defaults in the module are the
tt fit.

.. list-table:: Model parameters and the model against the transistors [MOD]
   :header-rows: 1

   * - 
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - g
     - 0.836
     - 0.844
     - 0.823
     - 0.818
   * - c3 (1/V^2)
     - -0.115
     - -0.066
     - -0.119
     - -0.185
   * - track bandwidth (GHz)
     - 30.1
     - 26.9
     - 22.1
     - 34.0
   * - kd (1/V^2)
     - 6.2
     - 7.1
     - -0.9
     - 32.3
   * - t_a (ps)
     - 5.0
     - 8.4
     - 14.5
     - 5.2
   * - f_t (dB)
     - -47.9
     - -48.0
     - -47.1
     - -45.9
   * - tau_w (ns)
     - 2.74
     - 2.74
     - 2.90
     - 2.81
   * - staircase rms error, kd = 0 and t_a = 5 ps / fitted (uV)
     - 48.9 / 44.7
     - 38.5 / 33.4
     - 82.0 / 81.2
     - 86.4 / 59.4
   * - SFDR at 23/64, transistors / model (dB)
     - 64.6 / 64.1
     - 67.7 / 69.0
     - 64.9 / 63.9
     - 61.1 / 59.9
   * - SFDR at 29/64, transistors / model (dB)
     - 65.5 / 64.3
     - 71.3 / 69.3
     - 70.1 / 64.2
     - 61.7 / 60.1
   * - gap at 29/64 (dB, at most 3)
     - 1.21
     - 1.95
     - 5.94 (missed)
     - 1.56
   * - model's lowest SFDR, 0.1 to 4.9 GHz (dB, at least 38)
     - 63.8
     - 68.5
     - 63.4
     - 59.6
   * - 1% wake after EN_BIAS, transistors under the tone / model (ns)
     - 12.6 / 12.7
     - 12.6 / 12.4
     - 13.3 / 13.1
     - 12.9 / 13.1

The transistor figures in this table come from the model bench's own run,
which starts from power-down and integrates with the trapezoidal rule, and
read 0.1 to 0.4 dB below the sfdr bench's figures in the performance table at
tt, ss_cold and ff_hot, and 1.8 dB below at ss_hot.
The staircase error is what is left of the difference between the
transistors' and the model's held values on the staircase once gain, offset
and the linear settling terms are taken out.

tau_w is fitted so that the model's gain reaches 1% of its settled value
when the transistors' held output does under the 23/64 tone. The wake row is
read with a static input and includes the slow thermal drift of the offset,
which the model does not have, so in [CI], before the static-track park, it
read 2 to 5 ns later (the Modes and sequencing section says which figure
places READY).

The model reads within 2 dB of the transistors at 29/64 at tt, ss_cold and
ff_hot. At ss_hot it reads 5.9 dB low, which misses the specification's
3 dB. There the held output is still settling when the comparators decide
(the held window starts at 42 ps, against 34 to 38 ps at the other corners),
and the transistors' third harmonic at 29/64 depends on that settling under a
moving input, which the model's track law does not reproduce. The model is
pessimistic near Nyquist at ss_hot. The design notes give the staircase, the
three forms of the law that were tried and their gaps. Across frequency at
tt [SWEEP]:

.. list-table:: SFDR against input frequency at tt, 300 mVppd, transistors with the extracted core and the model fitted in the same run [SWEEP]
   :header-rows: 1

   * - Tone (GHz)
     - 0.1
     - 0.9
     - 1.9
     - 2.9
     - 3.9
     - 4.9
   * - Transistors (dB)
     - 64.3
     - 64.2
     - 64.1
     - 64.2
     - 65.0
     - 66.5
   * - Model (dB)
     - 63.8
     - 63.8
     - 63.9
     - 64.0
     - 64.2
     - 64.4

Below 3 GHz the two agree within 0.6 dB, because the static c3 sets both.
Above it the transistors improve by 2.3 dB towards Nyquist while the model
stays within 0.6 dB of its static value, so the difference grows to 2.2 dB
at 4.9 GHz. No tone differs by more than 3 dB at tt, and nothing was fitted
to this table.

Emitter-degeneration zero
-------------------------

The input pair's emitters are split and bridged by R_ED (110 ohm) and C_ED
(17.6 fF). The zero at 1/(R_ED C_ED) is placed on the collector pole
R_C C_X, which widens the stage's bandwidth by about 1 + g_m R_ED/2 at the
cost of the same factor of gain, and the gain is made up in the output buffer.
The recorded run [ED] (``make ed-zero``, schematic core at tt, copies of the
core with only C_ED changed) shows what the zero buys:

.. list-table::
   :header-rows: 1

   * - C_ED
     - Input stage at 20 GHz
     - Input stage at 40 GHz
     - Macro track bandwidth
   * - 17.6 fF (design, zero on the pole)
     - +0.12 dB
     - -0.18 dB
     - 35.1 GHz
   * - 8.8 fF (zero above the pole)
     - -0.19 dB
     - -0.90 dB
     - 33.0 GHz
   * - none
     - -0.41 dB
     - -1.45 dB
     - 31.6 GHz
   * - 35.1 fF (zero below the pole)
     - +0.90 dB
     - +1.41 dB
     - 40.1 GHz, with 0.9 dB of peaking

The stage levels are relative to its low-frequency gain, from the pins to the
collectors. Without C_ED the macro loses only 10% of its bandwidth. Our
reading is that the tail cascodes' drain capacitance (about 39 fF from each
emitter to ground), which the differential signal sees like a bridging
capacitor of half that value, keeps part of the zero; no run here isolates
that share. Doubling C_ED moves the zero below the pole, which widens the
bandwidth at the cost of 0.9 dB of peaking. The design value keeps the stage
flat within 0.2 dB to 40 GHz.

.. figure:: figures/ed_zero_stage.png
   :width: 600

   Input-stage response (pins to collectors) for the four values of C_ED, tt,
   schematic core. Drawn by ``make ed-zero``.

Integration notes
-----------------

The input termination has no DC path, so the driver must set the input
common mode (VCC - 0.3 V). The clock must run before READY is trusted, which
the sequencer's minimum count of 2 ensures. The wake figures are from
power-down with VCC applied. After VCC first comes up, the cascode gate line
charges from about 2 uA into 17 pF (the bias block's design values), which
takes microseconds, and the first request must wait until it has; no power-on
run is recorded here. With a load
of about 60 fF per side the ADC's comparators must decide between 43 and 58 ps
after CKP falls at the pins, and a heavier load opens the window later (Held
window). Hold isolation cannot be measured with a static clock (Performance).
IREF must come from a source with compliance, because the macro opens the pin
in power-down. Every HBT in the macro keeps its collector-emitter voltage at
or below 1.5 V through wake-up, run and power-down entry, and every base has a
DC path in power-down [CI].
