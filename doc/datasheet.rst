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

Characteristics
---------------

All figures are from transistor simulations of the drawn ring and replica bias,
extracted from their layout, with the other blocks from their schematics, at the
typical corner (tt, 1.2 V, 27 C) unless a column says otherwise. They come from
run W, and the mismatch samples and power from run CI, which the README names
with every corner. There is no model yet.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Condition
   * - LSB
     - 151.54 ps (151.57 at ss_cold, 151.51 at ff_hot)
     - least-squares slope over 21 codes from 0 to 127
   * - Offset
     - 235.5 ps (454.0 at ss_cold, 144.2 at ff_hot)
     - intercept of the same fit, untrimmed
   * - Endpoint INL
     - 0.308 LSB
     - the 21 codes of the sweep
   * - DNL
     - 0.379 LSB (0.248 at ss_cold, 0.369 at ff_hot)
     - codes 16 to 50, across the first lap boundary
   * - Lock time
     - 1.16 µs (tt), 1.41 µs (ss_cold), 1.08 µs (ff_hot)
     - from ``en`` rising, filter discharged
   * - Pump reference start-up
     - 6.4 ns (tt), 8.9 ns (ss_cold), 5.0 ns (ff_hot)
     - to 90% of the final current
   * - First pulse after ``oe`` toggles
     - 0.155 LSB (0.192 at ss_cold, 0.054 at ff_hot)
     - code 100, against the burst's last pulse
   * - Analog power
     - 325.4 µW
     - locked, code 64, 1.2 V, 27 C
   * - Loop phase margin
     - 57.7 degrees (59.3 at ss_cold, 52.6 at ff_hot)
     - loop bench, with the bias lag and the sampling delay
   * - Transistors
     - 616 MOS
     - seven analog cells; the lap controller is logic
   * - Frame rate
     - 25 MS/s
     - 100 MHz reference, four periods a frame

In mismatch the DNL row is not met. The four fixed-seed samples at tt show 0.715,
0.672, 0.608 and 0.401 LSB (run CI), so three of them exceed the 0.5 LSB limit.

Curves
------

The plots are drawn by ``tools/plots.py`` from the runs named in the README.

.. figure:: img/transfer.png

   Pulse width and endpoint INL against code at each corner (sweep bench, run CI,
   extracted core).

.. figure:: img/dnl.png

   DNL over codes 16 to 50 at each corner and in the mismatch samples that locked (dnl bench, run CI,
   extracted core).

.. figure:: img/lock.png

   Control voltage while the loop locks from a discharged filter at tt, ``en``
   rising at 0.1 µs (lock bench, run CI, extracted core).
