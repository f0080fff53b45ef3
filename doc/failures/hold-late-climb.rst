Late climb after the hold level is reached
==========================================

With 1 nF of core decoupling, the positive 2 kV zap on the extracted
cells at slow_cold reached 4.655 V after its first 50 ns, over the 4.6 V
of zap_hold_peak_core_decoupling, where the schematic read 4.51 V
(``signoff sim signoff/nicrail.toml zap --corner tt,slow_cold``, revision
170db0b).

Cause
-----

A probed rerun of that zap (rail, gate, A-B, P4, Q4, PB and X every 20 ns,
scratch copy of the zap testbench) shows two climbs. The first stops near
4.2 V (schematic) or 4.45 V (extracted) at about 700 ns, with the source
on. For the next 100 to 150 ns, A-B then reads up to 11 mV on the sink
side while the rail is 0.1 to 0.3 V above the hold level. The sink
lowers the gate from 0.71 to 0.59 V, and the rail climbs a second time
as the discharge falls under 5 mA.

The misreading comes from the end of the rail-slope boost. As the rail
stops, PB rises back toward the rail, S1 follows, and the gate charge of
M1 and M2 is pushed into A and B. B is loaded by R1 and the eight
emitters at E and A by one emitter, so A moves further. The time the
misreading lasts is the 2 Mohm feeds against these nodes.

The extracted hold cell alone makes the difference. Its netlist in place
of the schematic, with the other cells from the schematic, gave the same
4.69 V (XCb at 0.6 pF) as the whole extracted macro. With its wire
capacitances removed it still read 4.66 V, and with subsets of them
removed 4.62 to 4.80 V, so the figure is a sensitive race and not a
single parasitic. The schematic with Re and Rep split into the six drawn
segments, or with Mon and Mop in their 20 drawn fingers, moved it by
under 15 mV.

Attempts
--------

Figures are the rail peak after 50 ns at slow_cold with 1 nF (V), from a
scratch copy of the zap testbench. "Mixed" means the extracted hold cell
with the other cells from the schematic.

.. list-table:: Attempts on the late climb
   :header-rows: 1
   :widths: 6 40 24 30

   * - No.
     - Change
     - Peak
     - Other rows
   * - 1
     - XCb 0.29 to 0.6 pF, a stronger boost
     - 4.69 extracted, and 4.607 V at 100 pF
     - start-up peak 4.86 to 4.65 V and settling 138 to 72 ns on the
       schematic; zap_hold_peak missed on the extracted cells
   * - 2
     - 1 with a MIM capacitor on A of 18, 30 and 42 fF
     - 4.676, 4.651, 4.624 mixed
     - 30 fF: phase margin 67.1 to 62.9 deg at fast_hot and 1 nF; 60 fF
       and above held the rail at 3.5 to 3.7 V (schematic)
   * - 3
     - 1 with Cp4 at 0.3 and 0.15 pF, or none
     - 4.69, 4.69, 4.68 mixed
     - the source is not what limits the peak
   * - 4
     - XCb 0.86 pF
     - not run on the zap
     - start-up peak 4.58 to 4.61 V (schematic)

None reaches 4.6 V on the extracted cells without a cost, and the hold
block was kept at XCb 0.29 pF. A capacitor on A can balance the two
branches at one corner only, because the emitter capacitance that it
matches is a junction's, which moves with corner and temperature, while
the MIM's does not.

Status
------

In the sign-off run of the revision that adds this note, with the
expansion resistors at 0.85 Mohm (note on the drawn phase margin), the
hold-phase peak reads 4.37 to 4.60 V over the corners, 1.5 mV over the
limit at fast_hot, and 4.650 and 4.649 V with 1 nF at fast_hot and
slow_cold. zap_hold_peak, zap_hold_window and their core decoupling rows
stay listed. A fix has to keep S1 from reaching A and B when the tail current changes,
for example a cascode under the input pair, or to end the boost more
slowly than the feeds settle.
