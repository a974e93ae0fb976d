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
       tt (rows dnl and dnl_mismatch), and the sweep's endpoint INL. Still open:
       only tt nominal is locked in the bench's window (R7), so the rows are
       listed. To come: the model bench, which prints each budget term per corner
       with even and odd steps apart.
   * - R2
     - With vctrl driving the starving gates directly, the ring spans 40 to
       100 MHz within 0.07 to 0.2 V, so Kvco is 300 to 900 MHz/V and the phase
       margin falls to 13 degrees at 1 GHz/V.
     - serious
     - The replica bias turns vctrl into current linearly from near 0 V, so
       Kvco stays between 150 and 250 MHz/V and vctrl at lock between 0.25 and
       0.65 V at every corner.
     - Now: ``make kvco`` runs ``benches/kvco.sp`` at each corner. Kvco at lock
       is 191 MHz/V at tt and 208 at ff_hot but 81 at ss_cold, under the planned
       150, with vctrl at lock 0.315, 0.350 and 0.475 V. Still open. To come: a
       faster ring at ss_cold and the loop bench with the dynamic Kvco.
   * - R3
     - Decoupling on vbn and vbp puts one or two poles at 28 to 70 MHz inside
       the loop, and a loop bench built on a static Kvco would not see them.
     - serious
     - No added decoupling on the bias rails, replica diodes of at least
       0.3 mS, bias poles above 100 MHz, and a loop bench that steps vctrl
       into ring and bias.
     - Now: no added decoupling on ``vbn`` or ``vbp`` and doubled replica diodes
       in the bias schematic. To come, with the loop bench: vctrl steps into ring
       and bias, and an .ac run of vctrl to ``vbn`` and ``vbp`` with the ring as
       load at each corner.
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
       the hold lasts 16 periods after the last one, and forces a three-edge tap
       pattern and checks that the hold restarts. ``make review-runs`` applies a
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
     - Now: the lock bench at every corner (rows lock and startup). The reference
       starts in 6.4 ns at tt and 8.8 ns at ss_cold, but lock at ss_cold takes
       2.14 µs, because Kvco there is 81 MHz/V (R2). Still open, and listed. To
       come: the model bench's per-corner pump current.
   * - R7
     - Benches that preset vctrl restart the ring with an unknown phase, so the
       lock check fails or widths drift across a sweep.
     - serious
     - Every bench that starts locked presets both filter capacitors, starts
       the ring at a known phase and checks that the loop is locked in its
       measured window.
     - Now: every bench that starts locked presets both filter capacitors to the
       corner's lock voltage, settles for eight frames after release and fails
       unless every ring period is within 10 ns ± 20 ps and the phase within
       75 ps of its final value over the measured window. The lock check has its
       own unit tests. The plan's coarse run is not used, because a co-simulated
       deck cannot run a second transient. Still open: eight frames of settling
       are enough at tt, but not at ss_cold, at ff_hot or in mismatch samples,
       whose rows are listed.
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
     - Not built yet: the layout does not exist. The configuration and the
       planted layout fault are listed as open items in ``signoff/pending``.
