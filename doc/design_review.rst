Design review
=============

The plan was reviewed before design work by reviewers who took no part in it and
had only the requirements and the plan. Each finding below is a failing case that
they worked through step by step. The plan carries each fix, and the last column
names the test or run that covers it, what it covers now and what is still to
come.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At the step to code 33 the parity terms (stage rise against fall, close
       path rise against fall) and the lap-boundary terms (mux wrap from tap 32
       to tap 0, stage 0 link, ripple, mismatch) all land on one step and add
       to 0.55 LSB, against 0.5. A root sum square had treated them as
       independent.
     - serious
     - A linear budget of 0.40 LSB at that step, with a design measure for each
       term: replica-matched starving currents, a close path of identical
       inverting stages around symmetric gates, equal mux loads and tap wires.
     - Now: the dnl bench at every corner and in four fixed-seed mismatch samples at
       tt (rows dnl and dnl_mismatch), and the sweep's endpoint INL. DNL is 0.042,
       0.155 and 0.082 LSB at tt, ss_cold and ff_hot, and 0.259 to 0.377 LSB in
       the four samples (run J). The model bench prints each budget term at the
       step to code 33 per corner, the odd-even term apart (``model_step33_*``
       and ``model_odd_even_lsb``), and the design notes split each DNL run into
       its odd-even part and the rest (Error split).
   * - R2
     - With vctrl driving the starving gates directly, the ring spans 40 to
       100 MHz within 0.07 to 0.2 V, so Kvco is 300 to 900 MHz/V and the phase
       margin falls to 13 degrees at 1 GHz/V.
     - serious
     - The replica bias turns vctrl into current linearly from near 0 V, so
       Kvco stays between 150 and 250 MHz/V and vctrl at lock between 0.25 and
       0.65 V at every corner.
     - Now: ``make kvco`` runs ``benches/kvco.sp`` at each corner and ``make
       crossings`` at the crossed corners. With the wire estimate of R12, Kvco at
       lock is 198, 120 and 188 MHz/V at tt, ss_cold and ff_hot, with vctrl at
       lock 0.283, 0.405 and 0.280 V. Kvco at ss_cold is under the planned 150,
       and the loop is designed for Icp times Kvco instead (R13).
   * - R3
     - Decoupling on vbn and vbp puts one or two poles at 28 to 70 MHz inside
       the loop, and a loop bench built on a static Kvco would not see them.
     - serious
     - No added decoupling on the bias rails, replica diodes of at least
       0.3 mS, bias poles above 100 MHz, and a loop bench that steps vctrl
       into ring and bias.
     - Now: no added decoupling. ``benches/biaspole.sp``, an .ac run of the
       bias with the held ring as load, puts every single-node pole between 119
       and 465 MHz at tt, ss_cold and ff_hot, with replica diodes of 0.28 to
       0.58 mS (0.28 at ff_hot, just under the aim). The loop bench steps vctrl
       into ring and bias and fits a delay of 2.4 to 4.0 ns to the period's
       response, which it includes in the phase margin.
   * - R4
     - en falls while a pulse is open. The lap controller resets, the held ring
       stops both clocks, force_low never comes, and the pulse stays high for
       the whole disable.
     - serious
     - en low resets the pulser's latch directly, and force_low resets to
       asserted.
     - Now: the logic bench drops ``en`` 10 ns into a code-100 frame and checks
       ``hold``, ``force_low`` and both arms at once, and ``make review-runs``
       drops ``en`` while a code-100 pulse is open on transistors. The pulse was
       below 10% of vdda 0.25 ns after ``en`` fell (endrop at tt).
   * - R5
     - A 2 ns low pulse on en while locked leaves three edges circulating, the
       loop locks in that mode and every pulse is three times too long.
     - serious
     - The hold is released 16 reference periods after en rises, on a counter
       that any low en clears, and taps 11 and 22 are checked on clk0 against
       the single-edge pattern, restarting the hold after two wrong samples.
     - Now: the logic bench applies three 1 ns low pulses on ``en`` and checks that
       the hold lasts 16 periods after the last one, and holds stage 0 of the
       model's ring while locked at nine start times and lengths, which leaves
       three edges circulating, and checks the restart, the release and the
       widths that follow. That case found the restart request too short for
       the reference synchroniser, and the request now waits for the hold
       (design notes). Three-edge states with two gaps of 0.75 ns or less are
       still not caught, and are listed. ``make review-runs`` applies a
       2 ns ``en`` pulse while locked on transistors. The hold was asserted again
       and released 158 ns later, and the ring came back with a single edge: a
       9.98 ns period and a 9986 ps code-64 pulse (enpulse at tt).
   * - R6
     - At ss_cold a supply-referenced pump current of 5.4 to 6 µA and the
       corner's larger filter push lock past 2 µs.
     - serious
     - A self-biased Vgs/R pump reference with start-up, at least 9 µA at
       ss_cold, settling budgeted at 0.5 µs with each corner's own R, C and
       Icp, and a start-up row for the reference.
     - Now: the lock bench at every corner (rows lock and startup), and the
       loop bench's pump run at every corner, 9.7 to 10.3 µA. Lock takes 0.94,
       1.39 and 1.05 µs at tt, ss_cold and ff_hot (run F), and the reference starts
       in 5.0 to 8.9 ns.
   * - R7
     - Benches that preset vctrl restart the ring with an unknown phase, so the
       lock check fails or widths drift across a sweep.
     - serious
     - Every bench that starts locked presets both filter capacitors, starts
       the ring at a known phase and checks that the loop is locked in its
       measured window.
     - Now: every bench that starts locked starts its measured run, at a
       nominal corner, from its own table of filter voltage and reference
       shift, a start after which it was locked. A mismatch sample finds the
       vctrl of a 10 ns period in a forced run of the whole circuit and runs one
       coarse run from there, and its measured run starts from the coarse run's
       filter voltages, with the reference edges after the release moved so
       that the ring starts at its locked phase. A bench whose measured run is
       not locked from its table runs a coarse run and then the measured run
       again. The measured window opens 2.5 frames after the release, and the
       bench fails unless every ring period is within 10 ns ± 20 ps and the
       phase within 75 ps of its final value over it. In run J every bench is locked at every corner from
       its table, and every mismatch sample after one coarse run.
   * - R8
     - force_low, a clk0 register from 30 ns, falls only on the next frame's
       opening edge, so the reset-dominant latch misses the opening set.
     - minor
     - force_low falls on clk33 at 35 ns.
     - Now: the logic bench checks that ``force_low`` is high at 30.5 and 34.5 ns,
       low at 35.5 ns and low at every opening edge with ``arm_open`` high, for
       128 frames. The planted fault that lets ``force_low`` fall on clk0 must
       fail the logic bench row.
   * - R9
     - With the ring held, the PFD's UP flip-flop sets on the first reference
       edge and charges the filter while en is low, so lock does not start
       from a discharged filter.
     - minor
     - The PFD is held in reset and both pump switches are open while en is
       low.
     - Now: the PFD is held in reset while ``en`` is low and while ``hold`` is
       high, and the lock bench fails if ``vctrl`` is above 10 mV when ``en``
       rises.
   * - R10
     - The plan undercounted transistors, so CI would exceed its 30-minute aim.
     - minor
     - About 600 transistors, the aligned start of R7, no kit cells between
       the logic and the blocks, and every bench timed against its line of
       the CPU table.
     - Now: the transistor count and the CPU time of each bench at tt are in the
       design notes. The benches exceed their lines of the plan's CPU table,
       because the whole circuit runs at about 20 CPU minutes per simulated
       microsecond rather than 8.

The first circuit was then reviewed as a whole: its netlists, logic, benches and
notes, and waveforms of schematic runs at every corner. Each finding below was
checked against a run or the netlist values, and the plan carries each fix. Run F
is the whole sign-off run that the README names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - The PFD left reset with the ring. At ff_hot its DN flip-flop caught the
       ring's first tap-0 edge, 0.75 ns after the reference, and pumped down
       for a whole period, so the loop slipped and settled only after 1 µs, and
       every bench that starts locked was unlocked in its window.
     - serious
     - The PFD leaves reset on the falling reference edge half a period before
       the ring, so its first comparison is the releasing reference edge
       against the ring's first edge, a short UP pulse.
     - Now: ``pfd_hold`` in the lap controller, and a logic bench check of the
       order at every release. The sweep prints the direction and width of the
       first pump pulse after the release at every corner: UP at all three, but
       1.12 and 1.34 ns wide at tt and ss_cold and 0.997 ns at ff_hot (run W),
       over the 1 ns aim at two corners, because the ring's first edge comes
       about 0.8 ns after the releasing reference edge. Listed.
   * - R12
     - The ring nodes carried no wire. With 10% more node capacitance vctrl at
       lock rose past the pump's range at ss_cold.
     - serious
     - An estimated 3 fF of wire on every ring node in the schematic until the
       extracted layout replaces it, and vctrl at lock at most 0.5 V at ss_cold.
     - Now: the whole-circuit benches run the drawn ring and bias, whose
       extraction carries 3.40 to 3.61 fF a node. vctrl at lock is 0.300, 0.365
       and 0.313 V at tt, ss_cold and ff_hot (loop bench, run W) and 0.255 to
       0.479 V at the crossings (run B2). The schematic keeps its 3 fF estimate
       (left out of LVS), which proved pessimistic: the drawn ring runs about 20%
       faster.
   * - R13
     - Raising the converter gain until ss_cold reached 150 MHz/V would take tt
       to about 354 MHz/V and its phase margin to 41 degrees.
     - serious
     - The loop is designed for Icp times Kvco, within 30% of tt at every
       corner, with the pump current following the ring's control current.
     - Now: the pump current is twice the sum of ``itrack``, a long copy of the
       ring's control current, and 2.5 µA from the reference. On the drawn core
       the product is 2183 µA·MHz/V at tt, -15% at ss_cold and +2% at ff_hot
       (loop bench, run W), but -58% at ss with 1.08 V and 125 C and +57% at ff
       with 1.08 V and -40 C (run X), because the converter's gain follows
       mobility. The crossings are listed.
   * - R14
     - CI took 95 minutes. Opening every window after 1 µs, the model run, the
       loop bench, mismatch and the faults would add about 140 minutes.
     - serious
     - xtrtol=7, an aligned release with windows three frames after it, a
       sweep of about 20 codes, a lock run no longer than it needs, the CPU
       time of every bench per corner, and CI held to 40 minutes.
     - Now: an aligned release with windows 2.5 frames after it, a sweep of 21
       codes, a lock run of 1.8 µs unless the lock comes late, ``xtrtol=7`` in
       the lock and power benches only (R25), starts from each bench's own
       table, and the CPU time of every bench per corner (design notes,
       Simulation cost). ``.ci/run`` took 94.2 minutes and about 653 CPU
       minutes on eight cores on a clean clone (run J), over the 40 minutes and
       the 90 minutes of the present plan. Listed (``ci_time``).
   * - R15
     - At ff_hot the loop settled at a phase of -360 ps, a pump imbalance of
       about 3.6% answered by a DN pulse every period, with ripple on vctrl
       just after every tap-0 edge.
     - minor
     - Balance the pump at the locked vctrl of every corner, and print the
       locked phase.
     - Now: up and down come from one PMOS diode, within 1.0 to 2.5% in the
       loop bench's pump runs. The rest of the offset was gate charge: the PFD
       drove each switch's two halves about 95 ps apart. Both halves now come
       from one flip-flop output and the switches are a quarter of their size,
       and the locked phase in the sweep is -143, -161 and -149 ps at tt,
       ss_cold and ff_hot (run W, against -320 to -336 before). What remains is
       about 0.6 fC a comparison (run P2).
   * - R16
     - The pump's dump follower is a feedback amplifier whose stability nothing
       showed.
     - minor
     - Its loop is opened in the loop bench, which prints its phase margin.
     - Now: the loop bench opens the follower in a copy of the pump; 87 to 91
       degrees at every corner and crossing (row buffer_stability).
   * - R17
     - The leaf schematics were written by a Python generator as grids of
       devices joined by labels.
     - minor
     - The schematics become the sources, the generators go, and the drawn
       cells and every cell whose topology changes are redrawn with wires.
     - Now: ``ring_stage``, ``ring``, ``bias``, ``cp``, ``lpf``, ``pfd`` and
       ``pulser`` are drawn with wires in signal-flow order, with a size reason
       beside each device. In the pulser, the supplies, ``rm_s2`` and the nets
       between its blocks still join by labels, the first because the planted
       power fault moves that one label. ``mux``, whose topology has not
       changed, keeps its labelled layout.
   * - R18
     - Widths alternate by about 0.15 LSB between even and odd codes, and the
       sweep's codes were all even but one.
     - minor
     - The sweep takes codes of both parities, and the model bench prints the
       odd-even term per corner.
     - Now: the sweep takes 21 codes, 9 even and 12 odd, with both sides of
       each lap boundary. To come: the model bench.

A second review of the plan found one more case. It is kept here with its status.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The only sign-off configuration is of kind models, which runs no DRC or
       LVS. A drawn ring with a spacing error, or with two tap-buffer connections
       swapped that no row is sensitive to, would still oscillate, lock and pass
       every row.
     - serious
     - The drawn ring and replica bias get a configuration of kind analog of
       their own, with DRC, LVS and the extracted netlist simulated, and the
       planted layout fault is attached to it.
     - Now: ``signoff/core.toml`` judges the drawn ring and bias with the
       kit's DRC, LVS and the core bench, and the planted layout fault, which
       exchanges the A-tap labels of stages 16 and 17, fails its LVS. Exchanging
       the A and B outputs of one stage is no fault at all, because both buffers
       are identical and share their input.

The drawn core was reviewed once it had landed, from its netlists, benches, notes
and sign-off configurations, with its ``.ci/run`` repeated on a clean clone and
the DNL bench run again at tt with four simulator settings. R19, R22, R24 and R25
are taken up after the model, because they change the ring's tap path and the
DNL benches' settings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R19
     - DNL alternates with the code's parity (0.379 LSB at tt) while the drawn
       ring alone shows 0.129 LSB. The selected tap's A buffer drives about
       20 fF more than an unselected one, so its rising output is slower than
       its falling one, and its 0.24 µm NMOS has 22 mV of threshold sigma. On
       top of the ring's own 0.075 to 0.098 LSB of step sigma this gives 0.61 to
       0.72 LSB in three of four mismatch samples.
     - serious
     - Tap path rise and fall delays equal by construction at every corner (a
       tap buffer whose first stage sees the same load selected or not,
       polarity paths of identical stages, a replica that centres the stage's
       threshold), and the devices that set a step sized for a step sigma of
       at most 0.08 LSB.
     - Tap drivers in the mux and a mirror of the tap path in the pulser
       (design notes, Tap path): the model's odd-even term is 0.008, -0.006
       and -0.012 LSB at tt, ss_cold and ff_hot, and the DNL is 0.042, 0.155
       and 0.082 LSB (run J, against 0.362 and 0.174 at tt and ss_cold
       before). In mismatch at tt the four samples give 0.377, 0.259, 0.261 and
       0.341 LSB, with odd-even parts of -0.122 to +0.125 LSB and a rest of
       0.088 to 0.101 LSB sigma (run J, design notes, Error split). The step
       sigma of the tap path's thresholds is about 0.081 LSB, set by the
       A buffer's NMOS, which is still to be resized with the drawn stage
       (``tap_path_mismatch``). At five crossed corners the model's odd-even
       term is -0.019 to +0.012 LSB (run K). At ss with 1.08 V and 125 C the
       model bench gave no figure, and no crossing has a transistor DNL run.
   * - R20
     - Code 64 closes on a rising A-tap edge of tap 31. A model whose ring run
       loads every tap as unselected and whose mux run starts from an ideal
       edge misses the selected buffer's extra delay (about 120 ps at tt) and
       agrees with the transistors only to 0.8 LSB. b0 also misses the logic's
       clock pins, because the co-simulation bridges load nothing.
     - serious
     - The model's blocks are cut at the ring nodes, and the mux, pulser and
       open path are driven through a ring stage with its own buffers at the
       corner's bias. b0 carries an estimated clock-pin and wire load in the
       model's runs and in the whole circuit.
     - Now: the model bench cuts its blocks at the ring nodes and runs the
       drawn ring with the mux, pulser and PFD input as they load it. The
       selected A buffer takes 270.9 ps for a rising tap and 250.4 ps for a
       falling one at tt, and the model agrees with the whole circuit at code
       64 within 0.103, 0.064 and 0.058 LSB at tt, ss_cold and ff_hot (run C,
       row agreement). The logic's clock now has a driver of its own in the
       pulser, and the top netlist puts its routed 20 fF there (run L1).
   * - R21
     - A mux fault that swaps adjacent taps puts code 3's close before its
       open, so the model bench fails without printing its INL, which the
       sign-off does not count as a catch.
     - serious
     - The planted mux fault keeps every close inside its arm window (two
       same-parity taps two apart in one group), and the mux's block runs
       drive each tap from its own ring edge.
     - Now: the planted mux fault exchanges taps 7 and 9 of one group, and the
       model's INL rises to 2.273 LSB at tt against 0.289 LSB without it
       (run C, row inl).
   * - R22
     - The DNL bench measures adjacent codes up to 1.3 µs apart, and the lock
       check allows each period 20 ps either way, so loop wander could enter
       the figure. Correcting each width for its frame's period moved the DNL
       by -0.05 to +0.02 LSB in run CI.
     - minor
     - The dnl bench prints the spread of its frame periods.
     - Now: the dnl bench prints ``frame_period_spread_ps`` and the DNL with
       each width taken back to a 10 ns period. In the four mismatch samples
       of run D3 the spread is 8.3 to 11.0 ps and the correction moves the DNL
       by -0.015 to +0.004 LSB. In run J, at the three corners and in the four
       samples, the spread is 5.8 to 15.4 ps (15.4 at ss_cold) and the
       correction moves the DNL by -0.020 to +0.003 LSB.
   * - R23
     - The benches that start locked read their starting points from a table
       of earlier runs stored by a fingerprint of the deck, a cache that the
       project's rules forbid. The fingerprint missed the model files, so a
       changed model kept a stale key.
     - serious
     - Each bench finds its own start from runs that it makes at its own
       corner and seed: ring and bias alone for the vctrl of a 10 ns period,
       then one coarse run of the whole circuit.
     - Now: the stored table and its generator are gone. Each bench's deck
       holds its own start at each nominal corner, and a mismatch sample finds
       its own lock voltage in a forced run of the whole circuit and its phase
       in one coarse run (design notes, Benches that start locked). A
       ring-and-bias search was tried for the mismatch samples and not adopted,
       because ring and bias alone draw another sample. ``.ci/run`` on a clean
       clone took 94.2 minutes and exited 0 (run J).
   * - R24
     - The four mismatch samples lock 21 to 25 mV either side of the nominal
       vctrl, because the converter and its mirrors are small. At ss with
       1.08 V and 125 C a three-sigma sample would lock near 0.54 V, outside
       the pump's balanced range.
     - serious
     - The converter and its mirrors are sized for a lock-voltage sigma of at
       most 15 mV, and the pump's balance is shown up to the highest lock
       voltage plus three sigma.
     - Open. A trial sized the bias for 12.2 mV over eight core bench samples
       at tt, but at 67 µW more than the power row leaves beside the tap path
       (design notes, Open rows). The pump's currents stay within 1.5% of
       each other up to 0.58 V at ss with 1.08 V and 125 C (run D5), the
       nominal lock voltage there plus three sigma of the present bias.
   * - R25
     - The simulator setting that keeps CI inside its time adds noise to every
       DNL step: 0.058 LSB rms between ``xtrtol=7`` and the default trtol at tt,
       with up to 0.1 LSB of a DNL figure the simulator's.
     - serious
     - The DNL benches run with settings whose per-step error against a
       reltol=1e-4 reference is at most 0.02 LSB rms, chosen at tt and
       ss_cold, and the other benches keep the faster setting only where their
       figures move by less than a tenth of their margin.
     - Now: the DNL, sweep, toggle and model benches keep trtol 1 in every
       run. Against reltol=1e-4 runs from the same start, the DNL steps of the
       adopted setting (gear, trtol 1) differ by 0.011 LSB rms at tt and 0.022
       at ss_cold (0.018 with the loop's settling taken out, runs D1 and D2).
       From run E's starts at tt, ``xtrtol=7`` moved the lock time by 0.010 µs
       and the power by 1.7 µW, under a tenth of their margins, so the lock and
       power benches run with it, while the sweep's INL (0.102 LSB), the first
       pulse after ``oe`` (0.073 LSB) and the width at code 64 (11.9 ps) moved
       by more, so those benches keep trtol 1 (runs H1 and H2, design notes,
       Simulator settings). ``dnl_simulator_error`` is listed for ss_cold.
