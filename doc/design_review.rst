Design review
=============

The plan was reviewed before any circuit was drawn: it was read against the
specification, and each case was worked through with the kit's model cards.
The table keeps each finding that held, what was changed, and which bench or
run now covers it. A bench named here runs in ``signoff run signoff/sitar.toml``
unless the row says it is a make target.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the clock frozen in hold, the follower Q5 alone supplies the output
       pair's base current and conducts, so a static AC reads -24 to -33 dB
       whatever C_FF is.
     - blocks feedthrough
     - Feedthrough is taken from a transient that tracks, then holds for 1 ns
       under a 5 GHz tone. The held tone is fitted with a droop line and
       divided by the 5 GHz track gain.
     - ac bench (its hold transient)
   * - R2
     - An npn helper puts the bias reference at two Vbe, 1.57 to 1.72 V, and
       the helper itself at 2.1 to 2.9 V Vce.
     - breaks Vce rule
     - The reference sits under an hv NMOS cascode, and the helper is an hv
       NMOS source follower biased near 0.5 mA.
     - wake bench (vce_max), stab bench
   * - R3
     - In power-down the gated IREF node floats, and a 1 uA probe on it turns
       the helper on (0.5 to 1.7 mA). Probes on bases at VCC return current
       through the supply pin.
     - breaks open_bases and power_down
     - An hv NMOS pulls the gated IREF node to VEE in power-down. The pin
       currents come from a run without probes, the open bases from a second
       run.
     - pd bench (two runs)
   * - R4
     - During wake-up Q4 conducts at 1.55 to 1.83 V while C_H discharges, and
       the reverse race happens at power-down entry.
     - breaks Vce rule
     - With bias on and the clock off, the clock followers stay off and their
       pull-ups hold both switch bases at VCC. H is released with EN_BIAS and
       the followers with EN_CLK. At power-down EN_CLK falls one cycle before
       EN_BIAS.
     - wake bench (vce_max through wake-up and a reset from run); the edge
       order in the logic bench
   * - R5
     - The hold switch Q3 sits at 2 Vbe (1.76 V typical, 2.02 V at ss_cold) off
       and about 1.55 V while switching.
     - breaks Vce rule
     - An npn cascode on Q3 with its base near VCC - 0.4 V.
     - wake bench (vce_max); ``make overrange`` (twice full scale, clocked,
       extracted core), recorded in doc/runs/overrange.txt: the highest
       conducting Vce is 1.29 V (tt), 1.40 V (ss_cold) and 1.19 V (ff_hot)
   * - R6
     - The replica Q7 runs at 1.6 to 2.15 V, and the comparator's input devices
       at 1.8 to 1.9 V.
     - breaks Vce rule
     - An npn cascode on Q7; the comparator pair has a cascoded input pair.
     - wake bench (vce_max for the macro, cmp_vce_max_v for the comparator
       pair, which is printed but has no row)
   * - R7
     - With g_m R_ED/2 of 4 to 6, the input pair's HD3 is -43 to -57 dBc and
       SFDR 37 to 41 dB at ff_hot.
     - blocks sfdr at ff_hot
     - The pair is sized for I(R_ED + 2 r_E) near 0.42 V (g_m R_ED/2 near 8),
       with the output buffer making up the gain. The SFDR budget is added in
       amplitude.
     - sfdr bench at ff_hot
   * - R8
     - C_FF/C_be spans 0.95 to 1.30 of its typical ratio over the corners,
       which leaves -37.7 dB at ff_hot, and -32.5 dB with an 8-emitter
       follower.
     - costs feedthrough margin
     - Q5 has at most 4 emitters and C_FF is centred near 0.9 of the typical
       C_be.
     - ac bench at every corner (extracted once the core is drawn)
   * - R9
     - Recharging the cascode gate line from a 100 uA replica takes about
       38 ns, and a slow helper node 14 ns.
     - blocks wake
     - The cascode gate line keeps its run level in power-down from a few uA,
       and the helper runs near 0.5 mA.
     - wake bench at ss_cold; stab bench
   * - R10
     - A ratioed level shifter does not flip at VDDL 1.08 V with VCC 3.6 V, sf,
       -40 C, a legal point that no locked corner covers.
     - blocks wake, uncovered by the corners
     - Ratio-free, current-limited level shifters sized at that point.
     - ``make level-shift``, recorded in doc/runs/level_shift.txt: both
       shifters flip, worst delay 1.02 ns; ``make crossed`` adds sf and fs at
       both temperature ends
   * - R11
     - A ready count of 1 raises READY together with the clock release.
     - breaks wake into settled tracking
     - Counts below 2 give 2.
     - the logic bench (ready_cycles 0 to 15, req toggling in every state)
       and the planted fault ready_count_unclamped, which it catches
   * - R12
     - A power printed as a negative number, or a signed model gap, passes
       under a lone maximum.
     - hides failures
     - Powers, currents and the model gap are printed as magnitudes.
     - measurement tests (negative power)
   * - R13
     - The wake target of 12 ns at ss_cold was below its own budget sum.
     - planning error
     - The target is 14 ns.
     - wake bench at ss_cold

Second review
-------------

Two more cases were raised against the plan, by reading it and the
specification, after the first cut was planned. Nothing was simulated for them
before the first cut.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A reset in run drops EN_CLK and EN_BIAS together, so the H pull-ups
       and the tail shut-off race the parking of the switch bases, and Q4 can
       see up to 2.1 V at 3.0 V and -40 C.
     - breaks Vce rule
     - The bias block orders the shutdown itself. Its internal bias enable is
       EN_BIAS or a copy of EN_CLK whose falling edge is delayed by about
       2 ns, so the tails and the H pull-ups act only after the clock
       followers are parked.
     - wake bench, which ends with a reset from run
   * - S2
     - A track time constant tau0 (1 + k h) is odd in h, so it cancels in the
       differential output and cannot give the sampler's third-order
       distortion. The model would then sit near 56 dB against 45 to 50 dB on
       transistors.
     - breaks model agreement
     - The model's time constant is even in the differential signal,
       tau0 (1 + k h^2), with k fitted to the held third harmonic at the
       23/64 tone, apart from the static c3. In the last full run the model
       reads 1.0 dB (tt) and 1.2 dB (ff_hot) from the transistors at 29/64,
       but 3.9 dB (ss_cold) and 5.3 dB (ss_hot): the transistors' held third
       harmonic falls near Nyquist at the slow corners through an in-phase
       term that neither c3 nor an even time constant gives (design notes,
       Model agreement at the slow corners). model_agreement stays pending
       there.
     - model bench at every corner (model_agreement, model_sfdr), extracted
       core

Review of the first transistor cut
----------------------------------

The first cut was read as netlists and benches, and its CI run was repeated
and taken apart. F1 to F9 are its findings, and the second cut answers each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - 20 of 44 simulations could not solve their own operating point and
       started from the node voltages of another corner or of the sample
       without mismatch, so nodes with microsecond time constants kept foreign
       values.
     - figures not the corner's own
     - The bench comparator's strobe pair is hv NMOS, so no HBT is cut off;
       NREF leaks to its precharge level; the dc bench uses linear sources;
       the solver is the default sparse one instead of KLU. The wake bench
       starts from its own corner's power-down operating point, solved from
       a zero thermal rise as first guess and given to the co-simulated run
       as ``.ic``.
     - every run of ``signoff run signoff/sitar.toml``: the benches are plain
       decks (ac, sfdr, dc, stab) or commands with no start of their own
       (wake, pd), and ngspice's failed operating point is an error
   * - F2
     - The wake bench woke the macro after 19.5 ns of power-down from run, and
       the output reached 1% only 8.4 ns after the clock started (18.45 ns at
       tt), because the signal path heated up only once clocked.
     - wake near its limit, not from power-down
     - The wake bench starts from its own power-down operating point. The
       signal path's warm-up at clock start stays: see G3.
     - wake bench, from its own corner's power-down operating point
   * - F3
     - Offset sigma 45.4 mV and dc gain from 0.72 to 1.08 over the 10
       samples, set mostly by the output buffer's undegenerated Q6 to Q7
       area ratio.
     - gain and offset spread
     - The output buffer's replica share is set by emitter resistors at
       equal density, R_deg is 25 ohm, the input pair and sampler tails
       are four mirror instances each and the output pair's tails three.
       In the last full run (extracted core) the offset sigma is 18.6 mV
       and the gain sigma 1.7%.
     - dc bench over the 10 samples (offset, offset_sigma and the project's
       gain_sigma and offset target rows); the contributor table in the
       design notes
   * - F4
     - The output follower Q8 reached 1.5135 V at 3.9 mA after a reset from
       run at tt.
     - breaks Vce rule
     - Q8 is four Nx=2 instances per side. Highest Vce at the reset
       1.476 V (tt, last full run).
     - wake bench (its reference run ends with both enables falling together)
   * - F5
     - The bench comparator's input tail reached 1.85 V at ff_hot during
       wake-up.
     - load not credible
     - hv NMOS tails and strobe pair in the comparator; highest comparator
       Vce 1.13 V (ss_cold, last full run).
     - wake bench, cmp_vce_max_v (project row comparator_vce)
   * - F6
     - A design note said that wake and vce_max were not measured at ff_hot.
     - stale document
     - The note was removed; the design notes follow the runs.
     - design notes
   * - F7
     - The only transistor SFDR figure is at 4.53 GHz.
     - datasheet gap
     - SFDR against frequency beside the model, a recorded make target.
     - ``make sfdr-frequency`` (doc/runs), and the datasheet's curve
   * - F8
     - 90 lines of fallback start code, and the wake deck in a Python string.
     - hides F1
     - The fallback code is gone, and the wake deck is benches/wake.sp, which
       scripts/wake_bench.py fills in.
     - the benches themselves
   * - F9
     - The SFDR record started 2 ns after a static operating point while every
       HBT was still heating, so drift set the SFDR (50.5 dB at tt).
     - SFDR read low, and not the circuit's
     - The sfdr record starts 25 ns into the run and the bench prints the
       bin of the largest spur (sfdr_spur_bin). The wake reference is read
       from 25 ns too.
     - sfdr bench (function, sfdr, sfdr_mismatch), wake bench

Review of the remaining steps
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Once the benches simulate the extracted core, a slip written only into
       ip/sitar_core.sp never reaches the simulated netlist, and the planned
       R_ED slip removed the pair's DC path.
     - faults uncaught
     - A core slip patches both ip/sitar_core.sp and layout/sitar_core.py.
       Circuit 2 is R_ED at a tenth of its value.
     - fault cff_same_side (feedthrough, in signoff/sitar_core.toml) and
       fault red_tenth (circuit 2, model_sfdr, in signoff/sitar.toml)
   * - G2
     - Fitting c3 on the input pair alone leaves out the output buffer's
       third-order share, and fitting k at 29/64 makes the agreement hold by
       construction.
     - model agreement unproven
     - c3 from the whole track path with the comparator pair, k from a
       23/64 tone, and the 29/64 tone kept as the check.
     - model bench at every corner, extracted core; SFDR against frequency
       beside the transistors in ``make sfdr-frequency`` (doc/runs)
   * - G3
     - With 75 mV at the pins the Q8 pair's dissipation differs by 0.58 mW,
       about 2.8% of the output, decaying over 5 ns after the clock starts.
     - wake near its limit
     - Q8 is four separate instances per side (half the thermal
       resistance). The bias-on state still parks both switch bases at VCC,
       which review R4 needs, so Q5 dissipates differently from the clocked
       state; in the last full run the wake reads 14.7 to 17.7 ns against
       the 14 ns aim (design notes).
     - wake bench at every corner
   * - G4
     - One mirror instance per tail gives about 2% current error, about 12 mV
       of offset sigma through R_ED and R_deg, and extraction merges the ABBA
       halves of Q1 into one draw.
     - offset target out of reach
     - Input pair and sampler tails from four mirror instances each, the
       output pair's from three, the output buffer without an area-ratio
       split, and a contributor table.
       The 10 mV target is not reached (18.6 mV).
     - dc bench over the 10 samples; contributor table in the design notes
   * - G5
     - The recorded runs included ip/ directly, so after the layout step they
       would simulate a core with neither wire loads nor extraction.
     - figures mislabelled
     - The recorded runs are benches of benches/records/records.toml, which
       gives the core its layout, so ``signoff sim`` extracts it and labels
       every figure; the make targets build the layout first and fail
       without it.
     - ``make crossed``, ``make level-shift``, ``make overrange``

Review of the built macro
-------------------------

The built macro was read as netlists, benches and CI records, and the plan
was revised after it. H1 to H8 are the findings on the macro and J1 to J5 on
the revision. The rows below are the ones that this step answers. H2, H4 and
H6 (the Vce margin, the wake's thermal tail and CI time), J1 and J3 belong to
the static-track park, and J4 and J5 to the drawn clock and output buffers,
which come next. "The last full run" is ``.ci/run`` on a clean clone of
commit f6a5808.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The datasheet gave the held sample as valid from about 20 to 55 ps
       after CKP falls at the pins, but in the CI records the held output
       came within 1% of its amplitude only from 33 to 42 ps, and it rings
       at about 3% between 20 and 28 ps.
     - datasheet wrong, window narrow
     - The sfdr bench prints the held window (window_start_ps,
       window_end_ps), every sample within 1% of the tone's amplitude of
       its read at the decision. The datasheet states the window per corner
       from the last full run (33.6 to 42.3 ps until 61.9 to 65.8 ps at the
       corners, 58.3 to 63.5 ps at the end over the mismatch samples) and
       the strobe window an integrator must meet. A project row holds the
       start at 30 ps as a stretch row. It reads 42.3 ps at ss_hot, so the
       output buffer's settling is opened in the next step.
     - sfdr bench at every corner and mismatch sample (window_start)
   * - H3
     - The model's track law misses the samplers' acquisition, and
       model_agreement missed at ss_cold (3.86 dB) and ss_hot (5.26 dB).
     - row missed
     - A staircase of 80 levels follows the 29/64 record in the model
       bench's clocked run, the model is run on the same staircase in
       Icarus, and its track law is fitted there:
       tau = tau0 (1 + kd (u - h)^2) with a sampling delay t_a, k dropped.
       Three forms were tried and recorded (design notes, Acquisition law
       from a staircase). The row is met at tt, ss_cold and ff_hot (1.2, 2.0
       and 1.6 dB) and still missed at ss_hot (5.9 dB), where the output is
       still settling at the read. It stays pending with that figure.
     - model bench at every corner (model_agreement, model_sfdr); ``make
       sfdr-frequency`` (doc/runs), every tone within 2.2 dB at tt
   * - H5
     - On a fresh clone ``make sfdr`` stopped because the layout was not
       built, and the start took four commands.
     - new user blocked
     - requirements.txt lists the Python packages. ``make sfdr`` and ``make
       check`` install them, compile the sequencer and draw the core
       themselves, and the README's start is those two commands.
       ``.ci/run`` uses the same targets.
     - ``make sfdr`` on a fresh clone with an empty HOME; ``.ci/run``
   * - H7
     - The model's gain reached 1% at 12.6 to 13.3 ns after EN_BIAS, the
       wake row 14.7 to 17.7 ns, and nothing said which a system simulation
       should trust.
     - READY misplaced
     - The model bench runs the model under the same enable timing and
       prints its 1% wake (model_wake_ns) beside the transistors' gain wake
       (wake_gain_ns). The datasheet says to place READY from the wake row,
       because the model has no thermal drift of the offset.
     - model bench at every corner; wake bench
   * - H8
     - The bench's comparator strobe crossed 22.5 ps after the hold edge at
       the pins, so the comparators decided on an unsettled sample, and the
       rows read at 40 and 55 ps, during the latch's regeneration.
     - rows judge another value than the ADC takes
     - One strobe subcircuit for every strobed bench, crossing 50 ps after
       each hold edge at the pins. The rows read at 40 and 49 ps, the later
       read being the held value at the decision.
     - sfdr, wake and model benches; ``make overrange`` and ``make
       sfdr-frequency``
   * - J2
     - A flat staircase gives the follower the whole step and no slope at
       the sampling instant, while a tone gives it only the change over the
       hold and keeps ramping, so a law cubic in the step, fitted on the
       staircase and applied to tones, would overstate the term by 10.8 and
       13.7 dB.
     - model agreement unproven
     - The law is fitted inside the model's continuous-time track equation
       by running the model itself on the staircase. The staircase's edges
       take turns between mid-hold and three places late in the track
       phase, so it also shows the approach to each level. The 23/64 record
       checks the law on a moving input (gaps 0.5 to 1.3 dB) and 29/64 is
       the row's check, with no parameter taken from either.
     - model bench at every corner (sfdr_fit_gap_db, sfdr_gap_db)
   * - H2
     - Q5 conducted at 1.476 V in the reset from run at tt, 24 mV inside the
       1.5 V rule.
     - Vce margin thin
     - The helper's kick-cancelling device no longer pushes HG up while the
       tails shut off, and both clock-line pull-ups engage together at
       power-down. The highest Vce through wake-up, run, power-down by req
       and reset is 1.436 V (Q5N at ss_cold) in the last full run.
     - wake bench at every corner (vce_max)
   * - H4
     - The wake's thermal tail started at EN_CLK, because the bias-on state
       parked both switch bases at VCC; the wake row read 14.7 to 17.7 ns.
     - wake margin thin
     - Static-track park: a park device in the clock buffer's first stage
       holds the track line high and the hold line one swing lower from an
       RC delay after EN_BIAS until EN_CLK (design notes, Static-track
       park). The wake row reads 3.9 to 10.7 ns in the last full run. With self-heating off on every
       HBT of the core and the output buffer, a scratch wake run at tt gave
       the same 4.35 ns as with it on, so the rest is not thermal.
     - wake bench at every corner (wake); ``make level-shift``
   * - J1
     - A park with both switch lines at VCC - Vbe puts Q5 at 1.47 to 1.52 V
       at ss_cold.
     - breaks Vce rule
     - Not used. The park keeps the hold line one CML swing below the track
       line, so B and H stay at their track levels.
     - wake bench at every corner (vce_max)
   * - H6, J3, K2
     - CI took 113 CPU-minutes on one host and 240 on another, and a later
       machine may have two cores; the drawn blocks will add more.
     - CI cut off on a small machine
     - The circuit-2 fault is aimed at the model_curve bench, and the wake
       bench's clock starts 2 ns before EN_BIAS. The sfdr bench prints its
       record's halves, held within 1 dB. A balanced start with a record
       from 10 ns was built and then set aside, because with the park it
       read 0.9 dB low at ss_cold. CI went from 134 to 110 CPU-minutes on
       the same AMD EPYC host with that start, so less is given back now;
       the 35 CPU-minutes asked are not reached.
     - sfdr bench (sfdr_halves, sfdr_halves_mismatch); ``make
       sfdr-settling``; ``.ci/run`` under ``/usr/bin/time``
   * - K3
     - The held output reaches 1% only 34 to 44 ps after the hold edge,
       through a second transient in the output buffer's replica path.
     - held window narrow
     - Open. A buffer with a faster replica path opened the window to 18.7
       to 26.8 ps at the corners, but left Newton without an operating point
       in two runs and two mismatch samples past 30 ps, so it was not kept
       (design notes, Held window in the output buffer). The window stays a
       stretch row.
     - sfdr bench at every corner and mismatch sample (window_start, stretch)
   * - L1
     - Datasheet figures lacked their conditions: running clock, bench load,
       EN_CLK phase, VCC already up, comparator base current; stale wake and
       Vce rows; offset sigma from a low draw.
     - integrator misled
     - Stated in the datasheet and README.
     - no run; documents only
