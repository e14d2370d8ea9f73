Design notes
============

Each note is a failure met while the macro was built, with its cause and the
fix. The first notes come from the first transistor cut, the later ones from
the second cut, which closed the corners on the circuit's own operating points
and drew the core. Figures of the whole macro come from its benches, run with
``signoff sim`` or in the full ``signoff run``, and each note says whether the
core was schematic or extracted; the last full run's figures are in the
README. Figures of a single block (input stage, output buffer, bias block,
comparator) come from that block's own runs with ideal tails and clocks, or
from scratch copies of the benches with one change, which are not kept in the
repository and are not repeated by CI.

Tail cascodes on the degenerated emitters
-----------------------------------------

With the first bias block the whole macro peaked by 6.8 dB near 20 GHz at tt
(AC from the source to the output). The input pair's split tails were sunk by
240 um hv NMOS cascodes, whose drains put about 100 fF on each emitter. That
capacitance sits in parallel with C_ED in the half circuit and moved the
degeneration zero from 40 GHz to about 17 GHz, well below the pole it was
meant to cancel. The output pair had the same fault with its 270 um cascodes.

The input pair's cascodes are now 80 um (39 fF each) and C_ED was reduced from
36 fF to 17 fF so that the total stays at the value the core was tuned with.
The output pair's cascodes are 130 um (55 fF), which alone place its zero near
35 GHz, so its bridging capacitor was removed. AC runs of the whole macro then
showed it flat within 0.35 dB at tt and 0.42 dB at ff_hot. The input pair's mirrors keep 0.25 V of
Vce at ss_cold with the narrower cascodes.

Operating point of the whole macro
----------------------------------

In the first cut, Newton failed on the whole macro at ff_hot and in 4 to 7 of
10 mismatch samples at tt, and the benches started such runs from the node
voltages of another corner or of the sample without mismatch. Those figures
were not the corner's own, and that start code is gone. The second cut solves
every operating point itself. Scratch decks that only solve the operating
point, at the four corners and in the 10 samples, in track, hold, power-down
and static states (56 points), found four causes.

- The bench comparator's strobe device carried a few nA while the strobe was
  low. With it in the netlist, gmin stepping failed in about half of the
  samples. With it removed as a diagnostic, 55 of 56 points converged. The
  strobe pair is now hv NMOS, so no HBT of the comparator is ever cut off
  (it also mends the comparator's 1.5 V rule, below).
- NREF, the reference loop's high-impedance node, had no DC path of its own.
  A 500 kohm leak to the precharge level NK, which sits within 30 mV of it,
  raised the share of converged points from 18 to 26 of 28 in one test set.
- KLU met near-singular pivots on the inner nodes of MOS switches that carry
  no current, such as the driver of the H pull-up gates. The dc bench's
  second sweep point then failed from a converged first point in 5 of 10
  samples. The default sparse solver converges in all of them.
- The dc bench's behavioural input sources failed the operating point in 7 of
  10 samples where plain sources converged. Linear controlled sources now
  split the differential input.

A single npn13G2 with self-heating fails plain Newton above about 75 C (its
thermal node receives NaN in the first iteration), so every hot operating
point rests on gmin stepping, which ngspice runs by itself. A zero
``.nodeset`` on the thermal nodes removes the NaN. In the running states it
did not change which points converged, so those benches go without it. The
wake bench's power-down point at ff_hot failed without it once the output
pair's tails were split, and converges with it. There every HBT, the core's
zero-current layout dummies included, dissipates next to nothing, so a zero
rise is the nearby solution that a first guess may be. A transient operating point (ngspice's
``optran`` with a supply ramp) converged in more samples but left the bias
line at 0.60 V instead of 0.91 V and still drifting in two of them, so it is
not used either.

Time step at power-down entry
-----------------------------

With ``reltol=1e-4`` the transient stalled ("timestep too small") at the
moment the switch and tail HBTs reach zero current after both enables fall.
The kit's HBT model carries self-heating, which is known to stall at zero
current. The wake bench, which passes through power-down twice, therefore
uses the simulator's default ``reltol=1e-3``. In the second cut the wake runs
start from power-down and spend 10 ns in the bias-on state, where both switch
bases are parked at VCC and the track switch Q4 saturates. Gear integration
stalled there on Q4 at tt (26.9 ns) and ff_hot (54 ns), and neither a weaker
pull-up nor a 300 ohm resistor in series with it helped. The trapezoidal rule
goes on at every corner, so the wake deck uses it.

Comparator input current
------------------------

The comparator pair that loads the output first had an undegenerated input
pair, which switches fully at 150 mV. Its third-harmonic input current flowing
through the output followers set the buffer's HD3 at -50.7 dBc with two
comparators per side. 67 ohm of emitter degeneration on each input device
brought it to -57.9 dBc in the buffer's own run.

Output buffer top-up current
----------------------------

An early output buffer topped up its followers from the replica tail through
300 ohm. That current falls as the follower current rises, which undid the
Vbe cancellation (gain 1.06, HD3 -55 dBc). The replica tail now only biases
the cascode line.

Input-stage linearity at ff_hot
-------------------------------

At the planned R_ED of 100 ohm the input stage's HD3 was -59.0 dBc at ff_hot.
R_ED is 110 ohm, which costs gain (0.70 instead of about 0.76 from the pins to
H).

Bias block
----------

- The mirrors first sat at 0.19 V of Vce at ss_cold. The cascode gate keeper
  was retuned.
- The helper gate charged from the 100 uA reference in about 5 ns at wake-up.
  It is now held at its run level in power-down from a replica level, with the
  helper's drain switched open so that no current flows.
- The cascode gate line dipped by 0.16 V when the tails turned on, because
  their gate charge came from a 2 uA keeper. A 17 pF MOS capacitor and
  give-back capacitors driven by the enables hold it.
- A plain switch from the base line to the clock followers' tails disturbed
  the other tails by 25% at clock-on. A one-fifth copy of the helper now drives
  that line.
- In power-down the mirror collectors floated up to the cascode gate level,
  which gave 1.63 V of Vce at wake-up at ff_hot. Small PMOS clamps hold them.
- IREF fell to 91.5 uA at ss_hot through the gate switches. They were
  widened, and the bench's reference mirror is 20 um wide.

Clock release after bias-on
---------------------------

With both clock lines parked at VCC the switch pairs saturate. If the lines
fall to their run levels in 50 ps while the hold phase drains H, the follower
Q5 turns back on with H too low and reaches 1.90 V of Vce at tt in the core's
own run. In the whole macro the first clock buffer released both lines at
once through its pull-ups, and the wake bench read 1.52 V at tt and 1.63 V at
ss_cold on Q5, 1.1 to 1.6 ns after clk_en. Slowing both pull-ups to about
1.5 ns did not help (1.50 V and 1.58 V). The hold line's pull-up is now
released at once and the track line's over about 2 ns, so the samplers track
while the lines come down and H starts from its track level. In the last full
run the wake bench reads 1.47 V at ss_cold and 1.33 V at ss_hot, and Q5 is no
longer the highest device at any corner. The same release now ends the first
step of the static-track park (below), 3.3 to 5.0 ns after EN_BIAS.

Power-down clamps on the mirrors
--------------------------------

To help the operating point, the bias block's PMOS clamps on the mirror
collectors were once replaced by NMOS pull-downs gated by the power-down
signal. With the tail cascodes' gates alive in power-down, each pull-down then
sank current from its tail through the cascode, and the power-down current
rose to 1.24 mA at ss_hot (85 C, 3.6 V). The PMOS clamps are back, and the
operating point is handled as described above.

Sequencer clocked twice in the wake bench
-----------------------------------------

In the first wake runs bias_en and clk_en rose together, one system clock
early. The analog-to-digital bridges into the sequencer had separate low and
high thresholds, and an input between them is reported as unknown. Each
50 ps clock edge therefore arrived as 0 to X to 1, two rising edges, and the
synchronizer passed the request in one cycle. The bridges now have one
threshold at VDDL/2. A reset that starts asserted gave no falling edge to the
asynchronous reset either, so the bench starts rst_n high and pulls it low at
0.1 ns.

Track bandwidth from a step
---------------------------

The ac bench first took the bandwidth from an AC analysis with the clock held
in track. That analysis needs a DC operating point, which failed at three of
the four corners in the first cut, so the bench applies a 10 mV differential
step from the 50 ohm source with the clock held in track and divides the
spectra of the differentiated output and source. In ``signoff sim`` runs of
the first cut, the step gave 32.96 GHz where the AC analysis gave 33.22 GHz at
tt, and 35.14 against 35.23 GHz at ff_hot. Now that every operating point
converges, the step stays, because it needs no second analysis: one deck runs
the step and then, after ``alterparam``, the hold transient for feedthrough.

Output follower at power-down entry
-----------------------------------

The wake bench ends with a reset from run, which drops both enables at once.
In the first cut, about 2.7 ns later, when the tails shut off, the output
buffer's followers Q8 carried 3.9 mA (twice their run current) at 1.5135 V of
Vce at tt, against the 1.5 V limit. The first attempt, an RC delay of about
2 ns on the gates of the H pull-ups so that H is lifted only after the tails
are off, left the figure unchanged to four digits and was not kept. The second
cut's output buffer (next note) builds each Q8 from four Nx=2 instances, which
lowers the followers' current density and their Vbe step at shutdown. In the
wake bench's reference run, which ends with both enables falling together,
the highest Vce is now 1.476 V at tt, 1.463 V at ss_cold, 1.352 V at ss_hot
and 1.454 V at ff_hot (extracted core, ``signoff sim signoff/sitar.toml
wake``). The margin was small at tt. Most of it was the helper's kick device
pushing the tails up as they shut off (Static-track park, below); with that
mended the reset reads 1.358 V at tt and 1.435 V at ss_cold.

Output buffer replica share
---------------------------

The first output buffer split each emitter current between the pair Q6 and
the replica Q7 by their 2:1 area ratio, with no degeneration between them. The
kit draws a 10% emitter-area factor per instance, so the split, and with it the
buffer's gain and offset, moved with every draw: offset sigma 37 to 45 mV and
dc gain from 0.72 to 1.08 over the 10 samples. Q6 and Q7 now have emitter
resistors of their own (100 and 200 ohm, 0.2 V each) at equal emitter density,
so a resistor ratio sets the one-third replica share. R_deg fell from 165 to
25 ohm, because the emitter resistors carry most of the degeneration, and
capacitors across them (80 and 40 fF, equal time constants) restore the
peaking that the old tail-drain zero gave. Without them the bandwidth fell to
19.5 GHz (scratch ac runs at tt, schematic core). Q6 is two Nx=2 instances and Q7 two Nx=1 instances per side, and
Q8 four Nx=2 instances per side, which halves its thermal resistance (1.52
instead of 3.26 K/mW) for the signal-dependent heating at wake-up.

Offset contributors
-------------------

The offset was split by device group in scratch copies of the dc bench in
which only one group keeps its mismatch draw (a copy of the kit's subcircuit
that takes the draw but does not use it, so every other instance keeps the
draw it has in the full run). Schematic core, 10 samples at tt, after the
output buffer change and before the tails were split:

.. list-table::
   :header-rows: 1

   * - Group
     - Offset sigma (mV)
   * - all mismatch
     - 12.3
   * - input pair Q1
     - 8.4
   * - output buffer HBTs
     - 7.7
   * - input pair tails
     - 6.4
   * - samplers (Q5, Q4, Q3, cascodes, C_FF devices)
     - 5.7
   * - sampler tails
     - 2.5
   * - output buffer tails
     - 1.8
   * - output buffer resistors
     - 1.6
   * - core resistors
     - 1.2
   * - other resistors, MOS, comparator, clock buffer, bias reference
     - 0.1 or less

Those runs left out samples that then still started from another operating
point, so the groups do not add up exactly. The input pair and sampler tails
are now four mirror instances each, which halves their share, and the output
pair's tails three each. The replica tail TOR and the clock buffer's tails
stay single instances, because no signal difference rests on them. Q1 cannot gain
the same way in simulation, because the extraction merges its drawn ABBA
halves into one device with one draw. In the last dc run (extracted core, all
10 samples on their own operating points) the offset sigma is 18.6 mV, from
-32.1 to 27.3 mV, against the target of 10 mV, and the gain sigma is 1.7%
(0.822 to 0.868), inside its 2% target. The next steps for the offset are more
Q6 and Q7 instances and a larger emitter area in the samplers.

Held plateau in a mismatch sample
---------------------------------

The held SINAD fell to 34.3 dB in one sample while it was 43.6 dB nominal. Each
of the two reads alone gave 45 dB there, but the second read sat 3.1 mV below
the first in every window: the held plateau runs from about 20 to 55 ps after
the pins enter hold, and the read at 62 ps met the next track edge, which comes
about 5 ps earlier in that sample. The reads are now at 40 and 55 ps, which
gave 41.7 dB in that sample and moved the nominal and the other samples by
less than 1 dB (scratch sfdr runs of the 10 samples at tt, schematic core).
The reads have since moved to 40 and 49 ps, ahead of the comparators'
decision (next note).

Comparator decision in the held window
--------------------------------------

The bench's comparator strobe crossed 22.5 ps after the hold edge at the
pins, where the held output was still 2 to 5% from its final value, and both
reads of the rows (40 and 55 ps) fell while the latch regenerated. The
comparators therefore decided on an unsettled sample, and the rows judged a
value that carried the latch's kickback. The strobe is now one subcircuit
(sitar_strobe in benches/lib/comparator.sp) that every strobed bench uses,
crossing 50 ps after each hold edge at the pins, and the rows read the held
output at 40 ps and at 49 ps, the later read being the value that the
comparators take. The sfdr bench prints the held window around that read.

With the strobe moved, the ringing between 20 and 30 ps after the hold edge
stays (2.7% of the amplitude, rms over the 64 samples, at 24 ps at tt), so it
is the output buffer's own settling into its load and not kickback. No step
of the latch shows at the decision: the held output drifts by the same 0.03%
per ps on either side of it (both from a scratch sfdr run at tt on the
extracted core, which printed the same figures as the full run). In the last full run (``.ci/run`` on a clean clone of commit f6a5808) the
window starts at 33.6 to 42.3 ps over the corners (ss_hot latest) and ends at
61.9 to 65.8 ps, and over the 10 mismatch samples at tt it starts at 34.7 to
40.1 ps and ends at 58.3 to 63.5 ps. Against the run before the move, the held
SINAD went from 50.6 to 53.2 dB at tt and from 40.7 to 42.3 dB at ss_hot.
The SFDR moved by 0.3 to 0.4 dB at tt, ss_hot and ff_hot, and fell from 74.5
to 71.3 dB at ss_cold, which stays 31 dB above its limit. No run here
separates the later read from the moved strobe at ss_cold.

Bench comparator
----------------

The comparator pair that loads the output had npn tails, and its input tail
reached 1.85 V of Vce at ff_hot during wake-up, while the macro output idles
near VCC - 0.7 V. Its strobe pair also cut off the latch (a few nA), which
broke the operating point (above). The tails are now hv NMOS mirrors from a
0.25 mA reference, and the strobe pair is hv NMOS (100 um), which steers about
90% of the 2 mA latch tail at the 0.3 V strobe swing and never cuts off the
latch devices. The highest comparator Vce through the wake bench is 1.13 V
(ss_cold, extracted core).

Drawn core
----------

The capacitances below come from ``signoff extract signoff/sitar_core.toml``
of each layout step, summed per net.

- Interleaving the C_H units first left 6.9 fF between HP and HN, mostly from
  the two Metal4 collecting lines 0.5 um apart. At 1.1 um it is 4.9 fF.
- Full-height Metal2 bridges between the one-emitter npn13G2 cells loaded the
  fast nodes. Bridges 0.4 um wide took B from 10.8 to 9.8 fF and H from 23.9
  to 21.0 fF, and gave 0.5 GHz at every corner.
- The INP and TPP lines ran 0.9 um apart under the pair (3.0 fF). At 2.2 um
  it is 1.8 fF.
- The input row's dummies, with every terminal on VEE, stay in the extracted
  netlist, and their Vce record broke the wake bench. The HBT records skip a
  device whose terminals share one net.
- The first layout had substrate contacts overlapping where ring ties met, and
  Metal4 and TopMetal1 width and spacing errors at the C_ED tab. DRC is clean.

The same-side B-to-H coupling is 0.91 fF, above the 0.5 fF budget, but it sits
inside the kit's npn cell, where the base strip runs beside the emitter plate.
QD's identical cell adds the same amount to the opposite side, so the
unmatched part is about 0.02 fF, and the feedthrough on the extracted core is
-45.9 dB at worst (ff_hot).

Settled records
---------------

The first sfdr bench read its 64-sample record from 2 ns after a static
operating point, while every HBT was still heating towards its clocked
dissipation with a time constant near 5 ns. The gain drifted across the
record and put skirts beside the tone: 50.5 dB of SFDR at tt, set by the
neighbouring bins. The record now starts at 25 ns and the bench prints the
bin of the largest spur. At tt the SFDR is 64.6 dB, set by bin 23, which is
HD3 of the 29-cycle tone (schematic core). The wake bench's settled reference
is read from 25 ns of clocked running as well. The longer record made the sfdr
runs the largest part of CI, so their largest time step went from 1 to 2 ps.
At tt on the extracted core that moved the SFDR from 65.77 to 66.10 dB and
the held SINAD from 50.83 to 50.58 dB, and cut the run from 4.9 to 3.3 minutes.

Wake from power-down
--------------------

The wake bench now starts from its own corner's power-down operating point,
solved without the co-simulated sequencer and given to the wake run as
``.ic``. The sequencer raises bias_en at 20.5 ns and clk_en 10 ns later, so
the wake can be no shorter than about 11.5 ns, the clock start plus the
buffer's delay. On the extracted core it reads 17.7 ns at tt, 14.7 ns at
ss_cold, 17.3 ns at ss_hot and 15.6 ns at ff_hot, inside the 20 ns limit
but above the 14 ns aim except at ss_cold.

The slow part was thermal. In scratch copies of the wake bench at tt with the
schematic core, self-heating off (``selft=0``) on the followers Q5 alone gave
17.7 ns against 17.6 ns with it on, and on Q8 alone 18.5 ns, while with it off
on Q1, Q5, Q6 and Q8 together the wake fell to 11.8 ns. No single device
set it. In the old bias-on state both switch bases were parked at VCC, which
kept the track switch from two Vbe while H came down (review R4), and the
saturated switches moved every signal-path device to another dissipation than
the clocked one, which a static operating point read puts at +0.3 mW in each
Q1 and -0.3 mW in each Q6 at tt, among others. A weaker pull-up and a 300 ohm
resistor in series with it were tried on the parking and left the wake at
18.6 and 19.1 ns (tt, schematic core), so neither was kept. The static-track
park below replaced that state.

Static-track park
-----------------

Once H is down, the macro now parks in static track until EN_CLK: the
clock followers run, CKT sits at its track level and CKH one CML swing below
it, so both samplers track and the signal path dissipates near its clocked
average with the input present. The park acts in the clock buffer's first
stage. A third npn, XQPK, shares stage 1's tail and pulls A1N. With its base
at VCC it is 0.15 V above the highest level the clock pins reach, takes the
whole tail, and holds the stage in the state that CKP high gives, whatever the
pins do. In run its base is tied to its emitter through an hv PMOS, so it
carries nothing and never sees a reverse Vbe. A dummy on A1P, off in every
state, gives both stage-1 collectors the same load. The clock buffer draws
16.03 mA parked and 16.06 mA clocked at tt.

The bias block times the release with an RC delay (28 kohm rppd into a
100 fF cap_cmim): the followers and the pull-ups follow EN_CLK or the delayed
EN_BIAS, and the delay resets at once when EN_BIAS falls. In the bias block
alone the switch bases are released 3.5 ns after EN_BIAS at tt, 3.3 ns at
ff_hot and 4.9 to 5.0 ns at the slow corners, while H is down after about
2.1 ns at tt. The 2 ns fall delay that keeps the tails on after the switch
bases are at VCC now follows the follower enable, so it covers the power-down
by req, where the park holds for the 10 ns between EN_CLK and EN_BIAS, as well
as the reset from run. A third ratio-free level shifter carries the park
signal and draws current only while parked. At VDDL 1.08 V with VCC 3.6 V, sf
and -40 C all three shifters flip within 1.2 ns and the release comes 3.6 ns
after EN_BIAS (``make level-shift``, doc/runs/level_shift.txt).

With the park the wake bench reads 4.35 ns at tt, 10.75 ns at ss_cold,
5.85 ns at ss_hot and 3.95 ns at ff_hot (``signoff sim signoff/sitar.toml wake``,
extracted core, before the output buffer change below; the README gives the
last full run). At tt the held output enters 1% at 4.35 ns and stays there; in
static track it reads 0.17 to 0.42% below the settled value. The ss_cold
figure is set by a single window at the clock start (1.6% low, the output is
within 1% from 5.9 ns otherwise): EN_CLK is not synchronous to the pins'
clock, so the park can end part-way through a hold phase at the pins and
that first hold is cut short.

A diagnostic run outside CI (a scratch copy of the wake bench at tt, never
shipped) turned self-heating off in the signal path. With it off on every HBT
of the core and the output buffer, the old design woke in 11.45 ns and the
park in 4.35 ns, the same as with it on, so what is left of the wake is the
bias turning on, the RC delay and the first step, not heat. Self-heating off
on only Q1, Q5, Q6 and Q8, the set used before, is no longer a fair test: it
leaves the replica Q7 heating while Q6 and Q8 do not, which breaks their
thermal tracking, and the output then drifts by 1% for 29 ns.

Four things failed on the way:

- The helper's kick-cancelling device XMdh on PDB pushed HG up by 0.26 V at
  power-down while the helper still held BL, so the tails surged with both
  switch bases at VCC, and Q5 reached 1.482 V (power-down by req) and 1.473 V
  (reset) at tt. The old design's 1.476 V had the same cause. XMdh now hangs
  on its own node, which falls at once at wake-up and rises slowly at
  power-down, after BL is down.
- That node driven from ONB rose late at wake-up, HG rose to 2.31 V and the
  wake grew to 4.75 ns.
- Its driver at 2 um cut the helper loop's phase margin to 72.2 degrees,
  because the driver's resistance in series with XMdh had given phase lead. It
  is 1 um, as the old PDB driver was.
- Keeping the track line's slow pull-up at power-down left the samplers in
  hold for about 1 ns at ss_cold, H drooped, and Q5 came back on at 1.444 V.
  A diode-connected PMOS across the RC now engages both pull-ups together.

The highest Vce through wake-up, run, the power-down by req and the reset is
1.436 V (Q5N, ss_cold), against 1.476 V before. It is set by the first step:
Q5 turns back on from H's first-step level when the switch bases are released.
Only stronger pull-ups would lower it, and they would load CKT and CKH. The
bias mirror Qtpp1 reads 1.426 V at ff_hot at bias-on (1.424 V before), where
the cascode gate line is kicked while the mirror collectors sit near 1.2 V.

Crossed corners
---------------

``make crossed`` runs the ac, dc, stab, pd, level_shift and overrange benches
on the extracted core at the crossings that the specification's ranges allow
and the locked corners leave out: slow and cold at 3.6 V, fast and hot at
3.0 V, fast and cold at 3.6 V, resistors and capacitors fast with slow HBTs and
MOS and the reverse, and sf at -40 C and fs at 85 C for the MOS switches and
level shifters. doc/runs/crossed.txt keeps the output and the hash of every
run's netlist. Every block works at every crossing and no row is missed. The
closest is the feedthrough at fast and hot at 3.0 V, -39.8 dB against the
-34 dB limit (the locked corners give -45.9 to -48.0 dB); the track bandwidth
is 25.1 GHz or more, the power-down current at most 9.1 uA, the helper loop's
phase margin at least 72.7 degrees, the level shifters flip within 1.32 ns,
and the highest Vce at twice full scale is 1.41 V (slow and cold at 3.6 V).

Model agreement at the slow corners
-----------------------------------

The model bench fits g and c3 in track at 781 MHz, the bandwidth and the
feedthrough from the ac deck, tau_w from a wake run under the 23/64 tone, and
k so that the model's third harmonic at 23/64 matches the transistors'. At the
29/64 check tone the model then reads 1.0 to 1.2 dB below the transistors at
tt and ff_hot, but 3.9 dB below at ss_cold and 5.3 dB below at ss_hot, against
the specification's 3 dB (model bench in its final form, scratch run of all
four corners with the extracted core).

The cause is a term of the transistors that the model has no place for. At
ss_cold the held third harmonic at the output falls from -69.3 dBc at 23/64 to
-74.5 dBc at 29/64, and it stays within 15 degrees of the static term's phase,
so an in-phase part grows about tenfold over that step and cancels half of the
static compression. The static term alone, measured in track at 781 MHz, is
-67.5 dBc. Scratch runs at ss_cold with one change each narrowed it down: with
the comparator strobe idle the held figures are -68.4 and -72.6 dBc, so the
comparator's kickback is not the cause, and read on the hold nodes before the
output buffer they are -70.2 and -75.9 dBc, so it arises in the input stage and
the samplers. In continuous track the path's third harmonic grows with
frequency instead (-67.5 to -59.7 dBc at ss_cold, mostly in quadrature), so
the cancellation comes with the sampling itself. Our reading is that the
follower's acquisition of each new sample, which grows towards Nyquist as
successive samples alternate, does it. The model's static c3 is in phase and
flat, and its k term tau0 (1 + k h^2) lags the signal by a signal-dependent
delay, which is in quadrature. Along the line that k spans the model's third
harmonic can drop only to 0.97 of its static value, so no k brings the 29/64
tone within 3 dB at the slow corners.

Three fits were tried on the same transistor records (the model bench's runs
with the extracted core at the four corners, in its first form with the two
tones in separate runs from the operating point, and the model in Icarus):

.. list-table::
   :header-rows: 1

   * - Fit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - c3 at 781 MHz, k nearest to the complex third harmonic at 23/64
     - 2.68 dB
     - 5.57 dB
     - 7.13 dB
     - 2.26 dB
   * - c3 at 781 MHz, k matching its magnitude (kept)
     - 1.50 dB
     - 4.99 dB
     - 6.54 dB
     - 1.42 dB
   * - c3 from the in-phase part in track at 3.59 GHz, k as in the first
     - 2.66 dB
     - 6.33 dB
     - 8.44 dB
     - 2.62 dB

The second fit is kept, so model_agreement stays in signoff/pending with its
best figure at the two slow corners. In its final form the bench takes both
records from its wake run (next note), whose 29/64 records read 0.3 to 1.3 dB
below the first form's, so the kept fit's gaps there are 1.02, 3.86, 5.26 and
1.18 dB. Part of that narrowing comes from the run and not from the model,
and the slow corners miss in either form. The figures of the last full
run of that form are in the README of its time. A model that follows this
effect needs a law for the samplers' acquisition, which the next note gives.

Acquisition law from a staircase
--------------------------------

The model bench's clocked run now ends with a staircase after the 29/64
record: the tone stops on a whole cycle, and 80 levels follow at the pins
from 50 ohm, one per clock period with 20 ps edges, drawn as
0.15 V sin(2 pi u) with u uniform from a fixed seed. That spans full scale
with the tone's mean square (0.107 V rms against 0.106 V), so the HBTs'
dissipation stays where the tone left it. The model is run in Icarus on the
same staircase (benches/model/sitar_model_clocked_tb.sv), and its law is
fitted by matching its held values to the transistors'. Gain, offset, the
feedthrough of the next level and a linear settling term per edge position
are projected out of the difference first, so only a nonlinear mismatch
drives the fit, which runs eight Levenberg-Marquardt steps.

The first staircase changed every level in the middle of the hold phase. At
all four corners the held value was then the static curve of the present
level plus a small linear term in the previous one (-0.78% at ss_hot, -0.33%
at ss_cold, -0.08% at tt, near zero at ff_hot), with no nonlinear step term
above the 14 to 20 uV floor of the record. A flat step settles out in 50 ps
of track, so it hides how the follower approaches its level. The edges now
take turns at 85, 40, 30 and 20 ps before the hold edge at the pins, the last
ending on it, so three in four samples are taken while the follower is still
acquiring. These late edges carry the nonlinear part, and they also show that
the samplers open 5 to 15 ps after the clock crosses at the pins, so every
form has a fitted sampling delay t_a.

Three forms of the track law were tried on the same transistor records (the
model bench's runs of the four corners with the extracted core, scratch
runs). The gaps are the model's SFDR minus the transistors'.

.. list-table::
   :header-rows: 1

   * - Track law, each with t_a
     - 29/64 gap, tt / ss_cold / ss_hot / ff_hot (dB)
     - 23/64 gap, same order (dB)
   * - tau = tau0 (1 + kd (u - h)^2) (kept)
     - 1.21 / 1.95 / 5.94 / 1.56
     - -0.52 / +1.31 / -0.95 / -1.15
   * - slew limit of the follower
     - 1.27 / 2.18 / 5.91 / 1.68
     - -0.56 / +1.20 / -0.94 / -1.22
   * - tau = tau0 (1 + k h^2)
     - 1.35 / 5.02 / 8.15 / 1.95
     - -0.61 / -0.81 / -2.51 / -1.39

For the slew limit the fit switched the limit off at every corner, so it adds
nothing to t_a. The h^2 form was strongly supported by the staircase at
ss_hot (k = 0.72, rms error from 81 to 38 uV) and still made every tone gap
worse, so the staircase and the tones disagree about it and k is dropped. The
error-dependent time constant is kept: its fitted kd is 6.2, 7.1 and 32 per
V^2 at tt, ss_cold and ff_hot, where it lowers the staircase error by 9 to
31%, and -0.9 per V^2 at ss_hot, where it moves the error by 1% and is noise.

With the kept law model_agreement is met at tt, ss_cold and ff_hot and
missed at ss_hot, which stays in signoff/pending with its best figure after
the three forms. At ss_hot the output is still settling at the read. Its
held third harmonic at 29/64 reads -83.6 dBc at 40 ps after the hold edge,
-70.1 dBc at 49 ps and -67.7 dBc at 60 ps, while at 23/64 it stays between
-64 and -68 dBc, and a run with the comparator strobe idle gives the same
figures within 0.8 dB (scratch runs at ss_hot). The cancellation at 29/64
belongs to the output's settling in hold under a moving input, which no track
law reproduces, and ss_hot is the corner whose held window starts latest
(42 ps against 35 ps at tt). Opening the window, so that the output has
settled well before the comparators decide, is the next step for this row.

Model bench run time
--------------------

The first full run with the model bench took 30 min 23 s on 8 cores, over the
30 minutes that CI is allowed. The bench ran a wake run from power-down
(30.5 ns) and a clocked run of both tones from the operating point (39.6 ns)
at each corner, and the planted fault on R_ED repeats the whole bench at four
corners after every other bench has ended, so its longest run set the tail.
The bench now takes tau_w and both tone records from one run from the
power-down state under the sequencer's timing (52.4 ns): the 23/64 record
starts 28 ns after the clock, and the tone then changes to 29/64 at the same
amplitude. That run needs the trapezoidal rule at reltol 1e-3, as the wake
bench does. At tt and ff_hot the same run at reltol 1e-4 gave the same
records within 0.01 dB, and at ss_cold and ss_hot it stopped with a time step
too small on the parked switch Q4 at 6.5 and 7.2 ns. Its 29/64 records read
0.3 to 1.3 dB below the sfdr bench's, which integrates with gear from the
running operating point. The staircase takes the run from 52.4 to 60.45 ns,
and the model's replay and fit add about 30 s a corner.

Held window in the output buffer (not landed)
---------------------------------------------

The held output comes within 1% of its final value only 34 to 42 ps after the
hold edge at the pins, while H is within 1% from 16 to 22 ps. Probes of the
output buffer on scratch copies of the sfdr bench at ss_hot put the late part
in the replica path: the pole at K (R_L of 300 ohm into the Q8 bases) sat
near 9 ps, and its error against the emitter zeros held the output off H for
about 20 ps after H had settled. A buffer with the replica at Q6's current
(equal emitter resistors), R_L of 150 ohm, so the pole at K is near 4 ps,
emitter zeros at 3.5 ps, an 8 fF cap from K to VCC that damps Q8 into the
comparator load, R_deg of 7 ohm and 4 mA tails opened the window in a full
run of every bench (clean clone, ``.ci/run``): it started at 21.0 ps at tt,
22.9 ps at ss_cold, 26.8 ps at ss_hot and 18.7 ps at ff_hot, the held SINAD
rose to 56 to 62 dB, and model_agreement at ss_hot fell from 5.9 to 3.2 dB.
It was not kept, for three reasons seen in that run. The power-down operating
point of the wake bench at ss_hot and the dc bench's operating point in
mismatch sample 1 failed with the kit's self-heating NaN, and with the old
cascode line restored sample 8 failed instead, so the new buffer leaves
Newton without a solution in some states and samples. The window started
after 30 ps in two of the ten mismatch samples (30.9 and 31.7 ps). And the
held third harmonic at ss_hot still moved by 2.9 dB between the reads at 45
and 55 ps (-71.7, -70.0 and -68.8 dBc at 45, 49 and 55 ps, against -75.1,
-71.9 and -69.7 dBc before). The macro keeps the old output buffer, and the
held window stays a stretch row.

CI time
-------

The release's CI took 113 CPU-minutes on the host that landed it and
240 on another, and a later machine may have two cores, so CPU time is a
budget beside the wall time. Three changes give time back without dropping a
corner, a sample or a record.

The sfdr bench starts in hold and reads its record from 25 ns, because every
HBT then heats towards its clocked dissipation for tens of ns. Shortening
that start alone does not work. In scratch 40 ns runs (before the output
buffer change) the SFDR of a record starting at 10, 15, 20 and 24 ns differed
from the 25 ns record by -5.0, +0.5, -0.7 and -0.2 dB at tt, and by up to
-9.4, -2.7, -0.8 and -0.3 dB at the other corners. A record from 19 ns met
0.5 dB at every corner only because the curve crosses its final value there,
so it was not used. The bench now starts with both clock pins at the common
mode in the operating point and reaches the clock over its first edge, so
every clock-driven pair starts at its clocked average current and the run
starts near its clocked dissipation. From that start the SFDR stayed within
0.12 dB of its settled value from 8 ns on at every corner, and the record
started at 10 ns. After the static-track park was merged, the full run read
the record's halves 1.46 dB apart at ss_cold and the record 70.6 dB, against
71.5 dB from the start in hold with the record from 25 ns, so the short start
failed the 0.5 dB rule there and the bench was set back to the start in hold
and the 25 ns record. The balanced start stays in the deck as a parameter. ``make sfdr-settling`` runs the bench as it stands beside
the old start in hold with the record from 25 ns, at the four locked corners,
and doc/runs/sfdr_settling.txt keeps the last record. The bench also prints
the SFDR of each 32-sample half of its record, each fitted at the tone's
frequency with its aliased harmonics up to the fifth (a half of a 29/64 tone
is not coherent), and the project rows sfdr_halves and sfdr_halves_mismatch
hold the two within 1 dB. The halves agree within 0.43 dB even in a record
that starts at 20 ns from hold, so they catch a gross drift only, and the
settling record is what shows the short start is settled.

The planted fault on R_ED ran the whole model bench again at every corner.
The model_curve bench runs only the model bench's track-mode block run and
prints the model's fitted static curve (g, c3 and the SFDR of the curve alone
at 300 mVppd), and the fault is aimed at its row, model_curve_sfdr, at tt.
With the fault the curve reads 30.6 dB against 63.8 dB (c3 of -4.80 against
-0.115 per V^2), so the fault still moves a figure of the model.

The wake bench's wake run spent its first 20 ns in power-down with the pins
clocked at 10 GHz, while the sequencer came out of reset. The pins' clock now
starts 2 ns before EN_BIAS rises, which halves the cost of that part; in
power-down the clock buffer's tails are off, and the bench fails if EN_BIAS
rises less than 1 ns after the clock starts. Starting the wake bench's settled
reference run with the pins balanced, as the sfdr bench does, was tried and
not kept: with the static 150 mV input its output started 0.21% high and was
still 0.04% off at 25 ns.

Stock flow checks
-----------------

A timing session of the routed sequencer with every output delay removed gave
the same worst slacks, because the worst paths lie elsewhere. The flow bench
therefore runs ``check_setup`` in each corner's session and fails on
unconstrained endpoints, loops or clock faults. The kit's OpenRCX rule sets
also differ from the flow's pattern rules by more than a factor of two in
total capacitance on this block (0.48 to 0.61 pF against 0.24 pF, scratch
OpenRCX runs of the routed sequencer with each rule set), so only
their spread about nominal (1.12 at slow, 0.88 at fast) scales the flow's
rules in each corner's extraction.

Logic bench in Icarus
---------------------

A fault run that applied its patch with ``git apply`` inside a folder of the
working tree printed "Skipped patch" and exited 0, because git resolves the
paths against the enclosing repository. That run tested the unpatched RTL.
Patches for scratch copies are applied with ``patch -p1``. Icarus 13 rejects
string operands in ``?:``, ``inside`` and ``%p`` on arrays, so the testbench
uses plain fields and ``if`` statements, and some vvp run-time errors print
``ERROR:`` yet exit 0, so the bench script scans the output as well.

New user's start
----------------

On a fresh clone ``make sfdr`` stopped with "there is no file
build/gds/sitar_core.gds", because the main job's target built the sequencer
but not the layout that signoff extracts, and the Python packages had to be
installed by hand first. Both ``make sfdr`` and ``make check`` now depend on
the whole build, which installs the packages of requirements.txt, compiles
the sequencer and draws the core. ``make sfdr`` on a fresh clone with an
empty HOME ran through to its figures, and ``.ci/run`` uses the same targets.
