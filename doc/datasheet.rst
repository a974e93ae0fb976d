DATOR datasheet
===============

DATOR is a 7-bit time-DAC for a charge-domain FIR filter on IHP SG13G2. Each 40 ns
frame it drives one pulse into a gm-cell switch, and the pulse is the code times
151.5 ps plus a fixed offset wide. The LSB is one stage delay of a 33-stage ring
that is phase-locked to the 100 MHz reference, so it follows the reference and
needs no trim.

Operation
---------

Hold ``en`` low while the supplies rise. When ``en`` rises, the pump reference and
the ring's minimum current start, and the ring is released 16 reference periods
later with a single edge. The loop then locks the ring period to the reference.
From a discharged filter this takes the lock time in the table below.

Once released, the ring's tap 0 rising edge opens a frame every four reference
periods, and ``frame`` is high during the first period of each frame. Apply the
code so that it is stable at 25 ns into a frame (the falling edge of ``ref`` in
the frame's third period). The code takes effect in the next frame: the pulse
opens on the frame's opening edge and closes on the ring edge that the code
selects, up to three laps later. Every pulse has ended by 30 ns into its frame.

``oe`` gates the opening of the pulse alone. It is synchronised to the ring, so a
change takes effect one or two frames later. The ring, the mux and the closing
detector run the same way whatever ``oe`` is, so the first pulse after ``oe``
rises matches the steady pulses.

When ``en`` falls, the pulse is pulled low at once, the ring is held and the
filter is discharged. A low pulse on ``en`` of any length restarts the whole
sequence.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdda
     - supply
     - 1.08 to 1.32 V, analog
   * - vddd
     - supply
     - the same voltage, logic
   * - vss
     - ground
     -
   * - ref
     - input
     - 100 MHz reference
   * - en
     - input
     - enable, asynchronous, low while the supplies rise
   * - oe
     - input
     - output enable, asynchronous
   * - code[6:0]
     - input
     - captured 25 ns into each frame
   * - pulse
     - output
     - gm-cell switch drive, 20 fF
   * - frame
     - output
     - high during the first reference period of each frame

Timing of a frame
-----------------

Times are from the frame's opening edge, the rising edge of tap 0.

.. list-table::
   :header-rows: 1

   * - Time (ns)
     - Event
   * - -5
     - ``arm_open`` rises (clk33)
   * - 0
     - the pulse opens on tap 0
   * - 0.1 to 19.8
     - the pulse closes on the selected edge, inside a one-period arm window
   * - 25
     - ``code`` is captured (clk33)
   * - 30
     - the select and polarity change, ``force_low`` rises (clk0)
   * - 35
     - ``force_low`` falls (clk33)

Characteristics
---------------

Every figure below comes from run E, the whole ``.ci/run`` on a clean clone that
the README names, except at ff_hot, where the benches that start locked come from
runs V2 (README, Results). The transistor figures come from the drawn ring and
replica bias, extracted from their layout, with the other blocks from their
schematics. The model figures come from the real-number model with the parameters
that its bench measured on transistors at the same corner. The logic's figures
come from the routed lap controller.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value at tt
     - Limit
     - Condition
   * - LSB
     - 151.52 ps (151.55 at ss_cold, 151.54 at ff_hot)
     - 146.955 to 156.045 ps
     - least-squares slope over 21 codes from 0 to 127, transistors
   * - Offset
     - 759.3 ps (1198.3 at ss_cold, 541.4 at ff_hot)
     - reported
     - intercept of the same fit, untrimmed, transistors
   * - Endpoint INL, all codes
     - 0.024 LSB (0.019 at ss_cold, 0.029 at ff_hot)
     - 1 LSB
     - the 128 codes of the model
   * - Endpoint INL, sweep
     - 0.076 LSB
     - 1 LSB at tt
     - the 21 codes of the sweep, transistors
   * - Model against transistors
     - 0.073 LSB (0.094 at ss_cold, 0.068 at ff_hot)
     - 0.5 LSB
     - width at code 64
   * - DNL
     - 0.055 LSB (0.132 at ss_cold, no figure yet at ff_hot)
     - 0.5 LSB
     - codes 16 to 50, across the first lap boundary, transistors
   * - Odd-even term
     - 0.006 LSB (-0.007 at ss_cold, -0.012 at ff_hot)
     - reported
     - half the difference of the mean even and odd steps, model
   * - Bad pulses
     - 0 at every corner
     - 0
     - frames of the sweep without one full-swing pulse, transistors
   * - Lock time
     - 1.19 µs (1.38 at ss_cold, 1.09 at ff_hot)
     - 2 µs
     - from ``en`` rising, filter discharged, transistors
   * - Pump reference start-up
     - 6.4 ns (8.9 at ss_cold, 5.0 at ff_hot)
     - 100 ns
     - to 90% of the final current, transistors
   * - First pulse after ``oe`` toggles
     - 0.037 LSB (0.045 at ss_cold, 0.010 at ff_hot)
     - 0.5 LSB
     - code 100, against the burst's last pulse, transistors
   * - Analog power
     - 358.9 µW
     - 400 µW
     - locked, code 64, 1.2 V, 27 C, transistors
   * - Loop phase margin
     - 57.7 degrees (59.3 at ss_cold, 52.6 at ff_hot)
     - 45 degrees
     - block runs with the bias lag and the sampling delay
   * - Dump follower phase margin
     - 86.4 degrees (86.5 at ss_cold, 86.4 at ff_hot)
     - 45 degrees
     - the pump's follower opened
   * - Logic setup and hold slack
     - 0.036 and 0.117 ns
     - 0 ns
     - routed, slow and fast corners, 5% derate
   * - Frame rate
     - 25 MS/s
     -
     - 100 MHz reference, four periods a frame

In mismatch the DNL row is met in every sample, from two runs. Of the four
fixed-seed samples at tt, samples 2, 3 and 4 give 0.263 LSB (code 38), 0.262 LSB
(code 18) and 0.336 LSB (code 20) in run E. Sample 1 gave no figure there,
because its coarse runs still set ``xtrtol=7``, and gives 0.387 LSB (code 26) in
run V1, with sample 2 at 0.254 LSB in the same run. The 0.25 LSB stretch is not
met in mismatch.

The ring stage with its A and B tap buffers, and the replica bias that sets its
starving currents, are drawn below from their schematics by
``tools/schematic_png.sh`` (``make schematic-png``).

.. figure:: img/ring_stage.png

   Ring stage: starving devices, switches, hold device and the A and B tap
   buffers.

.. figure:: img/bias.png

   Replica bias: vctrl to the starving currents of the ring, and the pump's
   current copy.

Curves
------

The plots are drawn by ``tools/plots.py`` from the spec folder of run E, with the
sweep and model at ff_hot from runs V2. The DNL plot holds tt, ss_cold and
mismatch samples 2 to 4 of run E.

.. figure:: img/model.png

   Pulse width and endpoint INL of every code from the model at each corner.

.. figure:: img/transfer.png

   Pulse width and endpoint INL of the 21 codes of the sweep bench at each corner
   (transistors, extracted core).

.. figure:: img/dnl.png

   DNL over codes 16 to 50 at each corner and in the four mismatch samples (dnl
   bench, transistors, extracted core).

.. figure:: img/lock.png

   Control voltage while the loop locks from a discharged filter at each corner,
   ``en`` rising at 0.1 µs (lock bench, transistors, extracted core).

.. figure:: img/core.png

   The drawn ring and replica bias (``make core-png``).
