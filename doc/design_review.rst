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
     - TO_FILL_R1
   * - R2
     - With vctrl driving the starving gates directly, the ring spans 40 to
       100 MHz within 0.07 to 0.2 V, so Kvco is 300 to 900 MHz/V and the phase
       margin falls to 13 degrees at 1 GHz/V.
     - serious
     - The replica bias turns vctrl into current linearly from near 0 V, so
       Kvco stays between 150 and 250 MHz/V and vctrl at lock between 0.25 and
       0.65 V at every corner.
     - TO_FILL_R2
   * - R3
     - Decoupling on vbn and vbp puts one or two poles at 28 to 70 MHz inside
       the loop, and a loop bench built on a static Kvco would not see them.
     - serious
     - No added decoupling on the bias rails, replica diodes of at least
       0.3 mS, bias poles above 100 MHz, and a loop bench that steps vctrl
       into ring and bias.
     - TO_FILL_R3
   * - R4
     - en falls while a pulse is open. The lap controller resets, the held ring
       stops both clocks, force_low never comes, and the pulse stays high for
       the whole disable.
     - serious
     - en low resets the pulser's latch directly, and force_low resets to
       asserted.
     - TO_FILL_R4
   * - R5
     - A 2 ns low pulse on en while locked leaves three edges circulating, the
       loop locks in that mode and every pulse is three times too long.
     - serious
     - The hold is released 16 reference periods after en rises, on a counter
       that any low en clears, and taps 11 and 22 are checked on clk0 against
       the single-edge pattern, restarting the hold after two wrong samples.
     - TO_FILL_R5
   * - R6
     - At ss_cold a supply-referenced pump current of 5.4 to 6 µA and the
       corner's larger filter push lock past 2 µs.
     - serious
     - A self-biased Vgs/R pump reference with start-up, at least 9 µA at
       ss_cold, settling budgeted at 0.5 µs with each corner's own R, C and
       Icp, and a start-up row for the reference.
     - TO_FILL_R6
   * - R7
     - Benches that preset vctrl restart the ring with an unknown phase, so the
       lock check fails or widths drift across a sweep.
     - serious
     - Every bench that starts locked presets both filter capacitors, starts
       the ring at a known phase and checks that the loop is locked in its
       measured window.
     - TO_FILL_R7
   * - R8
     - force_low, a clk0 register from 30 ns, falls only on the next frame's
       opening edge, so the reset-dominant latch misses the opening set.
     - minor
     - force_low falls on clk33 at 35 ns.
     - TO_FILL_R8
   * - R9
     - With the ring held, the PFD's UP flip-flop sets on the first reference
       edge and charges the filter while en is low, so lock does not start
       from a discharged filter.
     - minor
     - The PFD is held in reset and both pump switches are open while en is
       low.
     - TO_FILL_R9
   * - R10
     - The plan undercounted transistors, so CI would exceed its 30-minute aim.
     - minor
     - About 600 transistors, the aligned start of R7, no kit cells between
       the logic and the blocks, and every bench timed against its line of
       the CPU table.
     - TO_FILL_R10
