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
change takes effect two to three frames later. The ring, the mux and the closing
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

CHARACTERISTICS

Curves
------

PLOTS
