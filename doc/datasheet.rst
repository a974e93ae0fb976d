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

Every figure below comes from run J, the whole ``.ci/run`` on a clean clone that
the README names (README, Results). The transistor figures come from the drawn
ring and replica bias, extracted from their layout, with the other blocks from their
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
     - 151.53 ps (151.54 at ss_cold, 151.53 at ff_hot)
     - 146.955 to 156.045 ps
     - least-squares slope over 21 codes from 0 to 127, transistors
   * - Offset
     - 758.9 ps (1199.6 at ss_cold, 541.8 at ff_hot)
     - reported
     - intercept of the same fit, untrimmed, transistors
   * - Endpoint INL, all codes
     - 0.029 LSB (0.019 at ss_cold, 0.030 at ff_hot)
     - 1 LSB
     - the 128 codes of the model
   * - Endpoint INL, sweep
     - 0.084 LSB
     - 1 LSB at tt
     - the 21 codes of the sweep, transistors
   * - Model against transistors
     - 0.090 LSB (0.110 at ss_cold, 0.072 at ff_hot)
     - 0.5 LSB
     - width at code 64
   * - DNL
     - 0.042 LSB (0.155 at ss_cold, 0.082 at ff_hot)
     - 0.5 LSB
     - codes 16 to 50, across the first lap boundary, transistors
   * - Odd-even term
     - 0.008 LSB (-0.006 at ss_cold, -0.012 at ff_hot)
     - reported
     - half the difference of the mean even and odd steps, model
   * - Bad pulses
     - 0 at every corner
     - 0
     - frames of the sweep without one full-swing pulse, transistors
   * - Lock time
     - 1.18 µs (1.40 at ss_cold, 1.10 at ff_hot)
     - 2 µs
     - from ``en`` rising to the reference edge after which every ring period is
       within 10 ns ± 20 ps and the phase within 75 ps of its final value, filter
       discharged, transistors
   * - Pump reference start-up
     - 6.4 ns (8.9 at ss_cold, 5.0 at ff_hot)
     - 100 ns
     - to 90% of the final current, transistors
   * - First pulse after ``oe`` toggles
     - 0.051 LSB (0.072 at ss_cold, 0.024 at ff_hot)
     - 0.5 LSB
     - code 100, against the burst's last pulse, transistors
   * - Analog power
     - 360.6 µW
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

In mismatch the DNL row is met in every sample. The four fixed-seed samples at tt
give 0.377 LSB (code 26), 0.259 LSB (code 38), 0.261 LSB (code 18) and 0.341 LSB
(code 20) in run J. The 0.25 LSB stretch is not met in mismatch.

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

The plots are drawn by ``tools/plots.py`` from the spec folder of run J. The lock
bench stops at 1.8 µs when the loop has locked by then.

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
