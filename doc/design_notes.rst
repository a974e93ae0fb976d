Design notes
============

These notes explain how the circuit works, what it costs to simulate, and which
design failures were met on the way, each with its cause and fix. Figures name the
run that made them. The whole-circuit figures come from the drawn ring and replica
bias, extracted from their layout, with the other blocks from their schematics.
The extracted core is also judged on its own by ``signoff/core.toml``. Runs named
before the drawn core used the schematic ring with an estimated 3 fF of wire on
every ring node.

Circuit
-------

Ring
   33 current-starved inverter stages. Each stage has a PMOS starving source on
   ``vbp``, an NMOS starving sink on ``vbn``, two switches, a hold PMOS from
   ``vdda`` to the ring node and two identical tap buffers (A to the mux, B spare).
   The starving devices are two fingers of 0.15 µm length (7 µm PMOS, 5 µm NMOS),
   short so that the bias poles stay high, and large enough for about 6 ps of
   stage-delay sigma (estimated from the device areas, not simulated). The hold
   PMOS is active in stage 0 only and tied off in every other stage, so every
   ring node sees the same load. The taps ``a[k]`` and ``b[k]`` are the inverted
   ring nodes, and "tap k rising" always means the buffered signal. Every ring
   node carries a 3 fF wire estimate, which LVS leaves out.

Replica bias
   ``ils`` biases a PMOS follower that level-shifts ``vctrl`` onto a short NMOS
   converter (0.4/0.9 µm), whose current grows with ``vctrl`` as a square law. A
   copy of the follower and converter with its input at 0 V draws the converter's
   current at 0 V, and five times that current is taken out of the converter's
   diode, so the converter adds current only above about 0.2 V at every corner.
   Its net current is mirrored 3:7 into the ``vbn`` diode. ``imin`` adds a fixed
   12 µA, mirrored from the pump reference, that keeps the ring above 33.4 MHz
   with ``vctrl`` at 0 V. The sum drives the replica diodes, each one finger of a
   stage's starving device, so the bias carries half a stage's current in each
   branch. ``itrack`` copies the ``vbp`` branch current for the pump through a
   long PMOS (0.28/0.9 µm), 0.78 µA at lock at tt. Against the short ``vbp``
   diode its share rises at ss_cold and falls at ff_hot, opposite to Kvco. No
   decoupling is added to either rail.

PFD
   Two static flip-flops with D high, reset by a NAND3 of both outputs, ``en`` and
   the inverted ``pfd_hold``. Each pump drive pair comes from one flip-flop output
   alone. Two inverters make ``up`` (or ``dn``), and an always-on pass gate and one
   inverter make its complement, so both halves of a pump switch turn on and off
   together and their gate charge cancels on ``vctrl``. The lap controller releases
   ``pfd_hold`` on the falling reference edge before it releases the ring, so the
   first comparison is the releasing reference edge against the ring's first tap-0
   edge: a short UP pulse at every corner.

Charge pump
   A self-biased Vgs/R reference of 2.5 µA on a 157.6 kΩ rppd, with a start-up
   circuit that senses a mirror of the reference current. The pump current is
   twice the sum of ``itrack`` and 2.5 µA from the reference, so it follows the
   ring's control current and still starts a discharged loop. Up and down both
   come from one PMOS diode, so an error in that copy is common to both, and
   self-cascoded tops keep them within 1.5% from 0.3 to 0.5 V (DC sweep). The
   pump steers its current through transmission gates into ``vctrl`` or into a
   1 pF dump node that a follower with a 10 µA tail holds at ``vctrl``. The
   switches are small (0.5 µm NMOS, 1 µm PMOS), because 10 µA needs little drive
   and whatever gate charge they do not cancel lands on ``vctrl`` at every
   comparison. ``imin`` and ``ils`` are NMOS mirror drains of about 5 µA each.
   While ``en`` is low the reference is off, the switches are open and a stacked
   NMOS pair discharges the filter.

Loop filter
   rppd R of 15.0 kΩ in series with a cap_cmim C1 of 9.1 pF, and a cap_cmim C2 of
   0.25 pF across ``vctrl``. The node between R and C1 is ``mid``.

Mux
   Every A tap drives one tap driver (a 1.0/0.5 µm inverter), so a tap's A buffer
   sees the same load whether its tap is selected or not. The drivers feed a 33:1
   tree of transmission gates, 6 groups of 6, with dummy slots 33 to 35 tied to
   ``vss`` so that every group node carries the same load. One unit inverter
   drives ``mout``, which therefore has the polarity of the selected tap.

Pulser
   The opening detector makes a set pulse on ``b0`` rising while ``arm_open`` is
   high. The closing path first passes ``mout`` through a mirror of the tap path
   (Tap path), whose output ``close_in`` has the opposite polarity to the tap. It
   then takes ``close_in`` through two unit inverters (``close_t``) and through one
   weaker inverter with a cross-coupled pair (``close_tb``), and two identical
   transmission gates pick one by ``pol``, ``close_tb`` when ``pol`` is low. The
   reset-dominant NOR/AOI latch is reset by the closing detector and, with no clock in the path, by
   ``force_low`` high or ``en`` low. Two inverters drive the 20 fF gm-cell switch.
   The opening detector takes ``b0`` through two small inverters, so that
   ``b0`` carries the same load at every edge whether the detector is armed or
   not.

Lap controller
   ``rtl/lapctl.sv`` runs in the transistor benches as RTL in Icarus through
   ``d_cosim``. Its inputs are sampled at half the supply with 20 ps bridges, the
   register image answers 300 ps after a clock edge, and its outputs drive the
   blocks' own input stages with 100 ps edges. The enable sequencer runs on the
   reference and also drives ``pfd_hold``. Everything else is reset while
   ``hold`` is high and runs on clk0 (rising) and its falling edge (clk33). clk0
   comes from ``b0`` through a driver of two inverters in the pulser, so the
   logic's clock tree does not load ``b0``. The top netlist puts the routed load
   of that tree, 20 fF, on clk0.

Logic flow
   ``flow/run.sh`` runs the kit's stock ORFS flow on ``lapctl`` on one core
   (``make flow``, and the command bench ``flow``), with the slow and fast
   Liberty corners, a 5% derate, clk0 and the reference in one clock group with
   clk0 0.15 ns ahead, the taps timed against clk0, and ``en`` and ``oe``
   asynchronous. Every output must follow the clock edge that launches it within
   1 ns, which needs a strong clock root (``sg13g2_buf_8``), no port buffers, and
   free cell sizing. In run L1 the routed logic had 0.036 ns of setup slack at the
   slow corner (0.603 ns fast), 0.117 ns of hold slack at the fast corner (0.279 ns
   slow) and no routing violation, in 4.4 minutes on one core, and run L2 gave the
   same figures under a parallel make. The clock root and
   its wire load clk0 with 19.3 to 19.6 fF.

   Against the arm windows of the frame timing (17 stage delays, 2.576 ns) the
   routed outputs leave these margins, with the close path delay of mux and pulser
   (d_close) outside the timing run. ``arm_close`` comes at most 0.96 ns after its
   clock at slow and at least 0.33 ns after it at fast, so it opens 1.62 ns plus
   d_close before the earliest target and closes 2.91 ns less d_close after the
   latest. ``arm_open`` is high 4.18 ns before the opening edge and falls 5.30 ns
   after it. ``pol``, ``sel_hi`` and ``sel_lo`` settle 4.17 ns before the next
   window and change at least 5.29 ns after the last one closes. ``force_low``
   falls 4.09 ns before the next opening edge.

   The timing run cannot see the race from the release of ``hold`` to the first
   clk0 edge, because clk0 only starts once the release has passed through the
   ring. At the slow corner the last clk0 register leaves reset 1.27 ns after the
   reference edge and needs 0.28 ns of recovery before its clock, so the margin is
   the ring's release delay less 0.46 ns (0.17 ns at fast). With a release delay of
   about 0.48 ns at tt, about 0.02 ns is left. A register that misses its first
   edge leaves reset one edge later, and every register counts or reloads from any
   state, so the logic recovers within a frame. This is listed as open.

Drawn core
----------

``layout/core.tcl`` draws the ring and the replica bias in Magic (``make
layout``). The stages are placed 0, 32, 1, 31, ..., 16, 17 at a 4.70 µm pitch, so
every stage drives a neighbour two pitches away, and the two links at the folds
are padded to the same length. The A and B tap wires are of equal length, and
``vbn`` and ``vbp`` run along the row. The ring is 2057.5 µm² and the bias
1040.3 µm².

.. figure:: img/core.png

   The drawn ring (top) and replica bias (bottom), written by ``layout/png.py``.

The whole ``signoff run signoff/core.toml`` passed with zero DRC errors, an LVS
match of both cells, and the planted layout fault caught by LVS. Its core bench
runs the extracted ring and bias alone at the vctrl of a 10 ns period.

.. list-table::
   :header-rows: 1

   * - Figure (extracted core)
     - tt
     - ss_cold
     - ff_hot
   * - spacing_dnl_lsb, largest step error of the 66 A-tap edges (LSB)
     - 0.129
     - 0.197
     - 0.221
   * - vctrl for a 10 ns period (V)
     - 0.303
     - 0.367
     - 0.305

The extracted wiring is 3.40 to 3.61 fF per ring node, 1.26 fF of it to other
ring nodes, and 33 and 35 fF on ``vbn`` and ``vbp``. Nearly all of the spacing
error is the stage's rise and fall alternation (0.119 LSB at tt). The part that
depends on position is at most 0.017 LSB, mostly at the folds.

The figures are from run B2 (see the README). The extracted ring runs about 20%
faster than the schematic with its 3 fF estimate: 10.0 ns against 12.0 ns at tt
with ``vctrl`` at 0.196 V and the earlier bias (the core bench beside the
schematic, run by hand). The replica bias is therefore centred on the drawn ring
(Replica bias), and ``signoff/dator.toml`` gives ring and bias their layouts, so
every whole-circuit bench, ``make kvco`` and ``make crossings`` simulate the
extracted ring and bias.

Model
-----

``model/dator.sv`` is a real-number model of the analog part around the RTL
``lapctl``. Its ring is 33 inverting stages, each with its own delay for a rising
and for a falling tap, started by ``hold`` as the circuit's ring is. The mux
follows ``sel_hi`` and ``sel_lo``, and the pulser opens on ``b0`` while
``arm_open`` is high and closes on the selected tap's edge of the polarity that
``pol`` selects, each after its own path delay. The width of code c is

   W(c) = d(1) + ... + d(c) + d_close(c mod 33, direction) - d_open

where the stage delays d(i) are walked from stage 0's opening edge and alternate
between rising and falling taps. ``tools/model.py`` reads the parameter file,
gives this table, runs the model for all 128 codes in Icarus and checks that the
two agree within 0.05 ps.

The model bench (``benches/model.py``) measures the parameters at its own corner
and seed. Ring and bias alone find the vctrl of a 10 ns period. A block run at
that vctrl then runs the drawn ring with the mux, the pulser and the PFD's input
as they load it in the circuit, with the top netlist's wire loads, and selects one
tap a period, so that each tap is driven from its own ring edge. It closes the
pulse on the tap's edge in the first half of the period and times the tap's other
edge at the mux output, to which the pulser's part for that direction (1 to 2 ps
of spread over the taps) is added. Tap 0 closes on its falling edge, because its
rising edge is the opening edge itself. The stage delays are scaled to 10 ns,
which the loop trims them to. The model then prints ``inl_lsb`` over all 128
codes, and a whole-circuit run at code 64 from its own coarse run, run beside
the block run, gives ``agreement_lsb``. The bench also prints the terms of the step to code 33 and the
odd-even term.

Run C gave these figures (model, from block runs on the extracted core, and the
code-64 width of the whole circuit).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - INL, all 128 codes (LSB)
     - 0.289
     - 0.110
     - 0.314
   * - width at code 64, model and transistors (ps)
     - 9949.2, 9933.5
     - 10145.3, 10135.5
     - 9859.4, 9850.6
   * - agreement (LSB)
     - 0.103
     - 0.064
     - 0.058
   * - LSB and offset of the model (ps)
     - 151.51, 231.6
     - 151.51, 444.3
     - 151.51, 139.9
   * - odd-even term (LSB)
     - 0.282
     - 0.087
     - 0.314
   * - step from code 32 to 33, DNL (LSB)
     - -0.282
     - -0.051
     - -0.326
   * - of which stage rise against fall
     - -0.008
     - +0.017
     - -0.071
   * - of which stage 0 link
     - +0.022
     - +0.026
     - +0.018
   * - of which close path rise against fall
     - -0.273
     - -0.096
     - -0.245
   * - of which tap 0 against tap 32
     - -0.024
     - +0.001
     - -0.027
   * - selected A buffer, rising and falling tap (ps)
     - 270.9, 250.4
     - 307.3, 340.6
     - 238.5, 208.3

Nearly all of the odd-even term is the close path's rise and fall difference: at
tt the tap path to the mux output rises in about 590 ps and falls in about 553
ps, and about 20 ps of that difference is the selected A buffer. This is the term
that R19 of the design review names, and it is taken up with the DNL in
mismatch. The model leaves out the vctrl ripple and the mismatch terms of the
error budget, because its block run holds vctrl fixed at one seed. Its logic
clock is ``b0`` plus the B buffer's delay, while the circuit's clk0 follows the
pulser's clock driver about 200 ps later, which moves the arm windows but no
width.

The planted mux fault exchanges the inputs of slots 1 and 3 of mux group 1 (taps
7 and 9) behind their tap drivers. Every close stays inside its arm window, and
codes 7, 9, 40, 42, 73, 75, 106 and 108 move by 2 LSB, so the model's INL rose to
2.273 LSB at tt in run C, before the tap drivers, and to 2.018 LSB with them (run
T5, the model bench at tt on a patched copy).

Tap path
--------

A closing edge leaves its ring node through the tap's A buffer and tap driver,
passes the transmission-gate tree and the mux output inverter, and reaches the
pulser. Consecutive codes close on edges of opposite direction, so a difference
between the path's rising and falling delay alternates with the code and
appears in full as the odd-even term of the widths. The A buffer reads the slow
ring node through a threshold that moves against the node's midpoint from corner
to corner. With a tap driver as its only gate load, its rising tap edge takes
about 19 ps longer than its falling one at tt and 23 ps longer at ff_hot, but
22 ps less at ss_cold. No sizing of the stages behind it balances all three
corners.

The pulser therefore repeats the tap path with every stage carrying the opposite
edge (the mirror). ``mout`` drives a unit inverter and then a copy of the ring
stage on ``vbp`` and ``vbn``, whose node rises when the selected ring node falls.
That stage's own A buffer reads its node with a tap's load (8 fF and a tap
driver), and a copy of the tap driver drives a copy of the selected branch of the
tree (one on gate at each level and five off gates on each node) into a copy of
the mux output inverter. For either direction of the closing edge, each of
these stages then passes one rising and one falling edge, so their differences
between pull-up and pull-down cancel at every corner, and the mirror's ring stage
follows the ring's starving currents. The unit inverter and the ring stage have
no partner, and their own difference remains. The mirror's stage node therefore
carries no next stage. Loaded as a ring node is, the stage's own rise and fall
difference reached about 25 ps at ss_cold and ff_hot, and the lighter node
roughly halves it.

The mirror moves the offset from 232 to 767 ps at tt and from 444 to 1212 ps at
ss_cold. The model bench's block run opens each arm window 2 ns ahead of its edge
and closes it 2 ns after, because the close path at ss_cold takes about 1.9 ns
from the ring node to the closing detector.

These are the model bench's figures (``signoff sim signoff/dator.toml model
--corner CORNER``) before the change (run C) and after it (runs T1 to T3, on
commit "Leave the next-stage load off the mirror's ring stage node, and widen
the model bench's arm windows for the longer close path", whose circuit later
commits keep).

.. list-table::
   :header-rows: 1

   * - Figure (model, from block runs on the extracted core)
     - tt, C and T1
     - ss_cold, C and T2
     - ff_hot, C and T3
   * - odd-even term (LSB)
     - 0.282, 0.006
     - 0.087, -0.007
     - 0.314, -0.012
   * - INL, all 128 codes (LSB)
     - 0.289, 0.024
     - 0.110, 0.019
     - 0.314, 0.029
   * - agreement with the transistors at code 64 (LSB)
     - 0.103, 0.005
     - 0.064, 0.029
     - 0.058, 0.008
   * - close path rise against fall, step to code 33 (LSB)
     - -0.273, +0.003
     - -0.096, -0.012
     - -0.245, +0.085
   * - A buffer, rising and falling tap (ps)
     - 270.9, 250.4 and 189.7, 171.1
     - 307.3, 340.6 and 212.0, 234.2
     - 238.5, 208.3 and 153.8, 131.1
   * - pulser, rising and falling tap (ps), T runs
     - 984.9, 999.0
     - 1536.4, 1505.3
     - 720.1, 762.0
   * - offset of the model (ps)
     - 231.6, 767.1
     - 444.3, 1212.0
     - 139.9, 546.4

At ff_hot the close path's rise and fall difference of +0.085 LSB (falling tap
later) offsets most of the ring's own stage asymmetry (-0.071 LSB), so the
odd-even term stays small there too. The A buffer's own difference is unchanged
in kind (the mirror cancels it rather than removing it), and it is smaller than
in run C because a tap driver is its only gate. The power bench at tt gave
360.6 µW of analog power against 329.5 µW in run C (run T4, ``signoff sim
signoff/dator.toml power --corner tt`` with the same circuit), for the 33 tap
drivers and the mirror.

On the whole circuit the DNL of codes 16 to 50 is 0.143, 0.193 and 0.141 LSB at
tt, ss_cold and ff_hot without mismatch (run T8), against 0.362, 0.174 and
0.371 LSB in run C, and the 21-code sweep has no bad pulse at any corner, with an
INL of 0.093, 0.171 and 0.152 LSB (run T7, 0.353, 0.143 and 0.387 in run C). At
ss_cold, where run C's odd-even term was already small, the DNL and the sweep's
INL rose a little, and what sets them there has not been split yet.

DNL in mismatch
---------------

The four fixed-seed samples at tt were run with the circuit before the tap path's
tap drivers and mirror, and with trtol 1 in the measured run (run D3). Every
sample was locked in its window, which two of them were not with ``xtrtol=7``
(run C). Each sample's 34 steps split into an odd-even part, half the difference
of the mean steps to odd and to even codes, and the rest, whose standard
deviation is given.

.. list-table::
   :header-rows: 1

   * - Sample
     - vctrl at lock (V)
     - DNL (LSB), worst code
     - Odd-even part (LSB)
     - Rest, sigma (LSB)
     - Frame period spread (ps)
   * - 1
     - 0.278
     - 0.758 (26)
     - -0.267
     - 0.156
     - 11.0
   * - 2
     - 0.282
     - 0.660 (37)
     - -0.373
     - 0.140
     - 9.5
   * - 3
     - 0.325
     - 0.569 (27)
     - -0.329
     - 0.099
     - 9.9
   * - 4
     - 0.308
     - 0.344 (29)
     - -0.075
     - 0.135
     - 8.3

The odd-even part is the tap path's rise and fall difference of the nominal
circuit (about -0.29 LSB at tt, Tap path) moved by each sample's own mismatch,
and the rest is the step sigma of the ring and the tap path together. Taking each
width back to a 10 ns period moved the DNL by -0.015 to +0.004 LSB, so the loop's
share is small against both. The tap path's drivers and mirror remove the nominal
odd-even part, which leaves the sample's own part and the step sigma. Each
sample's split with the new tap path is in Error split (run J).

Error split
-----------

The DNL bench's steps of run J at each corner and in each mismatch sample, split
as above into an odd-even part and the rest, beside the loop's share (the spread
of the frame periods and the DNL with each width taken back to a 10 ns period)
and the model's odd-even term from the block runs of the same corner. The ring's
own part in mismatch and the tap path's part per sample have not been split yet.

.. list-table::
   :header-rows: 1

   * - Run J
     - DNL (LSB), worst code
     - Odd-even part (LSB)
     - Rest, sigma (LSB)
     - Frame period spread (ps)
     - DNL at a 10 ns period (LSB)
     - Model odd-even term (LSB)
   * - tt
     - 0.042 (18)
     - +0.012
     - 0.018
     - 6.8
     - 0.045
     - +0.008
   * - ss_cold
     - 0.155 (32)
     - +0.070
     - 0.042
     - 15.4
     - 0.135
     - -0.006
   * - ff_hot
     - 0.082 (34)
     - +0.042
     - 0.023
     - 7.3
     - 0.074
     - -0.012
   * - sample 1, vctrl 0.277 V
     - 0.377 (26)
     - -0.077
     - 0.101
     - 5.8
     - 0.373
     -
   * - sample 2, vctrl 0.281 V
     - 0.259 (38)
     - -0.122
     - 0.089
     - 8.0
     - 0.250
     -
   * - sample 3, vctrl 0.324 V
     - 0.261 (18)
     - -0.061
     - 0.092
     - 8.8
     - 0.250
     -
   * - sample 4, vctrl 0.308 V
     - 0.341 (20)
     - +0.125
     - 0.088
     - 6.6
     - 0.336
     -

At the nominal corners the odd-even part on transistors is small, and at ss_cold
it is larger than the model's, which points at the B tap's skew there
(``tap_skew_ss_cold``) or the loop, whose frame periods spread twice as far as at
the other corners. In mismatch the rest, 0.088 to 0.101 LSB sigma, is over the
0.08 LSB aimed at, and the odd-even part moves from -0.122 to +0.125 LSB with the
sample, as the mirror's own mismatch predicts (Mismatch of the tap path).

Mismatch of the tap path
------------------------

The delay of each device of tap 7's path was found against its threshold at tt,
with a source of one sigma in series with its gate (3.9 mV over the square root
of W·L in µm² for NMOS, 2.2 mV for PMOS), in block runs of ring, bias, mux and
pulser with tap 7 held selected. These runs were made while designing and are not
a bench of the project.

.. list-table::
   :header-rows: 1

   * - Device
     - Sigma (mV)
     - Close delay, rising tap (ps)
     - Close delay, falling tap (ps)
   * - A buffer NMOS, 0.24/0.13 µm
     - 22.1
     - 0
     - 10.0
   * - A buffer PMOS, 0.42/0.13 µm
     - 9.4
     - 4.6
     - 0
   * - tap driver NMOS, 0.5/0.13 µm
     - 15.3
     - 5.3
     - 0
   * - tap driver PMOS, 1.0/0.13 µm
     - 6.1
     - 0
     - 1.7
   * - tap and group gates, 0.5/0.13 and 1.0/0.13 µm
     - 15.3, 6.1
     - under 0.1
     - under 0.1

A step closes on one rising and one falling tap edge of two different taps, so
these give a step sigma of about 12.3 ps (0.081 LSB) from the tap path's
thresholds alone, against 12 ps, before the current factor and the absolute
width and length terms, which were not simulated. The A buffer's NMOS sets most
of it. That device belongs to the ring stage, so it can only grow together with
the B buffer and the drawn stage, which slows the ring. That is still open.

The mirror carries a copy of the same devices for every code, so its own
mismatch shifts every rising close against every falling one in a sample. With
the figures above that term has a sigma of about 12 ps in the close path's
difference, or about 0.08 LSB in the odd-even term. The mirror's devices cannot be
made larger alone, because they must stay copies of the tap path's.

Benches that start locked
-------------------------

The sweep, DNL, toggle and power benches, and the model bench's run at code 64,
start with the loop locked, and their measured window opens 2.5 frames (100 ns)
after the ring's release. Each is a command bench, ``benches/settled.py``, that
runs the bench's own deck in ngspice with the same models, seed and netlist for
every step, so a mismatch sample draws the same devices in every run.

1. At a nominal corner the measured run starts straight from the bench's own
   table, two constants a corner at the top of its deck: the filter preset
   ``vpreset``, which ``benches/preset.spice`` puts on both filter capacitors,
   and the reference shift ``ref_shift_table``, by which the fixture moves every
   reference edge after the release. Each table holds a start after which the
   bench's measured run, with the bench's own step control, was locked (runs E,
   V1, V2 and V3). If the measured run is not locked in its window, the bench
   runs the coarse run of step 3 from its table and the measured run again.
2. A mismatch sample can lock 25 mV from the table voltage, so it first finds
   its own lock voltage in a forced run: the whole circuit's deck with
   ``vctrl`` held 30 mV under the table voltage until 235 ns and 10 mV over it
   until 300 ns, about 60 ns of ring at each level. The frequency of the last two
   periods at each level, taken as linear in ``vctrl``, gives the ``vctrl`` of a
   10 ns period. Only the whole circuit's deck can give it, because ngspice draws
   each device's mismatch in the order of the deck (Design failures, A
   ring-and-bias search for a mismatch sample's start). At tt the forced run
   found 0.3003 V where the coarse run had locked at 0.3001 V, and 0.3258 V in
   sample 3, which had locked at 0.3252 V (run H1, trtol 7 in both). The coarse
   run then starts at that voltage plus 7.2 mV, the filter's loss while ``en``
   is low less the first comparison's kick (6.8 to 7.6 mV in runs V1 and E).
3. The coarse run stops at 440 ns. It must be locked over its last 120 ns. If
   it is not, a further coarse run starts from the filter voltages at its end
   with the same shift, up to three runs in all. A run that is locked at its end
   but ran more than 30 ps a period off 10 ns over its first periods started too
   far from its lock voltage for its early phase to hold, so a further run starts
   from its locked voltages and shift too. If the last run is not locked at its
   end, the last locked run gives the start.
4. The measured run after a coarse run starts both capacitors at the coarse
   run's locked voltages, plus what the coarse run lost before the release, less
   the kick of the first comparison. It moves the reference edges after the
   release by the coarse run's shift plus the phase error that the coarse run
   showed at its third ring edge, less the drift that the coarse run's early
   frequency error built up by then, so the ring runs at its locked phase from
   the first comparisons on.

The shift is needed because the ring's first tap-0 edge comes about 0.78 ns after
the reference edge that releases it (logic clock-to-output, the hold path and one
stage), while the locked phase is a few hundred picoseconds the other way. That
first comparison is a UP pulse of 1.1 to 1.7 ns, which leaves about 0.85 mV more
on the filter than a locked cycle does. Left in, it raised the ring frequency by
about 0.17% at ff_hot, and the phase swung 79 ps (DNL bench) and 112 ps (toggle
bench) in the measured window before the loop took it out (run F). The kick is
measured in the coarse run as the change, over the first reference period, of the
voltage that C1 and C2 settle to, and is taken off the preset.

A bench starts only from the constants in its own files and from the runs that it
makes at its own corner and seed, so a mismatch sample finds its own lock voltage.
No result of an earlier run is read. A bench that ran a coarse run leaves its
starting point in its run folder (``start.json``) for the reader, and prints it
(``release_delay_ps``, ``locked_phase_ps``, ``ref_shift_ps``, ``hold_drop_v``,
``kick_v``, ``early_drift_ps`` and the filter voltages) with its own figures.
Every bench prints ``coarse_runs``, which is 0 for a start from the table, and a
sample prints ``forced_vctrl_v``.

Every such bench fails if its last coarse run is not locked at its end, or if the
loop is not locked over the measured window (every ring period within 10 ns ±
20 ps, the phase within 75 ps of its final value). A table that no longer fits
the circuit therefore costs a coarse run and a second measured run, and never a
figure. The tables must be found again when the circuit changes, from the
``start.json`` of a run that needed its coarse run.

The DNL bench also prints the loop's share of its figure. Every code of the
window closes within the first ring period of its frame, so the bench takes that
period from ``b0`` for each code and prints the spread of those periods
(``frame_period_spread_ps``) and the DNL with each width taken back to a 10 ns
period, by code times the period error over 66 (``dnl_period_corrected_lsb``).

The ring period is not the same in the four periods of a frame. A run of the
power bench's deck at tt with the lap controller's lines, the bias rails and the
filter probed (run D4) gives, from the frame's opening on, about -4, +2, +2 to
+14 and -2 to -6 ps, repeated in every frame at a constant code. vctrl follows
the same pattern within 0.4 mV, lowest in the third period and highest in the
fourth, where ``force_low`` pulses and ``arm_open`` rises. The codes of the DNL
window all close in the first period, so the pattern enters their widths as a
common gain and leaves the DNL alone, but it takes about half of the lock check's
20 ps in every run.

Simulator settings
------------------

ngspice cuts its truncation-error tolerance (trtol) from 7 to 1 when a deck holds
XSPICE devices, as every whole-circuit deck does through the co-simulated lap
controller, and ``xtrtol=7`` restores trtol 7, which halves a run. The DNL,
sweep, toggle and model benches keep trtol 1 in every run. The lock and power
benches set ``xtrtol=7`` in their decks, because their figures move by less than
a tenth of their margin with it (below). Every run of a bench, forced, coarse or
measured, uses the bench's one setting, because the two settings lock up to
2.5 mV apart (Design failures, Coarse and measured runs with different step
control).

The setting was chosen on the DNL bench, whose steps are the smallest figure that
the simulator must resolve. One start at tt and one at ss_cold (the DNL bench's
own coarse runs, run D1 at tt and run D2 at ss_cold) fed the measured run under
five settings, and each step from code 16 to 50 was compared with a run at
reltol=1e-4 and trap from the same start. A second reference with gear agrees
with it within 0.002 LSB rms at tt, so the reference is converged. It was not run
at ss_cold. The table gives
the rms and the largest difference over the 34 steps, and the CPU time of each
run with up to sixteen runs sharing the eight cores.

.. list-table::
   :header-rows: 1

   * - Setting
     - tt, rms and largest (LSB)
     - ss_cold, rms and largest (LSB)
     - DNL at tt and ss_cold (LSB)
     - CPU s at tt
   * - trap, reltol=1e-4 (reference)
     - 0
     - 0
     - 0.297, 0.099
     - 2139
   * - gear, trtol 1 (adopted)
     - 0.011, 0.041
     - 0.022, 0.043
     - 0.306, 0.124
     - 1281
   * - trap, trtol 1
     - 0.020, 0.035
     - 0.049, 0.112
     - 0.315, 0.128
     - 765
   * - gear, xtrtol=7 (used before)
     - 0.033, 0.082
     - 0.052, 0.106
     - 0.362, 0.174
     - not timed
   * - trap, xtrtol=7
     - 0.042, 0.091
     -
     - 0.369
     - 623

Gear with trtol 1 comes within 0.011 LSB rms of the reference at tt and 0.022 at
ss_cold, where taking each width back to a 10 ns period, which removes the
loop's slow settling in both runs, leaves 0.018. With ``xtrtol=7`` the steps
moved by up to 0.1 LSB and the DNL read 0.06 to 0.08 LSB high. The setting also
showed in the loop: the spread of the frame periods in the DNL window was
21.4 ps with ``xtrtol=7`` against 9.2 ps with trtol 1 at tt, and two mismatch
samples failed the lock check (a period 22.1 and 21.7 ps off 10 ns) only with
``xtrtol=7``.

The other benches were compared at tt from the starts of run E, whose measured
runs kept trtol 1, by their measured runs with ``xtrtol=7`` from the same start
(runs H1 and H2). A figure may move by a tenth of its margin at most.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - trtol 1 (run E)
     - ``xtrtol=7``
     - Tenth of the margin
     - Setting kept
   * - lock time (µs)
     - 1.1919
     - 1.1819
     - 0.081
     - ``xtrtol=7``
   * - start-up time (ns)
     - 6.411
     - 6.391
     - 9.36
     - ``xtrtol=7``
   * - analog power (µW)
     - 358.89
     - 360.61
     - 4.11
     - ``xtrtol=7``
   * - sweep LSB (ps)
     - 151.518
     - 151.484
     - 0.45
     - trtol 1
   * - sweep INL (LSB)
     - 0.076
     - 0.178
     - 0.092
     - trtol 1
   * - toggle, first pulse error (LSB)
     - 0.037
     - 0.110
     - 0.046
     - trtol 1
   * - width at code 64 against the model (ps)
     - 10453.9
     - 10465.8
     - 6.5
     - trtol 1

The sweep's INL, the toggle bench's first pulse and the model bench's width at
code 64 move by more than a tenth of their margin, so those benches keep trtol 1.
The lock run starts from a discharged filter and needs no start.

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
     - 17
   * - pfd
     - 64
   * - cp
     - 52
   * - lpf
     - 0
   * - mux
     - 176
   * - pulser, with its mirror's ring stage
     - 99
   * - Total
     - 707

The benches add nine kit buffers (36 transistors) on ``en``, ``oe`` and ``code``.

Simulation cost
---------------

Each bench prints the CPU seconds of its own ngspice runs (``*_cpu_s``). The table
gives them for run J, in CPU minutes, with up to sixteen runs sharing the eight
cores. No bench at a nominal corner needed a coarse run there, and every mismatch
sample needed one.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Step control
     - tt
     - ss_cold
     - ff_hot
   * - dnl, measured from the table
     - 1.73 µs
     - trtol 1
     - 42.2
     - 33.6
     - 47.7
   * - dnl, mismatch samples 1 to 4: forced, coarse and measured
     - 0.30 + 0.44 + 1.73 µs
     - trtol 1
     - 5.0 to 5.5 + 8.1 to 8.3 + 39.6 to 40.4
     -
     -
   * - sweep, measured from the table
     - 1.17 µs
     - trtol 1
     - 27.2
     - 21.5
     - 30.7
   * - toggle, measured from the table
     - 0.81 µs
     - trtol 1
     - 17.7
     - 14.5
     - 20.4
   * - lock, from a discharged filter
     - 1.8 µs
     - trtol 7
     - 19.3
     - 17.8
     - 20.2
   * - power, measured from the table
     - 0.65 µs
     - trtol 7
     - 6.5
     -
     -
   * - model: search, blocks, code 64 from the table
     - 0.09, 0.39 and 0.41 µs
     - trtol 7, 7 and 1
     - 0.7 + 10.5 + 8.2
     - 0.7 + 9.4 + 7.0
     - 0.7 + 10.9 + 8.9

Run J took 94.2 minutes (5654 s) on eight cores on a clean clone with nothing else
on the machine, and about 653 CPU minutes (the machine's user and system time
over the run). The rows of ``signoff/dator.toml`` took 84.9 minutes, and the planted
faults, which signoff runs after every row, 8.9 minutes: the model bench at three
corners for the mux fault, and the power bench for the power fault. The last rows
to finish were the DNL bench's mismatch samples, each about 53 CPU minutes long.

The machine of run J was slower than that of run E: run E's coarse deck of the
sweep at tt took 300 CPU seconds on it against 172 in run E, and the spec check of
the core configuration 113 s against 76 s. With the changes of run J (Design
failures, CI past its two hours) the whole run cost about 650 CPU minutes on the
slower machine, where run E's 556 would have cost about 970 by that ratio.

Earlier attempts cut the time: ``xtrtol=7`` in every run (about half of each run,
now kept only where a figure allows it), stored starts (about 120 CPU minutes,
withdrawn because they are a cache), the two configurations side by side (about
4 minutes), two runs a core so that the longest chains start at once, a 200 ps
step cap, which saved only 5% on a DNL run and was not adopted, and the model
bench's code-64 run beside its block run. A 200 ps step cap saved 6% of a coarse
run with ``xtrtol=7`` at ff_hot (run H1), because the step is set by the circuit's
edges and not by the cap. The next steps would be ``xtrtol=7`` for the sweep away
from tt, where its INL is no row, and dropping the spare frame at the end of each
measured run.

Ring and bias sweep
-------------------

``make kvco`` runs ``benches/kvco.sp`` at each corner, with the ring held, released
and swept over vctrl from 0 to 0.8 V in 0.1 V steps, and ideal 5 µA sinks standing
in for the pump's ``imin`` and ``ils``. ``make crossings`` runs it at the crossed
corners of ``benches/crossings.toml``. Runs of ``signoff sim`` on the schematic
with the wire estimate.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss, 1.08 V, 125 C
     - ss, 1.32 V, -40 C
     - ff, 1.08 V, -40 C
     - ff, 1.08 V, 125 C
   * - Ring at vctrl 0 V (MHz)
     - 50.3
     - 36.8
     - 56.2
     - 42.1
     - 45.6
     - 54.0
     - 56.8
   * - vctrl at 100 MHz (V)
     - 0.283
     - 0.405
     - 0.280
     - 0.641
     - 0.256
     - 0.203
     - 0.316
   * - Kvco at lock (MHz/V)
     - 198
     - 120
     - 188
     - 53
     - 243
     - 248
     - 157
   * - itrack at lock (µA)
     - 2.66
     - 2.87
     - 3.35
     - 2.98
     - 2.56
     - 2.71
     - 2.87
   * - Stage rise against fall, ring node and B tap (ps)
     - 0.4, -6.7
     - 9.0, 50.6
     - -22.6, -32.9
     - 10.8, 36.4
     - 4.6, 9.8
     - 0.0, 3.6
     - -10.9, -11.2
   * - Ring and bias power (µW)
     - 141.3, 105.2
     - 113.1, 133.1
     - 197.9, 103.1
     - 113.5, 115.1
     - 168.4, 127.5
     - 115.1, 92.0
     - 121.8, 81.4

tt with rppd and cap_cmim at wcs and at bcs gives the tt figures exactly, because
the ring and bias hold no rppd or cap_cmim. An .ac run of the bias with the held
ring as load (``benches/biaspole.sp``) puts the converter, ``vbn`` and ``vbp``
poles between 119 and 465 MHz at tt, ss_cold and ff_hot, the lowest being
``vbp`` at ff_hot. The replica diodes have 0.28 to 0.58 mS, just under the 0.3 mS
aim at ff_hot.

Loop
----

The loop bench (``benches/loop.py``) searches the vctrl that gives a 10 ns
period, steps it by 4 mV for the dynamic Kvco, fits a delay to the period's
response (the bias poles and the ring's own averaging), runs the pump at the
locked vctrl, takes the filter's impedance from an .ac run and adds the
half-period sampling delay. The dump follower's loop is opened in a copy of the
pump. Runs of ``signoff sim`` at each corner (run CI) and crossing (run X), with
the extracted ring and bias and the schematic pump and filter.

.. list-table::
   :header-rows: 1

   * - Corner
     - vctrl at lock (V)
     - Kvco (MHz/V)
     - Icp (µA)
     - Icp·Kvco against tt
     - Crossover (MHz)
     - Phase margin (deg)
     - Follower margin (deg)
   * - tt
     - 0.300
     - 326
     - 6.69
     - 0
     - 5.16
     - 57.7
     - 86.4
   * - ss_cold
     - 0.365
     - 247
     - 7.50
     - -15%
     - 4.75
     - 59.3
     - 86.5
   * - ff_hot
     - 0.313
     - 371
     - 6.00
     - +2%
     - 4.88
     - 52.6
     - 86.4
   * - ss, 1.08 V, 125 C
     - 0.479
     - 146
     - 6.22
     - -58%
     - 2.51
     - 58.0
     - 86.6
   * - ss, 1.32 V, -40 C
     - 0.278
     - 367
     - 7.49
     - +26%
     - 6.86
     - 52.3
     - 87.0
   * - ff, 1.08 V, -40 C
     - 0.255
     - 472
     - 7.28
     - +57%
     - 7.14
     - 51.1
     - 86.0
   * - ff, 1.08 V, 125 C
     - 0.325
     - 299
     - 5.69
     - -22%
     - 3.83
     - 52.8
     - 86.1
   * - tt, passives wcs
     - 0.309
     - 346
     - 6.13
     - -3%
     - 5.42
     - 56.4
     - 86.8
   * - tt, passives bcs
     - 0.290
     - 326
     - 7.41
     - +11%
     - 5.21
     - 55.2
     - 86.0

Both margins hold at every corner and crossing. Icp·Kvco at tt is 2183
µA·MHz/V, against 2064 with the schematic ring and bias, because ``itrack`` was cut
to 0.78 µA to offset the higher Kvco (326 MHz/V) of the bias centred on the
extracted ring. It stays within 30% of tt at ss_cold, ff_hot and four crossings, but
not at ss with 1.08 V and 125 C (-58%) or at ff with 1.08 V and -40 C (+57%).
There Kvco alone is 55% under and 45% over that at tt, and the reference's share
of the pump current alone would leave them at -59% and +47% (DC sweeps of the
extracted bias, outside the benches), so no size of ``MT`` brings them within
30%. The pump's power was last measured with the schematic ring and bias
(45.8 µW at tt, operating point at 0.28 V), with about 50% more pump current
than now.

Crossed corners
---------------

``make crossings`` runs the ring and bias sweep and the loop bench at the four
crossings of process, supply and temperature and at tt with the passives at both
ends. The loop table above holds the loop bench's figures on the extracted ring
and bias, and the ring and bias sweep table still holds the schematic's. What
failed there:

- ss with 1.08 V and 125 C: vctrl at lock is 0.479 V, inside the 0.5 V planned
  as the pump's range at 1.08 V, but Kvco falls to 146 MHz/V and Icp·Kvco to 42%
  of tt. The loop stays stable (58.0 degrees), with a 2.51 MHz crossover.
- ff with 1.08 V and -40 C: vctrl at lock is 0.255 V, just inside the planned
  0.25 V, but Kvco rises to 472 MHz/V and Icp·Kvco to 157% of tt. The phase
  margin is 51.1 degrees.
- The B-tap rise and fall differ by 43.7 ps at ss_cold on the drawn ring (run B2)
  and by 11 to 25 ps at the crossings (run X), against 15 ps that the DNL budget
  allows.

The square-law converter follows mobility, so it is strongest cold and at ff,
while the ring needs more current at ss and low supply. Centring the converter
on the extracted ring brought every lock voltage into 0.255 to 0.479 V, but Kvco
still spans 146 to 472 MHz/V over the crossings while the pump current spans
5.46 to 7.32 µA. A converter gain that rises at ss and low supply
(threshold-referenced, for example) is still needed. These cases stay open in
``signoff/pending``.

The model bench at the crossings on the present tap path (run K, ``signoff sim
benches/crossings.toml model`` at each crossing) gives a model odd-even term of
+0.012 LSB at ss with 1.32 V and -40 C, +0.001 at ff with 1.08 V and -40 C, -0.019
at ff with 1.08 V and 125 C and +0.008 at tt with either end of the passives,
within the 0.15 LSB aimed at, with model INL 0.023 to 0.030 LSB and agreement
0.088 to 0.116 LSB. At ss with 1.08 V and 125 C its run at code 64 gave no
figure: the table start is tt's there, and three coarse runs did not lock (the
last with a period 30.8 ps off 10 ns), so that crossing has no model figure yet.

A second pass on the ring sizes tried to centre the skew at every corner. A
longer ``MRN`` (0.3 µm) removes the channel-length modulation that gives the
ring node its -22 ps at ff_hot, and with the switches and tap buffers resized it
brought the ring node and the B tap within 10.5 ps at tt, ss_cold and ff_hot.
But at ss with 1.08 V and 125 C ``vbp`` then starves the PMOS side and the ring
tops out at 95 MHz, at ff_hot the ``vbp`` pole falls to 98 MHz, and ff with
1.08 V and -40 C shows -24 ps at the B tap. No single ``MRN`` met both ends
(0.2 µm brought back -39 ps at ff_hot), so the first pass's sizes stay. The tap
skew is the ring node's plus twice the buffer's own fall-minus-rise delay, which
grows with the imbalance of the ring node's slopes and moves about 8 ps for every
0.01 µm of the buffer's P/N ratio, so a ratio alone cannot centre every corner.

Open rows
---------

Each open row is listed in ``signoff/pending`` with its reason. The attempts on
the rows that are built but unmet:

Benches that start locked, in mismatch (row dnl_mismatch)
   Attempt 1, the first circuit: the filter preset from a table and eight frames
   of settling. Locked in the window at tt only. Attempt 2 (run F): a coarse run
   of the same deck, then the measured run from its filter voltages with the
   reference aligned to the ring, the window 2.5 frames after the release. The
   sweep was locked at every corner, and the DNL and toggle benches at tt and
   ss_cold, but at ff_hot the phase swung 79.0 and 112 ps in the window, and
   mismatch samples 1, 3 and 4 were not locked. Attempt 3 (run G): the kick of
   the first comparison taken off the preset, the early drift taken off the
   shift, and up to three coarse runs. The DNL and toggle benches are now locked
   at every corner (DNL 0.332, 0.255 and 0.270 LSB, first pulse 0.039, 0.107 and
   0.090 LSB), and every mismatch sample's coarse runs end locked. Sample 4 is
   locked in its window and its DNL is 0.866 LSB at code 34, the first step of
   the second lap. Samples 1, 2 and 3 are not locked in their windows (a tap-0
   period 22.5, 20.1 and 24.3 ps off 10 ns, and the phase moving 83.3 and
   82.6 ps in samples 1 and 3).
   In the samples that fail, the phase stays within about 50 ps, but the tap-0
   period moves by up to 25 ps from one cycle to the next in a pattern that
   repeats every frame. A run of the same circuit with 480 ns coarse runs gave
   sample 4 a DNL of 0.742 LSB (code 34, the first step of the second lap, and
   0.570 at code 22) with the loop locked in its window, a figure of the
   circuit rather than of the bench. It points at mismatch in the ring and tap
   paths well beyond the 6 ps a stage that the sizing assumed, which has not yet
   been split by block.
   Attempt 4 (runs W and CI, drawn core): the pump's switch drives aligned and
   ``b0`` buffered into the pulser, which halved the phase wander at tt in the
   schematic (run P2), and a coarse run that locked far from its start runs
   again from its end. On the schematic the extra run alone did not lock sample
   1 (its third coarse run ended with a period 20.9 ps off 10 ns). On the drawn
   core, samples 1 and 3 needed two coarse runs and samples 2 and 4 three
   (run W). From those starts every sample is locked in its measured window, and
   the DNL is 0.715, 0.672, 0.608 and 0.401 LSB in samples 1 to 4, worst at codes
   26, 37, 27 and 42 (run CI). Sample 4 meets the row, and the other three miss
   it at steps inside a lap, not at the lap boundary, which points at stage and
   tap-buffer mismatch. Splitting it by block, and larger starving devices and
   tap buffers, are the next attempts.
   Attempt 5 (run C): no stored starts, and 440 ns coarse runs from the corner's
   table. Every sample needed three coarse runs. Samples 3 and 4 are locked in
   their windows with 0.629 LSB (code 27) and 0.353 LSB (code 29). Samples 1 and
   2 ended their third coarse run locked but were not locked in their measured
   windows, with a ring period 22.1 and 21.7 ps off 10 ns, so they gave no
   figure. The model (run C) puts an odd-even term of 0.282 LSB at tt into the
   close path alone, so the tap path's rise and fall difference comes first.
   Attempt 6 (runs D3, E and V1): trtol 1 in the measured runs put every sample
   of the old tap path in its window (0.758, 0.660, 0.569 and 0.344 LSB, run D3).
   The tap drivers and the pulser's mirror then brought samples 2, 3 and 4 to
   0.263 (code 38), 0.262 (code 18) and 0.336 LSB (code 20) in run E, with
   odd-even parts of -0.118, -0.058 and +0.123 LSB and a rest of 0.085 to 0.092
   LSB sigma. Sample 1 gave no figure in run E, because its third coarse run
   still set ``xtrtol=7`` (Design failures, Coarse and measured runs with
   different step control). Run V1, with the coarse runs at trtol 1, gave
   0.045 LSB at tt from one coarse run, and 0.387 LSB (code 26) and 0.254 LSB (code 27) in samples 1 and 2, with
   odd-even parts of -0.076 and -0.119 LSB and a rest of 0.102 and 0.088 LSB
   sigma. Run J, with each sample's start from a forced run and one coarse run,
   gives all four in one run: 0.377 (code 26), 0.259 (code 38), 0.261 (code 18)
   and 0.341 LSB (code 20), so the row is met (Error split).

The extracted core in the whole circuit (done)
   Attempt 1 (run K): the whole-circuit benches kept the schematic ring with its
   3 fF estimate, because the extracted ring runs about 20% faster and its lock
   voltage would have been 0.196, 0.300 and 0.175 V at tt, ss_cold and ff_hot.
   Attempt 2 (runs B and P): a replica bias centred on the drawn ring put vctrl
   at lock between 0.255 and 0.479 V at every corner and crossing, but Icp·Kvco
   rose 39% at tt, and the whole-circuit coarse runs at tt and ff_hot and in two
   mismatch samples failed the lock check, with tap-0 periods 20 to 30 ps off
   10 ns in a pattern that repeats every frame. Attempt 3 (runs B2, P2 and W):
   a long ``itrack`` copy brings Icp·Kvco back to the schematic loop's (Design
   failures, Pump gain on the drawn ring), and the frame pattern was traced to
   the pump's switch drives and to the load on ``b0`` (Design failures, Pump
   switch halves driven out of step, Select change during the comparison, Load
   of b0 that follows the pulser's state). With both, every coarse run at the
   three corners locked in its first run, and every row at tt, ss_cold and
   ff_hot holds on the drawn core (run W). ``signoff/dator.toml`` gives ring and
   bias their layouts.

Icp times Kvco at the crossed corners
   Attempt 1: a fixed pump current, 81 against 191 MHz/V Kvco (first circuit).
   Attempt 2: the pump follows the ring's control current through ``itrack``,
   with a 2.5 µA share from the reference, within 3% at ff_hot but 36% under tt
   at ss_cold and 76% under at ss with 1.08 V and 125 C, because the converter's
   gain falls there and the pump follows the current, not the gain. Attempt 3
   (this circuit, runs B2 and W): the bias centred on the drawn ring and a long
   ``itrack`` copy whose share rises at ss_cold and falls at ff_hot. Icp·Kvco is
   now -15% at ss_cold and +2% at ff_hot, but -58% at ss with 1.08 V and 125 C
   and +57% at ff with 1.08 V and -40 C (run X), where Kvco alone is 55% under and 45%
   over tt. A converter whose gain rises at ss and low supply is still needed.

Lock-voltage spread of the replica bias
   Attempt 1, a trial of the replica bias that was not merged: each device's
   share of the lock-voltage sigma was found from DC operating points of the
   schematic bias, moving one device's threshold, current factor, width and
   length at a time against the kit's mismatch model. At tt the ``vbn`` diode
   ``MDN`` (one finger of the stage's starving NMOS) gives 16.1 mV, the residual
   diode ``MSD`` 12.7, the converter's zero-volt copy ``MC2`` 9.8, the ``vbp``
   branch sink ``MRN`` 8.2 and the converter ``MC`` 7.2, 26.7 mV in squares
   (34.4 mV at ss with 1.08 V and 125 C). A DC Monte Carlo of 200 copies of the
   extracted bias gave 27.5 mV. A converter of 0.7/1.8 µm, a residual mirror of
   1.6/0.8 µm and a three-finger ``vbn`` diode brought the sum to 14.6 mV, and
   the spread of the core bench's vctrl over eight samples at tt from 20.7 to
   12.2 mV. It cost 67 µW, 396.4 µW at tt, because the diodes sit at the ring's
   current density and only average with more current, so it does not fit
   beside the tap path's mirror (31 µW). Longer diodes at the same current, or a
   ``vbn`` diode of several smaller fingers in series, are the next attempt.
   The pump's up and down currents of this circuit stay within 1.5% of each
   other from 0.30 to 0.58 V at ss with 1.08 V and 125 C (run D5, the
   ``pumpdc`` bench of ``benches/crossings.toml``), which covers the nominal lock
   voltage there (0.479 V, run X) plus three times 34 mV.

Skew of the ring stage and its tap buffers
   Attempt 1: tap buffers sized for tt (this circuit). Attempt 2: a longer
   ``MRN`` and resized switches and buffers (second ring pass, described under
   Crossed corners), which centred tt, ss_cold and ff_hot but lost 100 MHz at ss
   with 1.08 V and 125 C, and was not adopted.

Design failures
---------------

The first three entries come from block runs of ring, bias, mux and pulser with
one tap held selected, made while designing the tap path and not kept as a bench.
The close path's difference is the falling tap's close delay less the rising
tap's.

Tap drivers alone
   With a tap driver behind every A buffer and one inverter at the mux output,
   the close path's difference was -8, +39 and -31 ps at tt, ss_cold and ff_hot,
   because the A buffer's own difference changes sign at ss_cold. The mirror in
   the pulser (Tap path) cancels it.

Mirror from two ring stages
   The first mirror drove a ring stage straight from ``mout`` and read a second
   ring stage behind it. Driven by that sharp edge, the first stage's node fell
   25 ps sooner than it rose at ss_cold, and the close path's difference stayed
   at +32 ps there. One unit inverter and one ring stage replaced the pair.

Mirror stage loaded as a ring node
   With the next stage's switch gates on its node, the mirror's ring stage put
   27 ps of rise against fall into the close path at ff_hot, where the close
   path's difference reached +33 ps. The stage node now carries only the stage's
   own buffers, which gives +6, +5 and +16 ps at tt, ss_cold and ff_hot.

Ring too slow with wire on its nodes
   With 3 fF on every ring node, the first ring reached 100 MHz at tt only with
   ``vctrl`` at 0.568 V, and never at ss_cold (77 MHz at most). Wider switches
   (1.2 and 0.95 µm) and shorter starving devices (0.15 µm) bring the lock
   voltage to 0.28 to 0.41 V at the three corners.

Bias power
   The replica diodes copied a whole stage, three times over, so ring and bias
   took 394 µW at tt with the wire estimate. Each diode is now one finger of the
   stage's two-finger device, which halves their current, and ring and bias take
   246.5 µW.

Bias pole with halved diodes
   Halved diodes on 0.18 µm starving devices put the ``vbp`` pole at 68 MHz,
   because a held ring loads ``vbp`` with 33 gates. Starving devices and replicas
   of 0.15 µm, and a ``vbp`` branch equal to the ``vbn`` diode, give 119 to
   172 MHz.

Minimum current at ss_cold
   A 6 µA minimum share ran the ring at 31.6 MHz at ss_cold, under the 33.4 MHz
   that a three-edge pattern would give. 8 µA gives 36.8 MHz.

Unnamed nets in wired schematics
   xschem ignores a wire's ``lab`` attribute, so internal nodes came out as
   ``net1`` and ``net2``. ``lab_wire`` labels name them.

Slow settling after the release
   With the PFD released before the ring, the first comparison is a 0.78 ns UP
   pulse, and the ring's locked phase is a few hundred picoseconds the other way.
   From a preset filter the loop then took about 400 ns to settle (power bench at
   tt), far past a window three frames after the release. A coarse run of the
   same deck now finds the filter voltages and the phase error, and the measured
   run moves the reference edges after the release to meet the ring.

Table preset without the hold's drop
   The filter discharge while ``en`` is low takes 8 to 10 mV off a preset filter,
   so a coarse run started at the locked voltage ran its ring slow by about
   1.6 MHz after the release and was not settled at 640 ns. The table presets now
   add that drop.

Pump charge lost to the dump node
   With a 2.5 µA follower and 0.22 pF on ``dump``, a 1 ns pump pulse pulled
   ``dump`` about 30 mV off ``vctrl``, and the pump's source and sink nodes then
   shared charge with ``vctrl``. Up and down delivered 20 to 30% less than
   Icp times the pulse and differed by 12 to 15%. A 10 µA follower tail and 1 pF
   on ``dump`` fixed it.

Up and down from different mirrors
   Up came from ``itrack`` through an NMOS copy at 0.73 V drain-source against
   0.5 V in its diode, while down came from the diode directly, a 4% mismatch.
   Both now come from one PMOS diode.

Follower offset
   The follower left ``dump`` 8 to 14 mV below ``vctrl`` (loop gain about 20),
   and the pump's nodes recharged from ``vctrl`` on every reset pulse, which gave
   a 246 ps locked phase at ff_hot in the loop bench's pump model. Longer follower
   devices and 8 µm self-cascode tops fixed it there.

Pump current only from the ring
   With the pump current four times ``itrack`` alone, the pump gave only 1.9 µA
   at ss_cold with the filter discharged, because ``itrack`` falls to 0.5 µA
   there, and lock would take about 2.2 µs. A 2.5 µA share from the reference
   starts the loop.

Loop bench operating point
   The operating point of bias and pump failed at ss_cold and at ff with 1.08 V
   and -40 C. The loop bench now solves bias and pump alone first, with the
   reference preset on, and starts every larger deck from that solution.

Coupling between the ring's link tracks
   With the link tracks 0.5 µm apart, each link coupled about 1 fF to its
   neighbours, and the fold links, which lack one, ran 20% light. 1.5 µm
   between the tracks gives 3.29 to 3.49 fF on every link.

Layout rules around small devices
   Magic's pSD between the tap-buffer PMOS and ``MPS`` left slivers under 0.31 µm
   (``MPS`` now sits 0.95 µm above them). A switch diffusion wider than the hold
   device came within 0.04 µm of its gate (it now ends at the contact). The 0.24
   and 0.28 µm devices need dog-bone contacts, and every bus is at least 0.8 µm
   long for M2.d.

A planted power fault that stopped the loop
   The first planted circuit fault drew the dump follower's tail with m=40
   instead of m=4, about 108 µW more from ``vdda``. With it the power bench's
   coarse run did not lock, so the power row gave no value instead of failing,
   and signoff does not count that as a catch (run F). It was replaced by a slip
   away from the loop: the drain label of the pulser's reset-stack foot device
   ``MRMN2`` copied as ``vdda`` from the PMOS above it. That device then draws
   about 354 µA while ``en`` is high and the pulser stays reset, but the loop
   locks at the same ``vctrl`` (0.27576 against 0.27569 V), and the power bench
   read 767.5 µW against the 400 µW limit (``signoff sim`` of the power bench at
   tt on a patched copy of commit "Find the lock bench's reference and ring
   edges once").

Pump switch halves driven out of step
   The PFD drove each pump switch's NMOS half from one flip-flop node and its
   PMOS half from the other, about 95 ps apart at tt (140 ps at ss_cold). Every
   comparison then left about 2.3 fC more UP charge on ``vctrl`` than its pulse
   widths gave, and the loop locked with the ring 330 ps ahead of the reference.
   Both halves now come from one flip-flop output, and the switches are a quarter
   of their size. The extra charge fell to about 0.6 fC and the locked phase at
   tt to -142 ps (run P2).

Select change during the comparison
   The lap controller changes the mux select on the clk0 edge, while the PFD
   compares. The switching shifted the pump's turn-off edges by 10 to 20 ps, which
   the large gate-charge spikes of the old switch drives turned into about
   -0.36 fC on ``vctrl`` in every frame whose select changed. The ring period then
   moved by up to 15 ps from one cycle to the next in a pattern that repeats
   every frame, at tap 0 and tap 16 alike, and in mismatch samples and on the
   drawn core past the lock check. With the aligned drives the kick is about
   -0.10 fC (run P2).

Load of b0 that follows the pulser's state
   The armed opening detector loaded ``b0``, so its rising edge at the frame's
   first comparison was 22 ps slower than at the others, and the difference
   reached ``vctrl``. Two small inverters now feed the opening detector. In a
   660 ns run at tt this cut the spread of the frame pattern from 10.4 to 5.7 ps
   (run P2).

Pump gain on the drawn ring
   The bias centred on the drawn ring gave a Kvco of 326 MHz/V at tt against 212
   for the schematic ring, and the 1/12.5 copy in ``itrack`` still gave 2.04 µA, so
   Icp·Kvco was 39% over the schematic loop. A long ``itrack`` copy (0.28/0.9 µm)
   cuts it to 0.78 µA, 2120 µA·MHz/V at tt, and its share rises at ss_cold and
   falls at ff_hot, opposite to Kvco (run B2). With the pump switches of that
   time, the lower pump current took longer to answer each frame's kick, and a
   coarse run of the DNL bench at ff_hot did not lock in three runs.

A planted fault that LVS cannot see
   The A and B buffers of a stage are identical and share their input, so
   exchanging their outputs gives the same netlist, and netgen reported a match.
   The planted layout fault exchanges the A-tap labels of stages 16 and 17.

Ring Kvco too low
   The first ring gave 55 to 130 MHz/V and never reached 100 MHz at ss_cold,
   because the switches alone cost about 80 ps a stage there. Wider switches and
   shorter, wider starving devices fixed tt and ff_hot. Still larger switches
   made it worse through their load.

Converter out of headroom at ss_cold
   A strongly degenerated vctrl-to-current converter saturated near 0.4 V on its
   mirror node. A square-law converter replaced it.

Minimum current swamped
   The converter's residual current at 0 V was larger than the ``imin`` share. A
   long converter NMOS cut the residual.

Weak hold device
   A 0.5 µm hold PMOS held ring node 0 at only 0.60 V at ss_cold against a fully
   biased stage. The hold PMOS is now 1.2 µm.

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
   it. The dump node, held at ``vctrl`` by a follower, fixed it.

Pump switches too weak at 1.08 V
   Single-device switches could not pass 10 µA at ss_cold near mid-rail. All
   switches are now transmission gates.

Leaking discharge switch
   The filter discharge switch leaked 15 nA at ff_hot. A stacked pair leaks 12 nA.

Polarity selection through a transmission gate
   An always-on transmission gate in the complement path gave a 34 ps odd-even
   difference at ss_cold. A weaker inverter with a cross-coupled pair replaced it.

Mux buffer threshold
   A balanced first buffer gave -13 ps fall against rise at every corner. With
   its threshold lowered and the gates resized it stays within 1.5 ps.

Pulser latch too slow at ss_cold
   With 110 to 135 ps detector pulses the NOR/AOI latch did not finish switching
   at ss_cold, so widths stretched with the detector pulse. Two forcing devices
   finish the set and the reset.

Lap controller tap and phase too narrow
   The tap number (0 to 32) was held in 5 bits and the phase (0 to 65) in 6, so
   codes 32, 64 and 98 selected tap 0. The logic bench caught it.

Co-simulation vector order
   ``d_cosim`` hands the first node of a list to the leftmost bit of the Verilog
   vector. The wrapper declares ascending ranges.

No second transient with the co-simulated logic
   A second transient in the same ngspice process hangs, because Icarus cannot be
   restarted. The benches that start locked run their coarse and measured runs as
   two ngspice processes instead.

Operating point at ss_cold and in mismatch samples
   With the filter preset by ``.ic`` the operating point failed in one mismatch
   sample at tt. The benches start from power-up instead: both supplies rise in
   2 ns with ``en`` low and the transient starts without an operating point
   (``uic``). The filter preset then has to reach the inner plate node of each
   cap_cmim as well.

Kit cells and paths in a command bench
   A command bench gets only the listed cells and no ``$ROOT`` substitution in
   included files. ``benches/settled.py`` includes the kit's standard-cell netlist
   for the input buffers, writes the project's includes out in the deck, and
   hands ``d_cosim`` a short link to the logic image.

xschem netlisting
   ``set top_subckt 1`` leaves the ``.subckt`` line commented out in this xschem,
   and sub-schematics are found only beside the current directory. The Makefile
   runs xschem in ``xschem/`` with ``top_is_subckt`` set.

Restart request missed by the reference synchroniser
   With three edges in the ring, two wrong mode samples in a row last only one
   ``clk0`` interval of about 3 ns, and the reference synchroniser saw the restart
   request only when a reference edge fell inside it. With stage 0 held from 1
   to 3 ns after tap 0 rose, and in 3 of 9 such disturbances of the model's ring,
   the hold never restarted. The request now stays high until the restarted hold
   clears it, and the ring is released 16 reference periods later, as after
   ``en``. The logic bench's three-edge case holds stage 0 of the model's ring at
   nine start times and lengths while locked and checks the restart, the cleared
   request, the release, one edge and two pulse widths each time.

Stored starting points
   The benches that start locked read their starts from a table of earlier
   coarse runs, keyed by a fingerprint of the deck. That is a cache of results
   shared between runs, and its key missed the model files, so a changed model
   kept a stale start. Each bench now finds its own start in its own coarse runs
   (Benches that start locked).

A ring-and-bias search for a mismatch sample's start
   A search of ring and bias alone for the vctrl of a 10 ns period, at the bench's
   own corner and seed, was tried as the coarse run's preset. At the nominal
   corners it only reproduces a constant. In a mismatch sample it misleads,
   because the kit draws each device's mismatch in the order of the deck, so ring
   and bias alone are another sample than the whole circuit. For sample 1 at
   ff_hot the search gave +24 mV against the nominal corner with ideal sinks for
   the pump's reference and -10 mV with the pump itself, while the whole circuit
   locked 24.5 mV low and needed three coarse runs (run V3). The benches start
   from the corner's table voltage instead, and the search stays in the model
   and core benches, which need ring and bias at a 10 ns period.

Coarse and measured runs with different step control
   With ``xtrtol=7`` in the coarse runs alone, the coarse run at ff_hot locked at
   0.3129 V and the measured run, with trtol 1, at 0.3104 V. The measured run
   then started 2.5 mV off its own lock voltage, its phase began 400 ps from its
   locked value and took about 300 ns to settle, and the sweep, DNL, toggle and
   model benches failed their lock check at ff_hot (phase moving 92 to 172 ps in
   the window, run E). Mismatch sample 1 of the DNL bench failed too, because
   its third coarse run, locked with vctrl steady to 0.1 mV, still showed single
   periods 23.5 and 27.5 ps off 10 ns. The coarse runs now use the measured
   run's step control (runs V1 and V2).

CI past its two hours
   The commit after run E, with every coarse run at trtol 1 as well, did not finish
   ``.ci/run`` within the two hours that CI allows. The machine that ran it was
   about 1.6 times slower than the one of run E (the spec check of the core
   configuration took 126 s against 76 s), and run E's coarse deck of the sweep at
   tt took 300 CPU seconds on the machine of run J against 172 in run E. Run E's
   556 CPU minutes and 80.6 minutes were therefore about 130 minutes there, before
   the coarse runs' extra cost. Four changes cut the cost: each bench starts at a
   nominal corner from its own table without a coarse run, a mismatch sample takes
   one coarse run after a forced run instead of two or three, the lock and power
   benches run with ``xtrtol=7`` where their figures allow it, and the lock run
   stops at 1.8 µs when the loop has locked by 1.65 µs (Benches that start locked,
   Simulator settings, Simulation cost). Run J then took 94.2 minutes on the slower
   machine.

Close window of the model's block run
   With the tap path's mirror, the close path takes up to 1.9 ns at ss_cold, and
   the planted mux fault, which wires tap 9 into tap 7's slot, closes 0.3 ns
   later again. The block run's close window, 2 ns after the ring edge, then shut
   before that edge, the model bench found no tap path for tap 7 and printed no
   INL at ss_cold (run E), which is not a catch. A window 3 ns wide either side
   stopped the block plan, because the next selection came too close to it. The
   close window now stays open 1 ns longer after its edge, and the fault gives
   2.004 LSB at ss_cold against 0.019 without it (run V3).

Flow steps raced under make check
   Under ``make check`` the outer make passes its jobserver to every recipe, and
   the lap controller's flow then ran its ORFS steps in parallel and stopped at the
   floorplan ("No rule to make target 2_1_floorplan.sdc", run C), so the flow rows
   were not measured. ``flow/run.sh`` now clears the outer make's flags and runs
   the steps one at a time, and ``make -j2 -s flow-bench`` gave the routed figures
   of run L1 again (run L2).

Logic clock on b0
   With the lap controller's routed clock root (about 20 fF with its wire) on
   ``b0``, the opening edge came about 150 ps later, the offset at ff_hot fell to
   25 ps, and code 0 no longer gave a full-swing pulse at any corner (sweep, one bad
   pulse at tt, ss_cold and ff_hot). The pulser now drives the logic's clock from
   ``b0`` through two inverters of its own, so ``b0`` sees one small gate, and the
   sweep has no bad pulse again (run S2, then run C).
