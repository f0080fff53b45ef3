Falling hold level with forced current
======================================

After a fired clamp the rail fell as the forced current rose, so the hold
loop had a negative DC output resistance (revision 3d8f553). At slow_cold the rail read 19 us
after the firing pulse goes from 4.195 V at 100 uA to 3.933 V at 1 A, 74 to
81 mV lower for each decade above 1 mA (holding testbench, schematic). The
extracted layout gives the same 1 A rail within 3 mV and the same settled
rail at every current, and the slope has the same sign at tt and fast_hot.

.. list-table:: Rail 19 us after the firing pulse, V (holding testbench)
   :header-rows: 1

   * - Corner, netlist
     - 100 uA
     - 1 mA
     - 10 mA
     - 100 mA
     - 1 A
   * - slow_cold, schematic
     - 4.195
     - 4.165
     - 4.091
     - 4.010
     - 3.933
   * - slow_cold, extracted layout
     - 4.242
     - 4.189
     - 4.093
     - 4.011
     - 3.935
   * - tt, schematic
     - 4.215
     - 4.215
     - 4.159
     - 4.065
     - 3.941
   * - fast_hot, schematic
     - 4.280
     - 4.294
     - 4.256
     - 4.154
     - 4.009

Cause
-----

The gate is a high-impedance node, so the loop settles where the source
(Mp3o) and the sink (Mn4o) differ by the DC load on the gate, which is the
bleed current of 0.4 to 0.9 uA. The source path (Mn3o, Mp3 and Mp3o) had no
resistor, but the sink mirror had 10 kohm in its source (XR4). The
gate-keyed boost follows the gate, which rises with the clamp current from
0.55 V to 1.29 V above VSS_CLAMP. At 1 A Mb draws 8.7 uA from PB and both
tails carry 8.75 uA instead of 0.16 uA. The sink then drops 128 mV across
XR4 and delivers 1.8 uA for each microampere of D4 current, against 7.7 at
100 uA, while the source still delivers 6.9 for each microampere of D3
current (12.9 at 100 uA). To keep the two equal the transconductor sends
78% of its tail to the sink side instead of 47%. This takes D1 - D2 from
+3.4 mV to -60.5 mV and, through the preamplifier gain of 11, A - B from
-0.3 mV to +5.5 mV. Near the trip X moves 0.215 V for each volt of rail
and A - B moves 22 uV for each millivolt, so the 5.8 mV shift is the
262 mV fall of the rail.

.. list-table:: Probed operating points at slow_cold, schematic, averaged over 19 to 20 us
   :header-rows: 1

   * - Probe
     - 100 uA
     - 1 mA
     - 10 mA
     - 100 mA
     - 1 A
   * - Rail (V)
     - 4.195
     - 4.165
     - 4.091
     - 4.010
     - 3.933
   * - X - VSS_SENSE (V)
     - 1.118
     - 1.112
     - 1.096
     - 1.078
     - 1.061
   * - A - B (mV)
     - -0.31
     - 0.33
     - 1.98
     - 3.79
     - 5.52
   * - D1 - D2 (mV)
     - 3.4
     - -2.8
     - -20.9
     - -42.2
     - -60.5
   * - GATE - VSS_CLAMP, equal to Y (V)
     - 0.549
     - 0.617
     - 0.699
     - 0.853
     - 1.287
   * - Z - VSS_CLAMP (V)
     - 0.000
     - 0.004
     - 0.024
     - 0.101
     - 0.379
   * - Mb drain (uA)
     - 0.01
     - 0.08
     - 0.56
     - 2.33
     - 8.72
   * - NB - VSS_CLAMP (V)
     - 0.718
     - 0.717
     - 0.722
     - 0.722
     - 0.652
   * - VDD_CLAMP - PB (V)
     - 0.801
     - 0.821
     - 0.897
     - 1.030
     - 1.267
   * - Mt1 and Mt2 tails (uA)
     - 0.157
     - 0.230
     - 0.723
     - 2.49
     - 8.75
   * - D3 / D4 (uA)
     - 0.083 / 0.073
     - 0.109 / 0.120
     - 0.239 / 0.484
     - 0.575 / 1.92
     - 1.92 / 6.83
   * - Source / sink into GATE (uA)
     - 1.07 / 0.57
     - 1.39 / 0.85
     - 2.89 / 2.36
     - 6.41 / 5.79
     - 13.2 / 12.3
   * - S4 - VSS_CLAMP (mV)
     - 6
     - 9
     - 25
     - 60
     - 128
   * - Bleed (uA)
     - 0.38
     - 0.42
     - 0.48
     - 0.58
     - 0.88
   * - VDD_CLAMP - VSS_CLAMP (V)
     - 4.195
     - 4.165
     - 4.086
     - 3.960
     - 3.433
   * - VSS_CLAMP - VSS (mV)
     - 0.02
     - 0.25
     - 2.5
     - 25
     - 250
   * - P3E - VSS_CLAMP (mV)
     - 0.4
     - 0.5
     - 1.1
     - 2.7
     - 27

The current in Ry, in Ms and in the trigger pull-up stays under 0.1 nA at
each forced current, so Ma never limits the boost in this range and the
release sink and the trigger take no part. VSS_SENSE stays within 0.04 mV
of VSS.

Scratch copies of the schematic with one mechanism removed separate the
candidates. They were run for diagnosis only.

.. list-table:: Rail at slow_cold with one mechanism removed, schematic, V
   :header-rows: 1

   * - Copy
     - 100 uA
     - 1 mA
     - 10 mA
     - 100 mA
     - 1 A
   * - As drawn
     - 4.195
     - 4.165
     - 4.091
     - 4.010
     - 3.933
   * - Mb drain on VDD, so no boost reaches PB
     - 4.199
     - 4.206
     - 4.210
     - 4.232
     - 4.395
   * - XR4 shorted
     - 4.217
     - 4.198
     - 4.171
     - 4.176
     - 4.266
   * - Hold block on VDD and VSS instead of VDD_CLAMP and VSS_CLAMP
     - 4.194
     - 4.165
     - 4.089
     - 3.998
     - 3.783
   * - Men shorted
     - 4.187
     - 4.160
     - 4.085
     - 4.000
     - 3.845
   * - XRbl removed
     - 4.143
     - 4.113
     - 4.066
     - 3.996
     - 3.919

The boosted tail against the degenerated sink sets the slope. Without the
boost the rail rises by 196 mV from 100 uA to 1 A, and with XR4 shorted it
moves by less than 50 mV up to 100 mA. At 1 A these two copies read 462 mV
and 333 mV above the circuit as drawn. The Mb copy keeps the load of Ry,
Ma and Rz on the gate and moves only the drain current of Mb.

The wire loads do not cause the fall. They reduce it by 150 mV at 1 A.
On VSS_CLAMP, which sits 250 mV above VSS at 1 A, the boost sees the
clamp's own Vgs of 1.29 V. With the block on the ports it sees 1.55 V, and
the tails reach 13.1 uA instead of 8.75 uA. Men, whose gate is X on the
sense side, loses the same 250 mV of Vgs and starts to degenerate the
source path (P3E at 27 mV), which also works against the fall. Men shorted
alone gives an 88 mV lower rail at 1 A.

The gate bleed adds 38 mV to the fall. It lifts the rail by 52 mV at
100 uA, where the tail is smallest, and by 14 mV at 1 A. Without the
boost, the bleed current that grows with the gate against a fixed tail is
what makes the rail rise. The Miller capacitors carry no DC current, and
their part in the readout was not separated by a run.

At 100 uA and 1 mA the 19 us readout is not yet the DC value. The same
deck run for 200 us settles by 50 us at 4.148, 4.133, 4.080, 4.003 and
3.926 V, a fall of 222 mV. The 100 uA point therefore reads 47 mV high at
19 us, the 1 A point 7 mV high. A copy without XCb settles at the same
values and reads 91 mV high at 19 us, so XCb is not the slow path. The
slow path was not traced further. The extracted layout settles more
slowly at 100 uA (94 mV high at 19 us), which accounts for its higher
first point, and reaches 4.148, 4.133, 4.080, 4.003 and 3.928 V by 50 us.
From 10 mA up, its A - B and D1 - D2 at 19 us agree with the schematic
within 0.5 mV. At 1 A its gate sits 17 mV higher, with S4 at 130 mV and
Z at 0.391 V.

At tt and fast_hot the copy without the boost also turns the slope
positive. From 100 uA to 1 A its rail rises from 4.217 V to 4.374 V at tt
and from 4.281 V to 4.489 V at fast_hot.

Fix
---

XR4 was removed with the changes of the note on the hold-phase overshoot.
The sink mirror is now a plain 10x copy like the source, so the loop
settles where the two halves of the tail are equal at any boost. The
table gives the rail after the change.

.. list-table:: Rail 19 us after the firing pulse, V (holding testbench, extracted cells, revision 7b20db4)
   :header-rows: 1

   * - Corner
     - 100 uA
     - 1 mA
     - 10 mA
     - 100 mA
     - 1 A
   * - tt
     - 4.143
     - 4.148
     - 4.139
     - 4.148
     - 4.243
   * - slow_cold
     - 4.035
     - 4.060
     - 4.049
     - 4.059
     - 4.160
   * - slow_hot
     - 4.220
     - 4.227
     - 4.229
     - 4.253
     - 4.385
   * - fast_hot
     - 4.248
     - 4.264
     - 4.268
     - 4.284
     - 4.382

The rail now stays within 25 mV from 100 uA to 100 mA and rises by 100
to 130 mV at 1 A. The cause of that rise was not probed.

Runs
----

The figures of the old circuit come from the signoff command at each
corner, on the schematic and once on the extracted cells at slow_cold::

   signoff sim signoff/nicrail.toml holding --corner slow_cold --schematic
   signoff sim signoff/nicrail.toml holding --corner slow_cold

The probes come from copies of the generated holding deck with 0 V
sources in series with the tails, the bias line, the mirrors, the source,
the sink, the bleed, Ry, Ms and the trigger output, averaged over 19 to
20 us. The probed deck reproduces the rails of the signoff run within
0.2 mV. On the extracted cells only node voltages were probed. slow_hot
was not run, no mismatch sample was run, and the copies with one
mechanism removed were run at slow_cold only, apart from the copy without
the boost at tt and fast_hot.
