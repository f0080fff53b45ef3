Phase margin of the drawn hold cell
===================================

In ``signoff run signoff/nicrail.toml`` on the extracted cells at revision
4c8708c, the hold loop at 1 mA had 21.5 deg of phase margin at slow_hot
and 39.5 deg at fast_hot with 1 nF of core decoupling, against 60 deg.
The schematic read 67.1 deg or more at the same points, and every other
point of the drawn cell read 85 deg or more.

Cause
-----

The loop gain of that point (a scratch copy of the stability testbench
that writes the return ratio) falls at 20 dB/decade to 200 kHz, then
drops 22 dB into a notch near 500 kHz, where it crosses 0 dB at -159 deg,
and above the notch stays between 0 and -4 dB to 2 MHz. The crossover
sits in a cancellation between the detector path and the Miller path, so
a few femtofarads move it.

The extracted hold cell alone makes the difference. Its netlist with the
schematic's other cells gave 18.3 deg at slow_hot, and with all its wire
capacitances removed 101 deg. Removing groups of them pointed to the
preamplifier outputs, and removing the single 21.7 fF coupling between
the D1 and D2 tracks, which run side by side along the channel, gave
63 deg. The cross-coupled loads leave the preamplifier a small net
conductance, so its output pole moves most with capacitance there.

Where the loop is unstable, the transient that gives the testbench its
operating point ends inside the oscillation, so the printed margin at
those points is not a margin. One drawn variant printed -27.7 deg with
the rail at 3.88 V instead of its 4.21 V hold level.

Attempts
--------

Figures are the lowest margin at 1 mA over the four corners with 1 nF
(and with none where named), from the extracted hold cell with the
schematic's other cells unless named. The schematic figures come from the
zap, step, bounce and ramp testbenches at the four corners.

.. list-table:: Attempts on the phase margin
   :header-rows: 1
   :widths: 6 40 16 38

   * - No.
     - Change
     - Margin
     - Other rows
   * - 1
     - NB track between D1 and D2
     - -14.9 deg, whole macro extracted
     - D1 and D2 now couple into the bias line
   * - 2
     - VSS_SENSE track between D1 and D2
     - -27.7 deg, whole macro extracted
     - coupling down to 9.1 fF
   * - 3
     - Cross-coupled loads at 0.7 of the diode
     - 73.6 deg
     - bounce_release 137 uA at slow_cold (schematic)
   * - 4
     - Cross-coupled loads at 0.75 of the diode
     - 53.4 deg
     - with Re at 1.0 Mohm, bounce_release 134 uA at slow_cold on the
       extracted cells, from shoot-through as a falsely raised flag falls
   * - 5
     - Preamplifier tail at 4:1 and 5:1
     - -28.6 and -19.6 deg
     - none run
   * - 6
     - Re and Rep at 1.0, 0.85 and 0.73 Mohm
     - 66.8 deg (1 nF), 77.9 and 90.3 deg (none and 1 nF)
     - at 0.73 Mohm the step testbench stopped on a too-small time step at
       fast_hot (schematic); at 0.85 Mohm the rows of the zap, step,
       bounce, ramp, stability, hold, startup and holding_resistive
       testbenches met as before on the schematic

Fix
---

Re and Rep are 0.85 Mohm (attempt 6), which lowers the gain of the
output stage and raises its pole together. On the extracted cells the
lowest margin is then 75.3 deg, at fast_hot with 1 nF, and bounce,
ramp and step stay met (``signoff sim signoff/nicrail.toml`` of the
stability, zap, startup, step, bounce, ramp and hold testbenches with the
circuits of revision 610f47c). The D1 and D2 tracks are still side by
side. These margins are for the core alone driven by an ideal current
source, as in the stability testbench. The whole macro fed through a
resistor keeps less margin at fast_hot with 1 nF, under the 70 deg
budget of the plan.
