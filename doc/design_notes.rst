Design notes
============

These notes explain how the first-cut circuit works, what it costs to simulate, and
which design failures were met on the way, each with its cause and fix. Figures name
the run that made them. Every transistor figure here comes from the schematic; no
block is drawn yet.

Circuit
-------

Ring
   33 current-starved inverter stages. Each stage has a PMOS starving source on
   ``vbp``, an NMOS starving sink on ``vbn``, two switches, a hold PMOS from
   ``vdda`` to the ring node and two identical tap buffers (A to the mux, B spare).
   The hold PMOS is active in stage 0 only, where ``hold`` pulls the ring node
   high so that taps ``a0`` and ``b0`` are low, and it is tied off in every other
   stage so that every ring node sees the same load. On release the ring node
   falls and ``b0`` rises about one stage delay later, so the first frame opens
   at a known phase. The taps ``a[k]`` and ``b[k]`` are the inverted ring nodes,
   and "tap k rising" always means the buffered signal.

Replica bias
   ``ils`` biases a PMOS follower that level-shifts ``vctrl`` onto a long NMOS
   with light rppd degeneration, so the control current starts near 0 V and
   grows with ``vctrl``. ``imin`` adds the fixed minimum current, mirrored from the
   pump reference, that keeps the ring near 40 MHz with ``vctrl`` at 0 V. The sum
   drives a replica of the starving pair, which makes ``vbn`` and ``vbp``. The
   replica PMOS branch is doubled, so the ``vbp`` pole stays above 100 MHz. No
   decoupling is added to either rail.

PFD
   Two static flip-flops with D high, built from AOI and NOR gates, reset by a
   NAND3 of both outputs, ``en`` and the inverted ``hold``. The PFD is held in
   reset both while ``en`` is low and while the ring is held after ``en`` rises,
   because a held ring gives no feedback edge and the UP flip-flop would
   otherwise charge the filter for the whole hold.

Charge pump
   A self-biased Vgs/R reference of 2.5 µA on a 157.6 kΩ rppd with a start-up
   circuit that senses a mirror of the reference current. The pump steers
   10 µA through transmission gates either into ``vctrl`` or into a dump node
   that a small follower holds at ``vctrl``. The NMOS sinks are self-cascoded.
   ``imin`` and ``ils`` are NMOS mirror drains of about 5 µA each. While ``en``
   is low the reference is off, the switches are open and a stacked NMOS pair
   discharges the filter.

Loop filter
   rppd R of 15.7 kΩ in series with a cap_cmim C1 of 9.1 pF, and a cap_cmim C2 of
   0.47 pF across ``vctrl``. The node between R and C1 is ``mid``.

Mux
   A 33:1 tree of transmission gates, 6 groups of 6, with dummy slots 33 to 35
   tied to ``vss`` so that every group node carries the same load. Each select
   line drives its NMOS gates directly and the PMOS gates through one inverter.
   Two inverters buffer the output, the first with its threshold set low so that
   rising and falling edges come through within 1.5 ps of each other.

Pulser
   The opening detector makes a set pulse on ``b0`` rising while ``arm_open`` is
   high. The closing path takes ``mout`` through two unit inverters (true) and
   through one weaker inverter with a cross-coupled pair (complement), and two
   identical transmission gates pick one by ``pol``, so the wanted edge always
   rises at the closing detector. Both detectors are three inverters into a
   NAND3. The reset-dominant NOR/AOI latch is reset by the closing detector and,
   through a NAND3 with no clock in the path, by ``force_low`` high or ``en`` low.
   Two inverters drive the 20 fF gm-cell switch.

Lap controller
   ``rtl/lapctl.sv`` runs in the transistor benches as RTL in Icarus through
   ``d_cosim``. Its inputs are sampled at half the supply with 20 ps bridges, the
   register image answers 300 ps after a clock edge, and its outputs drive the
   blocks' own input stages with 100 ps edges. The enable sequencer runs on the
   reference. Everything else is reset while ``hold`` is high and runs on ``b0``
   (clk0, rising) and its falling edge (clk33).

Layout
------

The ring and its replica bias are not drawn yet, so every figure here is from the
schematic. They will be drawn by one Magic Tcl script, with the stages interleaved
(0, 32, 1, 31, ..., 16, 17) and tap wires of equal length. The drawn blocks get a
sign-off configuration of kind analog of their own, which runs the kit's DRC, LVS
against these schematics and a simulation of the extracted netlist, because the
configuration of kind models runs neither DRC nor LVS and a swapped tap buffer
could pass every row. The planted layout fault belongs to that configuration. Both
are listed as open items until the layout exists.

Transistor count
----------------

The count is of MOS instances in the netlists that ``make`` writes.

.. list-table::
   :header-rows: 1

   * - Cell
     - MOS
   * - ring
     - 299
   * - bias
     - 11
   * - pfd
     - 56
   * - cp
     - 38
   * - lpf
     - 0
   * - mux
     - 112
   * - pulser
     - 68
   * - Total
     - 584

The benches add nine kit buffers (36 transistors) on ``en``, ``oe`` and ``code``.

Simulation cost
---------------

The CPU time of each bench at tt is read from ``ps`` near the end of each run, with
eight to ten runs sharing the eight cores, so it is rounded to the minute. The
whole circuit costs about 20 CPU minutes per simulated microsecond in ngspice 45
with gear integration, 2.5 times the plan's estimate, which was measured on a plain
ring. Every bench therefore exceeds its line of the plan's CPU table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated at tt
     - CPU minutes at tt
     - Plan's line
   * - sweep
     - 1.89 µs
     - about 40
     - 13
   * - dnl
     - 1.97 µs
     - about 42
     - 14
   * - lock
     - 2.6 µs
     - about 45
     - 12
   * - toggle
     - 1.05 µs
     - about 21
     - 6
   * - power
     - 0.89 µs
     - about 19
     - 5

The ``signoff run`` of the whole configuration took 95 minutes on eight cores, with
two more runs sharing the machine for part of it. That is over the 30-minute aim.
The lock runs start only when the sweep and DNL runs free their cores, because
signoff takes the rows in the order of the locked limits, so the lock bench sets
the length of the run. The lock bench runs to 2.6 µs, not the plan's 3.1 µs,
which still leaves 50 reference periods past the 2 µs limit.

Ring and bias sweep
-------------------

``make kvco`` runs ``benches/kvco.sp`` at each corner, with the ring held, released
and swept over vctrl from 0 to 0.8 V in 0.1 V steps, and ideal 5 µA sinks standing
in for the pump's ``imin`` and ``ils``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Ring frequency at vctrl 0 V (MHz)
     - 40.2
     - 30.1
     - 35.3
   * - vctrl at 100 MHz (V)
     - 0.315
     - 0.475
     - 0.350
   * - Kvco at lock (MHz/V)
     - 191
     - 81
     - 208
   * - Tap rise against fall delay, ring node and B tap (ps)
     - -16.9, -28.1
     - -8.5, 13.1
     - -44.2, -42.4

Kvco at ss_cold is under the planned 150 MHz/V because the switches alone cost
about 80 ps a stage there and the wider hold device adds load to every stage. The
loop is slower at that corner, so lock takes 2.14 µs and the benches that start
locked are still settling in their measured window.

Open rows
---------

Each open row is listed in ``signoff/pending`` with its reason. The attempts so far
on the rows that are built but unmet:

Lock at ss_cold
   Attempt 1, the first-cut circuit: 2.14 µs against 2 µs (lock bench at
   ss_cold). The cause is the low Kvco of the ring at ss_cold (81 MHz/V).

Benches that start locked, at ss_cold and ff_hot and in mismatch
   Attempt 1, six settling frames: locked in the measured window only at tt
   nominal. Attempt 2, eight settling frames: enough at tt. At ss_cold the loop
   settles by about 0.6 µs. At ff_hot ``vctrl`` drops 80 mV when the ring is
   released and the loop slips cycles until about 1 µs. In mismatch the lock
   voltage of a sample moves by up to 45 mV from the nominal preset.

DNL at tt
   The dnl bench at tt gives 0.293 LSB, met, but the steps alternate between
   about 0.73 and 1.27 LSB from code to code. The stage's rise and fall delays and
   the tap buffers' rise and fall delays differ (the ring and bias sweep shows
   -17 ps at the ring node and -28 ps at the B tap), and the error lands on every
   step, not only at the lap boundary. The 0.25 LSB stretch row is missed. Centring
   the stage and buffer thresholds is the next measure.

Design failures
---------------

Ring Kvco too low
   The first ring gave 55 to 130 MHz/V and never reached 100 MHz at ss_cold,
   because the switches alone cost about 80 ps a stage there and no starving
   current can shorten that. Wider switches and shorter, wider starving devices
   fixed tt and ff_hot. Still larger switches made it worse through their load.

Converter out of headroom at ss_cold
   A strongly degenerated vctrl-to-current converter saturated near 0.4 V on its
   mirror node. A lightly degenerated square-law converter replaced it, which also
   gives more gain at the higher lock voltage of the slow corner.

Bias poles inside the loop
   The converter's mirror node and the ``vbp`` diode gave poles at 23 to 40 MHz.
   Short mirror devices, short starving devices and a doubled replica branch moved
   every single-node pole above 115 MHz.

Minimum current swamped
   The converter's residual current at 0 V was larger than the ``imin`` share. A
   long converter NMOS cut the residual, and the ``imin`` mirror was reduced to
   3 µA.

Weak hold device
   A 0.5 µm hold PMOS held ring node 0 at only 0.60 V at ss_cold against a fully
   biased stage. At 1 µm it holds 0.93 V at ss_cold, 1.04 V at tt and 1.21 V at
   ff_hot with ``vctrl`` at 0.8 V (hold deck of the ring and bias, run at each
   corner).

Pump reference start-up stuck on
   The start-up circuit sensed ``vr``, which does not rise far enough at ss to
   switch it off. It now senses a PMOS mirror of the reference current.

Pump sink output conductance
   A plain NMOS sink moved 12 to 14% from ``vctrl`` 0.2 to 0.7 V, even at 8 µm
   length. Self-cascoded sinks move about 5%.

PFD reset pulse too wide
   A long-channel delay chain gave a 660 ps reset. It was removed, and the reset
   NAND and the flip-flops' reset path were sized up.

Dead zone on the down side at ff_hot
   The sink's node idled far from ``vctrl``, so short DN pulses only discharged
   it. The dump node, held at ``vctrl`` by a follower, fixed it and cut the idle
   pump current by 10 µA.

Pump switches too weak at 1.08 V
   Single-device switches could not pass 10 µA at ss_cold near mid-rail, and the
   pump gain fell to 25 to 45%. All switches are now transmission gates.

Charge injection into vctrl
   Unequal gate widths on ``nx`` (8 against 4 µm) pushed 4.6 fC into the filter
   on every edge. Balancing them to 6 µm each leaves about 1.2 fC at tt.

Forward-biased well on the down dump gate
   A well tied to ``nx`` forward-biased when the dump node railed, and the down
   current fell to 3 µA. The well tie was reverted.

Leaking discharge switch
   The filter discharge switch leaked 15 nA at ff_hot. A stacked pair leaks 12 nA.

Polarity selection through a transmission gate
   An always-on transmission gate in the complement path gave a 34 ps odd-even
   difference at ss_cold, because its resistance rises steeply at 1.08 V and
   -40 C. A weaker inverter with a cross-coupled pair replaced it.

Mux buffer threshold
   A balanced first buffer gave -13 ps fall against rise at every corner. With
   its threshold lowered and the gates resized it stays within 1.5 ps.

Pulser latch too slow at ss_cold
   With 110 to 135 ps detector pulses the NOR/AOI latch did not finish switching
   at ss_cold, so widths stretched with the detector pulse. Two forcing devices
   finish the set and the reset.

Lap controller tap and phase too narrow
   The tap number (0 to 32) was held in 5 bits and the phase (0 to 65) in 6, so
   codes 32, 64 and 98 selected tap 0. The logic bench caught it, and both fields
   were widened.

Co-simulation vector order
   ``d_cosim`` hands the first node of a list to the leftmost bit of the Verilog
   vector. With descending ranges every signal came out on the wrong node, and
   the ring ran unheld. The wrapper now declares ascending ranges.

No coarse run in a co-simulated deck
   A second transient in the same ngspice process hangs, because Icarus cannot
   be restarted. The benches that start locked therefore preset both filter
   capacitors to each corner's lock voltage and settle from there, with the lock
   check in the measured window.

Operating point at ss_cold and in mismatch samples
   With the filter preset by ``.ic`` the operating point failed to converge in one
   mismatch sample at tt (every node went to NaN). A 1 Gohm shunt on every node
   fixed that sample but broke the operating point at ss_cold. The benches now
   start from power-up instead: both supplies rise in 2 ns with ``en`` low and the
   transient starts without an operating point (``uic``). The filter preset then
   has to reach the inner plate node of each cap_cmim as well.

xschem netlisting
   ``set top_subckt 1`` leaves the ``.subckt`` line commented out in this xschem,
   and sub-schematics are found only beside the current directory. The Makefile
   runs xschem in ``xschem/`` with ``top_is_subckt`` set, and fails on a netlist
   with a missing symbol or no ``.subckt`` line.
