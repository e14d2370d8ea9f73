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
``.nodeset`` on the thermal nodes removes the NaN but did not change which
points converged, so it is not used. A transient operating point (ngspice's
``optran`` with a supply ramp) converged in more samples but left the bias
line at 0.60 V instead of 0.91 V and still drifting in two of them, so it is
not used either.

Time step at power-down entry
-----------------------------

With ``reltol=1e-4`` the transient stalled ("timestep too small") at the
moment the switch and tail HBTs reach zero current after both enables fall.
The kit's HBT model carries self-heating, which is known to stall at zero
current. The wake bench, which passes through power-down twice, therefore
uses the simulator's default ``reltol=1e-3``.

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
longer the highest device at any corner.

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

Output follower at power-down entry (open)
------------------------------------------

The wake bench ends with a reset from run, which drops both enables at once.
About 2.7 ns later, when the tails shut off, the output buffer's followers Q8
carry 3.9 mA (twice their run current) at 1.51 V of Vce at tt, against the
1.5 V limit; in the last full run ff_hot reads 1.49 V, ss_cold 1.47 V and
ss_hot 1.33 V. One attempt was
recorded: an RC delay of about 2 ns on the gates of the H pull-ups, so that H
is lifted only after the tails are off. It left the figure unchanged to four
digits, so the lift of H is not the cause, and the change was not kept. The
likely cause is the order in which the output pair's tails and the replica
tail that biases its cascode line decay; that is the next thing to try.
